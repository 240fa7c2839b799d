* s2d: single-to-differential stage of anser-rx (second cut, schematic: noise bandwidth set here).
* Ports: in outp outn vdd vss iref
*   in     from tia.outp (DC ~0.75 V); the other side of the pair sees in's mean through an
*          rppd + cap_cmim low-pass (corner <= 200 kHz at every corner)
*   outp   drain of the input-side device: rises when tia.outp falls, i.e. when the photocurrent rises
*   outn   drain of the reference-side device
*   iref   50 uA from bias.out1, ended in a diode-connected NMOS and mirrored to two tails
* A source-degenerated differential pair with rppd loads: gain gm*RL/(1+gm*RS/2) ~ 3.9 dB single-in to
* differential out, common mode vdd - RL*I/2 ~ 0.89 V (tt; 0.84 ss, 0.95 ff) for the LA's NMOS pair.
* MOS junctions: fingers of width w/ng, 0.34 um diffusion each side (ad = as = w*0.34u).
.subckt s2d in outp outn vdd vss iref
* 50 uA diode; L = 0.26u matches the tails' length
XNref iref iref vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* two tails, 20 x the diode: ~0.83 mA each at tt (they sit at Vds ~0.14 V, near triode)
XNt1 s1 iref vss vss sg13_lv_nmos w=80u l=0.26u ng=16 ad=27.2p as=27.2p pd=170.9u ps=170.9u
XNt2 s2 iref vss vss sg13_lv_nmos w=80u l=0.26u ng=16 ad=27.2p as=27.2p pd=170.9u ps=170.9u
* input pair: wide so that its Vgs leaves the tails ~0.14 V at tia.outp's ~0.76 V; short L for bandwidth
XM1 outp in s1 vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=10.88p as=10.88p pd=69.44u ps=69.44u
XM2 outn ref s2 vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=10.88p as=10.88p pd=69.44u ps=69.44u
* degeneration between the sources, ~180 Ohm: sets the gain, widens the linear range
XRS s1 s2 vss rppd w=4u l=2.6u b=0
* noise bandwidth [L1]: 25 fF across the outputs (~50 fF a side for the differential signal) takes
* the stage from ~5.8 to 3.9 / 3.6 / 4.1 GHz at tt / ss / ff (LA-loaded, bench tia_ac), so the chain
* behind the trace ends at 1.8 to 1.9 GHz at code 0 and rolls off steeply instead of passing the input
* noise, which rises with frequency, on to the LA's ~2.6 GHz
XCf outp outn cap_cmim w=4u l=4u
* loads ~370 Ohm: ~0.31 V drop puts the outputs' common mode near 0.89 V
XRL1 vdd outp vss rppd w=4u l=5.5u b=0
XRL2 vdd outn vss rppd w=4u l=5.5u b=0
* reference: the input's mean, rppd ~215 kOhm + cap_cmim 5 pF: 120, 146, 182 kHz at ss, tt, ff
XRref in ref vss rppd w=0.5u l=420u b=0
XCref ref vss cap_cmim w=58u l=58u
.ends s2d
