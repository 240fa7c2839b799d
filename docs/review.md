# Review table: findings R1 to R12 of the plan's design review

Each finding of the plan's design review ("Design review of the plan", 2026-12-19) with the test or run
that covers it in the project, and its result. Figures come from the schematic (transistors, kit models,
estimated wire loads); no layout exists yet. "Pending" names the part the item waits for; every pending
item is also in `signoff/pending`.

| finding | test or run in the project | result |
|---|---|---|
| R1 eight streams retimed on one phase | Per-slice staged retime in `spice/demux.sp` (stage 1 on the slice's phase 180 deg later, divided clocks per phase, 1:2, launch on ck311's fall); bench `demux_timing` (worst setup and hold per stage, edge samplers at 1 mV, codes at quadrant boundaries, both ends of the offset range); the lane checks every edge bit against its data neighbours (`edge_checked`, `edge_errors`) | R1_RESULT |
| R2 ck311 into the RTL, same-edge race | demux and xfer launch on ck311's falling edge; bench `demux_timing` prints the clk-to-q from ck311's fall to d and e for the SDC's input delays | R2_RESULT |
| R3 margin scan against the CDR; lane codes a snapshot | The lane prints the data code's distance from its own eye centre (`code_distance`) | R3_RESULT |
| R4 code steps glitch the clocks | `spice/pi.sp`: Gray code in, two registers on the slice's divided clock, decode, every line registered once more; quadrant signs swap only at zero weight. Bench `pi_step`: 0 -> 63 -> 0 in +-1 steps with clocks running, shortest pulse on ph0..ph270 and ck311, largest jump per step, ck311 edge count | R4_RESULT |
| R5 PRBS checker passes a dead input | Pending: the RTL checker (transition count per word) and its logic-bench cases wait for `rtl/`. The lane's own compare (`tools/prbs.py`) already refuses stuck, inverted and random streams (`tests/test_prbs.py`) | pending (logic) |
| R6 reach-code step settles through loops the model lacks | The TIA's reach DAC is constant-sum (base + code to the feedback pairs, 7 - code to dummies): outp DC moves < 1 mV over codes 0..7 (`bench/frontend_ac.sp`, tt, schematic). Bench reach_step and the model's settle: pending | partly: DAC built; reach_step pending |
| R7 a row with only a maximum passes when nothing was measured | Benches exit non-zero on any failed or non-finite measure (`bench/common.py`); the lane prints `errors` only after >= 127 bits aligned; tests: `tests/test_prbs.py` (misaligned, random, stuck and short streams never score), the pi reader's stuck-code test, `tests/test_lane_compare.py` (a misaligned word stream makes the lane's compare exit non-zero); frontend_lr fails if the input noise is below sqrt(4kT/R_T). The budget's zero-noise test waits for `make budget` | R7_RESULT |
| R8 short reach chosen by a linear model, run by no transistor bench | Pending: frontend_sr and the model's large-signal curve. A design-time run (130 fF, 400 uApp) showed pulse-width distortion 0.01 to 0.05 UI at the TIA, S2D and LA (notes of the front end) | pending (frontend_sr, model) |
| R9 long-reach noise and channel on the wrong network | Bench `frontend_lr`: 300 fF photodiode -> trace -> pad -> TIA -> S2D -> LA load, .ac, .noise and a one-UI pulse | R9_RESULT |
| R10 CI time | Every bench prints `cpu_s`; one ngspice transient a lane; CI's wall time is printed by `.ci/run` | R10_RESULT |
| R11 ss at 1.14 V and -40 C never run | Pending: a recorded `make lane` at that condition, after the three corners stand | pending |
| R12 tia_ac can't read the code the logic found | tia_ac is a command in Python; it takes the hand-set long-reach code until the logic finds one | partly: command bench built; the found code waits for the logic and model |
