# anser-rx datasheet

**Which run.** Every table marked as generated below is written by `tools/datasheet.py` (`make
datasheet`) from one signoff run of `signoff/rx.toml` and one of `signoff/tia.toml`; the run is named
at the head of each generated part: the **clean-clone CI of commit 9872cd1** (`bash .ci/run` with an
empty HOME, 2026-12-21, 8 cores, nothing else running), the last run before this landing's documents. The hand-written parts
(power by block, the plots) name their own runs. Each figure says whether it comes from the model, the
schematic or an extracted layout (see "Where the figures come from").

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
| pid_t15 .. pid_t0, pid_si, pid_sq | in | data interpolator's mixer lines from the logic, CMOS levels: thermometer (unit k to Q when pid_t[k] = 1), I and Q negative selects |
| pie_t15 .. pie_t0, pie_si, pie_sq | in | edge interpolator's mixer lines, the same |
| d7 .. d0 | out | data bits, d[m] = bit 8n+m of the stream, launched on ck311's falling edge |
| e7 .. e0 | out | edge bits, e[m] the edge sample half a UI before d[m], one ck311 cycle after its d word |
| ck311 | out | 311.04 MHz from the data demux |
| vdd, vss | supply | 1.2 V +-5 % (1.14 V at ss, 1.26 V at ff), ground |

The logic, `rtl/rx_logic.sv` (module `rx_logic`):

| port | direction | width | what |
|---|---|---|---|
| ck311 | in | 1 | 311.04 MHz from the slice; d and e are captured on its rising edge |
| por_n | in | 1 | power-on reset: every flip-flop, asynchronously; sets the codes and their lines to a valid code |
| rst_n | in | 1 | asynchronous assert, synchronous release; every flip-flop but the codes, their lines and the word clock, so the codes walk home one step a word |
| d, e | in | 8, 8 | the slice's data and edge bits |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 16 | register port, synchronous to word_clk |
| reg_rdata | out | 16 | the register addressed at the previous word_clk edge (map in docs/logic.md, "Register map") |
| word | out | 32 | word[k] = bit 32w+k, word[0] the earliest |
| word_clk | out | 1 | 77.76 MHz = ck311 / 4 |
| pid_t, pid_si, pid_sq, pie_t, pie_si, pie_sq | out | 16 + 1 + 1 a slice | each slice's mixer lines (rtl/pi_encode.sv), registered on word_clk: one thermometer line a code step, each select half a word from it and only while its input's weight is zero |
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
widest margin; the loop then locks with that code. The bias wait (BIAS_WORDS, 26.3 us) does not
cover a power-on: the TIA's slow loop then charges the sink's gate from 0 V at about 5 mV/us (~40 nA
into 8 pF) to 0.88 V at long reach, and up to 1.02 V at 400 uA (ss), so the front end passes no data
for roughly 200 us, and a search started sooner scores its first codes at zero margin (MARGIN reads 0
for codes that work) and keeps a later code. After a power-on, hold rst_n low for 250 us after the
supply is up, or write CTRL.start after that. These times are the slew over the gate's level
(schematic figures of the TIA's page and netlist): no bench of the project powers up (the lane
starts from its operating point). `fail` rises when no code locks. The codes the logic found at
each corner are in "Codes found", below.

## Sign-off state

<!-- BEGIN GENERATED: verdict -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 9872cd1, 2026-12-21; edits here are overwritten -->
Run: the clean-clone CI of commit 9872cd1, 2026-12-21.

- signoff run signoff/rx.toml: verdict **OPEN**; check spec open, 27 of 28 items met
- signoff run signoff/tia.toml: verdict **PASS**; check spec pass, 2 of 2 items met
<!-- END GENERATED: verdict -->

## Rows of the specification

Each row with its limit, its figure at each corner (and over the mismatch samples), signoff's status,
the run and bench, and what the figure comes from.

