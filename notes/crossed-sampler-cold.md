# crossed: the sampler's clk-to-q at ss, 1.14 V, -40 C

**Symptom:** bench/sampler.sp (schematic, run through tools/ngrun.py with a corner list of the crossed
conditions): with 1 mV of overdrive the clk-to-q is 641 ps rising / 619 ps falling at ss, 1.14 V,
-40 C, against 495 / 472 ps at the locked ss (85 C) and the 240 ps design target; 280 / 265 ps at ff,
1.14 V, 85 C; 329 / 312 ps at tt with either resistor/capacitor crossing (the sampler holds no R or C
of the kit). It still decides: trip points +-0.24 mV, hysteresis 0.47 mV at ss -40 C.

**Cause:** as at ss (notes/sampler-clk-to-q.md), the latch regenerates from om/op near 0.55 V, where
at 1.14 V the latch devices are barely on; at -40 C their threshold is ~0.1 V higher still, so the
regeneration time constant grows.

**Consequence (estimate, then run):** the estimate was that 146 ps more clk-to-q would leave the
demux's first retime stage about 165 ps of setup at ss -40 C (311 ps at ss with a 492 ps edge
sampler, from the design-time runs before the bench's operating-point fix). Bench demux_timing at
ss, 1.14 V, -40 C (`signoff sim` with the crossed conditions, schematic; docs/corners.md) measured
more: stage 1 keeps 526 / 444 ps of setup (data / edge slice) and every stage more than 100 ps (worst
164.5 ps, the divider); its edge samplers, driven through zero at their own clock edge, resolved in
at most 367 ps there (398 ps at the locked ss). The 1 mV static overdrive of bench/sampler.sp is the
harder case, and the one the 240 ps target names.

**Fix:** the sampler's redesign already listed (double-tail latch or a pre-amplifier); the crossed
figure stands in target_sampler_tcq in signoff/pending.
