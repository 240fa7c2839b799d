* frontend_ac: design-time deck of the optical front end (not a signoff bench).
* Run: python3 tools/ngrun.py --corner tt --dir runs/frontend bench/frontend_ac.sp   (also ss, ff)
* 1. pad_esd alone (its own nets, p and pcore): capacitance at 1 GHz with the pad at the TIA input's
*    DC level (0.113, 0.126, 0.140 V: the ss, tt, ff levels at 10 uA), core open.
* 2. 300 fF photodiode -> pad_esd -> tia -> s2d -> la (load), bias block fed 50 uA, 10 uA mean:
*    for every reach code 0..7, the DC levels (tia.outp, s2d common mode) and the TIA's current, the
*    transimpedance at 20 MHz and its -3 dB frequency, to show that a code step trades gain for
*    bandwidth and leaves the DC levels and the current alone [R6].
* 3. At code 0: the operating point of the bias block and of the loops, and the S2D reference's corner.
*    Each bias output's current (0 V ammeters into the TIA's, S2D's and LA's iref pins; the spare
*    outputs into 0.6 V) and its pin's voltage (the PMOS mirror's compliance is vdd - v); the TIA's
*    slow-loop node (sink gate nsg) and input level, the S2D's tails' drain voltage, the LA's
*    offset-loop outputs (fbp, fbn): a loop that rails shows as a node at vss or vdd. The S2D
*    reference's -3 dB corner, v(ref) over v(in) (target <= 200 kHz).
* Also run at the crossed corners (ss 1.14 V -40 C, ff 1.14 V 85 C, tt with res/cap bcs/wcs and
* wcs/bcs) with a corner list of those conditions in place of the locked one.
.include header.spice
.include /work/main/spice/pad_esd.sp
.include /work/main/spice/tia.sp
.include /work/main/spice/s2d.sp
.include /work/main/spice/la.sp
.include /work/main/spice/bias.sp
.param vb=0.126 c2=0 c1=0 c0=0
Vdd vdd 0 {vdd}
Vddt vddt 0 {vdd}
* 1. the pad alone
Vp p 0 dc {vb} ac 1
Xp p pcore vdd 0 pad_esd
* 2. the front end
Iref vdd iref 50u
Xbias iref ib0 ib1 ib2 ib3 ib4 ib5 vdd 0 bias
* 0 V ammeters: bias out0..out2 into the blocks' iref pins
Vm0 ib0 ib_tia 0
Vm1 ib1 ib_s2d 0
Vm2 ib2 ib_la 0
Vib3 ib3 0 0.6
Vib4 ib4 0 0.6
Vib5 ib5 0 0.6
Vr2 reach2 0 {c2*vdd}
Vr1 reach1 0 {c1*vdd}
Vr0 reach0 0 {c0*vdd}
Ipd 0 pd dc 10u ac 1
Cpd pd 0 300f
Xpad pd core vdd 0 pad_esd
Xtia core tout vddt 0 ib_tia reach2 reach1 reach0 tia
Xs2d tout sp sn vdd 0 ib_s2d s2d
Xla sp sn lp ln vdd 0 ib_la la
* estimated wire load: samplers and wire on the LA outputs
Cla1 lp 0 60f
Cla2 ln 0 60f
.control
foreach b 0.113 0.126 0.140
  alterparam vb=$b
  reset
  ac lin 1 1e9 1e9
  let pad_ff = -imag(i(Vp))/(2*pi*1e9)*1e15
  echo "pad bias $b V:"
  print pad_ff
end
* 3. bias block and loops at code 0
op
let ib_tia_ua = i(Vm0)*1e6
let ib_s2d_ua = i(Vm1)*1e6
let ib_la_ua = i(Vm2)*1e6
let ib_spare_ua = i(Vib3)*1e6
let vpin_tia = v(ib_tia)
let vpin_s2d = v(ib_s2d)
let vpin_la = v(ib_la)
let tia_in = v(core)
let tia_nsg = v(xtia.nsg)
let s2d_tail = v(xs2d.s1)
let la_fbp = v(xla.fbp)
let la_fbn = v(xla.fbn)
print ib_tia_ua ib_s2d_ua ib_la_ua ib_spare_ua vpin_tia vpin_s2d vpin_la
print tia_in tia_nsg s2d_tail la_fbp la_fbn
* the S2D's reference low-pass (rppd + cap_cmim), v(ref) over v(in): its -3 dB corner (target <= 200 kHz)
ac dec 40 1e3 1e7
let ref_db = db(abs(v(xs2d.ref)/v(tout)))
meas ac s2d_ref_hz when ref_db=-3 fall=1
foreach k 0 1 2 3 4 5 6 7
  let b2 = floor($k/4)
  let b1 = floor($k/2) - 2*b2
  let b0 = $k - 2*floor($k/2)
  alterparam c2=$&b2
  alterparam c1=$&b1
  alterparam c0=$&b0
  reset
  op
  let outp_dc = v(tout)
  let s2d_cm = (v(sp)+v(sn))/2
  let tia_ma = -i(Vddt)*1000
  echo "reach code $k:"
  print outp_dc s2d_cm tia_ma
  ac dec 20 1e6 2e10
  let zt_db = db(abs(v(tout)))
  meas ac zt_dbohm find zt_db at=2e7
  let thr = zt_dbohm - 3
  meas ac bw_hz when zt_db=thr fall=last
end
.endc
.end