<!-- BEGIN GENERATED: rows -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 9872cd1, 2026-12-21; edits here are overwritten -->
| row | limit | tt | ss | ff | mismatch | status | run | from |
|---|---|---|---|---|---|---|---|---|
| prbs_tt | <= 0 | 0 | · | · | — | met | CI 9872cd1, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| prbs | <= 0 | 0 | 0 | 0 | — | met | CI 9872cd1, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| prbs_bits | >= 127 bits | 136 | 136 | 136 | — | met | CI 9872cd1, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| prbs_mismatch | <= 0 | · | · | · | tt, 5 samples: 0, 0, 0, 0, 0 | met | CI 9872cd1, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| eye_height | >= 150 mVppd | 908.1 | 896.7 | 907.7 | — | met | CI 9872cd1, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| eye_width | >= 0.6 UI | 1 | 0.984 | 0.984 | — | met | CI 9872cd1, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| power | <= 65 mW | 29.98 | · | · | — | met | CI 9872cd1, rx.toml lane | transistors: TIA extracted (tia_merged.spice), rest schematic |
| model_agreement | <= 20 % | 0.06 | 1.21 | 0.74 | — | met | CI 9872cd1, rx.toml lane | model against the transistor lane |
| tia_gain | >= 48 dBOhm | · | 61.001 | · | — | met | CI 9872cd1, rx.toml tia_ac | transistors: TIA extracted (tia_merged.spice), rest schematic |
| tia_bw | >= 1.75 GHz | · | 2.7747 | · | — | met | CI 9872cd1, rx.toml tia_ac | transistors: TIA extracted (tia_merged.spice), rest schematic |
| sr_eye_width | >= 0.6 UI | 0.969 | 0.953 | 0.953 | — | met | CI 9872cd1, rx.toml frontend_sr | transistors: TIA extracted (tia_merged.spice), rest schematic |
| pi_monotonic | <= 0 steps | 0 | 0 | 0 | — | met | CI 9872cd1, rx.toml pi | transistors: ckbuf, pi, bias schematic |
| pi_inl | <= 15 deg | 2.65 | 1.741 | 5.324 | — | met | CI 9872cd1, rx.toml pi | transistors: ckbuf, pi, bias schematic |
| sensitivity | <= 30 uApp | 17.51 | 20.06 | 15.42 | — | met | CI 9872cd1, rx.toml blocks | model fitted to block simulations (TIA extracted (tia_merged.spice), rest schematic) |
| lock | <= 4000 words | 159 | 174 | 194 | — | met | CI 9872cd1, rx.toml blocks | model fitted to block simulations (TIA extracted (tia_merged.spice), rest schematic) |
| sensitivity_stretch | <= 20 uApp | 17.51 | 20.06 | 15.42 | — | **missed** (stretch, gates nothing) | CI 9872cd1, rx.toml blocks | model fitted to block simulations (TIA extracted (tia_merged.spice), rest schematic) |
| overload_stretch | <= 0 | 0 | 0 | 0 | — | met (stretch, gates nothing) | CI 9872cd1, rx.toml lane_overload | transistors: TIA extracted (tia_merged.spice), rest schematic |
| logic_bench | <= 0 | 0 | · | · | — | met | CI 9872cd1, rx.toml logic | RTL (Verilator around the model; Icarus for the reset test) |
| logic_reset | <= 0 | 0 | · | · | — | met | CI 9872cd1, rx.toml logic | RTL (Verilator around the model; Icarus for the reset test) |
| slack_setup | >= 0 ns | 1.2223 | · | · | — | met | CI 9872cd1, rx.toml flow | OpenROAD flow of the logic |
| slack_hold | >= 0 ns | 0.0263 | · | · | — | met | CI 9872cd1, rx.toml flow | OpenROAD flow of the logic |
| flow_derate | >= 5 % | 5 | · | · | — | met | CI 9872cd1, rx.toml flow | OpenROAD flow of the logic |
| route_violations | <= 0 | 0 | · | · | — | met | CI 9872cd1, rx.toml flow | OpenROAD flow of the logic |
| sr_pwd (own) | <= 0.1 UI | 0.0461 | 0.0178 | 0.0598 | — | met | CI 9872cd1, rx.toml frontend_sr | transistors: TIA extracted (tia_merged.spice), rest schematic |
| sr_model_agreement (own) | <= 20 % | 3.64 | 3.85 | 3.94 | — | met | CI 9872cd1, rx.toml frontend_sr | transistors: TIA extracted (tia_merged.spice), rest schematic |
| sensitivity_budget (own) | <= 20 uApp | 17.401 | 18.937 | 15.364 | — | met | CI 9872cd1, rx.toml budget | transistors: TIA extracted (tia_merged.spice), rest schematic |
| droop (own) | <= 5 % | 2.739 | 4.043 | 2.486 | — | met | CI 9872cd1, rx.toml droop | transistors: TIA extracted (tia_merged.spice), rest schematic |
| pi_spacing (own) | <= 5 deg | 0.091 | 0.105 | 0.218 | — | met | CI 9872cd1, rx.toml pi | transistors: ckbuf, pi, bias schematic |
| pi_step_jump (own) | <= 2 codes | 1.601 | 1.654 | 1.622 | — | met | CI 9872cd1, rx.toml pi | transistors: ckbuf, pi, bias schematic |
| pi_spacing_sigma (own) | <= 5 ps | · | · | · | tt, sigma of 5 samples: 9.6383 | **missed** | CI 9872cd1, rx.toml pi_spacing | transistors: ckbuf, pi, sampler, demux, bias schematic |
| tia_bw_drawn | >= 1.75 GHz | 2.9927 | 2.2454 | 3.9055 | — | met | CI 9872cd1, tia.toml tia_ac | transistors: TIA extracted by signoff, the blocks around it schematic |

