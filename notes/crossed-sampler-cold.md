# crossed: the sampler's clk-to-q at ss, 1.14 V, -40 C

**Symptom:** bench/sampler.sp (schematic, run through tools/ngrun.py with a corner list of the crossed
conditions): with 1 mV of overdrive the clk-to-q is 641 ps rising / 619 ps falling at ss, 1.14 V,
-40 C, against 495 / 472 ps at the locked ss (85 C) and the 240 ps design target; 280 / 265 ps at ff,
1.14 V, 85 C; 329 / 312 ps at tt with either resistor/capacitor crossing (the sampler holds no R or C
of the kit). It still decides: trip points +-0.24 mV, hysteresis 0.47 mV at ss -40 C.

**Cause:** as at ss (notes/sampler-clk-to-q.md), the latch regenerates from om/op near 0.55 V, where
at 1.14 V the latch devices are barely on; at -40 C their threshold is ~0.1 V higher still, so the
regeneration time constant grows.

**Consequence (estimate, not run):** the demux's first retime stage had 311 ps of setup at ss with a
492 ps edge sampler; 146 ps more clk-to-q leaves it about 165 ps at ss -40 C, still above the 100 ps
target. The demux timing bench at this condition is not run here.

**Fix:** the sampler's redesign already listed (double-tail latch or a pre-amplifier); the crossed
figure joins target_sampler_tcq in signoff/pending.
