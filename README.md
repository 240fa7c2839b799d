# anser-rx

anser-rx is a 2.48832 Gb/s NRZ optical-receiver slice in IHP SG13G2 1.2 V CMOS (sg13_lv devices, no
inductors): photodiode current in, a 32-bit word at 77.76 MHz out. A regulated-cascode TIA with three
common-source stages and intersecting active feedback (its reach code trades bandwidth for gain), a
single-to-differential stage and a four-stage limiting amplifier feed eight StrongARM samplers clocked
at quarter rate by two CML phase-interpolator slices (data and edge, 64 codes a period); transistor
1:2 stages deliver sixteen 311.04 Mb/s streams to the logic. One die serves a short-reach input
(130 fF photodiode, 400 uApp) and a long-reach one (300 fF photodiode behind a lossy package trace,
20 uApp). No compliance with any standard is claimed.

```
 bench                            IP (spice/rx_slice.sp)                               RTL (pending)
 PD I(t), mean Ipp/2, C_PD ─[trace]─ pad_esd ─ tia ─ s2d ─ la ─┬─ sampler x4 (data) ─ demux (data) ─┐ d[7:0]
                                     150 fF   ^reach          └─ sampler x4 (edge) ─ demux (edge) ─ xfer ─┤ e[7:0]
 I/Q 622.08 MHz, 50 ohm ─ ckbuf ─┬─ pi (data slice) ─ ph0..ph270 ─> data samplers, demux(data) -> ck311 ─┤ ck311
                                 └─ pi (edge slice) ─ ph0..ph270 ─> edge samplers, demux(edge)            v
 iref 50 uA ─ bias ─> every block's iref                       deser 8:32, cdr, reach search, sequencer,
                                                               prbs, registers -> pid, pie, reach
```

## Results

Figures from `signoff run signoff/rx.toml` and `signoff run signoff/tia.toml` in the clean-clone
`.ci/run` of this landing (2026-12-20, empty HOME, 8 cores; 2062 s wall, 11322 CPU s; the run before it on the same benches 2235 s, 12105 CPU s), unless the
row says otherwise. "extracted": the TIA drawn (layout/tia.tcl) and extracted with capacitance only;
in signoff/rx.toml every bench simulates it with each transistor's fingers merged into one
multi-finger device, in signoff/tia.toml Magic's single-finger netlist (docs/blocks/tia_layout.md
compares the two: the same gain, 2.44 against 2.03 GHz at ss). "schematic": the other blocks,
transistors and kit devices with estimated wire loads. "model": the real-number model fitted to the
same corner's block simulations, trained in Verilator; "RTL": the logic in Verilator and Icarus.
Every open item is in `signoff/pending`; the verdict of record is the last line of each `signoff
run`: SIGNOFF OPEN for rx (every failing item a pending row), SIGNOFF PASS for tia.

