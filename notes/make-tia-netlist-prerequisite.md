# make lane in a copy without build/ stopped on the missing TIA layout, not on the missing block

- Symptom: in the clean-clone CI of 2026-12-20 (17:00 UTC start), tests/test_bad_input.py
  test_missing_block_file failed: `make -s lane CORNER=tt` in a copy of the project without spice/la.sp
  stopped with "layout of tia: there is no file" instead of naming la.sp.
- Cause: signoff/rx.toml had just gained the TIA's layout key, and the lane's target did not draw the
  TIA: a copy without build/ had no build/gds/tia.gds, and signoff stopped on that first.
- Fix: every make target that runs the slice's benches (lane, bench, signoff, budget, logic, train,
  reach-step, lane-step, pi-step) depends on the TIA's netlist file, remade from layout/tia.tcl,
  spice/tia.sp and tools/merge_fingers.py (make tia-net). Run: `python3 -m pytest -q
  tests/test_bad_input.py -k missing` passed (126 s), and the CI that followed.
