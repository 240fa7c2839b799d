# Review table: the plan's design review (R1 to R12), its second review (cases 1 to 4) and the review of the first lane (L1 to L13)

Each finding with the test or run that covers it in the project, and its result. Figures come from
the schematic (transistors, kit models, estimated wire loads) unless they say "extracted" (the TIA
drawn by layout/tia.tcl and extracted with capacitance only), "model" (the real-number model in
Verilator, fitted to the same corner's block simulations) or "RTL". "CI" means `signoff run` inside a
clean-clone `.ci/run` of 2026-12-20: for R6, R7, R9, R12, L1, L6 and L7 the landing that drew the TIA,
where every bench of signoff/rx.toml simulates the extracted TIA; for the other rows the landing
before it, on the schematic TIA. "design-time" names a `signoff sim` run outside CI. Every open item is also in `signoff/pending`.

## The plan's design review

| finding | test or run in the project | result |
|---|---|---|
| R1 eight streams retimed on one phase | Per-slice staged retime (`spice/demux.sp`); bench `demux_timing`: every retime stage's setup and hold, edge samplers driven through zero at their own clock edge (an input ramping at the LA's slope); the lane checks every edge bit against its data neighbours (`edge_checked`, `edge_errors`) | Every stage keeps > 100 ps: worst setup / hold 162.4 / 600.3 ps at ss (design-time, `signoff sim signoff/rx.toml demux_timing --corner ss`), 164.5 / 598.7 ps at ss 1.14 V -40 C (docs/corners.md). The lane: 0 edge errors at tt, ss, ff and in the mismatch samples (CI). demux_timing costs ~4 CPU min a corner and is not in CI (pending: review_demux_row) |
| R2 ck311 into the RTL, same-edge race | demux and xfer launch on ck311's falling edge; demux_timing prints the clk-to-q from ck311's fall to d and e, for the SDC's input delays | clk-to-q to d 196.6-239.7 ps, to e 364.1-422.3 ps at ss (design-time demux_timing). The SDC and the flow's slack wait for the flow (pending: flow) |
| R3 margin scan against the CDR; lane codes a snapshot | Logic: pie = phi, pid = phi + 8 + offset, loop closed on the edge slice, offset one code a word (docs/logic.md); logic bench: both reaches x (-200, 0, +200 ppm) x 16 start phases, reach and margin within 1 code, a one-code channel; the lane's codes from a 0 ppm training on the lane's own time origin; the lane prints each data sampler's distance from its eye centre | logic bench 0 failures of 311 checks (CI, row logic_bench). Distance of the data samplers from the transistor eye's centre at the trained codes: -1.45 / -0.85 / -0.82 codes at tt / ss / ff and -0.30 to -1.12 in the five mismatch samples (each of the four samplers within -0.40 to -1.45) (CI, lane), within 2 codes. A stand-in bench (tb/unit, `run.py train`) still misses R3's agreement at 3 of 17 far-end start phases: a listed miss (pending: logic_standin_start_phase) |
| R4 code steps glitch the clocks | `spice/pi.sp`: Gray code in, two registers on the slice's divided clock, decode, lines registered once more, signs swap at zero weight; the logic moves pid and pie one code a word at most (logic bench's step check); bench `pi_step` at one code a word (`make pi-step`) | logic: 0 violations in every logic-bench case (RTL). pi_step at one code a word, tt (design-time, schematic, docs/blocks/pi.md, with the clock sources before the lane's tanh edges): largest ph0 period change 1.63 codes, within the 0-to-2 bar; not run at ss and ff (~2 CPU h a corner; pending: target_pi_step_jump) |
| R5 PRBS checker passes a dead input | `rtl/prbs7.sv` counts transitions: a word with fewer than 8 is errored; logic-bench cases stuck at 0, stuck at 1, noise only, one dead code, every code dead; fault `logic_no_transition_check` removes the count | cases pass (margin 0, fail = 1 where every code is dead; CI, logic). The fault is caught by row logic_bench (CI, faults) |
| R6 reach-code step settles through loops the model lacks | Constant-sum reach DAC; bench `reach_step` (`make reach-step`, codes 0 -> 7 -> 3 at 20 uApp); SETTLE_WORDS = 320 words (4.1 us) after each code step | TIA's second cut (schematic, design-time `signoff sim ... reach_step --corner ss`): settle 141 ns at ss (0 -> 7 51.5 ns, 7 -> 3 141.3 ns); the constant-sum DAC now holds the stages' DC, so a code step no longer waits on the slow loop (first cut: 1492 / 2206 / 1183 ns at tt / ss / ff, 2534 ns at ff 1.14 V 85 C). Not rerun at tt and ff or on the extracted TIA. The model's own settle is 0 ns (its front end has no code-step transient), so the model and reach_step do not agree within 20 %: a listed miss (pending: model_settle) |
| R7 a max-only row passes when nothing was measured | Benches exit non-zero on any failed or non-finite measure; the lane prints errors only after >= 127 aligned bits; a run that never locks prints its length + 1; frontend_lr and the block simulations fail below sqrt(4kT/R_T); tests feed a misaligned stream, a stuck pi code, a broken noise reading | `make test` passes (CI). tests/test_budget.py: tools/budget.py exits non-zero on zero-noise, garbled, nan, out-of-order, below-floor, empty and missing files, and finds the known answer of a white-noise file (twice the density moves it by sqrt 2 and fails the check) |
| R8 short reach by a linear model, run by no transistor bench | The model fits the 400 uApp large-signal curve of the short-reach front end (block simulations); bench frontend_sr and the PWD figure wait for their part | model fit of the large-signal curve: `sr_large_fit_pct` in bench blocks (CI). frontend_sr: pending |
| R9 long-reach noise and channel on the wrong network | Block simulations and bench frontend_lr: 300 fF photodiode -> trace -> pad -> TIA -> S2D -> LA with the samplers' load; noise at the LA output over the whole band, referred by the midband gain; `make budget` reads the same noise from its own .noise run | input noise at code 0: 1.218 / 1.295 / 1.081 uArms at tt / ss / ff (CI, blocks, extracted TIA; 2.11 / 2.26 / 1.84 with the TIA's first cut); make budget 1.252 / 1.331 / 1.111 (design-time, extracted TIA, tia_ac's estimated LA load; docs/budget.md). Target 1.2 uArms met at ff only (L1) |
| R10 CI time | Every bench prints cpu_s; `.ci/run` prints its wall and CPU time | CI on a clean clone (8 cores, empty HOME): 1814 s wall, 9386 CPU s (156 CPU min) against 120 CPU min: listed (pending: target_ci_time); the lane's eight runs are 6,131 CPU s of it |
| R11 ss at 1.14 V and -40 C never run | The lane at ss, 1.14 V, -40 C, block simulations, model and training at that condition, then the transistor lane (docs/corners.md, run L2t) | 136 bits, 0 errors, 59 edge bits with 0 errors, eye 895.3 mVppd / 0.984 UI, 21.42 mW, data samplers -1.28 codes from the eye centre, model eye 0.11 % off, at the codes training found there (reach 2, pie 56, pid 0); staged op without source stepping, 524 CPU s (design-time, schematic) |
| R12 tia_ac can't read the code the logic found | bench `tia_ac` = block simulations, model, training, then the .ac at the long-reach code found (`bench/lane.py --mode tia_ac`) | at ss: long-reach code 0 found; 69.41 dBOhm, 2.442 GHz on the extracted TIA with merged fingers (rows tia_gain >= 48 dBOhm and tia_bw >= 1.75 GHz met; CI). signoff/tia.toml's row tia_bw_drawn on Magic's single-finger netlist: 2.033 / 3.991 / 3.644 GHz at ss / tt / ff (codes 0 / 2 / 0 found; CI) |

## The second review of the plan (docs/second-review.rst)

| case | test or run | result |
|---|---|---|
| 1 phase codes crossing into the slices | Gray code out of the logic, one code a word at most, scan offset included; two registers in each slice | logic bench's one-step check: 0 violations (RTL, CI); pi_step: see R4 |
| 2 edge bits a word late through xfer | the logic delays d by one word to pair with e; the lane checks every edge bit | logic bench locks in every case (CI); lane edge errors 0 (CI) |
| 3 margin scan moving the detector's samples | votes frozen during each offset's count, phi advanced by the frozen integrator, back to offset 0 and re-lock before the next, integrator cleared at each code (rtl/reach_search.sv) | logic bench: reach and margin agree within 1 code over 16 start phases x +-200 ppm x both reaches (CI) |
| 4 interpolator that powers up with no clock | complementary steering on every line; bench/pi_powerup.sp from a forced worst register state | both slices toggle from the first period and load the code within ~5 periods (design-time, tt) |

## The review of the first lane

| finding | test or run | result |
|---|---|---|
| L1 front-end noise puts sensitivity out of reach | noise at the LA output, whole band, referred by the midband gain (block simulations, frontend_lr, make budget); bench blocks prints sensitivity_uapp (model estimate); the TIA's second cut: the booster path sized for noise (780 um follower at 1.1 mA, 48 um booster at 2.2 mA), a low input impedance, the S2D's capacitor setting the noise bandwidth (notes/tia-noise-source-admittance.md) | sensitivity 17.77 / 18.87 / 15.73 uApp at tt / ss / ff (CI, model estimate on extracted-TIA block data; row 30 met; 31.98 / 36.65 / 26.59 with the first cut); noise 1.218 / 1.295 / 1.081 uArms at code 0 (CI, blocks, extracted TIA): target 1.2 met at ff only, three attempts recorded (pending: target_tia_noise); make budget's estimate 17.64 / 19.14 / 15.60 uApp at code 0 (design-time, extracted TIA; docs/budget.md). The TIA draws 7.0 mA at tt, 3.4 mA more than the first cut |
| L2 the lane's operating point is numerical luck | staged operating point (front end alone, then the back end with seeds consistent with each latch's clock, merged as .nodeset; bench/common.py), no source stepping | converges at tt, ss, ff, in all five mismatch samples (CI) and at the four crossed conditions (docs/corners.md); the op costs ~20 to 25 CPU s |
| L3 the lane costs 10 to 24 CPU s a bit | TMAX 30 ps, trtol 20, breakpoint-free sources, checked against 5 ps runs at tt, ss, ff (notes/lane-step.md, `make lane-step`); 156 bits; cheap interpolator table | lane 671 / 572 / 809 CPU s at tt / ss / ff and 797 to 831 s in the mismatch samples (transient 372 to 590 s, block simulations 170 to 327 s, op 22 to 29 s) (CI); budgets: notes/lane-budget.md, pending target_budget_* |
| L4 phases 84.5 / 95.5 deg apart | equal loads on the four converter outputs; bench pi reads all four phases (project row pi_spacing); the lane prints each sampler's distance | worst spacing against 90 deg 2.69 / 4.56 / 1.46 deg at tt / ss / ff (bench pi, design-time; project row pi_spacing, max 5 deg, judged in CI); the lane's four data samplers sit within 0.05 codes of each other (lane, code_distance_0..270) |
| L5 converter offset becomes phase error | bench pi_spacing in mismatch samples (project row pi_spacing_sigma) | sigma 9.64 ps over 5 samples at tt against 5 ps (bench pi_spacing, design-time; judged in CI): unmet after three recorded attempts (34.4, 8.37, 9.64 ps; notes/pi-converter-offset.md); pending rx:spec:pi_spacing_sigma |
| L6 reach code: constant sum and bandwidth | frontend_lr and the block simulations print the tail sum and the bandwidth behind the trace per code; tails with headroom, a low input impedance (notes/tia-reach-dac-headroom.md, notes/tia-trace-input-impedance.md) | tail-sum spread 1.88 / 2.37 / 1.49 % (tt / ss / ff; target 5 %); bandwidth behind the trace to the LA output at ss 1.79 GHz at code 0 to 1.98 at code 7, rising with the code at every corner, gain falling (105.6 to 97.2 dBOhm photodiode to LA output at ss) (CI, blocks, extracted TIA). Crossed: ff 1.14 V 85 C reaches only 1.29 to 1.45 GHz (the LA; design-time, schematic TIA) |
| L7 baseline wander | bench droop (72 identical bits, LA output; project row droop, max 5 %); slow-loop corner (notes/tia-slow-loop-corner.md); fault tia_integrator_cap | droop 2.94 / 4.42 / 2.44 % (row droop met); slow-loop corner 0.131 / 0.068 / 0.259 MHz at tt / ss / ff against 0.3 (CI, droop, tia_hp_mhz, extracted TIA); the integrator capacitor drawn 16 um instead of 73 um reads 6.25 / 6.96 / 6.64 % and is caught |
| L8 make lane and make bench exit 0 on a missed row | the Makefile calls `signoff sim` directly and passes on its status | `make bench` returns signoff's exit status (Makefile; no wrapper) |
| L9 fresh machine | `make deps` installs the Python packages with an empty HOME; the README's two commands; the lane prints its progress | `.ci/run` passes with an empty HOME on a clean clone (CI) |
| L10 edge slice leads by 7.3 codes | the model uses both slices' transistor tables, all four phases (bench/pi_table.py in every block simulation) | model eye against the lane 0.05 / 4.58 / 0.73 % at tt / ss / ff and 0.99 to 2.68 % in the mismatch samples (row model_agreement, max 20 %) (CI, model_agreement) |
| L11 review benches that never run in CI | project rows droop, pi_spacing, pi_spacing_sigma in CI; reach_step, pi_step, lane_step as make targets; demux_timing with ramped edge inputs | see R1, R4, R6, L4, L5, L7 |
| L12 text | no file names a lead or an issue; one docs folder (`docs/`); stale notes mended; no placeholder | checked by reading the tree (grep for the words) at this landing |
| L13 LA residual offset | the lane prints `la_offset_mv` | -0.02 / -0.01 / -0.06 mV at tt / ss / ff; +22.3, -36.7, +17.0, -41.4, -4.4 mV in mismatch samples 1 to 5, with 0 errors in each (CI) |
