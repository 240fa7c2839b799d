# Demux timing bench: 14 CPU minutes a case, and an edge input that never moved

- Symptom: bench demux_timing took about 14 CPU minutes a case at ss (two cases a corner), and its
  edge samplers decided a static +-1 mV input, so the bench never saw a sampler resolving a real data
  transition at its edge instant (the review of the first lane, L11).
- Causes: (1) `tran 2p` with no TMAX, so every step was capped at 2 ps; (2) the samplers' PRBS came
  from XSPICE gates and bridges clocked by each sampler's clock: every digital event is a breakpoint,
  and ngspice restarts its integration at first order and a tenth of the step there. The first cut of
  the new bench (TMAX 20 ps, the lane's staged op, XSPICE sources kept) still took 9,201 Newton
  iterations for 13.9 ns of one case, 1.7 times the lane's rate per nanosecond with fewer devices
  (`signoff sim runs/lane/lane.toml demux_timing --corner tt`, case 16/16, 325 CPU s under load).
- Fix: no XSPICE. Each sampler's bit is a PWL source that changes a quarter period before the
  sampler's nominal clock edge (the interpolator's phase at code 0, PHASE0_CODES, from the lane), in
  the clock's low half; the bench fails if a data sampler's input moved within T/8 of its edge, so a
  phase guess gone stale stops it. Each edge sampler's differential input is s x 0.39 x (v(clk) - L vdd):
  it crosses zero on the sampler's own clock edge (L = 0.5 to 0.8 over the four edge samplers, across
  the StrongARM's aperture), at the LA output's slope through zero in the lane (7.7 mV/ps at tt).
  The clocks are breakpoint-free (common.smooth_clock_lines, notes/lane-step.md); the run is 10.5
  periods from the staged op instead of 14 from source stepping.
- Seen on the way: with static clocks at the start, the clock path's first two edges come early
  (notes/lane-staged-op.md), so the first word after the old 6 T fill held decisions from those edges
  and did not align; words are now checked only where all their decisions come after 2.5 T, and an
  edge word only one word later (the transfer's latency).
