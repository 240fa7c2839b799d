* tia: transimpedance amplifier of anser-rx (second cut, schematic: sized for noise, reach code, slow loop).
* Ports: in outp vdd vss iref reach2 reach1 reach0
*   in     photocurrent flows into it (0 to 400 uA mean); DC 0.21/0.23/0.24 V at ss/tt/ff
*   outp   single-ended, falls when the photocurrent rises; DC held near the replica level vq
*          (within 10 mV of vq for 0 to 400 uA at ss, tt, ff)
*   iref   50 uA flows in from bias.out0; ended in a diode-connected NMOS here and mirrored
*   reach2..0  long-reach feedback code, CMOS levels (0 or vdd); base 1 + code units bias the feedback
* Topology: regulated cascode input whose booster is fed through a PMOS source follower (reference
* paper, section 3.1.1, Fig. 3(c)); three common-source stages with intersecting active feedback
* (equations 6 to 9): Gf1 from the stage-2 output back to the stage-1 input, Gf2 from the stage-3
* output to the stage-2 input. A constant-sum DAC gives base + code units to the feedback pairs and
* 7 - code units to dummy pairs on the same nodes, so a code step leaves the load currents alone [R6].
* A slow loop (rppd + cap_cmim integrator, 5-transistor OTA) sinks the mean photocurrent at the
* input and holds outp at vq.
* Noise [L1]: behind the long-reach trace the source admittance at the input (trace, photodiode, pad)
* is 5 to 27 mS from 0.25 to 1.75 GHz, so the booster path's input voltage noise (follower, booster,
* booster load) times that admittance dominated. The follower and booster now carry 1.1 and 2.2 mA
* (gm ~22 and ~17 mS, tt) instead of 0.22 and 0.52 mA; at low frequency the input's bias current
* (RB, sink) and RL1 set the floor. Supply current 7.0 mA at tt (5.7 ss, 8.7 ff), 3.7 mA before.
* Node names: na = RGC output / stage-1 input, nb = stage-1 output, nc = stage-2 output.
* MOS junctions: fingers of width w/ng, 0.34 um diffusion each side (ad = as = w*0.34u).
* Resistor values are rppd at tt (about 260 ohm a square plus ~35 ohm of ends).
.subckt tia in outp vdd vss iref reach2 reach1 reach0

*** bias: iref into a diode, mirrored
* 50 uA diode; long L for matching and output resistance
XNref iref iref vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u
* 50 uA leg that sets the PMOS bias line nbp
XNbp nbp iref vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u
* PMOS diode, 50 uA: bias for the DAC units
XPbd nbp nbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
* low-pass (50 kOhm, 2 pF: ~1.6 MHz) on the PMOS bias line: keeps the bias chain's noise off the
* DAC units, whose current reaches the stage inputs through the feedback and dummy pairs
XRbf nbp nbpf vss rppd w=0.5u l=96u b=0
XCbf nbpf vdd cap_cmim w=36u l=36u

