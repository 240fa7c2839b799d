* tia: transimpedance amplifier of anser-rx (first cut, schematic).
* Ports: in outp vdd vss iref reach2 reach1 reach0
*   in     photocurrent flows into it (0 to 400 uA mean); DC 0.113/0.126/0.140 V at ss/tt/ff
*   outp   single-ended, falls when the photocurrent rises; DC held near the replica level vq
*          (0.75-0.77 V for 10 to 400 uA at ss, tt, ff)
*   iref   50 uA flows in from bias.out0; ended in a diode-connected NMOS here and mirrored
*   reach2..0  long-reach feedback code, CMOS levels (0 or vdd); base 1 + code units bias the feedback
* Topology: regulated cascode input whose booster is fed through a PMOS source follower (reference
* paper, section 3.1.1, Fig. 3(c)); three common-source stages with intersecting active feedback
* (equations 6 to 9): Gf1 from the stage-2 output back to the stage-1 input, Gf2 from the stage-3
* output to the stage-2 input. A constant-sum DAC gives base + code units to the feedback pairs and
* 7 - code units to dummy pairs on the same nodes, so a code step leaves the load currents alone [R6].
* A slow loop (rppd + cap_cmim integrator, 5-transistor OTA) sinks the mean photocurrent at the
* input and holds outp at vq.
* Node names: na = RGC output / stage-1 input, nb = stage-1 output, nc = stage-2 output.
* MOS junctions: fingers of width w/ng, 0.34 um diffusion each side (ad = as = w*0.34u).
.subckt tia in outp vdd vss iref reach2 reach1 reach0

*** bias: iref into a diode, mirrored
* 50 uA diode; long L for matching and output resistance
XNref iref iref vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u
* 50 uA leg that sets the PMOS bias line nbp
XNbp nbp iref vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u
* PMOS diode, 50 uA: bias for the follower's source and the DAC units
XPbd nbp nbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
* low-pass (50 kOhm, 2 pF: ~1.6 MHz) on the PMOS bias line: the noise of the bias chain would
* otherwise ride on the follower's current and reach the input through the booster loop
XRbf nbp nbpf vss rppd w=0.5u l=96u b=0
XCbf nbpf vdd cap_cmim w=36u l=36u

*** regulated cascode input
* input bias resistor, ~256 ohm: ~0.5 mA at tt. At a given current and headroom a resistor has half
* the noise current of a MOS source; the slow loop's sink carries the rest of M1's current
XRB in vss vss rppd w=2u l=1.7u b=0
* common-gate input device, ~0.8 mA at tt, gm1 ~7 mS: with the booster loop Zin ~46 ohm at 1.5 GHz
XM1 na ng1 in vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=8.16p as=8.16p pd=52.08u ps=52.08u
* RGC load, ~555 ohm: the first transimpedance; ~0.49 V drop puts na at the stage-1 input level
XRL1 vdd na vss rppd w=2u l=4u b=0
* PMOS source follower: gate on the input, lifts the booster's gate by |Vgsp| (Fig. 3(c));
* body tied to its own source (own n-well) so it has no body effect
XMsf vss in ns ns sg13_lv_pmos w=20u l=0.13u ng=4 ad=6.8p as=6.8p pd=42.72u ps=42.72u
* follower's load: ~200 uA through rppd rather than a PMOS source, whose channel noise (~2x that of
* the resistor at this headroom) would reach the input through the booster loop
XRsf vdd ns vss rppd w=2u l=17u b=0
* booster common-source device, ~0.52 mA, gm ~3.7 mS; its Vgs (~0.70 V) less the follower's |Vgs|
* sets the input level
XM2 ng1 ns vss vss sg13_lv_nmos w=9u l=0.13u ng=3 ad=3.06p as=3.06p pd=20.04u ps=20.04u
* booster load, ~815 ohm (~0.42 V drop): booster gain ~3 with the follower's ~0.85
XRD2 vdd ng1 vss rppd w=2u l=6u b=0

*** mean-photocurrent sink, driven by the slow loop: M1's current less V(in)/RB plus the mean
*** photocurrent, ~0.32 mA at long reach, ~0.7 mA at 400 uA; short L for its higher Vt (gate ~0.58 V
*** at long reach, above the OTA's lowest output)
XMsk in nsg vss vss sg13_lv_nmos w=20u l=0.15u ng=5 ad=6.8p as=6.8p pd=43.4u ps=43.4u

*** three common-source gain stages, rppd loads (~867 ohm), ~0.45-0.55 mA each, gm ~3.5 mS
XM3 nb na vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XR3 vdd nb vss rppd w=2u l=6.4u b=0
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
*** reference half (gate vq) drains into vdd)
* Gf1: nc -> na
XMf1 na nc t1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMr1 vdd vq t1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNt1 t1 nf vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
* dummy of Gf1: same devices, both gates on vq, takes the complement current
XMd1a na vq u1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMd1b vdd vq u1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNu1 u1 nd vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
* Gf2: outp -> nb
XMf2 nb outp t2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMr2 vdd vq t2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNt2 t2 nf vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
* dummy of Gf2
XMd2a nb vq u2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMd2b vdd vq u2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNu2 u2 nd vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u

*** constant-sum reach DAC: PMOS units (1 unit = 1/16 of the PMOS diode's 50 uA) steered into the
*** feedback diode nf or the dummy diode nd; the NMOS switch passes when its reach line is high, the
*** PMOS switch when it is low, so no inverter is needed
* base: 1 unit, always to the feedback side (code 0 is never a dead TIA [R5])
XPu0 nf nbpf vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPu1 s1 nbpf vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSn1 s1 reach0 nf vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSp1 nd reach0 s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPu2 s2 nbpf vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSn2 s2 reach1 nf vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XSp2 nd reach1 s2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPu4 s4 nbpf vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSn4 s4 reach2 nf vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSp4 nd reach2 s4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* feedback and dummy diodes, mirrored x8 to the tails: tails 37/167 uA (feedback/dummy) at code 0
XNf nf nf vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNd nd nd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

*** slow loop: outp through rppd into a 5-transistor OTA against vq; its output current charges
*** cap_cmim (the integrator) on the sink's gate
* ~0.25 uA tail: the loop's unity gain (Zt x gm_sink x gm_ota / 2 pi Ci) stays <= ~1.5 MHz at ff
XNot tot iref vss vss sg13_lv_nmos w=0.3u l=12u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMoa nmo vq tot vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMob nsg olp tot vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPoa nmo nmo vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPob nsg nmo vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* isolates outp from the OTA's gate (~40 kOhm)
XRlp outp olp vss rppd w=0.5u l=77u b=0
* integrator capacitor, 8 pF
XCi nsg vss cap_cmim w=73u l=73u
.ends tia
