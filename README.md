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

Figures from `signoff run signoff/rx.toml` in a clean-clone `.ci/run` of 2026-12-20 (empty HOME, 8
cores; 1814 s wall, 9386 CPU s), unless the row says otherwise. "schematic": transistors and kit
devices with estimated wire loads, no layout yet; "model": the real-number model fitted to the same
corner's block simulations (schematic), trained in Verilator; "RTL": the logic in Verilator and
Icarus. Every open item is in `signoff/pending`; the verdict of record is the last line of `signoff
run signoff/rx.toml`, which reads SIGNOFF OPEN (not signed off): every failing item is a pending row.

Codes found by training at each corner (bench lane; long reach, 0 ppm, on the lane's time origin), and
the data samplers' distance from the transistor eye's centre:

| corner | reach | pie | pid | margin (codes) | distance from eye centre |
|---|---|---|---|---|---|
| tt | 1 | 58 | 2 | 9 | -1.45 codes |
| ss | 6 | 6 | 14 | 8 | -0.85 |
| ff | 0 | 61 | 5 | 10 | -0.82 |
| tt, mismatch samples 1..5 | 0, 1, 0, 0, 1 | 59, 59, 59, 59, 58 | 3, 3, 3, 3, 2 | 8, 8, 8, 8, 9 | -0.67, -0.30, -0.85, -0.86, -1.12 |

| row (lock name) | limit | figure | status | run | from |
|---|---|---|---|---|---|
| prbs_tt | 0 errors, tt | 0 errors in 136 bits | met | lane, tt | schematic |
| prbs | 0 errors, every corner, codes found | 0 at tt, ss, ff (136, 128, 136 bits) | met | lane, tt ss ff | schematic, codes from the model |
| prbs_bits | >= 127 bits | 128 (ss); 136 tt, ff and every sample | met | lane | schematic |
| prbs_mismatch | 0 errors, 5 samples, tt | 0 in each of the 5 samples (136 bits each) | met | lane, tt samples 1..5 | schematic, each sample's codes from its own block data |
| eye_height | >= 150 mVppd | 834.0 (ss); 911.4 tt, 925.3 ff | met | lane | schematic |
| eye_width | >= 0.6 UI | 0.953 (ss); 0.984 tt, ff | met | lane | schematic |
| power | <= 65 mW, tt | 26.54 mW (22.02 ss, 31.44 ff) | met | lane, tt | schematic |
| model_agreement | <= 20 % | 4.58 % (ss); 0.05 tt, 0.73 ff, 0.99 to 2.68 in the samples | met | lane | model against schematic |
| tia_gain | >= 48 dBOhm, ss | 62.51 dBOhm at the code found (6) | met on the schematic; the layout is pending | tia_ac, ss | schematic (the row asks for the extracted layout) |
| tia_bw | >= 1.75 GHz, ss | 3.87 GHz at code 6 | met on the schematic; the layout is pending | tia_ac, ss | schematic (as above) |
| sr_eye_width | >= 0.6 UI | none: frontend_sr is not built | pending | - | schematic |
| pi_monotonic | 0 backward steps | 0 at tt, ss, ff | met | pi | schematic |
| pi_inl | <= 15 deg | 5.95 deg (ff); 3.77 tt, 4.02 ss | met | pi | schematic |
| sensitivity | <= 30 uApp | 36.65 (ss); 31.98 tt, 26.59 ff | missed at tt and ss: pending (front-end noise, L1) | blocks | model estimate |
| lock | <= 4000 words | 267 (ss); 204 tt, 183 ff; no run failed to lock | met | blocks | model with the RTL |
| logic_bench | 0 failures | 0 of 311 checks, 105 cases | met | logic | RTL around the model |
| logic_reset | 0 unknown outputs | 0 in 14,036 samples | met | logic | RTL (Icarus) |
| slack_setup, slack_hold, flow_derate, route_violations | >= 0 ns, >= 0 ns, >= 5 %, 0 | none: the flow is not built | pending | - | OpenROAD flow |
| sensitivity_stretch, overload_stretch | <= 20 uApp; 0 errors | 36.65 uApp; lane_overload not built | printed, gates nothing | blocks | model |

The project's own rows (design targets, not locked): droop at the LA output over 72 identical bits
3.72 / 4.12 / 2.92 % at tt / ss / ff (max 5 %, met; bench droop); interpolator spacing against 90 deg
2.69 / 4.56 / 1.46 deg (max 5 deg, met; bench pi); the spacing's sigma over 5 mismatch samples 9.64 ps
(max 5 ps, missed: pending; bench pi_spacing). Faults: the three planted slips (logic transition
check, TIA follower length, S2D reference capacitor) are each caught by the row they aim at (check
faults, 3 of 3). Beside the rows: 0 errors among 56 to 59 edge bits in every run; LA output offset
-0.02 / -0.01 / -0.06 mV at tt / ss / ff and -41.4 to +22.3 mV in the samples. The lane at the
crossed conditions, including ss at 1.14 V and -40 C [R11], is in `docs/corners.md` (design-time);
the review findings and their runs are in `docs/review.md`. The lane's eye at tt (codes found, a
design-time run of bench lane; tools/plot_eye.py) is `docs/eye_tt.png`; the trace's loss
`docs/channel_loss.png`; training traces and margin scans `docs/train_*.png`, `docs/margin_*.png`.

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
  everything that failed is on the pending list, `signoff/pending`.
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

The clean-clone `.ci/run` of 2026-12-20 ended `SIGNOFF OPEN rx (not signed off)`: 17 of the 24 items
of check spec met, the other 7 on the pending list (sensitivity, the spacing's sigma, and the rows
whose parts are not built yet: frontend_sr and the flow's four); faults 3 of 3 caught. Its wall time
was 1814 s and its CPU time 9386 s, over the 120 CPU minutes it aims at (listed). Nothing is signed
off until the last line reads SIGNOFF PASS.
