# tia: the long-reach noise was the booster path's voltage noise times the trace's admittance

**Symptom:** bench frontend_lr (300 fF -> lr_trace -> pad -> TIA -> S2D -> LA, code 0, schematic,
`signoff sim` with a design-time copy of signoff/rx.toml, 2026-12-20): noise at the LA output over the
whole band, referred to the photodiode, 2.17 / 2.33 / 1.89 uArms at tt / ss / ff against the 1.2 uArms
design target [L1]; PMOS follower 44 %, booster 25 %, booster load 10 %, follower load 6 % of the
output noise power at tt.

**Cause:** the follower and booster put a noise voltage en in series with the input; the booster loop
holds the input node on it, so it drives en x Ys into the source, Ys being everything at the input
but M1: trace, photodiode, pad, RB and the sink. Behind the trace that admittance is large and rises
with frequency: 4.7, 8.9, 16.8 and 27.2 mS at 0.25, 0.5, 1 and 1.75 GHz (plain .ac of the trace with
300 fF at its far end and the pad's 96 fF, looking in from the pad), against 2.8 mS for 450 fF at 1 GHz;
the short-circuit current gain of the trace is 1.03 to 1.29 over the same band. The first cut's en was
~3.6 nV/sqrt(Hz) (follower gm 2.2 mS, booster 3.7 mS), so the photodiode-referred density rose from
27 pA/sqrt(Hz) at 0.25 GHz to 83 at 2 GHz. Below ~0.5 GHz the floor is set by M1's bias current: RB
and the sink carry it at the input level V_in and RL1 at its drop, 4kT I_M1 (1/V_in + 1/V_RL1).
Referred to the photodiode the density does not depend on Zin, so the noise over the chain grows with
the bandwidth behind the trace (about as la_bw^1.5).

**Fix (spice/tia.sp, spice/s2d.sp):** follower 780 um in weak inversion at 1.1 mA (gm 22 mS at tt,
|Vgs| 0.43 V, which also lifts the input to 0.23 V), booster 48 um at 2.2 mA (gm 17 mS) with a 165 ohm
load, first gain stage 28 um (its noise over RL1 is input-referred), RB carrying half of M1's current;
the chain's noise bandwidth is set in the S2D by 25 fF across its outputs, so the response behind the
trace ends near 1.8 GHz at ss and falls steeply instead of passing the rising density to the LA's
2.6 GHz. The TIA draws 7.0 mA at tt instead of 3.7 (+3.8 mW).

**Result** (bench frontend_lr, schematic, code 0): 1.277 / 1.360 / 1.138 uArms at tt / ss / ff, la_bw
1.878 / 1.793 / 1.903 GHz. The design target of 1.2 uArms is met at ff and missed at tt and ss.

**Three attempts** (design-time deck runs/tia/explore.py: bench frontend_lr's circuit at one code,
schematic, ss unless said):
1. Booster path alone (follower 120 um, booster 27 um at ~1.2 mA, RD2 shorter, RB longer): 1.25 uArms
   at tt, 1.33 at ss, but la_bw fell to 1.29 (tt) and 0.97 GHz (ss): the wide follower and the
   weaker input device raised Zin (64 ohm at ss), and the trace's loss into a higher impedance
   (-4.6 dB at 1.75 GHz into 50 ohm, -1.6 dB into 25 ohm) cut the bandwidth.
2. The same with a low Zin (M1 48 um, RL1 4 um wide, ~1.3 mA): la_bw 2.10 GHz, noise 2.07 uArms at
   ss; the bandwidth came back and the noise with it.
3. A coordinate search over eleven sizes (follower, its load, booster, its load, M1, RL1, stage 1, RB,
   S2D capacitor) minimising the noise at ss, code 0, with la_bw >= 1.82 GHz and a current cap: with
   5.5 mA at ss (7.0 at tt) 1.33 uArms at ss (the committed design, 1.36 after the feedback pairs
   went back to 8 um, notes/tia-feedback-peaking.md); with 6 mA at ss (7.4 at tt, still with 16 um
   pairs) 1.27 at ss and 1.22 at tt. On the committed design, 0.8 mA more in the follower and the
   booster (its load 2.8 um long, booster 60 um with a 0.8 um load) gives 1.253 / 1.332 / 1.120
   uArms at tt / ss / ff (deck): about 1.5 mA for each further 0.05 uArms.

**Why it stays open** (estimates from the figures above): at la_bw = 1.8 GHz the integral of
(en Ys / Ht)^2 with en = 1.3 nV/sqrt(Hz) is ~0.7 uArms, and the low-frequency floor of ~19
pA/sqrt(Hz) (M1's 1.4 to 1.7 mA through RB, the sink and RL1, stage 1, the dummy pairs) another ~0.8
uArms over the same band; the chain's real roll-off adds ~20 %. Halving en needs four times the
follower and booster gm (~+10 mA), and lowering the floor needs less M1 current, which raises Zin
and loses the bandwidth (attempt 1). The figure stands in
signoff/pending (target_tia_noise) with its best values; the locked sensitivity row is what it feeds.
