# Sampler: the output latch loaded the StrongARM by its stored bit

- Symptom 1: with a NAND SR latch hung on the StrongARM outputs om/op, the sampler kept q = 0 for
  inputs of +-10 mV at ss and only followed +-200 mV (design deck `runs/sampling/dbg.sp`, ss, schematic).
- Symptom 2: with the NAND latch replaced by drivers whose PMOS gates sat on om/op, the edge samplers of
  the demux timing bench (bench-side clocks, 1 mV differential PRBS inputs, tt) toggled every period
  whatever the input (`python3 bench/demux_timing.py --bench-clocks --case 16,24`, run folder
  runs/sampling/dt), so the edge demux carried a constant pattern.
- Cause: the gates on om/op saw a capacitance that depended on the stored state (NAND: the series
  NMOS is on or floating with q; PMOS driver: gate-drain overlap biased by q). With om/op differing by a
  few mV at the decision, a state-dependent load of a fraction of a femtofarad is a millivolt of offset
  that follows the last decision.
- Fix: om and op drive only one inverter each (s = not om, r = not op); those inverters' outputs are low
  in every precharge, so both sides carry the same load whatever was stored. q is pulled up from
  sb = not s and pulled down from r, qb the mirror image, with a weak keeper.
- After: trip points +0.22 mV (rising ramp) and -0.21 mV (falling ramp), hysteresis 0.43 mV, within
  the ramp's 0.16 mV resolution of it (`python3 tools/ngrun.py --corner ss --dir runs/sampling
  bench/sampler.sp`, schematic). Cost: one more inverter in the path, clk-to-q at ss and 1 mV from
  ~390 ps to ~495 ps (see notes/sampler-clk-to-q.md).
