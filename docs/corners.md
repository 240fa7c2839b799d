# Crossed corners: each block's shortest bench where the specification's ranges cross

The locked corners pair the process with one end of the supply and temperature ranges: ss at 1.14 V
and 85 C with the passives and bipolars at wcs, ff at 1.26 V and -40 C with them at bcs. The ranges
(1.2 V +-5 %, -40 to 85 C; the kit's res, cap and hbt corners) also allow the crossings below. Each
block's shortest bench was run once at each of them, and the whole lane at ss, 1.14 V, -40 C [R11].
These are design-time runs: no row is judged at these conditions, and nothing here is a sign-off.

| name | process | vdd | temp | res | cap | hbt | why |
|---|---|---|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs | wcs | wcs | thresholds ~0.1 V above their 85 C value at the low supply: CML stacks, StrongARM, cascodes |
| ff_hot | ff | 1.14 V | 85 C | bcs | bcs | bcs | fast devices with low gm/Id and the low supply: gain of resistor-loaded stages |
| tt_rb_cw | tt | 1.2 V | 25 C | bcs | wcs | typ | low resistors, high capacitors: RC poles, neutralisation |
| tt_rw_cb | tt | 1.2 V | 25 C | wcs | bcs | typ | high resistors, low capacitors |

Configuration: `docs/corners/crossed.toml` (kept for reruns; it holds these four conditions as
corners, signoff/rx.toml's library and benches, and the design-time benches pi_spacing,
tia_ac_hand, lane_fixed, reach_step). A run is
`signoff sim docs/corners/crossed.toml BENCH --corner NAME --samples 0`; the runs below were made with
a copy in the run folder holding the same corners and bench commands. Every figure is from the
schematic (transistors and kit devices, estimated wire loads, no layout), on 2026-12-20. Runs are
named in brackets and listed at the end.

## The lane at ss, 1.14 V, -40 C [R11]

| figure | limit (row) | codes from training [L2t] | hand-set codes [L1] | locked ss, hand-set codes (README, Results) |
|---|---|---|---|---|
| codes (reach, pie, pid) | - | 2, 56, 0 | 0, 6, 14 | 0, 6, 14 |
| bits compared / errors | >= 127 / 0 (prbs_bits, prbs) | 136 / 0 | 128 / 0 | 144 / 0 |
| edge bits checked / errors | - | 59 / 0 | 56 / 0 | 64 / 0 |
| eye at the sampler input | >= 150 mVppd, >= 0.6 UI | 895.3 mVppd, 0.984 UI | 889.9 mVppd, 0.969 UI | 891.6 mVppd, 0.953 UI |
| power | <= 65 mW at tt (power) | 21.42 mW | 21.51 mW | 21.2 mW |
| code_distance (data sampling instant from the eye centre) | +-2 codes [R3] | -1.28 | -3.63 | +1.18 |
| model eye against the lane | <= 20 % (model_agreement) | 0.11 % | - | - |
| staged operating point | - | front by gmin stepping, clocks and logic by Newton, 22.1 CPU s | same, 24.9 CPU s | - |
| CPU | - | 524 s (blocks 160, transient 339) | 382 s | - |

![eye at the sampler input, lane at ss 1.14 V -40 C, run L2t](corners/eye_ss_cold.png)

The eye is made by tools/plot_eye.py from run L2t's waveform file. The slice works at ss, 1.14 V,
-40 C: no error, an eye as open as at the locked ss, and the staged operating point finds the lane
without source stepping. With the hand-set phase (pie 6, chosen at tt) the data samplers sit 3.63
codes before the eye centre here, outside the +-2 codes that [R3] asks of the logic's code (not of a
hand-set one); the code that training found on the model of this condition lands 1.28 codes from it.
An earlier trained run (L2w), whose interpolator tables came from the table bench's work in progress,
found reach 0, pie 57, pid 1 and printed 136 bits, 0 errors, 897.4 mVppd / 0.969 UI, 21.50 mW,
code_distance -0.88, model eye 0.06 % off.

The lane at the other crossings, at the codes training found:

| figure | ff_hot [L3t] | tt_rb_cw [L4t] | tt_rw_cb [L5t] |
|---|---|---|---|
| codes (reach, pie, pid) | 2, 60, 4 | 0, 58, 2 | 0, 59, 3 |
| bits / errors; edge bits / errors | 136 / 0; 59 / 0 | 136 / 0; 59 / 0 | 136 / 0; 59 / 0 |
| eye | 737.0 mVppd, 0.984 UI | 830.2 mVppd, 1.000 UI | 997.0 mVppd, 0.984 UI |
| power | 26.51 mW | 26.99 mW | 26.13 mW |
| code_distance | -0.28 | -1.82 | -1.06 |
| model eye against the lane | 4.44 % | 0.19 % | 0.75 % |