Codes found by training at each corner (bench lane; long reach, 0 ppm, on the lane's time origin), and
the data samplers' distance from the transistor eye's centre:

| corner | reach | pie | pid | margin (codes) | distance from eye centre |
|---|---|---|---|---|---|
| tt | 1 | 59 | 3 | 12 | -0.99 codes |
| ss | 0 | 56 | 0 | 12 | -1.29 |
| ff | 6 | 61 | 5 | 13 | -0.32 |
| tt, mismatch samples 1..5 | 0, 1, 0, 1, 1 | 61, 60, 59, 59, 59 | 5, 4, 3, 3, 3 | 12 each | 0.69, 0.22, -1.32, -1.08, -0.88 |

| row (lock name) | limit | figure | status | run | from |
|---|---|---|---|---|---|
| prbs_tt | 0 errors, tt | 0 errors in 136 bits | met | lane, tt | extracted TIA, schematic elsewhere |
| prbs | 0 errors, every corner, codes found | 0 at tt, ss, ff (136 bits each) | met | lane, tt ss ff | as above, codes from the model |
| prbs_bits | >= 127 bits | 136 in every run | met | lane | as above |
| prbs_mismatch | 0 errors, 5 samples, tt | 0 in each of the 5 samples (136 bits each) | met | lane, tt samples 1..5 | as above, each sample's codes from its own block data |
| eye_height | >= 150 mVppd | 900.8 (ff); 913.4 tt, 915.2 ss | met | lane | as above |
| eye_width | >= 0.6 UI | 0.969 (ss); 1.000 tt, 0.984 ff | met | lane | as above |
| power | <= 65 mW, tt | 30.51 mW (25.21 ss, 36.36 ff) | met | lane, tt | as above |
| model_agreement | <= 20 % | 0.91 % (ff); 0.13 tt, 0.26 ss, 0.82 to 3.48 in the samples | met | lane | model against the lane |
| tia_gain | >= 48 dBOhm, ss | 69.41 dBOhm at the code found (0) | met | tia_ac, ss | extracted TIA (fingers merged) |
| tia_bw | >= 1.75 GHz, ss | 2.442 GHz at code 0 | met | tia_ac, ss | extracted TIA (fingers merged) |
| tia_bw_drawn (signoff/tia.toml) | >= 1.75 GHz, tt ss ff | 2.033 GHz (ss, code 0); 3.991 tt (code 2), 3.644 ff (code 0) | met | tia.toml, tia_ac | extracted TIA (Magic's fingers) |
| sr_eye_width | >= 0.6 UI | none: frontend_sr is not built | pending | - | - |
| pi_monotonic | 0 backward steps | 0 at tt, ss, ff | met | pi | schematic |
| pi_inl | <= 15 deg | 5.95 deg (ff); 3.77 tt, 4.02 ss | met | pi | schematic |
| sensitivity | <= 30 uApp | 18.87 (ss); 17.77 tt, 15.73 ff | met | blocks | model estimate on extracted-TIA block data |
| lock | <= 4000 words | 184 (ff); 169 tt, 171 ss; no run failed to lock | met | blocks | model with the RTL |
| logic_bench | 0 failures | 0 of 311 checks, 105 cases | met | logic | RTL around the model |
| logic_reset | 0 unknown outputs | 0 in 14,036 samples | met | logic | RTL (Icarus) |
| slack_setup, slack_hold, flow_derate, route_violations | >= 0 ns, >= 0 ns, >= 5 %, 0 | none: the flow is not built | pending | - | OpenROAD flow |
| sensitivity_stretch, overload_stretch | <= 20 uApp; 0 errors | 18.87 uApp (ss); lane_overload not built | printed, gates nothing | blocks | model |

The drawn TIA (signoff/tia.toml): DRC 0 errors on the kit's KLayout deck, LVS match with spice/tia.sp,
capacitance-only extraction (889.0 fF of wiring), 25448 um2 (185.3 x 137.4 um), the layout fault
caught by LVS; `docs/tia_layout.png`. The project's own rows (design targets, not locked): droop at
the LA output over 72 identical bits 2.94 / 4.42 / 2.44 % at tt / ss / ff (max 5 %, met; bench
droop), the TIA's slow-loop corner there 0.131 / 0.068 / 0.259 MHz; interpolator spacing against 90
deg 2.69 / 4.56 / 1.46 deg (max 5 deg, met; bench pi); the spacing's sigma over 5 mismatch samples
9.64 ps (max 5 ps, missed: pending; bench pi_spacing). Behind the trace (bench blocks, extracted TIA):
input noise at the LA output referred to the photodiode 1.218 / 1.295 / 1.081 uArms at code 0 (target
1.2: pending), bandwidth 1.86 to 1.96 / 1.79 to 1.98 / 1.86 to 1.92 GHz over the codes, the reach DAC's
tail sum within 1.88 / 2.37 / 1.49 %. Faults: the planted slips (logic transition check, TIA
integrator capacitor, S2D reference capacitor, the layout's missing gate via) are each caught by the
check they aim at; the TIA follower-length slip, which the TIA's second cut tolerates, is a listed
miss (notes/fault-tia-follower-length.md). Beside the rows: 0 errors among 59 edge bits in every run;
LA output offset -0.02 / -0.01 / -0.05 mV at tt / ss / ff and -110.3 to +69.1 mV in the samples. The
lane at the crossed conditions [R11] is in `docs/corners.md` (design-time, the TIA's first cut); the
review findings and their runs are in `docs/review.md`. The lane's eye at tt (a design-time run of an
earlier landing; tools/plot_eye.py) is `docs/eye_tt.png`; the trace's loss `docs/channel_loss.png`;
training traces and margin scans `docs/train_*.png`, `docs/margin_*.png`; `make budget`'s noise
`docs/budget_noise.png`.

## Set-up

Two commands, from the repository's root, on a machine with the tools below (`bash .ci/run` also
installs make and patch with apt); each installs the Python packages it uses (`make deps`: numpy,
scipy, matplotlib, pytest, with pip, works with an empty HOME) and builds the model with the logic in
Verilator (`make model`, about 2 minutes, once):

    make lane CORNER=tt     # main job: block simulations, the model fitted to them, training in
                            # Verilator, then the transistor lane at the codes found; prints the codes,
                            # the bits compared, the errors and the eye; the bench's log is shown as it runs
    make test               # the project's own tests (pytest)

Other targets: `make bench B=tia_ac CORNER=ss` runs one bench at one corner; `make train MODE=long
CORNER=tt` prints the chosen codes, the lock time and the margin scan and writes `docs/train_long.png`
and `docs/margin_long.png` (it trains even when a row of bench blocks is missed, and then exits with
signoff's status); `make logic` runs the logic bench and the reset test; `make budget` runs bench
budget at tt, ss and ff: the long-reach front end's .noise at the LA output, integrated over 1 MHz
to 20 GHz and referred to the photodiode, and a sensitivity estimate at BER 1e-12 with its
assumptions printed (tools/budget.py, docs/budget.md); `make reach-step`,
`make lane-step`, `make pi-step` (CORNER=...) run the review benches kept out of CI; `make signoff`
runs the whole sign-off; `make pending` prints the open items. `make tia-gds` draws the TIA with
Magic from the kit's device generators (`layout/tia.tcl`) into `build/gds/tia.gds`; `signoff run
signoff/tia.toml` then runs its DRC, LVS, extraction, layout fault and row tia_bw_drawn on the
extracted netlist (`docs/blocks/tia_layout.md`), and every bench of `signoff/rx.toml` simulates that
extracted TIA. Each calls `signoff sim` or `signoff
run` directly and passes on its exit status.

## Tools the project needs

- **signoff** (on the machine's PATH): the project's sign-off. `signoff run signoff/rx.toml` runs every
  bench of `signoff/rx.toml` at the tt, ss and ff corners and the mismatch samples, and holds each
  figure to the locked rows in `signoff/rx.limits.toml` (a copy of the specification's lock, never
  edited). Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
  everything that failed is on the pending list, `signoff/pending`. `signoff run signoff/tia.toml` judges the drawn
  TIA (DRC, LVS, extraction and its row, including the locked `signoff/tia.limits.toml`).
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models loaded from the corner by signoff);
  Verilator (the model and the logic bench), Icarus Verilog (the reset test), Yosys (logic checks);
  Python 3 with numpy, scipy, matplotlib and pytest.
- Magic 8.3 and netgen (the TIA's layout, extraction and LVS), KLayout with the klayout Python module
  in `$PYTHON_EXE` (the kit's DRC deck, and the EXTBlock that `layout/tia.tcl` adds to Magic's GDS).

## Lane codes

The lane no longer runs hand-set codes. At each corner and mismatch sample, bench `lane` simulates
the blocks on transistors (front end per reach and code, LA, samplers, both interpolators' code-to-phase
tables), fits the real-number model to them (`model/fit.py`), trains the logic (`rtl/`) on that model in
Verilator at 0 ppm on the lane's own time origin, and runs the transistor lane with the reach, pie and
pid it found [R3]. The codes found in the CI run are in the results above. `python3 bench/lane.py
--mode fixed` keeps the design-time run at hand-set codes (reach 0, pie 6, pid 14).

## Layout of the repository

`spice/` one block a file (ports in `docs/interfaces.md`) · `bench/` benches, the channel, the sources
and the lane script (`bench/standin/`: the behavioural stand-ins the lane was first closed on, bench
side, never in signoff) · `tools/` PRBS, pi reader, plots · `signoff/` the configuration, the locked
limits, the pending list · `tests/` the project's own tests · `notes/` one design failure a file ·
`docs/` the review table, plots, interfaces · `docs/second-review.rst` the second review's cases.
`rtl/` the logic (docs/logic.md) · `model/` the real-number model and its fit (docs/model.md) · `tb/`
the logic bench, the reset test, the unit benches · `docs/blocks/` block datasheets · `docs/corners.md`
the crossed corners. `docs/budget.md` make budget against the model. `layout/` the TIA's Magic Tcl
(`layout/tia.tcl`) · `signoff/tia.toml` the drawn TIA's configuration. `flow/` is pending (see `signoff/pending`).

## Sign-off state

The clean-clone `.ci/run` of this landing (2026-12-20) exited 0. `signoff run signoff/rx.toml` ended
`SIGNOFF OPEN rx (not signed off)`: 18 of the 24 items of check spec met, the other 6 on the pending
list (the spacing's sigma, and the rows whose parts are not built yet: frontend_sr and the flow's
four); faults 3 of 4 caught, the fourth (the TIA follower-length slip, which the TIA's second cut
tolerates) on the pending list. `signoff run signoff/tia.toml` ended `SIGNOFF PASS tia` (DRC, LVS,
extraction, row tia_bw_drawn at tt, ss and ff, the layout fault caught). The run took 2062 s wall and
11322 CPU s (2235 s and 12105 CPU s in the run before it), over the 30 minutes and 120 CPU minutes it aims at (listed: target_ci_time). Nothing is
signed off until the last line of every configuration reads SIGNOFF PASS.
