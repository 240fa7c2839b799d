* la - limiting amplifier of anser-rx (IHP SG13G2, sg13_lv devices, 1.2 V)
*
* Four resistively loaded NMOS differential pairs in cascade, each non-inverting as wired
* (pair device "a" takes the + input and drives the - output), with an offset-cancellation loop
* after the reference paper's section 4.2 (offset subtractor and cancellation circuit): the output DC
* is taken through an rppd + cap_cmim low-pass and fed to a subtractor pair that shares stage 1's loads.
*
* Sizing rules used below (numbers from bench/la_ac.sp and bench/la_tran.sp, schematic):
*  - a stage's gain is gm*RL = (gm/Id)*(Itail*RL)/2: at a given limited swing the gain is set by gm/Id,
*    and the stage's gain-bandwidth by the fT that gm/Id allows. Gain stages 1-3 run at ~20 uA/um
*    (gm/Id ~ 10, fT ~ 22 GHz) with a 1.3 Vppd full-switching swing; stage 4 at ~10 uA/um, 0.8 Vppd;
*    tails rise along the chain (1.5, 1.6, 2.0, 2.65 mA) because stage 3 drives the wide stage-4 pair
*    and stage 4 the fixed sampler and wire load;
*  - stages 1-3 load straight from vdd (no common-mode resistor), output CM = vdd - Itail*RL/2 ~ 0.86 V,
*    which leaves the next tail ~0.25-0.3 V;
*  - stages 2-4 carry neutralisation capacitors (gate of one device to the drain of the other, ~1.1 fF
*    per um of pair width, about 3x the pair's own Cgd) that cancel the Miller part of each stage's input,
*    i.e. of the previous stage's load (in the design sweeps at ~8 mA, plain pairs gave 27-29 dB at
*    1.2-1.5 GHz; with them the chain makes 33 dB at 2.6 GHz, notes: la-gain-bandwidth). Sized for ~2 dB
*    peaking at ss (cmim +10 %) and >= 2.5 GHz at ff (cmim -10 %). Stage 1's is kept small so that the
*    LA input shows its driver no negative conductance worth the name (notes: la-neutralisation);
*  - tails mirror the 50 uA at the iref pin from one diode (XMB, 8u/1u); a tail is n units of 8u/1u,
*    with ~6 % more units than the nominal ratio because the tails sit at Vds ~0.3 V, the diode at 0.44 V
*    (notes: la-tail-mirror);
*  - MOS diffusions: ng fingers of w/ng, 0.34 um long per strip; drain strips ng/2, source strips ng/2+1.
*
.subckt la inp inn outp outn vdd vss iref

* ---- reference: the 50 uA from the bias block terminates here
XMB   iref iref vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u  $ unit: 50 uA, Vgs ~0.44 V

* ---- stage 1: input pair, Itail ~1.5 mA, RL 433 ohm (1.3 Vppd limit), CM ~0.85 V incl. the subtractor's 0.2 mA
XRL1a vdd o1n vss rppd w=2u l=3.073u b=0          $ 433 ohm
XRL1b vdd o1p vss rppd w=2u l=3.073u b=0
XM1a  o1n inp t1 vss sg13_lv_nmos w=37.5u l=0.13u ng=10 ad=6.375p as=7.65p pd=40.9u ps=49.08u  $ 0.75 mA a side, 20 uA/um
XM1b  o1p inn t1 vss sg13_lv_nmos w=37.5u l=0.13u ng=10 ad=6.375p as=7.65p pd=40.9u ps=49.08u
XMT1  t1 iref vss vss sg13_lv_nmos w=256u l=1u ng=128 ad=43.52p as=44.2p pd=299.5u ps=304.2u  $ 32 units; Vds ~0.3 V at 0.9 V input CM
XCN1a inp o1p cap_cmim w=4.08u l=4.08u            $ 25 fF, light: input conductance stays >= -0.6 mS over corners
XCN1b inn o1n cap_cmim w=4.08u l=4.08u

