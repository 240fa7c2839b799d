# tia: the hand-set long-reach code

Benches frontend_lr and droop, and `python3 bench/tia_ac.py` run by hand, use reach code 0 (base 1 unit
to the feedback pairs, 7 to the dummies) as the long-reach code; bench tia_ac in signoff runs at the
code that training finds on the model.

**How it was chosen (second cut of the TIA):** bench frontend_lr (300 fF -> trace -> pad -> TIA -> S2D
-> LA, all eight codes in one run, `signoff sim` with a design-time copy of signoff/rx.toml, schematic):

| code | Zt tt (dBOhm) | la_bw tt / ss / ff (GHz) | la_noise tt / ss / ff (uArms) |
|---|---|---|---|
| 0 | 70.72 | 1.878 / 1.793 / 1.903 | 1.277 / 1.360 / 1.138 |
| 1 | 67.99 | 1.944 / 1.914 / 1.926 | 1.324 / 1.437 / 1.156 |
| 3 | 64.96 | 1.983 / 1.993 / 1.945 | 1.352 / 1.498 / 1.169 |
| 7 | 61.51 | 1.997 / 2.025 / 1.951 | 1.365 / 1.533 / 1.173 |

Code 0 has the most transimpedance and the least noise at every corner, and its bandwidth behind the
trace meets the 1.75 GHz design target at ss; the higher codes trade up to 9.2 dB of gain for up to
0.23 GHz of bandwidth (ss), monotonically at every corner, which is what short reach needs (less
compression). Training on the model finds reach 0 for long reach at tt, ss and ff (bench blocks,
`signoff sim signoff/rx.toml blocks --corner C`, schematic block data, 2026-12-20), the same code.

**First cut, kept for the record:** code 0 at tt gave 69.8 dBOhm and 1.29 GHz through the trace, code
7 61.8 dBOhm and 1.37 GHz: the code barely moved the bandwidth behind the trace, and the reach DAC's
tail sum moved by 28.6 / 60.1 / 21.0 % (tt / ss / ff) over the codes; the causes and fixes are in
notes/tia-trace-input-impedance.md and notes/tia-reach-dac-headroom.md.
