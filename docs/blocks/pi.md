# pi and ckbuf: datasheet (schematic)

Blocks: spice/ckbuf.sp (quadrature clock receivers), spice/pi.sp (one interpolator slice, used twice).
Figures below are from the schematic (no layout), bench pi and pi_step as written in bench/, run at
design time with the corner header of tools/ngrun.py and the netlist spice/ckbuf.sp + spice/pi.sp +
spice/bias.sp (and spice/demux.sp for pi_step), from a helper script that was not committed. Bench pi
was run again by `signoff run signoff/rx.toml` on a clean clone (2026-12-20) with the same figures.
Inputs 400 mVppd, common mode 0.8 V, 100 ps edges through 50 ohm.

## Conventions as built
- Code pins code5..code0 carry gray(c) = c ^ (c >> 1) of c = 0..63; code up = ph0 later by T/64.
- Mixer A (ph0/ph180) makes c; mixer B (ph90/ph270), fed (Q, -I), makes c + 16.
- Weights: wQ = triangle(c) (c mod 32 up to 16, else 32 - (c mod 32)), wI = 16 - wQ; unit k goes to Q
  when wQ > k. Signs: I negative for c = 16..47 (= gray bit 4), Q negative for c = 32..63 (= gray
  bit 5); each swaps at a code where its pair's weight is 0 (16 and 48 for I, 0 and 32 for Q).
- Latency: the pins are captured on the slice's /2 clock (rising edge of ph0, through the divider),
  twice, decoded, and registered once more: code c reaches the mixers 2 to 3 divided periods (4T to
  6T) after it is put on the pins.
- Power-up: every register state gives a clock (complementary steering everywhere); from all 31
  flip-flops at vdd/2 the slice toggles from its first period and loads the pin code within ~5
  periods (bench/pi_powerup.sp, tt).

## Figures
| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| nonmonotonic (both slices) | 0 | 0 | 0 | pi |
| inl_deg (end-point line from code 0, slope T/64) | 5.28 | 4.72 | 7.34 | pi |
| dnl_deg | 1.17 | 3.31 | 1.68 | pi |
| I input crossing to ph0 rising, code 0 (ps) | 663.6 | 759.6 | 585.5 | pi |
| supply current, one slice (mA, average while stepping) | 2.32 | 2.05 | 2.57 | pi |
| supply current, ckbuf + bias (mA) | 2.06 | 1.89 | 2.23 | pi |
| capture_margin_ps (pin edge to /2 capture edge, least) | 858 | 306 | 704 | pi |
| cpu_s | 1058 | 1033 | 1250 | pi |

The INL is the same in all four quadrants: steps of ~29-30 ps at codes 1-3 of each quadrant and
~22 ps at codes 9-15 (tt); with a best-fit offset instead of the end-point line it would be about
half. Devices: ckbuf 11 MOS; pi 745 MOS, 4 cap_cmim (0.94 pF each), 4 rppd.

Open: INL exceeds the 5 deg target at tt (5.28) and ff (7.34), within the 15 deg limit. At ss the data
slice shows codes 1, 17, 33, 49 measured ~10 ps early (steps 25 then 38 ps) where the edge slice does
not; the cause is not found yet (suspect: the measured edge comes one period after the line change for
one of the two divider phases, and the 0.58 ns mixer time constant has not settled fully).

## Stepping (bench pi_step, tt only so far; ss and ff not run)
0 -> 63 -> 0 in +-1 steps, one a word (2T), both slices, demux connected (ck311 from spice/demux.sp):
| figure | tt |
|---|---|
| min_high_share (ph0..ph270, both slices, in T) | 0.4867 |
| min_low_share | 0.4585 |
| ck311_min_share (in 2T) | 0.4763 |
| ck311_count_data / _edge / expected | 132 / 132 / 132 |
| capture_gap_ps (closest pin edge to a capture edge) | 2.0 |
| max_jump_codes (ph0 period-to-period change, in T/64) | 2.677 |
| cpu_s | 3741 |

max_jump_codes misses the 0-to-2 bar: one event a slice, where the pin edge met the capture edge
(capture_gap 2 ps) and two codes arrived at one divided edge, as R4 allows, at codes 32-34 whose
steps are ~30 ps (1.2 x T/64) each; with the settling of the previous step the period changed by
67 ps = 2.68 x T/64. Every other period-to-period change was <= 1.6 x T/64.
