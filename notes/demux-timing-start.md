# Demux timing bench: how the run starts

- Symptom 1: with ckbuf + pi + bias in the deck, the .op printed "Dynamic gmin stepping failed" and
  "True gmin stepping failed" before source stepping converged; bench/common.py reads those lines as a
  failed run, so the bench exited 1 although the transient and its figures were complete (runs
  runs/sampling/r_tt, r_ss, 19 periods). The same lines are in the lane's tt log
  (build/signoff/rx.sim.lane). The samplers, demuxes and xfer alone (bench-side clocks) converge by
  gmin stepping (runs/sampling/dt).
- Symptom 2: ramping vdd from 0 over 1 ns gave a clean .op, but the interpolators put out no clock
  until 13.6 ns at ss, and the first words came too late for the run (signoff sim ... --corner ss,
  build/signoff/rx.sim.demux_timing_ss).
- Cause: the .op of the interpolators (CML mixers with registered code lines) at full supply; the
  slow start after a ramp was not traced further (pi is not this block).
- Tried (bench side): no .op, the transient started from zero node voltages at full supply (`uic`):
  the interpolators again gave no clock until ~11 ns (ff) and ~15 ns (ss).
- Fix: the warnings of gmin and source stepping are no failures when the op is then found
  (bench/common.py); every case now solves its op with a plain `op` first and seeds the transient's own
  op with it (`solved_nodeset`), and a run whose op fell back to ngspice's pseudo-transient fails, as
  the lane does (notes/lane-transient-op.md). The clocks run from t = 0.
