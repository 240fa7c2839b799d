# pad_esd: capacitance at the pad's bias

**What:** pad_esd must be 150 fF +-10 % at the pad's bias, which is the TIA input's DC level. The
first cut assumed a 0.25 V input level and an 80 fF pad-metal estimate, which gave 139.4 fF at tt
(the two 2 kV ESD diodes are about 53 fF together; the rest is the estimated pad metal and wire).
The TIA's regulated cascode in fact holds its input at 0.113 V (ss), 0.126 V (tt), 0.140 V (ff) at the
long-reach mean photocurrent.

**Cause:** the pad-metal estimate was low; the diodes' bias dependence is weak (0.1 fF over
0.11-0.25 V).

**Fix:** the pad-metal estimate is 90 fF (80 um x 80 um, the kit's bondpad size, at ~0.014 fF/um2), the
pad-to-core wire 2 ohm and 6 fF, all written as estimated wire loads.

**Measured** (schematic, 1 GHz, core open, design-time deck bench/frontend_ac.sp):

| corner | 0.113 V | 0.126 V | 0.140 V |
|---|---|---|---|
| tt | 149.5 fF | 149.4 fF | 149.3 fF |
| ss | 152.0 fF | 151.9 fF | 151.7 fF |
| ff | 146.6 fF | 146.5 fF | 146.4 fF |

Open point: the wire's 2 ohm is a plain R marked as an estimated wire load (a plain C is the
interfaces' form for wire loads; the kit has no metal-resistor model in its ngspice library).
