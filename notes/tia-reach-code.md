# tia: the hand-set long-reach code

Until the logic's reach search hands one over, benches tia_ac and frontend_lr use reach code 0
(base 1 unit to the feedback pairs, 7 to the dummies).

**How it was chosen:** frontend_lr at tt (300 fF -> trace -> pad -> TIA -> S2D, schematic) for codes
0, 1, 3, 7: single-bit pulse peak at tia.outp over the integrated output noise (1 MHz-2 GHz):

| code | Zt (dBOhm) | bw through the trace (GHz) | pulse peak (mV) | out noise (mVrms) | ratio |
|---|---|---|---|---|---|
| 0 | 69.8 | 1.29 | 60.0 | 5.41 | 11.1 |
| 1 | 67.4 | 1.33 | 45.3 | 4.17 | 10.9 |
| 3 | 64.5 | 1.35 | 32.4 | 3.02 | 10.7 |
| 7 | 61.8 | 1.37 | 23.7 | 2.21 | 10.7 |

(bench/frontend_lr.py --code N run by hand with the tt header, schematic of this cut.) Code 0 has the most
signal and the best ratio, and still meets the 2.0 GHz target at ss (2.85 GHz, bench tia_ac).
**Finding:** behind the trace the code barely moves the bandwidth (1.29 to 1.37 GHz): the trace and the
input impedance set it, not the gain stages. The code trades 8 dB of gain (69.8 to 61.8 dBOhm at tt)
for the TIA's own bandwidth (3.9 to 5.7 GHz at tt, design-time deck bench/frontend_ac.sp), which is what short reach needs (less compression), not
what long reach needs. The bench lane still uses code 3.
