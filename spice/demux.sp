* demux - per-slice retime and 1:2 split, static CMOS (anser-rx) [R1, R2]
* One per slice. q_k comes from the sampler clocked on ph(90k) and changes clk-to-q after that edge.
*
* Stage 1 (retime): r_k = q_k captured on the slice's phase 180 deg later (q0 on ph180, q1 on ph270,
*   q2 on ph0, q3 on ph90): the sampler's clk-to-q (~500 ps at ss, 1 mV) leaves ~300 ps of setup.
* Divider: div0 = flop(not cksplit) on ph0, div90 = div0 on ph90, div180 = div90 on ph180,
*   div270 = div180 on ph270; ck311 = div90, buffered. Data slice: cksplit = its own ck311, so div0
*   toggles every period (/2). Edge slice: cksplit = the data slice's ck311, so both slices split the
*   same pair of 622 MHz periods into a word and each edge bit pairs with its data neighbours.
* Stage 2 (1:2): r_k changes just after ph(90k+180) and is captured on div(90k), whose edges come
*   180 deg later: f_k on div(90k) falling, g_k on div(90k) rising; f_k is re-captured on the next
*   rising edge (a_k), so a_k and g_k change together, on div(90k) rising. (The other choice,
*   re-capturing g_k on the falling edge, makes stream 1 change on div90's falling edge, the very
*   edge that launches stage 3: a race; see notes/demux-split-edge.md.)
* Stage 3: all eight captured and launched on ck311's falling edge [R2]; the RTL captures on ck311's
*   rising edge half a 311.04 MHz period later.
*
* Bit order: o[m] = bit 8n+m of the slice, m = 4j + k: o3..o0 = a3..a0 (period j = 0, the earlier
*   one), o7..o4 = g3..g0 (period j = 1). Edge bit e[m] of the edge slice is the sample half a UI
*   before data bit d[m] of the same word (the edge slice's clocks lead by 8 codes).
* Latency (schematic, by construction): bit m is sampled at the edge of ph(90k) in period j of the
*   pair and appears at o on the ck311 falling edge that comes (3.25 - j - k/4) x T after it, plus the
*   ph90 -> ck311 delay: 1.625 ck311 cycles for o0 down to 0.75 ck311 cycles for o7. Counted in
*   ck311 falling edges: the word's last sample (o7) is taken in the ck311 cycle before its launch.
*
* Flip-flops are the file's own: dmx_ff (rising edge on ck; swap ck and ckb for the falling edge),
* transmission-gate master-slave with static keepers, 16 devices.

* inverter, sizes by parameter (diffusion 0.34 um per side)
.subckt dmx_inv a y vdd vss wn=0.4u wp=0.6u
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends dmx_inv

* master-slave flip-flop, captures d on ck rising (ckb = not ck); q drives ~10 fF
.subckt dmx_ff d ck ckb q vdd vss
* master input gate, open while ck is low: 0.3u each side, ~15 ps into the master node
XT1N d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XT1P d ck m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* master inverter m -> mb: 0.4u/0.6u, drives the slave gate and the master keeper
XI1P mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XI1N mb m vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* master keeper mb -> mf -> m, closed while ck is high: minimum devices, overdriven by the input gate
XF1P mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XF1N mf mb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XT2N mf ck m vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XT2P mf ckb m vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
* slave input gate, open while ck is high
XT3N mb ck sl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XT3P mb ckb sl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* output inverter sl -> q: 0.5u/0.8u for ~10 fF of load (next flop, wire)
XI2P q sl vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XI2N q sl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* slave keeper q -> sf -> sl, closed while ck is low
XF2P sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XF2N sf q vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XT4N sf ckb sl vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XT4P sf ck sl vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
.ends dmx_ff

.subckt demux q0 q1 q2 q3 ph0 ph90 ph180 ph270 cksplit o7 o6 o5 o4 o3 o2 o1 o0 ck311 vdd vss
* local complements of the four phases (each drives ~4 flop clock pins): 0.4u/0.6u
XIP0 ph0 ph0b vdd vss dmx_inv
XIP1 ph90 ph90b vdd vss dmx_inv
XIP2 ph180 ph180b vdd vss dmx_inv
XIP3 ph270 ph270b vdd vss dmx_inv

* stage 1: retime each sampler output on the phase 180 deg after its own
XS10 q0 ph180 ph180b r0 vdd vss dmx_ff
XS11 q1 ph270 ph270b r1 vdd vss dmx_ff
XS12 q2 ph0 ph0b r2 vdd vss dmx_ff
XS13 q3 ph90 ph90b r3 vdd vss dmx_ff

* divider: div0 = not cksplit on ph0, then one quarter period later on each phase
XISP cksplit nsplit vdd vss dmx_inv
XD0 nsplit ph0 ph0b div0 vdd vss dmx_ff
XD1 div0 ph90 ph90b div90 vdd vss dmx_ff
XD2 div90 ph180 ph180b div180 vdd vss dmx_ff
XD3 div180 ph270 ph270b div270 vdd vss dmx_ff
* complements of the divided clocks (each drives three flop clock pins)
XID0 div0 div0b vdd vss dmx_inv
XID1 div90 div90b vdd vss dmx_inv
XID2 div180 div180b vdd vss dmx_inv
XID3 div270 div270b vdd vss dmx_inv

* ck311: div90 buffered twice. Internal copy ck311i/ck311ib clocks stage 3 (eight flops); the pin
* driver (1u/2u) takes cksplit of both slices, the transfer's clock buffer and the RTL's input
XIC1 div90 c1 vdd vss dmx_inv wn=0.6u wp=1u
XIC2 c1 ck311i vdd vss dmx_inv wn=1u wp=1.6u
XIC3 ck311i ck311ib vdd vss dmx_inv wn=0.6u wp=1u
XIC4 c1 ck311 vdd vss dmx_inv wn=1u wp=2u

* stage 2: f_k on div falling, re-captured as a_k on div rising; g_k on div rising
XF0 r0 div0b div0 f0 vdd vss dmx_ff
XA0 f0 div0 div0b a0 vdd vss dmx_ff
XG0 r0 div0 div0b g0 vdd vss dmx_ff
XF1 r1 div90b div90 f1 vdd vss dmx_ff
XA1 f1 div90 div90b a1 vdd vss dmx_ff
XG1 r1 div90 div90b g1 vdd vss dmx_ff
XF2 r2 div180b div180 f2 vdd vss dmx_ff
XA2 f2 div180 div180b a2 vdd vss dmx_ff
XG2 r2 div180 div180b g2 vdd vss dmx_ff
XF3 r3 div270b div270 f3 vdd vss dmx_ff
XA3 f3 div270 div270b a3 vdd vss dmx_ff
XG3 r3 div270 div270b g3 vdd vss dmx_ff

* stage 3: launch all eight on ck311 falling; o[4j+k]: a_k is period j = 0, g_k period j = 1
XO0 a0 ck311ib ck311i o0 vdd vss dmx_ff
XO1 a1 ck311ib ck311i o1 vdd vss dmx_ff
XO2 a2 ck311ib ck311i o2 vdd vss dmx_ff
XO3 a3 ck311ib ck311i o3 vdd vss dmx_ff
XO4 g0 ck311ib ck311i o4 vdd vss dmx_ff
XO5 g1 ck311ib ck311i o5 vdd vss dmx_ff
XO6 g2 ck311ib ck311i o6 vdd vss dmx_ff
XO7 g3 ck311ib ck311i o7 vdd vss dmx_ff
.ends demux
