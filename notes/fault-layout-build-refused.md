# The layout fault's build refused the slip instead of the drawn checks catching it

- Symptom: in the clean-clone CI of 2026-12-20 (18:06 UTC start) signoff/tia.toml's faults check
  reported tia_layout_gate_via as an error: "the fault's build failed, which is no catch".
- Cause: `make tia-gds` had been extended to run `signoff extract` and the finger merge after drawing.
  The extraction's LVS match refused the planted missing gate via inside the build, so the drawn checks
  never saw the slip.
- Fix: `make tia-gds` draws only (the layout fault's build); `make tia-net` draws, extracts and merges
  (the build of the rx faults that plant a TIA slip in schematic and layout alike, CI's build step and
  the make targets' prerequisite). Run: the clean-clone CI of 2026-12-20 (18:39 UTC start):
  signoff/tia.toml faults 1 of 1 caught (by LVS), SIGNOFF PASS.
