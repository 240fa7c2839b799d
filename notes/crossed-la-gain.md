# crossed: the LA's gain and bandwidth follow the resistor corner and the heat

**Symptom:** at the crossed conditions (bench/la_ac.sp and la_tran.sp, schematic, input common mode
0.9 V, run through tools/ngrun.py with a corner list of these conditions) the LA misses its design
targets (>= 32 dB, chain >= 2.5 GHz), though it met them at tt, ss and ff:

| condition | gain | -3 dB | peaking | eye at 20 mVppd in |
|---|---|---|---|---|
| ss, 1.14 V, -40 C (res, cap wcs) | 37.7 dB | 2.65 GHz | 5.1 dB at 1.9 GHz | 868 mVppd, 0.97 UI |
| ff, 1.14 V, 85 C (res, cap bcs) | 27.9 dB | 2.41 GHz | none | 717 mVppd, 0.995 UI |
| tt, res bcs, cap wcs | 30.3 dB | 2.79 GHz | 0.8 dB | 753 mVppd, 0.995 UI |
| tt, res wcs, cap bcs | 35.3 dB | 2.46 GHz | 0.3 dB | 913 mVppd, 0.995 UI |

It still works there: it limits (726 to 983 mVppd of swing at 20 and 300 mVppd in; target >= 400),
the offset loop's outputs sit together at 0.79 to 0.87 V (not railed), and a far nodeset returns to
the balanced point.

**Cause:** a stage's gain is (gm/Id)(Itail RL)/2 with tails mirrored from the fixed 50 uA of the bias
block, so Itail RL follows the rppd sheet resistance (234 / 260 / 286 ohm/sq at bcs / typ / wcs):
about -0.9 dB a stage, -3.7 dB over four, at bcs. The locked ff corner pairs bcs with -40 C, where
gm/Id is high; at 85 C and 1.14 V it is not. The bandwidth is RL times the stage capacitance, less the
neutralisation (cap_cmim): rppd wcs with cmim bcs is slowest; ss at -40 C with cmim wcs is
over-neutralised and peaks.

**Fix (not made here: the block works, and this is its redesign):** tails from a current that tracks
1/R of an rppd (a reference voltage across an rppd), so that Itail RL, the swing and the gain hold
over the resistor corner; neutralisation sized between the ss -40 C and the res-wcs/cap-bcs ends.
Listed in signoff/pending as target_la_crossed with these figures.
