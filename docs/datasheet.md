# anser-rx datasheet

**Which run.** Every table marked as generated below is written by `tools/datasheet.py` from one
signoff run of `signoff/rx.toml` and one of `signoff/tia.toml`; the run is named at the head of each
generated part. The figures on this page now come from the **clean-clone CI of commit 58fcd8c**
(`bash .ci/run` with an empty HOME, 2026-12-20), its signoff output copied as it was. They will be
replaced by the final run's with `make datasheet RUN=...`. The hand-written parts (power by block,
the plots) name their own runs. Each figure says whether it comes from the model, the schematic or an
extracted layout (see "Where the figures come from").

## What it is

anser-rx is a 2.48832 Gb/s NRZ optical-receiver slice in IHP SG13G2 1.2 V CMOS (sg13_lv devices, no
inductors). It takes the current of a photodiode and delivers a 32-bit word at 77.76 MHz. A
regulated-cascode TIA with a PMOS source follower and three common-source stages with intersecting
active feedback drives a single-to-differential stage and a four-stage limiting amplifier with an
offset loop. Eight StrongARM samplers take four data and four edge samples a 622.08 MHz period
(quarter rate), clocked by two CML phase-interpolator slices (data and edge, 64 codes a period).
Transistor 1:2 stages deliver sixteen 311.04 Mb/s streams to synthesisable SystemVerilog logic: the
8:32 deserialiser, a second-order bang-bang CDR, a reach search that sets the TIA's 3-bit feedback
code, a bring-up sequencer, a PRBS7 generator and checker and a register block. One die serves a
short-reach input (a small photodiode, a large current) and a long-reach one (a larger photodiode
behind a lossy package trace, a weak current). No compliance with any standard is claimed.

## Block diagram

```
 bench                            IP (spice/rx_slice.sp)                               RTL (rtl/rx_logic.sv)
 PD I(t), mean Ipp/2, C_PD ─[trace]─ pad_esd ─ tia ─ s2d ─ la ─┬─ sampler x4 (data) ─ demux (data) ─┐ d[7:0]
                                     150 fF   ^reach          └─ sampler x4 (edge) ─ demux (edge) ─ xfer ─┤ e[7:0]
 I/Q 622.08 MHz, 50 ohm ─ ckbuf ─┬─ pi (data slice) ─ ph0..ph270 ─> data samplers, demux(data) -> ck311 ─┤ ck311
                                 └─ pi (edge slice) ─ ph0..ph270 ─> edge samplers, demux(edge)            v
 iref 50 uA ─ bias ─> every block's iref                       deser 8:32, cdr, reach search, sequencer,
                                                               prbs, registers -> pid, pie, reach, word
```

The trace is present in long reach only. The edge slice runs 8 codes (45 deg, half a UI) ahead of
the data slice: pie = phi, pid = phi + 8 + offset (mod 64), offset 0 in mission and -8..+7 in the
margin scan.

## Pins

The analog slice, `spice/rx_slice.sp` (subcircuit `rx_slice`, ports in this order):

| pin | direction | what |
|---|---|---|
| pad | in | bond pad, photodiode side (the long-reach trace ends here); the photocurrent flows in |
| iref | in | 50 uA reference current into the bias block |
| ckip, ckin, ckqp, ckqn | in | quadrature clocks, 622.08 MHz, through 50 ohm, 200 to 800 mVppd, common mode 0.8 V; Q lags I by 90 deg |
| reach2, reach1, reach0 | in | TIA feedback (reach) code, binary, CMOS levels |
| pid5 .. pid0 | in | data interpolator code, reflected Gray, CMOS levels |
| pie5 .. pie0 | in | edge interpolator code, reflected Gray, CMOS levels |
| d7 .. d0 | out | data bits, d[m] = bit 8n+m of the stream, launched on ck311's falling edge |
| e7 .. e0 | out | edge bits, e[m] the edge sample half a UI before d[m], one ck311 cycle after its d word |
| ck311 | out | 311.04 MHz from the data demux |
| vdd, vss | supply | 1.2 V +-5 % (1.14 V at ss, 1.26 V at ff), ground |

The logic, `rtl/rx_logic.sv` (module `rx_logic`):

