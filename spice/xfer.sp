* xfer - moves the edge slice's eight streams into the data slice's ck311 domain (anser-rx) [R1]
* e_in7..e_in0: the edge demux's outputs, launched on ck311e's falling edge. ck311e leads ck311 by
* delta = 0 to 376 ps (edge code = phi, data code = phi + 8 + offset, offset -8..+7: 0 to 15 codes).
* e_out7..e_out0: launched on ck311's falling edge, like the data word d.
*
* Two flops a bit: x = e_in captured on ck311 rising, half a 311.04 MHz period (T = 1607.5 ps) after
* the data launch edge; e_out = x launched on the next ck311 falling edge. e_in moves at
* (ck311 fall) - delta + tcq, so the first capture has T + delta - tcq of setup (>= 1.4 ns) and
* T - delta + tcq of hold (>= 1.2 ns); the second has about T either side.
* Latency: the edge word launched with data word n (same two 622 MHz periods, ck311e leading by
* delta) leaves e_out with data word n + 1: the transfer costs one word (one ck311 cycle). The RTL
* pairs e_out of cycle n + 1 with d of cycle n (delay d by one ck311 cycle), then e[m] lies between
* d[m-1] and d[m] of the same word (e[0] between d[7] of the word before and d[0]).
* ck311e is not used inside: the timing needs only the bound on delta above; the pin stays so the
* port list is the interface's.
*
* Flip-flops are the file's own (xfr_ff, the demux's cell renamed so that each file stands alone).

* inverter, sizes by parameter (diffusion 0.34 um per side)
.subckt xfr_inv a y vdd vss wn=0.4u wp=0.6u
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends xfr_inv

* master-slave flip-flop, captures d on ck rising (ckb = not ck); q drives ~10 fF
.subckt xfr_ff d ck ckb q vdd vss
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
.ends xfr_ff

.subckt xfer e_in7 e_in6 e_in5 e_in4 e_in3 e_in2 e_in1 e_in0 ck311e ck311
+ e_out7 e_out6 e_out5 e_out4 e_out3 e_out2 e_out1 e_out0 vdd vss
* clock buffer: ck311 arrives from the data demux's pin driver; local true and complement for 16
* flops (about 16 x 4 TG gates each, ~60 fF): 1u/1.6u
XB1 ck311 cb1 vdd vss xfr_inv wn=0.6u wp=1u
XB2 cb1 ckt vdd vss xfr_inv wn=1u wp=1.6u
XB3 ckt ckc vdd vss xfr_inv wn=1u wp=1.6u
* capture on ck311 rising (ckt rises with ck311)
XC0 e_in0 ckt ckc x0 vdd vss xfr_ff
XC1 e_in1 ckt ckc x1 vdd vss xfr_ff
XC2 e_in2 ckt ckc x2 vdd vss xfr_ff
XC3 e_in3 ckt ckc x3 vdd vss xfr_ff
XC4 e_in4 ckt ckc x4 vdd vss xfr_ff
XC5 e_in5 ckt ckc x5 vdd vss xfr_ff
XC6 e_in6 ckt ckc x6 vdd vss xfr_ff
XC7 e_in7 ckt ckc x7 vdd vss xfr_ff
* launch on ck311 falling (ckc rises)
XL0 x0 ckc ckt e_out0 vdd vss xfr_ff
XL1 x1 ckc ckt e_out1 vdd vss xfr_ff
XL2 x2 ckc ckt e_out2 vdd vss xfr_ff
XL3 x3 ckc ckt e_out3 vdd vss xfr_ff
XL4 x4 ckc ckt e_out4 vdd vss xfr_ff
XL5 x5 ckc ckt e_out5 vdd vss xfr_ff
XL6 x6 ckc ckt e_out6 vdd vss xfr_ff
XL7 x7 ckc ckt e_out7 vdd vss xfr_ff
.ends xfer
