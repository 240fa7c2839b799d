# Lane: the staged operating point, and what did not converge on the way

The lane's operating point is now found in stages (bench/lane.py, staged_operating_point): the front end
alone, the clock path with the interpolators' registers seeded from the code pins, the logic with the
LA outputs and the eight phases held, then the whole deck from the three solutions by plain Newton.
Source stepping and ngspice's pseudo-transient are off everywhere (`optran` with a zero step, and
`gminsteps`/`srcsteps` options); a log that shows either fails the bench. Runs: runs/lane/op_tt and
the first signoff run of the staged lane (`signoff sim runs/lane/lane.toml lane --corner tt`, tt and
mismatch samples 1 and 4), schematic.

- Symptom: with the old seeds (every latch in one state whatever its clock), plain Newton on the whole
  deck ran into NaN in 101 iterations (runs/lane/x/op1). Cause: OSDI PSP devices get no voltage
  limiting in ngspice, so one Newton step from a start that contradicts the circuit (a latch seeded
  against its clock, a CML node at 0 V) overshoots by volts. Fix: stages whose solutions agree where
  they meet, so the last Newton starts next to the answer (5 to 9 iterations at tt and in samples 1
  and 4).
- Symptom: the clock stage (bias, ckbuf, both interpolators), seeded from the switch-level registers,
  failed Newton and both kinds of gmin stepping (2,800 iterations, runs/lane/op_tt/op_clocks). Newton
  from a settled state of the same circuit took 13 iterations. Cause: the CML mixers and converters
  start far from their bias points; the switch-level model gives nothing for them. Fix: a 3 ns
  transient of the clock stage with its clocks static, from the seeds, first; then Newton (19
  iterations).
- Symptom: that transient, started with `uic`, still had the bias block 0.14 V off after 3 ns and
  needed 20 ns to recover (runs/lane/op_tt, s20). Cause: with `uic` the devices' inner nodes start at
  0 V, and their first currents push the bias mirror's gate through its 0.5 pF decoupling. Fix: `.ic`
  on every node of the stage without `uic`: ngspice holds them while it solves the devices' inner
  nodes, then lets go (the bias then stays within 3 mV).
- Symptom: the first switch-level seeds forced the reference diodes to 0 V. Cause: a diode-connected
  transistor's gate-to-drain edge was counted as a storage loop, and the "pick" set it low. Fix: only
  loops through a gate-to-channel edge between two different nodes are storage; nodes touched by
  resistors, kit capacitors, diodes, sources or diode-connected devices are never seeded.
- Symptom: the first staged lane at tt failed its own start check: the data phases' first edges sat
  11.7 codes from their later ones. Cause: not the registers (from the fourth edge on every phase sat
  within 0.15 codes of its run value), but the clock path's own start from static clocks: the mixers'
  outputs integrate from DC, and the first two edges of each phase come early. Fix: the check looks at
  the edges from CLOCK_START = 4 T on (at ss the third edge still sat 0.54 codes off:
  `signoff sim runs/lane/study.toml lane_ref --corner ss`).
- KLU: tried for the transient, `.options klu` refuses both `.nodeset` and `.ic` ("KLU mode cannot create
  a new element"), with and without `uic` (runs/lane/prof klu_gear, klu_uic). Starting with `uic` from
  the solved node voltages alone leaves the devices' inner nodes at 0 V and the clock path never
  starts (runs/lane/prof w_uic: no edge on dph0 in 12 ns). The lane keeps the sparse solver.