| port | direction | width | what |
|---|---|---|---|
| ck311 | in | 1 | 311.04 MHz from the slice; d and e are captured on its rising edge |
| rst_n | in | 1 | asynchronous assert, synchronous release |
| d, e | in | 8, 8 | the slice's data and edge bits |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 16 | register port, synchronous to word_clk |
| reg_rdata | out | 16 | the register addressed at the previous word_clk edge (map in docs/logic.md, "Register map") |
| word | out | 32 | word[k] = bit 32w+k, word[0] the earliest |
| word_clk | out | 1 | 77.76 MHz = ck311 / 4 |
| pid, pie | out | 6, 6 | interpolator codes, reflected Gray, to the slice |
| reach | out | 3 | TIA reach code, binary, to the slice |
| locked, fail | out | 1, 1 | bring-up result: locked, or no code locked / a time-out |

## Modes

| | long reach | short reach |
|---|---|---|
| photodiode | 300 fF, behind a package trace (50 ohm, 50 ps, RLGC ladder with skin and dielectric loss, S21 -3 dB at 1.244 GHz) | 130 fF, at the pad |
| pad with ESD | 150 fF | 150 fF |
| swing (limit rows) | 20 uApp (mean 10 uA) | 400 uApp (mean 200 uA); 800 uApp stretch |
| reach code | 0..7, found by the reach search | 0..7, found by the reach search |

The reach code trades the TIA's transimpedance against its bandwidth: a higher code biases the
feedback devices harder (a constant-sum DAC keeps the load currents unchanged). After reset the
sequencer waits for the bias, then the reach search tries each code 0..7 (settle, acquire, a margin
scan of the data offset -8..+7 in two passes) and keeps the lowest code within half a code of the
widest margin; the loop then locks with that code. `fail` rises when no code locks. The codes the
logic found at each corner are in "Codes found", below.

## Sign-off state

<!-- BEGIN GENERATED: verdict -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 58fcd8c (bash .ci/run with an empty HOME, 2026-12-20; its signoff output copied); edits here are overwritten -->
Run: the clean-clone CI of commit 58fcd8c (bash .ci/run with an empty HOME, 2026-12-20; its signoff output copied).

- signoff run signoff/rx.toml: verdict **OPEN**; check spec open, 18 of 24 items met
- signoff run signoff/tia.toml: verdict **PASS**; check spec pass, 2 of 2 items met
<!-- END GENERATED: verdict -->

## Rows of the specification

Each row with its limit, its figure at each corner (and over the mismatch samples), signoff's status,
the run and bench, and what the figure comes from.

