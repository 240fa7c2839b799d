# tia: 16 um feedback pairs made Gf1's loop peak by 14 dB at 6.3 GHz

**Symptom:** after the reach DAC's tails were widened and the feedback pairs went from 4 to 16 um (to
leave the tails headroom), the TIA's own response (300 fF and pad, no trace; design-time deck
runs/tia/explore.py, schematic) peaked by +14.2 dB at 6.3 GHz at ff, code 7, +10.7 dB at code 3,
+8.1 dB at tt, code 7; behind the trace bench frontend_lr's bw_ghz at the TIA output jumped to 5 to
7 GHz at codes 6 and 7 (the last -3 dB crossing sat past the bump).
**Cause:** Gf1's loop (na -> stage 1 -> stage 2 -> Mf1 -> na) has three poles; the wider stage 1 (28 um,
gain ~4.4) and the 16 um pair (gm ~1.5 mS at ff, code 7) gave it a loop gain of ~4 and too little phase
margin. With Gf1's signal device tied to vq the peak was gone; with Gf2's it stayed.
**Fix:** feedback and dummy pairs 8 um (ng 2); RL1 3 um wide to keep the bandwidth behind the trace at
ss. Worst peak over codes 0, 3, 7 at tt, ss, ff and ss 1.14 V -40 C: +3.7 dB at 7.1 GHz (ff, code 7);
+0.7 dB at ff, code 3; none at tt and ss. The tails keep >= 0.17 V at ss (saturation ~0.17 V at
code 7) and the tail sum stays within 2.4 % (bench frontend_lr at tt, ss, ff).
