# Sampler: clk-to-q at ss with 1 mV is about twice the 240 ps target (open)

- Symptom: at ss (1.14 V, 85 C) with 1 mV of differential overdrive the sampler's clk-to-q (clk 50 %
  to q 50 %, 4 fF on q) is 495 ps rising / 472 ps falling; 268 / 242 ps at 100 mV
  (`python3 tools/ngrun.py --corner ss --dir runs/sampling bench/sampler.sp`, schematic). In the demux
  timing bench (real ckbuf + pi clocks, edge samplers at +-1 mV, common mode 0.75 V) the slowest edge
  sampler took 327 ps at tt and 492 ps at ss.
- Cause: after the common-mode discharge (~100 ps) om and op sit near 0.55 V, where at 1.14 V and 85 C
  both the latch NMOS and PMOS are barely above threshold; regeneration runs with a time constant of
  ~45 ps, and 1 mV needs ~3.5 of them. The output latch adds three gate delays (s, sb, driver) since
  om/op may carry only the isolating inverters (notes/sampler-hysteresis.md).
- Tried (ss, 1 mV, with the earlier two-stage output): tail 4 to 12 um, input pair 4u/0.3u to 8u/0.13u,
  latch NMOS 1 to 3 um, PMOS 0.6 to 3 um: 350 to 490 ps, no setting under 350 ps
  (runs/sampling/explore.py, schematic).
- Consequence: none for the retiming: the first stage retimes half a period (804 ps) after the
  sampling edge, and the demux timing bench keeps >= 300 ps of setup there at ss with the slowest
  edge sampler. The 240 ps figure of the review's R1 budget is not met.
- Next: a double-tail latch (separate input and regeneration stages, the latch tail on the
  complementary clock) or a pre-amplifier stage, so that the latch regenerates from full Vgs; the
  input-pair size (offset) stays.
