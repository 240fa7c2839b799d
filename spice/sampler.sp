* sampler - StrongARM latch + set/reset output latch, untrimmed (anser-rx)
* inp/inn: LA output, CML, common mode 0.75 to 0.95 V. clk: CMOS 622.08 MHz from the interpolator.
* clk low: precharge (om, op, xm, xp to vdd; SR latch holds q). clk rising: evaluate; the side whose
* input is higher discharges its node first, so inp > inn pulls om low and sets q = 1.
* q/qb: CMOS, held by the output latch (drivers + keeper) until the next evaluation.
* Offset: input pair WL = 1.2 um^2 gives sigma(dVt) = 3.9 mV.um / sqrt(1.2) = 3.6 mV per device,
* 5.0 mV for the pair; the latch devices add to that referred to the input (Monte Carlo figure in
* notes/sampler-offset.md). Input load ~ one 4u/0.3u gate; clock load ~13 fF (bench/sampler.sp).
.subckt sampler inp inn clk q qb vdd vss
* tail: 6u/0.13u switch (two fingers): fast common-mode discharge of om/op; most of the ~13 fF clock load
XMT tail clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
* input pair: 4u/0.3u (WL = 1.2 um^2) for offset; L = 0.3u reaches that area at 4u of width
XMI1 xm inp tail vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMI2 xp inn tail vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* cross-coupled NMOS on the pair's drains: 2u/0.13u; their Vt spread (7.6 mV each) reaches the input
* divided by the pair's gain while the latch starts; minimum L for regeneration speed
XMN1 om op xm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2 op om xp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* cross-coupled PMOS: 1u/0.13u, regenerates the last part of the swing to vdd
XMP1 om op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP2 op om vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* precharge of the outputs and of the pair's drains (no memory of the last decision): 0.5u/0.13u,
* resets om/op within ~100 ps while clk is low; small, to keep the clock load near 10 fF
XMR1 om clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR2 op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR3 xm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR4 xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Output latch. Only the inverters s = not om, r = not op load om/op: their outputs are low during every
* precharge whatever the stored bit, so om and op see the same load at each decision. (A NAND SR latch
* on om/op, and then PMOS drivers gated by om/op, loaded the two sides by the stored state: > 10 mV and
* then ~1 mV of hysteresis, notes/sampler-hysteresis.md.)
* inverters s, r: 0.5u/0.4u, threshold ~0.55 V, below the loser's dip (~0.7 V at ss)
XBS1 s om vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBS2 s om vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XBR1 r op vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBR2 r op vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* sb = not s, rb = not r: gates of the pull-up drivers
XBS3 sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XBS4 sb s vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XBR3 rb r vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XBR4 rb r vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* drivers: q up through XQP when om fell (sb low), down through XQN when op fell (r high); qb mirrored.
* PMOS 1u, NMOS 0.6u: ~30 ps into one demux flop plus wire
XQP q sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XQN q r vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XQBP qb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XQBN qb s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* keeper: weak cross-coupled inverters, 0.3u/0.25u, hold q/qb while both drivers are off (precharge)
XKP1 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XKN1 q qb vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XKP2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XKN2 qb q vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends sampler