* ---- offset subtractor: shares stage 1's loads; its gm is ~0.2 of the input pair's, so the loop gain is
*      ~0.2 x A2 A3 A4 (~6 at DC) and the high-pass corner ~ (1 + loop gain) x the low-pass corner
XMS1a o1p fbp ts vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u  $ fbp up pulls o1p down: negative feedback
XMS1b o1n fbn ts vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
XMTS  ts iref vss vss sg13_lv_nmos w=32u l=1u ng=16 ad=5.44p as=6.12p pd=37.44u ps=42.12u  $ 4 units, 0.2 mA

* ---- stage 2: Itail ~1.6 mA, RL 406 ohm
XRL2a vdd o2n vss rppd w=2u l=2.864u b=0          $ 406 ohm
XRL2b vdd o2p vss rppd w=2u l=2.864u b=0
XM2a  o2n o1p t2 vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u
XM2b  o2p o1n t2 vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.08u
XMT2  t2 iref vss vss sg13_lv_nmos w=272u l=1u ng=136 ad=46.24p as=46.92p pd=318.2u ps=322.9u  $ 34 units
XCN2a o1p o2p cap_cmim w=5.34u l=5.34u            $ 43 fF
XCN2b o1n o2n cap_cmim w=5.34u l=5.34u

* ---- stage 3: Itail ~2.0 mA, RL 325 ohm; drives the wide stage-4 pair, so it gets more current
XRL3a vdd o3n vss rppd w=2u l=2.237u b=0          $ 325 ohm
XRL3b vdd o3p vss rppd w=2u l=2.237u b=0
XM3a  o3n o2p t3 vss sg13_lv_nmos w=50u l=0.13u ng=12 ad=8.5p as=9.917p pd=54.08u ps=63.09u
XM3b  o3p o2n t3 vss sg13_lv_nmos w=50u l=0.13u ng=12 ad=8.5p as=9.917p pd=54.08u ps=63.09u
XMT3  t3 iref vss vss sg13_lv_nmos w=336u l=1u ng=168 ad=57.12p as=57.8p pd=393.1u ps=397.8u  $ 42 units
XCN3a o2p o3p cap_cmim w=5.97u l=5.97u            $ 53 fF
XCN3b o2n o3n cap_cmim w=5.97u l=5.97u

* ---- stage 4 (output): Itail ~2.65 mA, RL 154 ohm -> ~0.8 Vppd limited into 8 sampler inputs + wire;
*      a 54 ohm common-mode resistor sets the output CM to ~0.86 V (~0.78 V at ss, ~0.93 V at ff)
XRC4  vdd c4 vss rppd w=8u l=1.393u b=0           $ 54 ohm, carries the whole tail
XRL4a c4 outn vss rppd w=4u l=2.101u b=0          $ 154 ohm
XRL4b c4 outp vss rppd w=4u l=2.101u b=0
XM4a  outn o3p t4 vss sg13_lv_nmos w=130u l=0.13u ng=32 ad=22.1p as=23.48p pd=140.9u ps=149.7u  $ 10 uA/um: gain, its own pole is well above the chain's
XM4b  outp o3n t4 vss sg13_lv_nmos w=130u l=0.13u ng=32 ad=22.1p as=23.48p pd=140.9u ps=149.7u
XMT4  t4 iref vss vss sg13_lv_nmos w=440u l=1u ng=220 ad=74.8p as=75.48p pd=514.8u ps=519.5u  $ 55 units
XCN4a o3p outp cap_cmim w=9.62u l=9.62u           $ 139 fF
XCN4b o3n outn cap_cmim w=9.62u l=9.62u

* ---- offset loop low-pass: 2 x 200 kohm rppd and an 8 pF floating cmim (differential tau = 2RC = 3.2 us,
*      ~50 kHz); the closed-loop high-pass corner is 0.24-0.47 MHz over the corners (bench/la_ac.sp)
XRFp  outp fbp vss rppd w=0.5u l=390u b=0         $ ~200 kohm (folded in layout)
XRFn  outn fbn vss rppd w=0.5u l=390u b=0
XCF   fbp fbn cap_cmim w=73u l=73u                $ ~8 pF
.ends la
