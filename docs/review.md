# Review table: findings R1 to R12 of the plan's design review

Each finding of the plan's design review ("Design review of the plan", 2026-12-19) with the test or run
that covers it in the project, and its result. Figures come from the schematic (transistors, kit models,
estimated wire loads); no layout exists yet. "Pending" names the part the item waits for; every pending
item is also in `signoff/pending`.

| finding | test or run in the project | result |
|---|---|---|
| R1 eight streams retimed on one phase | Per-slice staged retime in `spice/demux.sp` (stage 1 on the slice's phase 180 deg later, divided clocks per phase, 1:2, launch on ck311's fall); bench `demux_timing` (worst setup and hold per stage, edge samplers at 1 mV, codes at quadrant boundaries, both ends of the offset range); the lane checks every edge bit against its data neighbours (`edge_checked`, `edge_errors`) | Met in the runs made: worst setup/hold per stage at tt (pie 16, pid 16): s1 476/962 ps, divider 228/659, s2 776/663, s3 924/1060, xfer 1526/1583; at ss (pie 16, pid 31, edge leading by 376 ps): s1 311/1031, divider 158/768, s2 762/604, s3 968/1003, xfer 1516/1294; at ff with bench-side clocks only. These come from the bench's analysis of runs made at design time (runs/sampling r_tt, r_ss, schematic), before the bench's operating-point fix; `signoff sim signoff/rx.toml demux_timing` has not yet been run to its end at any corner (about 28 CPU minutes a corner). The lane: 0 edge errors of 62, 64 and 62 checked at tt, ss and ff (lane in `signoff run`, schematic) |
| R2 ck311 into the RTL, same-edge race | demux and xfer launch on ck311's falling edge; bench `demux_timing` prints the clk-to-q from ck311's fall to d and e for the SDC's input delays | Built; clk-to-q from ck311's fall: to d 136-164 ps (tt), 193-231 (ss), 96-117 (ff); to e 249-294, 354-413, 181-211 ps (same design-time runs as R1). The SDC and the flow's slack: pending (flow) |
| R3 margin scan against the CDR; lane codes a snapshot | The lane prints the data code's distance from its own eye centre (`code_distance`) | code_distance -0.46 codes at tt, +1.18 at ss and -1.77 at ff (lane in `signoff run`, schematic), within 2 codes. The codes found by the logic on the model, and the logic-bench cases at -200, 0, +200 ppm: pending (logic, model) |
| R4 code steps glitch the clocks | `spice/pi.sp`: Gray code in, two registers on the slice's divided clock, decode, every line registered once more; quadrant signs swap only at zero weight. Bench `pi_step`: 0 -> 63 -> 0 in +-1 steps with clocks running, shortest pulse on ph0..ph270 and ck311, largest jump per step, ck311 edge count | At tt (design-time run of bench pi_step, schematic): shortest high pulse 0.487 T, low 0.459 T, ck311 0.476 of its period, ck311 edges 132 of 132 expected on both slices; largest phase jump 2.68 codes, over the 0-to-2 bar (one event a slice, where a code edge met the capture edge at codes 32-34): a miss, listed in signoff/pending. Not run at ss or ff (62 CPU minutes at tt). Power-up from a forced worst register state (bench/pi_powerup.sp, tt): both slices toggle from the first period and load the code within about 5 periods |
| R5 PRBS checker passes a dead input | Pending: the RTL checker (transition count per word) and its logic-bench cases wait for `rtl/`. The lane's own compare (`tools/prbs.py`) already refuses stuck, inverted and random streams (`tests/test_prbs.py`) | pending (logic) |
| R6 reach-code step settles through loops the model lacks | The TIA's reach DAC is constant-sum (base + code to the feedback pairs, 7 - code to dummies): outp DC moves < 1 mV over codes 0..7 (`bench/frontend_ac.sp`, tt, schematic). Bench reach_step and the model's settle: pending | partly: DAC built; reach_step pending |
| R7 a row with only a maximum passes when nothing was measured | Benches exit non-zero on any failed or non-finite measure (`bench/common.py`); the lane prints `errors` only after >= 127 bits aligned; tests: `tests/test_prbs.py` (misaligned, random, stuck and short streams never score), the pi reader's stuck-code test, `tests/test_lane_compare.py` (a misaligned word stream makes the lane's compare exit non-zero); frontend_lr fails if the input noise is below sqrt(4kT/R_T). The budget's zero-noise test waits for `make budget` | All these tests pass in `make test` (pytest); the budget's zero-noise test is pending with `make budget` |
| R8 short reach chosen by a linear model, run by no transistor bench | Pending: frontend_sr and the model's large-signal curve. A design-time run (130 fF, 400 uApp) showed pulse-width distortion 0.01 to 0.05 UI at the TIA, S2D and LA (notes of the front end) | pending (frontend_sr, model) |
| R9 long-reach noise and channel on the wrong network | Bench `frontend_lr`: 300 fF photodiode -> trace -> pad -> TIA -> S2D -> LA load, .ac, .noise and a one-UI pulse | tt: 69.8 dBOhm, 1.29 GHz behind the trace, input noise 1.75 uArms referred to the photodiode (floor 0.10 uArms), pulse peak 60 mV at the TIA output; ss: 68.0 dBOhm, 0.98 GHz, 1.79 uArms; ff: 70.8 dBOhm, 1.62 GHz, 1.60 uArms (frontend_lr, schematic). The noise misses the 1.0 uArms budget (listed in signoff/pending). `make budget` and the model fitted to this bench: pending |
| R10 CI time | Every bench prints `cpu_s`; one ngspice transient a lane; CI's wall time is printed by `.ci/run` | cpu_s per run (schematic): lane about 1200 to 1300 s, pi 1150 to 1270 s, tia_ac 0.5 s, frontend_lr 3 s; CI wall time: printed at the end of `.ci/run`, CI_TIME in the run before this landing |
| R11 ss at 1.14 V and -40 C never run | Pending: a recorded `make lane` at that condition, after the three corners stand | pending |
| R12 tia_ac can't read the code the logic found | tia_ac is a command in Python; it takes the hand-set long-reach code until the logic finds one | partly: command bench built; the found code waits for the logic and model |