· the row is not held there (another corner, or the mismatch samples alone); — no figure. "met" and "missed" are signoff's judgement of the figures in this run; a stretch row is printed and gates nothing. Rows marked (own) are the project's own, in signoff/rx.toml (design targets, not locked limits); the others are the specification's locked rows; the rows of signoff/tia.toml, the drawn TIA's configuration, come last.
<!-- END GENERATED: rows -->

Row pi_spacing_sigma is a plain miss in that run, 9.6383 ps against 5 ps, with six recorded attempts
in its out_of_reach (notes/pi-spacing-attempt-1.md to -6.md; attempts 4 to 6 on a 1.68 mA slice that
was not kept, notes/pi-lean-slice-step-jump.md). Row sensitivity_stretch (a stretch row, printed,
gating nothing) reads 20.06 uApp at ss, where training kept reach code 1 (12 codes of margin, as code 0):
missed by 0.3 %; the reach search's figure of merit is later work (V11).

### Every lane run

<!-- BEGIN GENERATED: lanes -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 9872cd1, 2026-12-21; edits here are overwritten -->
| run | bits | errors | eye (mVppd) | eye (UI) | model's eye (mVppd) | model against transistors (%) | LA offset (mV) | edge errors |
|---|---|---|---|---|---|---|---|---|
| lane tt | 136 | 0 | 908.1 | 1 | 908.64 | 0.06 | -0.02 | 0 |
| lane ss | 136 | 0 | 896.7 | 0.984 | 907.5 | 1.21 | 0 | 0 |
| lane ff | 136 | 0 | 907.7 | 0.984 | 900.95 | 0.74 | -0.05 | 0 |
| lane tt sample 1 | 136 | 0 | 940.9 | 0.984 | 925.26 | 1.66 | 93.79 | 0 |
| lane tt sample 2 | 136 | 0 | 921.3 | 1 | 913.97 | 0.79 | 39.04 | 0 |
| lane tt sample 3 | 136 | 0 | 931.8 | 1 | 919.65 | 1.3 | -150.36 | 0 |
| lane tt sample 4 | 136 | 0 | 877.3 | 0.984 | 912.36 | 4 | 26.61 | 0 |
| lane tt sample 5 | 136 | 0 | 883.7 | 0.984 | 852.64 | 3.52 | -77.17 | 0 |

Run CI 9872cd1, bench lane of signoff/rx.toml: long reach, 20 uApp PRBS7 through the trace, at the codes that training found at the same corner or sample; transistors (TIA extracted, the rest schematic), beside the model's eye (noise off) on the same bits and window. A mismatch sample's codes come from its own block data. The transient carries no device noise: the bits compared prove the eye, not a low error rate.
<!-- END GENERATED: lanes -->