## Blocks

Design targets are the architecture's (limits in brackets); "-" where the block has none. The locked
corners' figures are given where a run of the same bench exists, with its source.

### Pad, TIA, S2D, bias: bench tia_ac at the hand-set long-reach code 0 [T]

| figure | target | ss_cold | ff_hot | tt_rb_cw | tt_rw_cb | locked |
|---|---|---|---|---|---|---|
| transimpedance, dBOhm | >= 60 [48 at ss] | 69.52 | 67.39 | 68.44 | 70.90 | 67.96 at ss (README, Results) |
| -3 dB, GHz | >= 2.0 [1.75 at ss] | 3.48 | 3.42 | 3.85 | 3.82 | 2.85 at ss (README, Results) |
| input impedance at 1.5 GHz, ohm | <= 60 | 52.2 | 48.3 | 43.8 | 48.0 | |
| S2D gain, dB / -3 dB, GHz | 0 to 6 / >= 4 | 4.54 / 5.34 | 3.15 / 6.16 | 3.37 / 6.31 | 4.34 / 5.30 | |
| TIA / S2D supply, mA | 5 / 1.5 at tt | 2.76 / 1.39 | 4.01 / 1.83 | 3.95 / 1.70 | 3.45 / 1.64 | |

### Front end behind the trace: bench frontend_lr (all eight reach codes) [F]

| figure | target | ss_cold | ff_hot | tt_rb_cw | tt_rw_cb | locked tt / ss / ff |
|---|---|---|---|---|---|---|
| photodiode to tia.outp at code 0, dBOhm / GHz | - | 69.52 / 1.15 | 67.40 / 1.20 | 68.44 / 1.34 | 70.90 / 1.25 | 69.8 / 1.29, 68.0 / 0.98, 70.8 / 1.62 (docs/review.md, R9) |
| photodiode to LA output, -3 dB, GHz, code 0 (best code) | >= 1.75 at ss at the best code | 2.21 (2.25, code 7) | **1.12** (1.20, code 7) | 1.59 (1.73, code 7) | 1.34 (1.41, code 7) | 1.49-1.59, 1.26-1.44, 1.59-1.64 over the codes (notes/tia-reach-code.md) |
| noise at the LA output referred to the photodiode, uArms, code 0 | <= 1.2 | 2.43 | 1.97 | 2.29 | 2.01 | 2.17, 2.33, 1.89 (notes/tia-noise.md) |
| LA output for one UI of 20 uA, mVppd | - | 504 | 451 | 462 | 536 | |
| reach DAC's tail sum over the codes, spread | <= 5 % | **98.9 %** | 30.2 % | 26.5 % | 30.5 % | 29, 60, 21 % (notes/crossed-reach-dac-cold.md) |

The bandwidth behind the trace misses its target at every condition, as at the locked corners; ff_hot
is the lowest of all (1.12 GHz at code 0, below the TIA's own 1.20 GHz behind the trace there), where
the LA has its least gain, 2.41 GHz and no peaking; at ss_cold the chain reaches 2.21 GHz with the TIA
at 1.15 GHz, where the LA peaks by 5.1 dB at 1.9 GHz (notes/crossed-la-gain.md; the two were not
separated in a run). The reach DAC loses its upper codes at ss_cold (notes/crossed-reach-dac-cold.md).

The table above is of the TIA's first cut. The second cut (docs/blocks/tia.md: the booster path sized
for noise, tails with headroom, a low input impedance; schematic) was rerun at two of the crossings with
`signoff sim docs/corners/crossed.toml frontend_lr --corner C` (design-time, 2026-12-20): ss_cold 2.30 to
2.35 GHz behind the trace over the codes, tail-sum spread 2.61 %, noise 1.41 uArms at code 0; ff_hot
1.29 to 1.45 GHz (the chain without the trace already ends at 1.74 GHz there: the LA, target_la_crossed),
tail-sum spread 4.79 %, noise 1.19 uArms. tt_rb_cw and tt_rw_cb were not rerun, and neither was the
droop table below (the second cut's slow-loop corner at the locked corners is 0.13 / 0.07 / 0.26 MHz,
bench droop, design-time).

### Baseline wander: bench droop (72 identical bits after PRBS7, code 0) [D]

