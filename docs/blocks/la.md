# la - limiting amplifier: datasheet (schematic, design-time decks)

Block: `spice/la.sp`, `.subckt la inp inn outp outn vdd vss iref`. Four resistively loaded NMOS
differential pairs (rppd loads) with neutralisation capacitors in stages 2-4, and an offset-cancellation
loop after the reference paper's section 4.2: outputs -> 2 x 200 kohm rppd + 8 pF floating cap_cmim ->
a subtractor pair sharing stage 1's loads. iref: 50 uA into the pin, terminated in the block's own
diode (8u/1u) and mirrored to all five tails; no ideal source inside. 16 MOS, 11 rppd, 9 cap_cmim.

All figures below are from the schematic, with the kit's corner models, made by the plain ngspice decks
`bench/la_ac.sp` and `bench/la_tran.sp` run as
`python3 tools/ngrun.py --corner C --dir runs/la/C bench/la_ac.sp` (and `la_tran.sp`), C = tt, ss, ff.
Load: 40 fF (8 sampler inputs x 5 fF) + 30 fF estimated wire per output. Input: ideal source (ac deck),
50 ohm per side (transient deck). These are design-time runs, not `signoff` benches.

## Small signal (bench/la_ac.sp), input CM 0.9 V [0.8 V / 1.0 V]

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| gain, dB | 32.96 [32.88 / 32.96] | 32.38 [32.35 / 32.20] | 33.54 [33.45 / 33.58] | >= 32 |
| -3 dB high, GHz | 2.64 [2.64 / 2.64] | 2.59 [2.60 / 2.59] | 2.52 [2.52 / 2.53] | >= 2.5 |
| peaking above mid-band, dB | 0.64 | 2.05 | 0.01 | - |
| -3 dB low (offset loop), MHz | 0.34 [0.35 / 0.33] | 0.25 [0.26 / 0.24] | 0.46 [0.47 / 0.45] | <= 1 |
| input capacitance per pin at 1 GHz, fF | 47 [46 / 48] | 39 [38 / 41] | 55 [54 / 57] | - |
| least input conductance per pin, mS | -0.48 | -0.58 | -0.34 | driver R << 1.7 kohm |
| supply current (.op), mA | 7.85 [7.79 / 7.89] | 7.38 [7.32 / 7.40] | 8.18 [8.12 / 8.23] | ~8 |
| tails 1/2/3/4/subtractor, mA | 1.50/1.56/1.97/2.63/0.19 | 1.47/1.35/1.88/2.50/0.17 | 1.53/1.64/2.06/2.75/0.20 | - |
| tail 1 Vds at input CM 0.8 V, V | 0.20 | 0.18 | 0.22 | - |
| output CM (.op), V | 0.856 | 0.783 | 0.932 | 0.75-0.95 |
| stage 1/2/3 output CM, V | 0.835/0.884/0.881 | 0.750/0.839/0.807 | 0.922/0.958/0.956 | - |
| output offset for 10 mV input offset (loop closed), mV | 65.6 | 66.8 | 65.2 | - |
| .op from a far nodeset (fbp 1.1 V, fbn 0.5 V), output dm | 0 | 0 | 0 | balanced |

With the loop open a 10 mV input offset would be ~440 mV at the output (limited); the DC loop gain is
~6. The loop has one DC solution: the .op from the far nodeset lands on the same balanced point.

## Large signal (bench/la_tran.sp), 2.48832 Gb/s PRBS7, 60 ps 20-80 % edges, input CM 0.9 V

Eye scanned on the second PRBS period over phases in 10 ps steps: height = least "1" minus greatest "0"
(differential) at the best phase; width = phases with height > 0 (and > 150 mV), in UI.

| input | figure | tt | ss | ff |
|---|---|---|---|---|
| 20 mVppd | output swing, mVppd | 856 | 893 | 823 |
| | eye height, mVppd | 836 | 870 | 800 |
| | eye width > 0 / > 150 mV, UI | 0.995 / 0.946 | 0.995 / 0.946 | 0.995 / 0.946 |
| | mean output CM, V | 0.845 | 0.770 | 0.920 |
| | mean supply current, mA | 7.96 | 7.50 | 8.30 |
| 300 mVppd | output swing, mVppd | 917 | 969 | 872 |
| | eye height, mVppd | 869 | 915 | 827 |
| | eye width > 0 / > 150 mV, UI | 0.995 / 0.946 | 0.995 / 0.946 | 0.995 / 0.970 |
| | mean output CM, V | 0.833 | 0.754 | 0.909 |
| | mean supply current, mA | 8.31 | 8.00 | 8.66 |

0.995 UI is the 10 ps grid's full UI. The limited swing (0.82-0.97 Vppd) is above the 500-700 mVppd
aim; it comes with stage 4's gain (154 ohm loads at 2.65 mA). Under overload at ss the mean output CM
is 0.754 V, 4 mV inside the 0.75 V floor.

## Ad hoc runs (runs/la/adhoc, schematic; not benches)
- Smaller inputs, same transient deck: 5 mVppd gives an eye of 419 mVppd at tt, 396 at ss; 3 mVppd
  gives 260 / 244 mVppd.
- Offset-loop settling after a 10 mV input-offset step: 10 % of the step left after 1.26 us (tt),
  1.59 us (ss), 0.99 us (ff).
- Driven by `spice/s2d.sp` as it stood in the tree (ac): LA gain 32.96 / 32.40 / 33.58 dB and bandwidth
  2.64 / 2.60 / 2.52 GHz at tt / ss / ff, as with an ideal source; the S2D's own -3 dB with the LA as
  its load: 5.8 / 5.4 / 6.0 GHz.

## Thin margins and open points
- Gain at ss with a 1.0 V input CM: 32.20 dB (0.2 dB margin); bandwidth at ff: 2.52 GHz (20 MHz).
- ss peaking 2.05 dB (la-neutralisation); ss stage-2 tail at Vds 0.15 V runs 1.35 mA of ~1.7 mA
  nominal (la-tail-mirror).
- Output CM under overload at ss: 0.754 V mean (floor 0.75 V).
- Not yet run: mismatch samples (offset), and a signoff bench (none is listed for la alone).
- The neutralisation caps and the 8 pF loop cap are cap_cmim without their bottom-plate parasitics,
  which layout extraction will add.
