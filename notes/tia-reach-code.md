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
signal and the best ratio, and still meets the TIA's 2.0 GHz design target at ss (row tia_bw: 1.75 GHz)
with 2.85 GHz (bench tia_ac).
**Finding:** behind the trace the code barely moves the bandwidth (1.29 to 1.37 GHz): the trace and the
input impedance set it, not the gain stages. The code trades 8 dB of gain (69.8 to 61.8 dBOhm at tt)
for the TIA's own bandwidth (3.9 to 5.7 GHz at tt, design-time deck bench/frontend_ac.sp), which is what short reach needs (less compression), not
what long reach needs. The lane runs code 0 (bench/lane.py, REACH).

**At every code, behind the trace, to the LA output** (bench frontend_lr, all eight codes in one run,
`signoff sim` with a copy of signoff/rx.toml, schematic): the bandwidth from the photodiode to the LA
output is 1.26 to 1.44 GHz at ss over codes 0 to 7 (1.49 to 1.59 at tt, 1.59 to 1.64 at ff) against
the 1.75 GHz design target at ss, and the reach DAC's tail sum (feedback + dummy) moves by 28.6 %
(tt), 60.1 % (ss) and 21.0 % (ff) over the codes against 5 %: the sum first rises and then falls
with the code (Gf1's pair: 204, 229 and 178 uA at codes 0, 3 and 7, tt; 170, 195, 122 uA at ss). Both wait for the TIA's redesign (reach code and slow loop) and stand in signoff/pending.