<!-- BEGIN GENERATED: rows -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 58fcd8c (bash .ci/run with an empty HOME, 2026-12-20; its signoff output copied); edits here are overwritten -->
| row | limit | tt | ss | ff | mismatch | status | run | from |
|---|---|---|---|---|---|---|---|---|
| prbs_tt | <= 0 | 0 | · | · | — | met | CI 58fcd8c, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| prbs | <= 0 | 0 | 0 | 0 | — | met | CI 58fcd8c, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| prbs_bits | >= 127 bits | 136 | 136 | 136 | — | met | CI 58fcd8c, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| prbs_mismatch | <= 0 | · | · | · | tt, 5 samples: 0, 0, 0, 0, 0 | met | CI 58fcd8c, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| eye_height | >= 150 mVppd | 913.4 | 915.2 | 900.8 | — | met | CI 58fcd8c, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| eye_width | >= 0.6 UI | 1 | 0.969 | 0.984 | — | met | CI 58fcd8c, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| power | <= 65 mW | 30.51 | · | · | — | met | CI 58fcd8c, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| model_agreement | <= 20 % | 0.13 | 0.26 | 0.91 | — | met | CI 58fcd8c, rx.toml lane | model against the transistor lane |
| tia_gain | >= 48 dBOhm | · | 69.41 | · | — | met | CI 58fcd8c, rx.toml tia_ac | transistors: TIA extracted (tia_merged.spice), rest schematic |
| tia_bw | >= 1.75 GHz | · | 2.4423 | · | — | met | CI 58fcd8c, rx.toml tia_ac | transistors: TIA extracted (tia_merged.spice), rest schematic |
| sr_eye_width | >= 0.6 UI | — | — | — | — | no figure: there is no [[bench]] named frontend_sr yet | CI 58fcd8c, rx.toml frontend_sr | bench frontend_sr not built |
| pi_monotonic | <= 0 steps | 0 | 0 | 0 | — | met | CI 58fcd8c, rx.toml pi | transistors: ckbuf, pi, bias schematic |
| pi_inl | <= 15 deg | 3.772 | 4.015 | 5.945 | — | met | CI 58fcd8c, rx.toml pi | transistors: ckbuf, pi, bias schematic |
| sensitivity | <= 30 uApp | 17.77 | 18.87 | 15.73 | — | met | CI 58fcd8c, rx.toml blocks | model fitted to block simulations (TIA extracted (tia_merged.spice), rest schematic) |
| lock | <= 4000 words | 169 | 171 | 184 | — | met | CI 58fcd8c, rx.toml blocks | model fitted to block simulations (TIA extracted (tia_merged.spice), rest schematic) |
| sensitivity_stretch | <= 20 uApp | 17.77 | 18.87 | 15.73 | — | met (stretch, gates nothing) | CI 58fcd8c, rx.toml blocks | model fitted to block simulations (TIA extracted (tia_merged.spice), rest schematic) |
| overload_stretch | <= 0 | — | — | — | — | no figure: there is no [[bench]] named lane_overload yet (stretch, gates nothing) | CI 58fcd8c, rx.toml lane_overload | bench lane_overload not built |
| logic_bench | <= 0 | 0 | · | · | — | met | CI 58fcd8c, rx.toml logic | RTL (Verilator around the model; Icarus for the reset test) |
| logic_reset | <= 0 | 0 | · | · | — | met | CI 58fcd8c, rx.toml logic | RTL (Verilator around the model; Icarus for the reset test) |
| slack_setup | >= 0 ns | — | · | · | — | no figure: there is no [[bench]] named flow yet | CI 58fcd8c, rx.toml flow | OpenROAD flow of the logic |
| slack_hold | >= 0 ns | — | · | · | — | no figure: there is no [[bench]] named flow yet | CI 58fcd8c, rx.toml flow | OpenROAD flow of the logic |
| flow_derate | >= 5 % | — | · | · | — | no figure: there is no [[bench]] named flow yet | CI 58fcd8c, rx.toml flow | OpenROAD flow of the logic |
| route_violations | <= 0 | — | · | · | — | no figure: there is no [[bench]] named flow yet | CI 58fcd8c, rx.toml flow | OpenROAD flow of the logic |
| droop (own) | <= 5 % | 2.944 | 4.418 | 2.438 | — | met | CI 58fcd8c, rx.toml droop | transistors: TIA extracted (tia_merged.spice), rest schematic |
| pi_spacing (own) | <= 5 deg | 2.693 | 4.563 | 1.46 | — | met | CI 58fcd8c, rx.toml pi | transistors: ckbuf, pi, bias schematic |
| pi_spacing_sigma (own) | <= 5 ps | · | · | · | tt, sigma of 5 samples: 9.6383 | **missed** | CI 58fcd8c, rx.toml pi_spacing | transistors: ckbuf, pi, sampler, demux, bias schematic |
| tia_bw_drawn | >= 1.75 GHz | 3.9905 | 2.0331 | 3.6444 | — | met | CI 58fcd8c, tia.toml tia_ac | transistors: TIA extracted by signoff, the blocks around it schematic |

· the row is not held there (another corner, or the mismatch samples alone); — no figure. "met" and "missed" are signoff's judgement of the figures in this run; a stretch row is printed and gates nothing. Rows marked (own) are the project's own, in signoff/rx.toml (design targets, not locked limits); the others are the specification's locked rows; the rows of signoff/tia.toml, the drawn TIA's configuration, come last.
<!-- END GENERATED: rows -->

### Every lane run

<!-- BEGIN GENERATED: lanes -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 58fcd8c (bash .ci/run with an empty HOME, 2026-12-20; its signoff output copied); edits here are overwritten -->
| run | bits | errors | eye (mVppd) | eye (UI) | model's eye (mVppd) | model against transistors (%) | LA offset (mV) | edge errors |
|---|---|---|---|---|---|---|---|---|
| lane tt | 136 | 0 | 913.4 | 1 | 914.56 | 0.13 | -0.02 | 0 |
| lane ss | 136 | 0 | 915.2 | 0.969 | 917.61 | 0.26 | -0.01 | 0 |
| lane ff | 136 | 0 | 900.8 | 0.984 | 892.66 | 0.91 | -0.05 | 0 |
| lane tt sample 1 | 136 | 0 | 945.2 | 0.984 | 925.29 | 2.1 | 69.05 | 0 |
| lane tt sample 2 | 136 | 0 | 921.6 | 1 | 914.01 | 0.82 | 28.04 | 0 |
| lane tt sample 3 | 136 | 0 | 931.5 | 0.984 | 919.68 | 1.27 | -110.3 | 0 |
| lane tt sample 4 | 136 | 0 | 906.6 | 0.984 | 935.27 | 3.16 | 10.48 | 0 |
| lane tt sample 5 | 136 | 0 | 909.8 | 0.984 | 878.13 | 3.48 | -75.57 | 0 |

