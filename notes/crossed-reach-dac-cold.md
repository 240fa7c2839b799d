# crossed: the reach DAC loses its upper codes at ss, 1.14 V, -40 C

**Symptom:** bench frontend_lr at ss, 1.14 V, -40 C (res, cap wcs; `signoff sim` with a configuration
holding the crossed conditions as corners, schematic): the tail sum of Gf1's pair (feedback + dummy)
is 177, 179 and 95 uA at codes 0, 3 and 7 (spread 99 % over the codes, against 5 %; 29 / 60 / 21 % at
tt / ss / ff), and the transimpedance at tia.outp stops moving above code 3 (65.7, 65.8, 65.5, 65.3,
65.2 dBOhm at codes 3 to 7; 69.5 at code 0). Design-time deck bench/frontend_ac.sp at the same
condition: 65.7 to 65.2 dBOhm over codes 3 to 7.

**Cause:** the feedback tails (XNt1, XNt2, 8u/0.5u mirrored from a 1u/0.5u diode) sit at the
feedback pairs' common source, vq less the pair's Vgs; at -40 C the threshold is ~0.1 V higher and
the supply 1.14 V, so the tails leave saturation as the code raises their current, and the added
units go nowhere. XNt1 at codes 0 / 3 / 7: 32 / 81 / 95 uA at vds 0.202 / 0.151 / 0.141 V against a
saturation voltage of 0.126 / 0.166 / 0.176 V (at tt: 37 / 118 / 178 uA, vds 0.247 / 0.170 / 0.137 V
against 0.155 / 0.223 / 0.277 V; operating point of bench/frontend_ac.sp's circuit, PSP's vdss).

**Fix:** with the reach code's redesign [L6] (tails with headroom over the corners and the crossed
conditions, constant sum within 5 %); the TIA works here (gain 69.5 dBOhm, 3.48 GHz without the trace,
Zin 52 ohm, loops in range), so nothing is changed in this step. Listed
in signoff/pending as target_reach_dac_sum; the spread at the other crossed conditions is 26 to 31 % (docs/corners.md).
