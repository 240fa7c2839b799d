* Behavioural stand-in (bench side, development only): the demux plan of docs/interfaces.md in
* XSPICE flip-flops: retime on the phase 180 deg later, divided clocks on each phase, 1:2, launch on
* ck311's falling edge.
.subckt demux q0 q1 q2 q3 ph0 ph90 ph180 ph270 cksplit o7 o6 o5 o4 o3 o2 o1 o0 ck311 vdd vss
Aadc [q0 q1 q2 q3 ph0 ph90 ph180 ph270 cksplit] [dq0 dq1 dq2 dq3 c0 c90 c180 c270 dcs] dm_adc
* stage 1
A10 dq0 c180 NULL NULL r0 NULL dm_ff
A11 dq1 c270 NULL NULL r1 NULL dm_ff
A12 dq2 c0 NULL NULL r2 NULL dm_ff
A13 dq3 c90 NULL NULL r3 NULL dm_ff
* divided clocks
Adv0 dcs c0 NULL NULL NULL v0 dm_ff
Adv1 v0 c90 NULL NULL v90 NULL dm_ff
Adv2 v90 c180 NULL NULL v180 NULL dm_ff
Adv3 v180 c270 NULL NULL v270 NULL dm_ff
Ai0 v0 v0b dm_inv
Ai0i v0b v0i dm_inv
Ai90 v90 v90i dm_inv
Ai180 v180 v180i dm_inv
Ai270 v270 v270i dm_inv
* stage 2: even on the divided clock's rise, odd on its fall, re-captured on the rise
A20 r0 v0i NULL NULL a0 NULL dm_ff
A21 r1 v90 NULL NULL a1 NULL dm_ff
A22 r2 v180 NULL NULL a2 NULL dm_ff
A23 r3 v270 NULL NULL a3 NULL dm_ff
A30 r0 v0b NULL NULL b0 NULL dm_ff
A31 r1 v90i NULL NULL b1 NULL dm_ff
A32 r2 v180i NULL NULL b2 NULL dm_ff
A33 r3 v270i NULL NULL b3 NULL dm_ff
A40 b0 v0i NULL NULL c0b NULL dm_ff
A41 b1 v90 NULL NULL c1b NULL dm_ff
A42 b2 v180 NULL NULL c2b NULL dm_ff
A43 b3 v270 NULL NULL c3b NULL dm_ff
* stage 3: launch on ck311's falling edge
A50 c0b v90i NULL NULL x0 NULL dm_ff
A51 c1b v90i NULL NULL x1 NULL dm_ff
A52 c2b v90i NULL NULL x2 NULL dm_ff
A53 c3b v90i NULL NULL x3 NULL dm_ff
A54 a0 v90i NULL NULL x4 NULL dm_ff
A55 a1 v90i NULL NULL x5 NULL dm_ff
A56 a2 v90i NULL NULL x6 NULL dm_ff
A57 a3 v90i NULL NULL x7 NULL dm_ff
Adac [x0 x1 x2 x3 x4 x5 x6 x7 v90] [o0 o1 o2 o3 o4 o5 o6 o7 ck311] dm_dac
.model dm_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dm_ff d_dff(clk_delay=60p rise_delay=1p fall_delay=1p)
.model dm_inv d_inverter(rise_delay=1p fall_delay=1p)
.model dm_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends demux
