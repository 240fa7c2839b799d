* la ac bench (design-time deck): operating point, small-signal gain, -3 dB bandwidth, offset-loop
* high-pass corner, input capacitance and conductance, at input common modes 0.9, 0.8 and 1.0 V; the
* loop's DC correction of a 10 mV input offset; the DC solution from a far nodeset.
*   python3 tools/ngrun.py --corner tt --dir runs/la bench/la_ac.sp      (also ss, ff)
.include header.spice
.include /work/main/spice/la.sp
.param vcm=0.9                        $ S2D output common mode, 0.8 to 1.0 V
vsup vdd 0 {vdd}
vgnd vss 0 0
iref 0 nref 50u                       $ 50 uA into the iref pin, as the bias block's PMOS mirror gives it
vrefm nref iref 0                     $ ammeter
vip inp 0 dc {vcm} ac 0.5
vin inn 0 dc {vcm} ac -0.5
XLA inp inn outp outn vdd vss iref la
cs_p outp 0 40f                       $ 8 StrongARM inputs x 5 fF
cs_n outn 0 40f
cw_p outp 0 30f                       $ estimated wire load, as in rx_slice (~150 um a side)
cw_n outn 0 30f
.control
* at the S2D's common modes 0.9 (nominal), 0.8 and 1.0 V
foreach vc 0.9 0.8 1.0
alterparam vcm = $vc
reset
echo vcm_in = $vc
op
let idd_ma = -i(vsup)*1e3
let i_iref_ua = i(vrefm)*1e6
let vout_cm = (v(outp)+v(outn))/2
let vout_dm_mv = (v(outp)-v(outn))*1e3
let v1_cm = (v(xla.o1p)+v(xla.o1n))/2
let v2_cm = (v(xla.o2p)+v(xla.o2n))/2
let v3_cm = (v(xla.o3p)+v(xla.o3n))/2
print idd_ma i_iref_ua vout_cm vout_dm_mv v1_cm v2_cm v3_cm v(xla.t1) v(xla.t2) v(xla.t3) v(xla.t4) v(xla.ts) v(iref)
let itail1_ma = @n.xla.xmt1.nsg13_lv_nmos[ids]*1e3
let itail2_ma = @n.xla.xmt2.nsg13_lv_nmos[ids]*1e3
let itail3_ma = @n.xla.xmt3.nsg13_lv_nmos[ids]*1e3
let itail4_ma = @n.xla.xmt4.nsg13_lv_nmos[ids]*1e3
let itails_ma = @n.xla.xmts.nsg13_lv_nmos[ids]*1e3
print itail1_ma itail2_ma itail3_ma itail4_ma itails_ma
ac dec 50 1e3 2e10
let gd = db(v(outp)-v(outn))
meas ac gain_db find gd at=1e8
let g3 = gain_db - 3
meas ac f3db_hi when gd=g3 fall=last
meas ac f3db_lo when gd=g3 rise=1
meas ac peak_db max gd from=1e7 to=2e10
let cin = -imag(i(vip))/(2*pi*frequency*0.5)   $ per input pin, differential drive
let gin = -real(i(vip))/0.5
meas ac cin_ff_1g find cin at=1e9
meas ac gin_min min gin from=1e6 to=2e10
end
* offset loop at DC, nominal common mode: 10 mV differential input offset -> output offset, loop closed
alterparam vcm = 0.9
reset
alter vip dc = 0.905
alter vin dc = 0.895
op
let vos_out_mv = (v(outp)-v(outn))*1e3
print vos_out_mv
* the loop's DC solution from a far start (fbp high, fbn low): the same balanced point must come back
alter vip dc = 0.9
alter vin dc = 0.9
nodeset v(xla.fbp)=1.1 v(xla.fbn)=0.5 v(outp)=1.1 v(outn)=0.6
op
let vout_dm_nodeset_mv = (v(outp)-v(outn))*1e3
print vout_dm_nodeset_mv
.endc
.end
