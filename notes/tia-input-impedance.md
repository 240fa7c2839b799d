# tia: input impedance over 60 ohm, and the input level it trades against

**Symptom:** the first cuts missed Zin <= 60 ohm at 1.5 GHz: 74 ohm at tt and 98 ohm at ss (design-time
.ac, 300 fF + pad), and one variant that raised the input level to 0.29 V reached 132/173 ohm.
**Cause:** above a few hundred MHz Zin ~ w Cg1 / (gm1 gm2 Asf): the booster's gain-bandwidth (gm2 over
the common-gate device's gate capacitance) sets it. The PMOS follower (Fig. 3(c) of the reference
paper) fixes the input level at Vgs(M2) - |Vgs(Msf)|; a higher input level needs a smaller, weaker
booster (higher Vgs), so headroom at the input and Zin pull against each other. The sg13_lv devices'
threshold (~0.45-0.5 V at L = 0.13 um) leaves the input at 0.11-0.14 V.
**Fix:** booster 9u at ~0.52 mA (gm ~3.7 mS) with an ~815 ohm load, common-gate device at ~0.8 mA
(gm ~7 mS). Now (bench tia_ac, schematic, code 0): 45.9 ohm tt, 59.6 ohm ss, 35.9 ohm ff. The input
node sits at 0.113/0.126/0.140 V (ss/tt/ff), so the input resistor and the loop's sink work with
~0.11 V of headroom; the sink (20u/0.15u) still carries 400 uA of mean photocurrent at ss.
**Margin:** ss is 0.4 ohm inside the target; more booster current (tried 16u at ~0.9 mA) lowers Zin
further but drops the input level under 0.1 V.