Run CI 58fcd8c, bench lane of signoff/rx.toml: long reach, 20 uApp PRBS7 through the trace, at the codes that training found at the same corner or sample; transistors (TIA extracted, the rest schematic), beside the model's eye (noise off) on the same bits and window. A mismatch sample's codes come from its own block data. The transient carries no device noise: the bits compared prove the eye, not a low error rate.
<!-- END GENERATED: lanes -->

## Codes found

<!-- BEGIN GENERATED: codes -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 58fcd8c (bash .ci/run with an empty HOME, 2026-12-20; its signoff output copied); edits here are overwritten -->
| run | reach | pie | pid | margin (codes) | distance from eye centre (codes) | from |
|---|---|---|---|---|---|---|
| long reach, lane tt | 1 | 59 | 3 | 12 | -0.99 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane ss | 0 | 56 | 0 | 12 | -1.29 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane ff | 6 | 61 | 5 | 13 | -0.32 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane tt sample 1 | 0 | 61 | 5 | 12 | 0.69 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane tt sample 2 | 1 | 60 | 4 | 12 | 0.22 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane tt sample 3 | 0 | 59 | 3 | 12 | -1.32 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane tt sample 4 | 1 | 59 | 3 | 12 | -1.08 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane tt sample 5 | 1 | 59 | 3 | 12 | -0.88 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, blocks tt | 1 | 59 | 3 | 12 | — | model training (bench blocks) |
| short reach, blocks tt | 1 | 57 | 1 | 14 | — | model training (bench blocks) |
| long reach, blocks ss | 0 | 56 | 0 | 12 | — | model training (bench blocks) |
| short reach, blocks ss | 0 | 6 | 14 | 13 | — | model training (bench blocks) |
| long reach, blocks ff | 6 | 61 | 5 | 13 | — | model training (bench blocks) |
| short reach, blocks ff | 0 | 60 | 4 | 14 | — | model training (bench blocks) |

Margin of each reach code in the training's scan (clean data offsets, codes of UI/16; bench blocks, model):

| run | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| long reach, tt | 12 | 12 | 13 | 12 | 12 | 12 | 12 | 12 |
| short reach, tt | 13 | 14 | 14 | 14 | 13 | 14 | 14 | 14 |
| long reach, ss | 12 | 12 | 12 | 12 | 12 | 12 | 11 | 11 |
| short reach, ss | 13 | 13 | 13 | 13 | 13 | 13 | 13 | 13 |
| long reach, ff | 12 | 12 | 12 | 12 | 12 | 12 | 13 | 12 |
| short reach, ff | 14 | 14 | 13 | 14 | 14 | 13 | 14 | 14 |

Short reach on transistors: no figure: benches frontend_sr and lane_overload are not in this run; the short-reach codes above are the model's (bench blocks).

Run CI 58fcd8c, signoff/rx.toml. reach: TIA feedback code; pie, pid: edge and data interpolator codes (64 a 622.08 MHz period); margin: the widest clean span of the data offset scan at the code kept.
<!-- END GENERATED: codes -->

## Power and energy per bit

<!-- BEGIN GENERATED: power -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 58fcd8c (bash .ci/run with an empty HOME, 2026-12-20; its signoff output copied); edits here are overwritten -->
| run | power (mW) | energy per bit (pJ/bit) | limit | from |
|---|---|---|---|---|
| lane tt | 30.51 | 12.26 | <= 65 mW at tt | transistors, mean of the IP's supply over the compared window |
| lane ss | 25.21 | 10.13 | · | transistors, mean of the IP's supply over the compared window |
| lane ff | 36.36 | 14.61 | · | transistors, mean of the IP's supply over the compared window |
| lane tt sample 1 | 30.75 | 12.36 | · | transistors, mean of the IP's supply over the compared window |
| lane tt sample 2 | 30.57 | 12.29 | · | transistors, mean of the IP's supply over the compared window |
| lane tt sample 3 | 30.41 | 12.22 | · | transistors, mean of the IP's supply over the compared window |
| lane tt sample 4 | 30.35 | 12.20 | · | transistors, mean of the IP's supply over the compared window |
| lane tt sample 5 | 29.97 | 12.04 | · | transistors, mean of the IP's supply over the compared window |

Run CI 58fcd8c, bench lane (signoff/rx.toml). Energy per bit = power / 2.48832 Gb/s. The power is the IP's own supply (vdd): the bench's reference current and code pins are fed apart; the logic (RTL) is not included.
<!-- END GENERATED: power -->

