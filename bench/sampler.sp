* sampler design deck (anser-rx): clk-to-q against overdrive, offset by a slow ramp, clock and input load
* Run: python3 tools/ngrun.py --corner ss --dir runs/sampling bench/sampler.sp
* header.spice (written by ngrun) sets the corner's models, temperature and vdd. For the offset spread,
* the same deck runs with the header's mos_<corner> section swapped for mos_<corner>_mismatch and
* ".option seed=N" added (notes/sampler-offset.md gives the loop).
.include header.spice
.include /work/main/spice/sampler.sp
.param T=1.6075n vcm=0.85 od=1m
.param tr=40p
vdd vdd 0 {vdd}
vss vss 0 0
* clock: CMOS 622.08 MHz, 50 % duty, 40 ps edges, rising at 0, T, 2T, ...
vck clk 0 pulse(0 {vdd} 0 {tr} {tr} {T/2-tr} {T})
* differential input: sign flips at 0.75 T every period pair, so q = 1 at the evaluations at T, 3T, ...
* and q = 0 at 2T, 4T, ...; od is the differential overdrive inp - inn
vs sgn 0 pulse(-1 1 {0.75*T} 20p 20p {T-20p} {2*T})
bp inp 0 v={vcm + od/2*v(sgn)}
bn inn 0 v={vcm - od/2*v(sgn)}
* load: one demux flop input plus wire on each output
cq q 0 4f
cqb qb 0 4f
xs inp inn clk q qb vdd vss sampler
* ramp: a second cell, differential input swept -ramp -> +ramp over ncyc periods and back; the first
* evaluation that gives q2 = 1 on the way up and q2 = 0 on the way down mark the two trip points:
* offset = their mean, hysteresis = their difference (resolution 2 ramp / ncyc)
.param ramp=5m ncyc=64
vramp rmp 0 pwl(0 {-ramp} {ncyc*T} {ramp} {2*ncyc*T} {-ramp})
bp2 inp2 0 v={vcm + v(rmp)/2}
bn2 inn2 0 v={vcm - v(rmp)/2}
xs2 inp2 inn2 clk q2 qb2 vdd vss sampler
cq2 q2 0 4f
cqb2 qb2 0 4f

.control
set first = 1
foreach odv 1m 3m 10m 30m 100m
  alterparam od = $odv
  reset
  tran 2p 12.86n
  let vh = v(vdd)[0]/2
  meas tran tcq_rise trig v(clk) val=$&vh rise=1 td=4.5n targ v(q) val=$&vh rise=1 td=4.5n
  meas tran tcq_fall trig v(clk) val=$&vh rise=1 td=6.2n targ v(q) val=$&vh fall=1 td=6.2n
  echo "overdrive $odv: tcq_rise_s = $&tcq_rise tcq_fall_s = $&tcq_fall"
  if $first = 1
* clock load: charge the clock source delivers over one rising edge (two cells on it), over vdd
    meas tran qck integ i(vck) from=3.1n to=3.3n
    let cclk_ff = -qck/(2*vh)*1e15/2
    print cclk_ff
    set first = 0
  end
end
* offset and hysteresis ramp (xs meanwhile at 1 mV)
alterparam od = 1m
reset
tran 4p 210n
let vh = v(vdd)[0]/2
let tup = 64*1.6075e-9
meas tran t_up when v(q2)=$&vh rise=1
meas tran t_dn when v(q2)=$&vh fall=1 td=$&tup
let trip_up_mv = (-5 + 10*t_up/tup)
let trip_dn_mv = (5 - 10*(t_dn-tup)/tup)
let offset_mv = (trip_up_mv + trip_dn_mv)/2
let hysteresis_mv = trip_up_mv - trip_dn_mv
print trip_up_mv trip_dn_mv offset_mv hysteresis_mv
.endc
.end
