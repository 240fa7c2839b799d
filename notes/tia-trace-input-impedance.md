# tia: behind the trace the bandwidth was set by the TIA's input impedance, not by the code

**Symptom:** behind the long-reach trace the photodiode-to-LA bandwidth was 1.26 GHz at ss (code 0)
while the same chain without the trace reached 2.47 GHz; no reach code brought it past 1.45 GHz
(bench frontend_lr, schematic) against 1.75 GHz [L6]; with the follower widened for noise it fell to
0.97 GHz (design-time deck runs/tia/explore.py, ss).
**Cause:** the trace's current transfer depends on what terminates it. A plain .ac of the photodiode
(300 fF) -> lr_trace -> 150 fF into a resistor R gives, at 1.75 GHz: R = 10 ohm +0.6 dB, 25 ohm
-1.6 dB, 50 ohm -4.6 dB, 100 ohm -8.7 dB (-3 dB points 3.9, 2.5, 1.18 and 0.50 GHz). The first cut's
Zin was 46 / 60 / 36 ohm at 1.5 GHz (tt / ss / ff), and the slow -2 dB/GHz slope that the trace's skin
loss leaves put the -3 dB point anywhere between 1.3 and 1.8 GHz with a few tenths of a dB. The
feedback code changes the gain stages, not the input, so it hardly moved the bandwidth.
**Fix:** a lower Zin: M1 90 um at ~1.7 mA (gm 18 mS) with the booster's gain ~2.8: Zin 23 / 31 / 18
ohm at 1.5 GHz (tt / ss / ff); the bandwidth behind the trace is now 1.79 to 2.03 GHz at ss over the
codes and 1.88 to 2.00 at tt (bench frontend_lr, schematic), with the S2D's capacitor setting the
roll-off after it (notes/tia-noise-source-admittance.md).