| figure | target [limit] | ss_cold | ff_hot | tt_rb_cw | tt_rw_cb | locked tt / ss / ff |
|---|---|---|---|---|---|---|
| droop at the LA output | [<= 5 %, row droop] | 4.47 % | 2.54 % | 3.10 % | 2.63 % | 3.7, 4.1, 2.9 % (notes/tia-baseline-wander.md) |
| droop at the S2D output / tia.outp | - | 16.6 / 14.9 % | 12.4 / 9.3 % | 13.0 / 10.5 % | 19.1 / 15.7 % | 11.0-27.2 / 9.4-24.0 % |
| TIA slow loop's high-pass corner, MHz | <= 0.3 | 0.69 | 0.40 | 0.53 | 0.82 | 0.66, 0.29, 1.55 |

### Reach-code step: bench reach_step (0 -> 7 -> 3) [S]

| figure | target | ss_cold | ff_hot | tt_rb_cw | tt_rw_cb | locked ss / ff |
|---|---|---|---|---|---|---|
| settle after 0 -> 7 / 7 -> 3, ns | 1.5 x within SETTLE_WORDS = 320 words (4.1 us) | 1852 / 1614 | 2534 / - (docs/logic.md) | 457 / 424 | 1698 / 405 | 2206 / -, 1183 / - (docs/logic.md) |

### LA: bench/la_ac.sp and la_tran.sp (notes/crossed-la-gain.md)

| figure | target | ss_cold | ff_hot | tt_rb_cw | tt_rw_cb |
|---|---|---|---|---|---|
| gain, dB | >= 32 | 37.7 | **27.9** | **30.3** | 35.3 |
| -3 dB, GHz | >= 2.5 | 2.65 | **2.41** | 2.79 | **2.46** |
| peaking, dB | - | 5.1 at 1.9 GHz | none | 0.8 | 0.3 |
| eye at 20 mVppd in (limited) | >= 400 mVppd | 868 mVppd, 0.97 UI | 717, 0.995 UI | 753, 0.995 UI | 913, 0.995 UI |

### Clock buffer and interpolators: bench pi_spacing (four codes a slice, no mismatch) [P]

| figure | target | ss_cold | ff_hot | tt_rb_cw | tt_rw_cb | locked tt / ss / ff [Pl] |
|---|---|---|---|---|---|---|
| worst spacing error of the four phases, ps / deg | within 5 deg | 6.43 / 1.44 | 1.30 / 0.29 | 2.25 / 0.50 | 3.18 / 0.71 | 2.87 / 0.64, 7.02 / 1.57, 0.76 / 0.17 |
| the same, each code held 8 T instead of 3 T [P8] | | 0.42 / 0.09 | - | - | - | - , 0.37 / 0.08, - |
| rms of the 32 spacing errors, ps | - | 2.58 | 0.46 | 0.85 | 1.22 | 1.08, 3.97, 0.32 |

The 3 T figures at ss and ss_cold are the 16-code jump still settling when read, not the slice's
spacing (notes/crossed-pi-spacing-settle.md). Bench pi_table (every code, both slices) at the
crossings is in docs/blocks/pi.md: INL 1.96 / 1.53 / 2.58 deg at ss_cold / ff_hot / tt_rb_cw, no
nonmonotonic step.

### Sampler: bench/sampler.sp (notes/crossed-sampler-cold.md)

| figure | target | ss_cold | ff_hot | tt_rb_cw | tt_rw_cb | locked ss |
|---|---|---|---|---|---|---|
| clk-to-q with 1 mV overdrive, rising / falling, ps | <= 240 at ss | **641 / 619** | **280 / 265** | **329 / 312** | **329 / 312** | 495 / 472 |
| trip points / hysteresis | - | +-0.24 mV / 0.47 mV | | | | |

### Demux and transfer: bench demux_timing (cases pie 16 / pid 16 and 16 / 31) [M]

| figure | target | ss_cold | ff_hot | tt_rb_cw | tt_rw_cb | locked ss [Ml] |
|---|---|---|---|---|---|---|
| worst setup / hold over s1, div, s2, s3, both slices, ps | >= 100 / >= 100 | 164.5 / 598.7 | 243.7 / 655.6 | 227.7 / 656.9 | 227.0 / 656.9 | 162.4 / 600.3 |
| stage 1 setup, data / edge slice, ps | >= 100 | 526.1 / 443.9 | 645.8 / 605.4 | 623.4 / 536.9 | 622.0 / 514.3 | 541.8 / 405.0 |
| transfer setup / hold, ps | >= 1000 | 1477.7 / 1316.9 | 1536.9 / 1275.4 | 1522.9 / 1281.3 | 1523.1 / 1279.9 | 1488.6 / 1309.3 |
| slowest edge-sampler clk-to-q (input through zero at its edge), ps | - | 367.1 | 197.9 | 268.4 | 289.4 | 397.8 |
| clk-to-q from ck311's fall to d / e, ps | - | 193.5-236.3 / 357.5-413.9 | 124.2-152.0 / 234.7-273.3 | 140.7-172.2 / 259.5-302.1 | 140.6-171.5 / 259.8-302.7 | 196.6-239.7 / 364.1-422.3 |
| word errors / sampler errors / edge word lag | 0 / 0 / 1 | **1 / 0 / 1 and 1.125: the bench failed** | 0 / 0 / 1 | 0 / 0 / 1 | 0 / 0 / 1 | 0 / 0 / 1 |

