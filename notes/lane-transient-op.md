# Lane: the transient started from a state that was no operating point

- Symptom: the first lane with every block on transistors (`python3 bench/lane.py --dev tt`) compared
  160 bits and could not align them: the LA output sat at +0.47 V differential from 0.5 ns on, before
  the data had started. A 3 ns run showed the TIA output at 1.2 V at t = 0 falling to 0.12 V.
- Cause: ngspice's operating point for the transient failed gmin and source stepping and fell back to
  its pseudo-transient ("Transient op finished successfully"), which stopped with the slow loops (TIA
  mean-photocurrent loop, S2D reference, LA offset loop, microseconds each) far from equilibrium. A
  plain `op` on the same deck found the right point (TIA out 0.761 V, LA balanced) by source stepping.
- Fix: bench/lane.py runs a plain `op` first and hands its node voltages to the transient as
  `.nodeset`; the transient's own operating point then converges at once on the solved point. Either
  run falling back to the pseudo-transient now fails the lane. With the fix the same 3 ns run held
  the TIA at 0.761 V and the LA balanced until the data arrived.
- Second symptom: with the codes moved (pid 14, pie 6), the plain `op` itself failed at tt and ss
  (`signoff sim signoff/rx.toml lane --corner tt,ss,ff`: gmin stepping, source stepping and the
  pseudo-transient all failed, NaN everywhere), while ff ran. A pseudo-transient of 20 us left the TIA
  output at the rail: the mean loop's integrator slews at only ~30 mV/us (0.25 uA into 8 pF), so no
  short pseudo-transient settles it. Fix: skip gmin stepping (`.options gminsteps=0`, as benches pi
  and pi_step already did); source stepping alone then found the right point in 60 s (TIA out
  0.761 V, LA balanced; runs/optest v4, v5).
- Third symptom: in mismatch samples 1, 4 and 5 at tt, and at ss, source stepping still failed
  (`signoff sim signoff/rx.toml lane --corner tt --samples 5`, in a copy of the tree). Cause: at DC the
  LA is balanced by its offset loop, so all eight samplers see no input, and every flip-flop holds what
  its clock level leaves it: hundreds of symmetric bistable loops. Fix, partial: bench/lane.py seeds the
  op with every storage loop (flip-flops of pi, demux and xfer, the samplers' latches) in one definite,
  self-consistent state (`.nodeset`, released during the op). With it the op converged at tt, ss, ff
  and in samples 2 and 3 (runs/optest2), but not in samples 1, 4 and 5, where ngspice reports trouble
  in the TIA (its booster load, the pad's ESD diode) during source stepping; clamping the latches
  (`.ic`) and gmin stepping did not help there (runs/optest4), and a 60 us pseudo-transient ran over
  7 CPU minutes without ending (runs/optest3). Row prbs_mismatch was then in signoff/pending.
- Closed by the staged operating point (notes/lane-staged-op.md): the latches are now seeded from
  their own clocks' levels and the code pins, the op needs no source stepping, and samples 1 and 4
  converge by plain Newton (`signoff sim runs/lane/lane.toml lane --corner tt`, samples 1 and 4,
  5 to 9 Newton iterations on the whole deck).
