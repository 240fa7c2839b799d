# Overload lane: the lane's step settings misplace the eye centre by ~0.47 codes at 800 uApp

- Symptom: the step check at 800 uApp, short reach (`python3 bench/lane.py --mode stepcheck
  --reach-mode sr --ipp 800e-6`, the lane's settings, Gear, reltol 1e-3, TMAX 30 ps, trtol 20,
  against the 5 ps run, trtol 7) failed on the data samplers' distance from the eye centre, and on
  nothing else, at tt and at ff:

  | corner, codes (reach, pie, pid), S2D | errors | eye | eye_ui | power | code distance 30 ps / 5 ps |
  |---|---|---|---|---|---|
  | tt, 1, 57, 1, S2D second cut | 0 = 0 of 136 | -0.10 % | +0.016 | +0.02 % | -1.583 / -1.115 (-0.47 codes) |
  | ff, 0, 60, 4, S2D third cut with XCf 4 um | 0 = 0 of 136 | +0.28 % | +0.016 | -0.04 % | -0.725 / -0.257 (-0.47 codes) |

  Tolerance 0.25 codes (one step of the eye's UI/64 grid). Runs: `signoff sim
  runs/overload/overload.toml overload_step --corner tt` and `overload_step_ff --corner ff`
  (design-time copies of signoff/rx.toml with the bench; TIA extracted, other blocks schematic),
  2026-12-20; 1,921 and 2,240 CPU s. The S2D changed in the shared tree between the runs (its third
  cut landed meanwhile); each comparison is within one netlist.
- Cause: at 800 uApp every zero crossing of the LA output comes 13 to 15 ps later in the 30 ps run
  than in the 5 ps run (tt: rises +14.1 ps, falls +14.8 ps, at most 15.8 and 16.4; ff: +13.4 and
  +15.0 ps), a constant delay of the data path, not jitter; the data slice's clock edges move by only
  ~4 ps. The eye centre follows the data, the samplers follow the clock, and the distance moves by
  ~0.47 codes (~12 ps). At 20 uApp, long reach, the same settings moved it by at most 0.16 codes
  (notes/lane-step.md): the delay error comes with the large-signal input. Errors, eye height and
  width, power and the LA offset stay within the check's tolerances, so the row's figure (errors) is
  not affected; the printed code_distance of lane_overload carries this error.
- Tried at ff on the S2D's third cut as committed (XCf 4.5 um), one setting at a time, each against
  a 5 ps run (trtol 7) of the same netlist and codes (reach 0, pie 60, pid 4; `signoff sim
  runs/overload/overload.toml ovl_ff_* --corner ff`, `--mode fixed`; the 30 ps row is bench
  lane_overload's own ff run):

  | setting (TMAX, trtol) | code distance | against 5 ps | eye, power | CPU s (bench) | points (rejected) |
  |---|---|---|---|---|---|
  | 5 ps, 7 (reference) | -0.507 | | 924.96 mVppd, 36.856 mW | 1,678.9 | 12,747 (0) |
  | 30 ps, 20 (the lane's) | -0.850 | -0.343 (over) | +0.20 %, +0.04 % | 679.0 | 2,377 (440) |
  | 20 ps, 20 (chosen) | -0.656 | -0.150 | +0.09 %, +0.01 % | 581.3 | 3,217 (0) |
  | 30 ps, 7 | -0.668 | -0.161 | +0.11 %, -0.01 % | 1,006.0 | 4,361 (2,021) |
  | 10 ps, 20 | -0.474 | +0.033 | +0.02 %, +0.01 % | 965.7 | 6,379 (0) |

  Errors 0 of 136 and eye width 0.969 UI in every run; pulse-width distortion +0.022 to +0.027 UI.
- The same at tt (codes 0, 58, 2; `ovl_tt_ref`, `ovl_tt_t20` and bench lane_overload's tt run, one
  netlist): 5 ps -0.197 codes (1,286.4 CPU s); 30 ps, 20 -0.546 (-0.350, over); 20 ps, 20 -0.342
  (-0.145; eye -0.05 %, power +0.01 %), 466.0 CPU s with the op, ngspice's analysis 434.9 s against
  415.5 s at 30 ps.
- Fix: bench lane_overload runs with TMAX_OVERLOAD = 20 ps (bench/lane.py), trtol 20 as the lane:
  within the check's tolerances at tt and ff, about 5 % dearer than 30 ps at tt and no dearer at ff
  (where 30 ps had 440 rejected points). The long-reach lane keeps TMAX 30 ps (its decks are
  unchanged). Not checked at ss. `python3 bench/lane.py --mode stepcheck --reach-mode sr --ipp 800e-6
  --tmax 20e-12 --reach R --phi P` reruns the check at a corner (about 40 CPU min).