## Codes found

<!-- BEGIN GENERATED: codes -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 9872cd1, 2026-12-21; edits here are overwritten -->
| run | reach | pie | pid | margin (codes) | distance from eye centre (codes) | from |
|---|---|---|---|---|---|---|
| long reach, lane tt | 2 | 58 | 2 | 14 | -1.83 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane ss | 1 | 57 | 1 | 12 | 0.32 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane ff | 5 | 61 | 5 | 12 | -0.32 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane tt sample 1 | 1 | 60 | 4 | 12 | 0.12 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane tt sample 2 | 1 | 60 | 4 | 12 | 0.22 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane tt sample 3 | 0 | 59 | 3 | 12 | -1.45 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane tt sample 4 | 5 | 59 | 3 | 12 | -0.32 | training on the model at 0 ppm; transistor lane at those codes |
| long reach, lane tt sample 5 | 5 | 58 | 2 | 12 | -1.2 | training on the model at 0 ppm; transistor lane at those codes |
| short reach, lane_overload tt | 1 | 58 | 2 | 14 | -0.34 | training on the model; transistor lane at those codes, 800 uApp |
| short reach, lane_overload ss | 0 | 7 | 15 | 14 | 0.18 | training on the model; transistor lane at those codes, 800 uApp |
| short reach, lane_overload ff | 0 | 60 | 4 | 14 | -0.91 | training on the model; transistor lane at those codes, 800 uApp |
| long reach, blocks tt | 2 | 58 | 2 | 14 | — | model training (bench blocks) |
| short reach, blocks tt | 1 | 58 | 2 | 14 | — | model training (bench blocks) |
| long reach, blocks ss | 1 | 57 | 1 | 12 | — | model training (bench blocks) |
| short reach, blocks ss | 0 | 7 | 15 | 14 | — | model training (bench blocks) |
| long reach, blocks ff | 5 | 61 | 5 | 12 | — | model training (bench blocks) |
| short reach, blocks ff | 0 | 60 | 4 | 14 | — | model training (bench blocks) |

Margin of each reach code in the training's scan (clean data offsets, codes of UI/16; bench blocks, model):

| run | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| long reach, tt | 12 | 12 | 14 | 13 | 12 | 12 | 12 | 12 |
| short reach, tt | 13 | 14 | 12 | 14 | 13 | 14 | 14 | 14 |
| long reach, ss | 11 | 12 | 12 | 12 | 12 | 12 | 12 | 11 |
| short reach, ss | 14 | 14 | 14 | 14 | 13 | 14 | 14 | 13 |
| long reach, ff | 12 | 12 | 12 | 12 | 12 | 12 | 13 | 13 |
| short reach, ff | 14 | 13 | 13 | 14 | 14 | 13 | 14 | 14 |

Run CI 9872cd1, signoff/rx.toml. reach: TIA feedback code; pie, pid: edge and data interpolator codes (64 a 622.08 MHz period); margin: the widest clean span of the data offset scan at the code kept.
<!-- END GENERATED: codes -->

## Power and energy per bit

<!-- BEGIN GENERATED: power -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 9872cd1, 2026-12-21; edits here are overwritten -->
| run | power (mW) | energy per bit (pJ/bit) | limit | from |
|---|---|---|---|---|
| lane tt | 29.98 | 12.05 | <= 65 mW at tt | transistors, mean of the IP's supply over the compared window |
| lane ss | 24.70 | 9.93 | · | transistors, mean of the IP's supply over the compared window |
| lane ff | 35.90 | 14.43 | · | transistors, mean of the IP's supply over the compared window |
| lane tt sample 1 | 30.24 | 12.15 | · | transistors, mean of the IP's supply over the compared window |
| lane tt sample 2 | 30.03 | 12.07 | · | transistors, mean of the IP's supply over the compared window |
| lane tt sample 3 | 29.95 | 12.04 | · | transistors, mean of the IP's supply over the compared window |
| lane tt sample 4 | 29.73 | 11.95 | · | transistors, mean of the IP's supply over the compared window |
| lane tt sample 5 | 29.38 | 11.81 | · | transistors, mean of the IP's supply over the compared window |

