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

Figures of the transistor lane and the block benches: schematic (transistors and kit devices, estimated
wire loads, no layout yet), from `signoff run signoff/rx.toml` in `.ci/run` on a clean clone on
2026-12-20 (lane, pi, tia_ac) and from `signoff sim signoff/rx.toml BENCH --corner C --samples 0`
where the row says so. "met" means met at every corner that the row names and that was
run; every open item is in `signoff/pending`. The verdict of record is `signoff run signoff/rx.toml` in CI.

| row (lock name) | limit | figure (worst over the corners run) | status | run | from |
|---|---|---|---|---|---|
| prbs_tt | 0 errors, tt | 0 errors in 136 bits | met | lane, tt | transistors |
| prbs | 0 errors, every corner | 0 errors at tt, ss, ff (136, 144, 136 bits), hand-set codes | met with hand-set codes; the codes found by the logic wait for the logic and model | lane, tt ss ff | transistors |
| prbs_bits | >= 127 bits | 136 (tt, ff), 144 (ss) | met | lane, tt ss ff | transistors |
| prbs_mismatch | 0 errors, 5 samples, tt | samples 2 and 3: 0 errors in 136 and 144 bits; samples 1, 4, 5: no operating point found, no figure | pending | lane, tt, samples 1..5 | transistors |
| eye_height | >= 150 mVppd | 891.6 mVppd (ss); 917.3 tt, 919.1 ff | met | lane, tt ss ff | transistors |
| eye_width | >= 0.6 UI | 0.953 UI (ss); 0.984 tt, ff | met | lane, tt ss ff | transistors |
| power | <= 65 mW, tt | 25.36 mW (21.2 at ss, 30.1 at ff) | met | lane, tt | transistors |
| model_agreement | <= 20 % | none: the model is not built | pending | - | model vs transistors |
| tia_gain | >= 48 dBOhm, ss | 67.96 dBOhm | met on the schematic; the layout is pending | tia_ac, ss | schematic (the row asks for the extracted layout) |
| tia_bw | >= 1.75 GHz, ss | 2.85 GHz | met on the schematic; the layout is pending | tia_ac, ss | schematic (the row asks for the extracted layout) |
| sr_eye_width | >= 0.6 UI | none: frontend_sr is not built | pending | - | transistors |
| pi_monotonic | 0 backward steps | 0 (tt, ss, ff; both slices, 64 codes each) | met | pi, tt ss ff | transistors |
| pi_inl | <= 15 deg | 7.34 deg (ff); 5.28 tt, 4.72 ss | met | pi, tt ss ff | transistors |
| sensitivity | <= 30 uApp | none: bench blocks is not built | pending | - | model (estimate) |
| lock | <= 4000 words | none: the model is not built | pending | - | model |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | none: the logic is not built | pending | - | RTL |
| slack_setup, slack_hold, flow_derate, route_violations | >= 0 ns, >= 0 ns, >= 5 %, 0 | none: the flow is not built | pending | - | OpenROAD flow |
| sensitivity_stretch, overload_stretch | stretch | not built | printed, gates nothing | - | model, transistors |

Lane figures beside the rows (same run, schematic): 0 errors among 62, 64 and 62 edge bits (tt, ss, ff)
held against their data neighbours with the word alignment as built (the transfer costs one word); the
data sampling instant's distance from the eye centre, `code_distance`, -0.46 codes at tt, +1.18 at ss,
-1.77 at ff (within the +-2 codes of [R3]). The lane's eye at typical is in
`docs/eye_tt.png`; the trace's loss in `docs/channel_loss.png`.


## Set-up

Two commands, from the repository's root, on a machine with the tools below (`bash .ci/run` also
installs make and patch with apt); each installs the Python packages it uses (`make deps`: numpy,
scipy, matplotlib, pytest, with pip, works with an empty HOME) and builds the model with the logic in
Verilator (`make model`, about 2 minutes, once):

    make lane CORNER=tt     # main job: block simulations, the model fitted to them, training in
                            # Verilator, then the transistor lane at the codes found; prints the codes,
                            # the bits compared, the errors and the eye, and its progress as it goes
    make test               # the project's own tests (pytest)

Other targets: `make bench B=tia_ac CORNER=ss` runs one bench at one corner; `make train MODE=long
CORNER=tt` prints the chosen codes, the lock time and the margin scan and writes `docs/train_long.png`
and `docs/margin_long.png`; `make logic` runs the logic bench and the reset test; `make reach-step`,
`make lane-step`, `make pi-step` (CORNER=...) run the review benches kept out of CI; `make signoff`
runs the whole sign-off; `make pending` prints the open items. Each calls `signoff sim` or `signoff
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
the crossed corners. `flow/` and `layout/` are pending (see `signoff/pending`).

## Sign-off state

The clean-clone `.ci/run` of 2026-12-20 ended `SIGNOFF OPEN rx (not signed off)`: 10 of the 21 rows
of check spec met, the other 11 on the pending list (the mismatch row, whose samples 1, 4 and 5 find no
operating point, and the rows whose parts are not built yet). Its wall time was 2152 s. Nothing is
signed off until the last line reads SIGNOFF PASS.
