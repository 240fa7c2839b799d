# la: tail currents 8-13 % low

**Symptom.** The first cut drew 7.13 mA at tt for 7.85 mA of nominal mirror ratios (design-time ac
deck, trial netlist in runs/la, schematic).

**Cause.** The tails were 4u/0.5u units mirrored from a diode at Vgs = 0.48 V while sitting at
Vds = 0.2-0.3 V: with short channels the drain voltage moves the current by 5-10 %/100 mV, and below
~0.2 V (4 Ut in weak inversion) the unit leaves saturation.

**Fix.** 8u/1u units (less channel-length modulation, 5 % low at 0.3 V) and ~6 % more units than the
nominal ratio in each gain tail. Remaining: at ss the second stage's tail sits at 0.15 V (stage 1's
output CM is 0.75 V there) and gives 1.35 mA of ~1.7 mA nominal; the ss gain (32.4 dB) includes it.