Run CI 9872cd1, bench lane (signoff/rx.toml). Energy per bit = power / 2.48832 Gb/s. The power is the IP's own supply (vdd): the bench's reference current and code pins are fed apart; the logic (RTL) is not included.
<!-- END GENERATED: power -->

### Power by block

The slice's supply current split by block at tt, from `tools/power_split.py` (design-time, not in CI):
the lane's own deck and staged operating point, with each block instance of `spice/rx_slice.sp` fed
from vdd through a 0 V source of its own, at the codes that its own training found at tt (reach 2,
pie 58, pid 2: the codes of the CI lane at tt), the TIA extracted (build/extracted/tia_merged.spice)
and the other blocks schematic, the S2D's third cut. Run: `signoff sim signoff/rx.toml power_split
--corner tt --samples 0 -j 1` (what `make power-split CORNER=tt` runs) on commit 0b16d8e, 2026-12-20,
622 CPU s. "op": the operating point before the transient, with the clocks static at their t = 0
levels (the static current alone); "mean": the transient's mean over the lane's power window (9.50 to
63.19 ns, PRBS7 at 20 uApp, long reach, clocks running; TMAX 30 ps, the lane's setting). The blocks'
means add up to the supply's own, 30.154 mW, which is the figure that bench lane printed at tt in the
CI run above (power_mw 30.15).

| block | instances | op (mW) | mean (mW) | mean (mA) | share | energy per bit (pJ/bit) |
|---|---|---|---|---|---|---|
| TIA | 1 | 8.449 | 8.451 | 7.043 | 28.0 % | 3.40 |
| S2D | 1 | 1.600 | 1.597 | 1.331 | 5.3 % | 0.64 |
| LA | 1 | 9.856 | 10.099 | 8.416 | 33.5 % | 4.06 |
| samplers | 8 | 0.000 | 0.346 | 0.288 | 1.1 % | 0.14 |
| demuxes (1:2) | 2 | 0.000 | 0.284 | 0.237 | 0.9 % | 0.11 |
| edge transfer | 1 | 0.000 | 0.059 | 0.049 | 0.2 % | 0.02 |
| interpolators (data, edge) | 2 | 5.504 | 6.677 (3.321, 3.356) | 5.564 | 22.1 % | 2.68 |
| clock buffers | 1 | 2.208 | 2.199 | 1.833 | 7.3 % | 0.88 |
| bias | 1 | 0.442 | 0.442 | 0.368 | 1.5 % | 0.18 |
| pad with ESD | 1 | 0.000 | 0.000 | 0.000 | 0 | 0 |
| slice | | 28.059 | 30.154 | 25.128 | | 12.12 |

The bias block's supply carries its PMOS diode's 50 uA and the 50 uA it sources into the reference
pin of each of six blocks (0.368 mA in all), so that current is booked to bias, not to those blocks.
The CML blocks (TIA, S2D, LA, clock buffers, the interpolators' mixers) draw their current at the op
already; the samplers, demuxes, the transfer and the interpolators' CMOS converters and dividers draw
theirs only when clocked (the 2.10 mW between op and mean). Against the architecture's first-cut
budget (TIA 5, S2D 1.5, LA 8, clock buffers 2, interpolators 5 each, samplers 0.2 each, demuxes 1
each, transfer 0.2, bias 0.5 mA: 40 mA) the slice draws 25.1 mA: the TIA (7.0 mA; its second cut
added 3.4 mA in the follower, the booster and M1 for the input noise, docs/blocks/tia.md) and the LA
(8.4 mA) are over their lines, the interpolators (2.8 mA a slice) well under theirs; the S2D's third
cut draws 1.33 mA (1.61 mA before it). The CI run's benches agree where they measure a block alone:
bench tia_ac of signoff/tia.toml printed tia_ma 7.034 and s2d_ma 1.334 at tt (op, TIA extracted by
signoff), bench pi printed idd_slice_ma 2.804 for one interpolator slice through its code path
(schematic). The step: on the S2D's second cut the same split with TMAX 5 ps and trtol 7 (the lane's
reference settings, notes/lane-step.md) gave 30.496 mW in all against 30.508 mW at 30 ps, every block
within 0.011 mW; the lane's 30 ps step stands for this table.

## Figures beside the rows

<!-- BEGIN GENERATED: beside -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 9872cd1, 2026-12-21; edits here are overwritten -->
| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| input noise at the LA output, referred to the photodiode, uArms, code 0 (target 1.2) | 1.2 | 1.28 | 1.063 | blocks |
| the same at the code found | 1.248 (code 2) | 1.341 (code 1) | 1.1 (code 5) | blocks |
| bandwidth photodiode to LA output behind the trace, GHz, codes 0 to 7 | 1.818 to 1.901 | 1.754 to 1.906 | 1.814 to 1.878 | blocks |
| reach DAC's tail sum spread over the codes, % (target 5) | 1.88 | 2.37 | 1.49 | blocks |
| LA gain, dB / bandwidth, GHz | 33.92 / 2.589 | 32.42 / 2.498 | 35.64 / 2.547 | blocks |
| TIA slow-loop corner, MHz (target 0.3) | 0.131 | 0.068 | 0.259 | droop |
| LA output offset at the lane's op, mV | -0.02 | 0 | -0.05 | lane |
| edge bits checked / in error | 59 / 0 | 59 / 0 | 59 / 0 | lane |

Run CI 9872cd1, signoff/rx.toml; bench blocks' figures are its block simulations on transistors (TIA extracted); these are not rows of the specification.
<!-- END GENERATED: beside -->

## The drawn TIA

The TIA is drawn by `layout/tia.tcl` (Magic, the kit's device generators), checked with the kit's
KLayout DRC deck and netgen LVS, and extracted with capacitance only. `signoff/tia.toml` simulates
Magic's netlist (single fingers); `signoff/rx.toml` simulates the same extraction with each
transistor's fingers merged (build/extracted/tia_merged.spice, `make tia-net`). The page on the layout
is docs/blocks/tia_layout.md.

<!-- BEGIN GENERATED: tia -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 9872cd1, 2026-12-21; edits here are overwritten -->
| check | status | what signoff reports |
|---|---|---|
| drc | pass | no violation |
| lvs | pass | 53 devices and 8 ports match |
| pex | pass | 889 fF and 0 resistors of wiring in build/signoff/tia/netlists/tia.spice |

Area 25448 um2. Bench tia_ac judges the worst of the eight reach codes. Run CI 9872cd1, signoff/tia.toml.
<!-- END GENERATED: tia -->

## Plots

![long-reach eyes at tt, ss and ff](eyes_lr.png)

- `docs/eyes_lr.png` (above): the long-reach eye at the sampler input (LA output, differential) at
  tt, ss and ff, folded on the sent bits, from the CI run's lane waveforms (bench lane, run named in
  the plot's title; transistors, TIA extracted, the rest schematic; the codes training found). Drawn by
  `make datasheet` (tools/plot_eyes.py); the heights and widths in its titles are measured there with
  the lane's own eye() and equal the run's eye_mvppd and eye_ui.

![short-reach eye at tt](eye_sr.png)

- `docs/eye_sr.png`: the short-reach eye at the LA output (bench frontend_sr: 130 fF, 400 uApp PRBS7,
  the front end on transistors at the short-reach code found, 0), at tt: `signoff sim` of the bench
  with `--plot` on commit 0b16d8e (design-time, the S2D's third cut; eye 0.969 UI, 913 mVppd, PWD 0.022
  UI, the CI's figures).
- `docs/eye_overload.png`: the whole lane at 800 uApp, short reach, at tt, ss and ff (bench
  lane_overload, design-time on the S2D's third cut, `python3 bench/lane.py --eyes`).

![jitter tolerance](jtol.png)

- `docs/jtol.png`: jitter tolerance of the model against sinusoidal jitter beside the OC-48 / STM-16
  mask (`make sweep-jtol CORNER=tt` on commit 46cfcd4; model; docs/jtol.md has the table, every trial
  and the mask's source).
- `docs/margin_long.png`, `docs/margin_short.png`: the reach search's margin scan of every reach code,
  and `docs/train_long.png`, `docs/train_short.png`: the bring-up trace (reach, pie, pid, lock word by
  word). Model, drawn by `make train MODE=long` and `MODE=short` with CORNER=tt on commit 0b16d8e
  (design-time, tools/plot_train.py): long reach 2 / 58 / 2 with 12 codes of margin, short reach 0 /
  58 / 2 with 14, the CI's tt codes.
- `docs/channel_loss.png`: |S21| of the long-reach package trace in 50 ohm (bench/trace.sp; a plain
  ngspice .ac of the channel model, tools/plot_channel.py).
- `docs/budget_noise.png`: the long-reach front end's noise at the LA output referred to the
  photodiode, and its running integral (`make budget`, tools/plot_budget.py, docs/budget.md names the
  run; TIA extracted, the S2D's second cut).
- `docs/tia_layout.png`: the drawn TIA (tools/layout_png.py from build/gds/tia.gds; docs/blocks/tia_layout.md).
- `flow/rx_logic_layout.png`: the logic routed by the stock OpenROAD flow (bench flow's design-time
  run, tools/layout_png.py; flow/README.md).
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
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 9872cd1, 2026-12-21; edits here are overwritten -->
- rx:spec:pi_spacing_sigma: 9.638283 ps (at most 5) at tt, sigma of 5 samples. Pending: sigma of the data slice's ph0 -> ph90 spacing over 5 mismatch samples 9.64 ps at tt against 5 ps (bench pi_spacing, 2.8 mA slice; 9.638 ps in the clean-clone CI of commit 0b16d8e and of the base of this landing): the converters' offset becomes phase error [L5]; six recorded attempts, the row's out_of_reach: 1 to 3 on this slice (8.37 ps best; notes/pi-converter-offset.md), 4 to 6 on a 1.68 mA slice with one preamplifier a mixer (12.52, 7.51, 8.20 ps; notes/pi-spacing-sensitivity.md), not kept since it raised bench pi's step jump at ss to 2.111 codes against the 2-code bar and its INL at ss to 9.83 deg (notes/pi-lean-slice-step-jump.md); a converter that cancels its own offset, or a trim a converter, is next
- rx:spec:sensitivity_stretch (stretch, gates nothing): 20.06 uApp (at most 20) at ss; 3 values from 15.42 to 20.06, 1 outside

Planted faults: s2d_filter_cap (rx): caught; tia_follower_length (rx): caught; s2d_reference_cap (rx): caught; tia_integrator_cap (rx): caught; logic_no_transition_check (rx): caught; tia_layout_gate_via (tia): caught.
<!-- END GENERATED: open -->

Beside those, the project's own open items (signoff/pending at this landing), each with its best
figure and where it comes from. Every row, cell and fault of the specification is built.

| item | best figure | target or limit | from |
|---|---|---|---|
| TIA input noise, code 0, behind the trace | 1.200 / 1.280 / 1.063 uArms at tt / ss / ff (met at tt, at the target, and ff) | 1.2 uArms (design target) | bench blocks in the CI run above, TIA extracted |
| LA at crossed corners | 27.9 dB and 2.41 GHz at ff 1.14 V 85 C, 30.3 dB at tt res bcs/cap wcs; 5.1 dB peaking at ss 1.14 V -40 C; it still limits | 32 dB, 2.5 GHz (design targets) | design-time, schematic (docs/corners.md) |
| sampler offset sigma | 10.8 mV over 20 mismatch samples at tt | 8 mV (design target) | bench/sampler.sp, schematic |
| sampler clk-to-q, 1 mV overdrive | 495 ps at ss, 641 ps at ss 1.14 V -40 C (stage 1 keeps 405 ps of setup) | 240 ps (design target) | bench/sampler.sp, demux_timing, schematic |
| interpolator INL | 5.32 deg at ff (2.65 tt, 1.74 ss) | 5 deg (design target; the limit, 15 deg, is met) | bench pi in the CI run above, schematic |
| interpolator spacing sigma | 9.64 ps over 5 samples at tt (8.37 best of three attempts on this slice; 8.20 on a 1.68 mA slice not kept) | 5 ps (the project's own row) | bench pi_spacing in the CI run above, schematic |
| TIA mean-current loop slew | ~5 mV/us: a large step of the mean current settles over tens of us; a power-on, roughly 200 us (see "Modes") | - | notes/tia-slow-loop-corner.md |
| model's reach-code settle | 0 ns against 141 ns of bench reach_step at ss | within 20 % | model against schematic; the sequencer's 4.1 us wait covers it |
| CI time | 2207 s wall on 8 cores, 12018 CPU s (200 CPU minutes; about 100 minutes on 2 cores) | 6,000 CPU s (ceiling 9,000) | the CI run above, its per-bench table in the README |
| bench cost | lane 448.7 CPU s at tt (360), its transient 278.7 s for 156 bits, 1.79 s a bit (1.5); blocks 191.2 to 214.7 (120); pi 176.3 to 186.1 (180) | in brackets | the CI run above (table "CPU" below) |

The other listed misses of the project's own tests (the stand-in training bench's start phases, the
mismatch sample's die in the block data against the lane's, pi_spacing's settle at the 16-code jump, the demux row kept out of CI for its cost, tia_ac's
estimated LA load) stand in signoff/pending with their figures.

## CPU

<!-- BEGIN GENERATED: cpu -->
<!-- generated by tools/datasheet.py from the clean-clone CI of commit 9872cd1, 2026-12-21; edits here are overwritten -->
| configuration, bench | runs (CPU s each) |
|---|---|
| rx.toml, blocks | tt 209.1; ss 191.2; ff 214.7 |
| rx.toml, budget | tt 4.1; ss 3.5; ff 4.2 |
| rx.toml, droop | tt 41.8; ss 39.7; ff 40.8 |
| rx.toml, flow | tt 2483.7 |
| rx.toml, frontend_sr | tt 132.2; ss 128.5; ff 143.9 |
| rx.toml, lane | tt 448.7; ss 382.3; ff 504.1; tt sample 1 687.4; tt sample 2 677.8; tt sample 3 662.5; tt sample 4 675.7; tt sample 5 675.7 |
| rx.toml, lane_overload | tt 559.4; ss 502.1; ff 594.8 |
| rx.toml, logic | tt 164.3 |
| rx.toml, pi | tt 176.3; ss 177.6; ff 186.1 |
| rx.toml, pi_spacing | tt sample 1 37.5; tt sample 2 33.9; tt sample 3 34.6; tt sample 4 34.8; tt sample 5 32.4 |
| rx.toml, tia_ac | ss 2.5 |
| tia.toml, tia_ac | tt 26; ss 13.3; ff 27 |

Run CI 9872cd1: CPU seconds as each bench printed them; the spec check's wall time: rx 1509.6 s, tia 30.2 s.
<!-- END GENERATED: cpu -->

## How this page is made

`python3 tools/datasheet.py docs/datasheet.md --run NAME --tag TAG --rx build/signoff/rx --tia
build/signoff/tia` rewrites the parts between the `BEGIN GENERATED` and `END GENERATED` markers from
the run's report.json, spec/values.csv, spec/table.md and its benches' command.log files, and leaves
the rest. It fails, and writes nothing, on a missing file, section or marker, on a number it cannot
read, on a row of the configuration that the run does not report, and on a run whose limits differ from
the configuration's; a row with no figure is printed as such. The configurations are the run's own
commit's (`--rx-config`, `--tia-config`; default signoff/rx.toml and signoff/tia.toml): the parts above
were filled with signoff/rx.toml and signoff/tia.toml as they stood at commit 9872cd1, the run's own, since the generator refuses a configuration whose rows or
limits the run does not report. A row that signoff reports as an error is printed as an error with
signoff's words. tests/test_datasheet.py holds it to a
run trimmed from the clean-clone CI of commit 58fcd8c and to broken copies of it.