### Power by block

The slice's supply current split by block at tt, from `tools/power_split.py` (design-time, not in CI):
the lane's own deck and staged operating point, with each block instance of `spice/rx_slice.sp` fed
from vdd through a 0 V source of its own, at the codes that the copied CI run's lane found at tt
(reach 1, pie 59, pid 3), the TIA extracted (build/extracted/tia_merged.spice, the netlist the copied
CI run simulated) and the other blocks schematic. Run: `python3 tools/power_split.py --reach 1 --pie
59 --pid 3` as a bench through `signoff sim ... --corner tt --samples 0` on a design-time
configuration with signoff/rx.toml's cells, 2026-12-20, 437 CPU s; its leaf netlist is the copied CI
lane's at tt, subcircuit for subcircuit (compared). "op": the operating point
before the transient, with the clocks static at their t = 0 levels (the static current alone);
"mean": the transient's mean over the lane's power window (9.50 to 63.19 ns, PRBS7 at 20 uApp, long
reach, clocks running; TMAX 30 ps, the lane's setting). The blocks' means add up to the supply's own
(30.508 mW, checked within 0.1 % by the script), which is the figure that bench lane printed at tt in
the copied CI run (power_mw 30.51).

| block | instances | op (mW) | mean (mW) | mean (mA) | share | energy per bit (pJ/bit) |
|---|---|---|---|---|---|---|
| TIA | 1 | 8.446 | 8.448 | 7.040 | 27.7 % | 3.40 |
| S2D | 1 | 1.939 | 1.935 | 1.613 | 6.3 % | 0.78 |
| LA | 1 | 9.838 | 10.113 | 8.428 | 33.1 % | 4.06 |
| samplers | 8 | 0.000 | 0.345 | 0.287 | 1.1 % | 0.14 |
| demuxes (1:2) | 2 | 0.000 | 0.283 | 0.236 | 0.9 % | 0.11 |
| edge transfer | 1 | 0.000 | 0.059 | 0.049 | 0.2 % | 0.02 |
| interpolators (data, edge) | 2 | 5.498 | 6.685 (3.335, 3.350) | 5.571 | 21.9 % | 2.69 |
| clock buffers | 1 | 2.208 | 2.199 | 1.833 | 7.2 % | 0.88 |
| bias | 1 | 0.442 | 0.442 | 0.368 | 1.4 % | 0.18 |
| pad with ESD | 1 | 0.000 | 0.000 | 0.000 | 0 | 0 |
| slice | | 28.371 | 30.508 | 25.423 | | 12.26 |

The bias block's supply carries its PMOS diode's 50 uA and the 50 uA it sources into the reference
pin of each of six blocks (0.368 mA in all), so that current is booked to bias, not to those blocks. The CML blocks (TIA, S2D, LA, clock
buffers, the interpolators' mixers) draw their current at the op already; the samplers, demuxes, the
transfer and the interpolators' CMOS converters and dividers draw theirs only when clocked (the 2.14
mW between op and mean). Against the architecture's first-cut budget (TIA 5, S2D 1.5, LA 8, clock
buffers 2, interpolators 5 each, samplers 0.2 each, demuxes 1 each, transfer 0.2, bias 0.5 mA: 40 mA)
the slice draws 25.4 mA: the TIA (7.0 mA; its second cut added 3.4 mA in the follower, the booster
and M1 for the input noise, docs/blocks/tia.md) and the LA (8.4 mA) are over their lines, the
interpolators (2.8 mA a slice) well under theirs. The copied CI run's benches agree where they
measure a block alone: bench tia_ac of signoff/tia.toml printed tia_ma 7.041 and s2d_ma 1.616 at tt
(op, TIA extracted by signoff), bench pi printed idd_slice_ma 2.804 for one interpolator slice
through its code path (schematic).
The step: the same split with TMAX 5 ps and trtol 7 (the lane's reference settings, notes/lane-step.md;
`--tmax 5e-12 --trtol 7`, the same codes and netlists, 1502 CPU s) gave 30.496 mW in all, 0.04 % below
the 30 ps run; every block within 0.011 mW of it (TIA, S2D, clock buffers, bias unchanged to 1 uW; LA
10.117, interpolators 6.674, samplers 0.343, demuxes 0.280, transfer 0.058 mW; the clocked CMOS
blocks move most, by up to 1.7 % of their own small figures). The lane's 30 ps step stands for this
table.

## Figures beside the rows