Every stage keeps more than 100 ps at every condition. At ss_cold the bench exits 1: its check that
an edge word pairs with the right data word uses a 20 ps window, and there the data sample before
an edge sample comes 19.7 ps ahead of it; the words themselves were right
(notes/crossed-demux-timing-pairing.md). The timing figures above were printed before the exit.

## What failed at the crossed corners

Nothing stopped the slice: the lane ran without error at ss, 1.14 V, -40 C and, at the codes training
found, at the other three crossings. One function is partly lost: at ss_cold the reach DAC's codes
above 3 move the transimpedance by less than 0.6 dB (notes/crossed-reach-dac-cold.md). Missed design
targets there: the LA's gain and bandwidth (ff_hot, tt_rb_cw, tt_rw_cb; notes/crossed-la-gain.md),
the reach DAC's tail sum (99 % at ss_cold), the sampler's clk-to-q (641 ps at ss_cold;
notes/crossed-sampler-cold.md) and the bandwidth behind the trace (1.12 GHz at ff_hot;
notes/crossed-lr-bandwidth-hot.md). Every row that a crossed run printed a figure for held there
(errors, bits, eye, droop at the LA output, TIA gain and bandwidth at code 0). Bench demux_timing
failed at ss_cold on its own pairing check, not on the circuit
(notes/crossed-demux-timing-pairing.md), and bench pi_spacing's worst-case figure at ss carries the
16-code jump's settling (notes/crossed-pi-spacing-settle.md).

## Runs

All `signoff sim ... --samples 0 -j 1`, schematic, 2026-12-20, on this machine with other jobs
sharing it (CPU seconds are the benches' own). After the commit, the table lists the bench-side files
that other work had changed and not yet committed when the run started: the lane's block simulations
read the interpolator tables through bench/pi_table.py, so the trained lanes' codes come from the
table bench as it stood in the working tree then.

| run | command | commit, working tree |
|---|---|---|
| L1 | `lane_fixed --corner ss_cold` (`bench/lane.py --mode fixed`: reach 0, pie 6, pid 14) | 3b03776; pi.py, pi_table.py (not used by this mode). A first run of `lane` at 10:26, before the hand-set codes moved to `--mode fixed`, ran these codes and printed the same figures |
| L2t | `lane --corner ss_cold` (block simulations, model, training, lane) | e4ab0c3, no bench-side file changed |
| L2w | the same, earlier | 76db6e4 or later (HEAD not recorded); pi_table.py changed (lumped loads) |
| L3t | `lane --corner ff_hot` | 3b03776; blocks_sim.py, pi.py, pi_spacing.py, pi_table.py |
| L4t | `lane --corner tt_rb_cw` | a989bf8; pi_table.py |
| L5t | `lane --corner tt_rw_cb` | 6f7967a; pi_table.py |
| T | `tia_ac_hand --corner C` (`bench/tia_ac.py`, code 0) | a989bf8; pi_table.py (not imported by this bench) |
| F | `frontend_lr --corner C` | 3b03776; blocks_sim.py, pi.py, pi_spacing.py, pi_table.py (not imported by this bench) |
| D | `droop --corner C` | 3b03776; the same |
| S | `reach_step --corner C` (ff_hot: the earlier run quoted in docs/logic.md, not rerun here) | ss_cold a989bf8, tt_rw_cb 8902aa1, tt_rb_cw a14b964; pi_table.py or pi.py changed (neither imported by this bench) |
| P | bench pi_spacing at C: a design-time wrapper in the run folder (not committed) that runs bench/pi_spacing.py's body with copies of it, bench/pi_table.py, common.py and sources.py taken from fd771f7, so that the interpolator work then in the working tree did not mix in | fd771f7 (copies) |
| Pl | P at tt, ss, ff (a design-time configuration holding the locked corners as the locked limits file writes them) | fd771f7 (copies) |
| P8 | P with SETTLE = 8 T, at ss_cold and at ss | fd771f7 (copies) |
| M | `demux_timing --corner C` | 76db6e4 (working tree not recorded) |
| Ml | `signoff sim signoff/rx.toml demux_timing --corner ss` | 76db6e4 (working tree not recorded) |

Not run here: pi_step and bench pi at the crossings (pi_spacing is the interpolator's short bench),
the LA and sampler decks (run before, figures from their notes), and mismatch samples at any crossing.