*** regulated cascode input
* input bias resistor, ~290 ohm: carries ~0.8 mA of M1's 1.7 mA at the 0.23 V input level, so the
* sink below stays narrow (its gm sets the slow loop's gain). At a given current and headroom a
* resistor has half the noise current of a MOS source
XRB in vss vss rppd w=2u l=2u b=0
* common-gate input device, ~1.7 mA at tt, gm ~18 mS (moderate inversion, 5 um fingers): with the
* booster loop Zin ~23 ohm at 1.5 GHz (31 at ss). A low Zin keeps the trace's loss off the response:
* into 25 ohm the trace is -1.6 dB at 1.75 GHz, into 50 ohm -4.6 dB
XM1 na ng1 in vss sg13_lv_nmos w=90u l=0.13u ng=18 ad=30.6p as=30.6p pd=192.24u ps=192.24u
* RGC load, ~380 ohm: ~0.65 V drop puts na at the stage-1 input level; its 4kT/R is input-referred
* directly, so it is the largest value that leaves M1 the current that Zin and the bandwidth need
XRL1 vdd na vss rppd w=3u l=4u b=0
* PMOS source follower: gate on the input, lifts the booster's gate by |Vgsp| (Fig. 3(c)); body
* tied to its own source (own n-well) so it has no body effect. Wide (780 um in 6 um fingers) so it
* runs near weak inversion at ~1.1 mA: gm ~22 mS for the lowest input noise voltage per ampere,
* and its small |Vgs| (~0.43 V) raises the input level to ~0.24 V, the headroom of RB and the sink
XMsf vss in ns ns sg13_lv_pmos w=780u l=0.13u ng=130 ad=265.2p as=265.2p pd=1648.4u ps=1648.4u
* follower's load: ~490 ohm, ~1.1 mA, through rppd rather than a PMOS source, whose channel noise
* (~2x that of the resistor at this headroom) would reach the input through the booster loop
XRsf vdd ns vss rppd w=2u l=3.5u b=0
* booster common-source device, ~2.2 mA, gm ~17 mS: its noise is the second term of the input noise
* voltage; its Vgs (~0.67 V) less the follower's |Vgs| sets the input level
XM2 ng1 ns vss vss sg13_lv_nmos w=48u l=0.13u ng=12 ad=16.32p as=16.32p pd=104.16u ps=104.16u
* booster load, ~165 ohm (~0.36 V drop): booster gain ~2.8 with the follower's ~0.9
XRD2 vdd ng1 vss rppd w=2u l=1u b=0

*** mean-photocurrent sink, driven by the slow loop: M1's current less V(in)/RB plus the mean
*** photocurrent, ~0.9 mA at long reach, ~1.3 mA at 400 uA (tt); gate 0.88 V at long reach and
*** 1.02 V at 400 uA (ss), the top of the OTA's range (outp then 10 mV under vq). Narrow (8 um) so
*** its gm (~3.5 mS) keeps the slow loop slow
XMsk in nsg vss vss sg13_lv_nmos w=8u l=0.15u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u

*** three common-source gain stages, rppd loads
* stage 1: ~0.35 mA into ~1.07 kOhm; wide (28 um) for gm ~4 mS, since its noise voltage over RL1 is
* input-referred; its Vgs (~0.54 V) is the na level
XM3 nb na vss vss sg13_lv_nmos w=28u l=0.13u ng=14 ad=9.52p as=9.52p pd=65.52u ps=65.52u
XR3 vdd nb vss rppd w=2u l=8u b=0
* stages 2 and 3: ~0.53 mA into ~860 ohm, gm ~3.5 mS
XM4 nc nb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XR4 vdd nc vss rppd w=2u l=6.4u b=0
XM5 outp nc vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XR5 vdd outp vss rppd w=2u l=6.4u b=0
* replica stage at a quarter of the current, gate tied to drain: vq = the stages' self-bias level
XM6 vq vq vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XR6 vdd vq vss rppd w=0.5u l=6.4u b=0
* vq decoupling: the feedback pairs' reference gates kick it
XCq vq vss cap_cmim w=20u l=20u

*** intersecting active feedback (source-coupled pairs: signal half drains into the node fed back,
*** reference half (gate vq) drains into vdd). Pair devices 8 um: their Vgs at up to ~100 uA a side
*** leaves the tails >= 0.17 V at ss and 0.16 V at ss, 1.14 V, -40 C, at or above their saturation
*** voltage; wider pairs (16 um) raised Gf1's loop gain until the TIA peaked by 14 dB at 6.3 GHz at
*** ff, code 7 (notes/tia-feedback-peaking.md); at 8 um the worst peak is 3.7 dB (ff, code 7)
* Gf1: nc -> na
XMf1 na nc t1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
XMr1 vdd vq t1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
* tails 48u/0.5u (x8 of the 6u/0.5u diodes): saturation voltage ~0.2 V at code 7 (ss), so the sum
* stays constant over the codes (within 2.5 % at ss, tt, ff; 2.7 % at ss, 1.14 V, -40 C)
XNt1 t1 nf vss vss sg13_lv_nmos w=48u l=0.5u ng=12 ad=16.32p as=16.32p pd=104.16u ps=104.16u
* dummy of Gf1: same devices, both gates on vq, takes the complement current
XMd1a na vq u1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
XMd1b vdd vq u1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
XNu1 u1 nd vss vss sg13_lv_nmos w=48u l=0.5u ng=12 ad=16.32p as=16.32p pd=104.16u ps=104.16u
* Gf2: outp -> nb
XMf2 nb outp t2 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
XMr2 vdd vq t2 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
XNt2 t2 nf vss vss sg13_lv_nmos w=48u l=0.5u ng=12 ad=16.32p as=16.32p pd=104.16u ps=104.16u
* dummy of Gf2
XMd2a nb vq u2 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
XMd2b vdd vq u2 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
XNu2 u2 nd vss vss sg13_lv_nmos w=48u l=0.5u ng=12 ad=16.32p as=16.32p pd=104.16u ps=104.16u

*** constant-sum reach DAC: PMOS units (1 unit = 1/16 of the PMOS diode's 50 uA, 0.5 um fingers)
*** steered into the feedback diode nf or the dummy diode nd; the NMOS switch passes when its reach
*** line is high, the PMOS switch when it is low, so no inverter is needed. Switches 1 um a unit
* base: 1 unit, always to the feedback side (code 0 is never a dead TIA [R5])
XPu0 nf nbpf vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPu1 s1 nbpf vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSn1 s1 reach0 nf vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSp1 nd reach0 s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPu2 s2 nbpf vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u
XSn2 s2 reach1 nf vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
XSp2 nd reach1 s2 vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
XPu4 s4 nbpf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=4 ad=0.68p as=0.68p pd=6.72u ps=6.72u
XSn4 s4 reach2 nf vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=1.36p as=1.36p pd=10.72u ps=10.72u
XSp4 nd reach2 s4 vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=1.36p as=1.36p pd=10.72u ps=10.72u
* feedback and dummy diodes, mirrored x8 to the tails: tails 28/172 uA (feedback/dummy) at code 0, tt
XNf nf nf vss vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XNd nd nd vss vss sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

*** slow loop: outp through rppd into a 5-transistor OTA against vq; its output current charges
*** cap_cmim (the integrator) on the sink's gate. Unity gain Zt x gm_sink x gm_ota / (2 pi Ci):
*** high-pass corner 0.07 / 0.13 / 0.26 MHz at ss / tt / ff [L7]
* ~40 nA tail (0.5u/160u from the 50 uA diode, tt), the OTA pair in weak inversion: gm ~0.6 uS a side
XNot tot iref vss vss sg13_lv_nmos w=0.5u l=160u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMoa nmo vq tot vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMob nsg olp tot vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPoa nmo nmo vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPob nsg nmo vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* isolates outp from the OTA's gate (~40 kOhm)
XRlp outp olp vss rppd w=0.5u l=77u b=0
* integrator capacitor, 8 pF
XCi nsg vss cap_cmim w=73u l=73u
.ends tia