<!-- BEGIN GENERATED: beside -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 58fcd8c (bash .ci/run with an empty HOME, 2026-12-20; its signoff output copied); edits here are overwritten -->
| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| input noise at the LA output, referred to the photodiode, uArms, code 0 (target 1.2) | 1.218 | 1.295 | 1.081 | blocks |
| the same at the code found | 1.262 (code 1) | 1.295 (code 0) | 1.124 (code 6) | blocks |
| bandwidth photodiode to LA output behind the trace, GHz, codes 0 to 7 | 1.861 to 1.964 | 1.792 to 1.984 | 1.857 to 1.916 | blocks |
| reach DAC's tail sum spread over the codes, % (target 5) | 1.88 | 2.37 | 1.49 | blocks |
| LA gain, dB / bandwidth, GHz | 33.92 / 2.588 | 32.44 / 2.499 | 35.64 / 2.548 | blocks |
| TIA slow-loop corner, MHz (target 0.3) | 0.131 | 0.068 | 0.259 | droop |
| LA output offset at the lane's op, mV | -0.02 | -0.01 | -0.05 | lane |
| edge bits checked / in error | 59 / 0 | 59 / 0 | 59 / 0 | lane |

Run CI 58fcd8c, signoff/rx.toml; bench blocks' figures are its block simulations on transistors (TIA extracted); these are not rows of the specification.
<!-- END GENERATED: beside -->

## The drawn TIA

The TIA is drawn by `layout/tia.tcl` (Magic, the kit's device generators), checked with the kit's
KLayout DRC deck and netgen LVS, and extracted with capacitance only. `signoff/tia.toml` simulates
Magic's netlist (single fingers); `signoff/rx.toml` simulates the same extraction with each
transistor's fingers merged (build/extracted/tia_merged.spice, `make tia-net`). The page on the layout
is docs/blocks/tia_layout.md.

<!-- BEGIN GENERATED: tia -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 58fcd8c (bash .ci/run with an empty HOME, 2026-12-20; its signoff output copied); edits here are overwritten -->
| check | status | what signoff reports |
|---|---|---|
| drc | pass | no violation |
| lvs | pass | 53 devices and 8 ports match |
| pex | pass | 889 fF and 0 resistors of wiring in build/signoff/tia/netlists/tia.spice |

Area 25448 um2. Codes that training found for bench tia_ac at each corner: tt 2, ss 0, ff 0. Run CI 58fcd8c, signoff/tia.toml.
<!-- END GENERATED: tia -->

## Plots

![long-reach eyes at tt, ss and ff](eyes_lr.png)

- `docs/eyes_lr.png` (above): the long-reach eye at the sampler input (LA output, differential) at
  tt, ss and ff, folded on the sent bits, from the copied CI run's lane waveforms (bench lane, run
  CI 58fcd8c; transistors, TIA extracted, the rest schematic; the codes training found). Generated by
  `python3 tools/plot_eyes.py --run "CI 58fcd8c" --lane RUN/spec/lane docs/eyes_lr.png` with RUN the
  copied run's rx folder (`make datasheet` redraws it from the run it fills this page from); the
  heights and widths in its titles are measured there with the lane's own eye() and equal the run's
  eye_mvppd and eye_ui (913.4 / 915.2 / 900.8 mVppd, 1.000 / 0.969 / 0.984 UI).
- `docs/eye_sr*.png`: the short-reach eye (bench frontend_sr, 130 fF, 400 uApp, transistors); its run
  is named on the plot and in the bench's page. Not in the copied CI run.
- `docs/jtol.png`: jitter tolerance of the model against sinusoidal jitter (`make sweep-jtol`, model,
  docs/jtol.md names its run). Not in the copied CI run.
- `docs/margin_long.png`, `docs/margin_short.png`: the reach search's margin scan, and
  `docs/train_long.png`, `docs/train_short.png`: the bring-up trace (reach, pie, pid, lock word by
  word). Model, generated by tools/plot_train.py from a design-time `make train` on the tt block data of
  an earlier landing (their margins, 7 to 9 codes, are that landing's; the copied CI run's, 11 to 14
  codes, are in "Codes found" above).
- `docs/channel_loss.png`: |S21| of the long-reach package trace in 50 ohm (bench/trace.sp; a plain
  ngspice .ac of the channel model, tools/plot_channel.py).
- `docs/budget_noise.png`: the long-reach front end's noise at the LA output referred to the
  photodiode, and its running integral (`make budget`, tools/plot_budget.py, docs/budget.md names the
  run; TIA extracted).
- `docs/tia_layout.png`: the drawn TIA (tools/layout_png.py from build/gds/tia.gds; docs/blocks/tia_layout.md).
- `docs/eye_tt.png`: an earlier lane eye at tt (design-time run of an earlier landing, tools/plot_eye.py),
  kept for the review table.

## Where the figures come from

- **extracted layout**: the TIA, drawn and extracted (capacitance only). In `signoff/rx.toml` every
  bench simulates it, so every transistor figure of the slice has the TIA extracted and the other blocks
  as schematics.
- **schematic**: the other blocks (pad, S2D, LA, clock buffers, interpolators, samplers, demuxes,
  transfer, bias): hand-written transistor netlists with the kit's devices, junction areas and
  estimated wire loads. signoff's own tables label the slice's figures "schematic" because not every
  block is drawn.
- **model**: the real-number SystemVerilog model, its parameters fitted to the same corner's block
  simulations (bench blocks), trained with the logic in Verilator. Rows sensitivity,
  sensitivity_stretch and lock are the model's; model_agreement holds the model's eye against the
  transistor lane's; the codes are found by training on the model. The sensitivity is an estimate at
  BER 1e-12 (Q = 7.03) with the input noise of .noise at the LA output over the whole band, the pulse's
  ISI, the sampler offset and 0.02 UIrms random jitter: ngspice's transients carry no device noise, and
  136 bits without error prove no low error rate.
- **RTL**: logic_bench and logic_reset: the logic in Verilator around the model, and in Icarus.

## Not met

The items of the run that are not met, each with signoff's words and the reason on the pending list
at that run:

<!-- BEGIN GENERATED: open -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 58fcd8c (bash .ci/run with an empty HOME, 2026-12-20; its signoff output copied); edits here are overwritten -->
- rx:spec:sr_eye_width: there is no [[bench]] named frontend_sr yet. Pending: bench frontend_sr (130 fF, 400 uApp, short-reach code found by the logic) is not built yet
- rx:spec:slack_setup: there is no [[bench]] named flow yet. Pending: the OpenROAD flow of the logic (flow/) is not built yet
- rx:spec:slack_hold: there is no [[bench]] named flow yet. Pending: the OpenROAD flow of the logic (flow/) is not built yet
- rx:spec:flow_derate: there is no [[bench]] named flow yet. Pending: the OpenROAD flow of the logic (flow/) is not built yet
- rx:spec:route_violations: there is no [[bench]] named flow yet. Pending: the OpenROAD flow of the logic (flow/) is not built yet
- rx:spec:pi_spacing_sigma: 9.638283 ps (at most 5) at tt, sigma of 5 samples. Pending: sigma of the data slice's ph0 -> ph90 spacing over 5 mismatch samples 9.64 ps at tt against 5 ps (bench pi_spacing, design-time, docs/blocks/pi.md): the converters' offset becomes phase error [L5]; three recorded attempts 34.4, 8.37 (best) and 9.64 ps (notes/pi-converter-offset.md); an offset trim or larger converter devices without losing the toggle are next
- rx:faults:tia_follower_length: no item of spec:lock went from pass to fail; see build/signoff/rx/faults/tia_follower_length. Pending: the slip (the TIA's follower XMsf at L = 0.5 um, in the schematic and the layout) broke row lock with the TIA's first cut; the second cut (780 um near weak inversion) only loses noise margin with it: bench blocks gave lock_words 164 / 163 at tt / ss with it (164 / 161 without), sensitivity_uapp 20.25 / 21.10 against 17.37 / 19.46 (row 30; design-time, schematic). No gating row catches it; the TIA slip that is caught is fault tia_integrator_cap (row droop). notes/fault-tia-follower-length.md
- rx:spec:overload_stretch (stretch, gates nothing): there is no [[bench]] named lane_overload yet

Planted faults: s2d_reference_cap (rx): caught; tia_integrator_cap (rx): caught; logic_no_transition_check (rx): caught; tia_follower_length (rx): not caught; tia_layout_gate_via (tia): caught.
<!-- END GENERATED: open -->

Beside those, the project's own open items (signoff/pending at commit 21fa534, which records the copied
CI run), each with its best figure and where it comes from:

| item | best figure | target or limit | from |
|---|---|---|---|
| parts not built | bench frontend_sr (row sr_eye_width), bench lane_overload (stretch row overload_stretch), `make sweep-jtol`, the logic's OpenROAD flow (rows slack_setup, slack_hold, flow_derate, route_violations) | - | - |
| TIA input noise, code 0, behind the trace | 1.218 / 1.295 / 1.081 uArms at tt / ss / ff | 1.2 uArms (design target) | bench blocks in the copied CI run, TIA extracted |
| LA at crossed corners | 27.9 dB and 2.41 GHz at ff 1.14 V 85 C, 30.3 dB at tt res bcs/cap wcs; 5.1 dB peaking at ss 1.14 V -40 C; it still limits | 32 dB, 2.5 GHz (design targets) | design-time, schematic (notes/crossed-la-gain.md) |
| sampler offset sigma | 10.8 mV over 20 mismatch samples at tt | 8 mV (design target) | bench/sampler.sp, schematic |
| sampler clk-to-q, 1 mV overdrive | 495 ps at ss, 641 ps at ss 1.14 V -40 C (stage 1 keeps 405 ps of setup) | 240 ps (design target) | bench/sampler.sp, demux_timing, schematic |
| interpolator INL | 5.95 deg at ff (3.77 tt, 4.02 ss) | 5 deg (design target; the limit, 15 deg, is met) | bench pi, schematic |
| interpolator spacing sigma | 9.64 ps over 5 samples at tt (8.37 best of three attempts) | 5 ps (the project's own row) | bench pi_spacing, schematic |
| TIA mean-current loop slew | ~5 mV/us: a large step of the mean current settles over tens of us | - | notes/tia-slow-loop-corner.md |
| model's reach-code settle | 0 ns against 141 ns of bench reach_step at ss | within 20 % | model against schematic; the sequencer's 4.1 us wait covers it |
| CI time | 2062 s wall on 8 cores, 11322 CPU s (189 CPU minutes) | 30 minutes, 120 CPU minutes | the copied CI run's log |
| bench cost | lane 741.7 CPU s at tt (600), blocks 185.7 to 202.1 (120), pi 279.1 to 367.3 (300) | in brackets | the copied CI run (table "CPU" below; signoff/tia.toml ran beside it) |

The other listed misses of the project's own tests (the stand-in training bench's start phases, the
mismatch sample's die in the block data against the lane's, demux_timing's pairing check at ss 1.14 V
-40 C, pi_spacing's settle at the 16-code jump, the demux row kept out of CI for its cost, tia_ac's
estimated LA load, pi_step's period change) stand in signoff/pending with their figures.

## CPU

<!-- BEGIN GENERATED: cpu -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 58fcd8c (bash .ci/run with an empty HOME, 2026-12-20; its signoff output copied); edits here are overwritten -->
| configuration, bench | runs (CPU s each) |
|---|---|
| rx.toml, blocks | tt 202.1; ss 185.7; ff 201.4 |
| rx.toml, droop | tt 28.4; ss 23.9; ff 25.4 |
| rx.toml, lane | tt 741.7; ss 635.4; ff 871.6; tt sample 1 891.4; tt sample 2 899.4; tt sample 3 904.5; tt sample 4 932.2; tt sample 5 929.6 |
| rx.toml, logic | tt 80.9 |
| rx.toml, pi | tt 342.6; ss 279.1; ff 367.3 |
| rx.toml, pi_spacing | tt sample 1 21; tt sample 2 32.3; tt sample 3 24.7; tt sample 4 21.3; tt sample 5 18.4 |
| rx.toml, tia_ac | ss 185.4 |
| tia.toml, tia_ac | tt 424.1; ss 359.4; ff 435.4 |

Run CI 58fcd8c: CPU seconds as each bench printed them; the spec check's wall time: rx 1404.7 s, tia 592.1 s.
<!-- END GENERATED: cpu -->

## How this page is made

`python3 tools/datasheet.py docs/datasheet.md --run NAME --tag TAG --rx build/signoff/rx --tia
build/signoff/tia` rewrites the parts between the `BEGIN GENERATED` and `END GENERATED` markers from
the run's report.json, spec/values.csv, spec/table.md and its benches' command.log files, and leaves
the rest. It fails, and writes nothing, on a missing file, section or marker, on a number it cannot
read, on a row of the configuration that the run does not report, and on a run whose limits differ from
the configuration's; a row with no figure is printed as such. The configurations are the run's own
commit's (`--rx-config`, `--tia-config`; default signoff/rx.toml and signoff/tia.toml): the parts above
were filled with signoff/rx.toml and signoff/tia.toml as they stood at commit 58fcd8c, since later
commits add rows (sr_pwd, sr_model_agreement with bench frontend_sr) that the copied run does not
report, and the generator refuses a configuration whose rows the run lacks. tests/test_datasheet.py holds it to a
run trimmed from the clean-clone CI of commit 58fcd8c and to broken copies of it.
