# tia: the slow loop's corner was five times too high at ff

**Symptom:** bench droop: the TIA slow loop's high-pass corner (tia_hp_mhz) 0.66 / 0.29 / 1.55 MHz at
tt / ss / ff against 0.3 MHz [L7]; the S2D output drooped 27 % over 72 identical bits at ff.
**Cause:** the loop's unity gain is Zt x gm_sink x gm_ota / (2 pi Ci) (notes/tia-slow-loop.md). Ci is
already the largest square cap_cmim that the layout takes (73 um, 8 pF); the OTA's weak-inversion gm
follows its tail and kT/q (x1.5 from 85 C to -40 C), and the sink's triode gm follows the process.
**Fix:** OTA tail 0.5u/160u from the 50 uA diode (~40 nA at tt, was ~0.25 uA through 0.3u/12u; 0.5 um
is the narrowest finger the layout takes) and a narrower sink (8 um, gm ~3.5 mS, was 20 um), with RB
(~290 ohm) carrying half of M1's current so that the sink still reaches 400 uA of mean photocurrent
(gate 1.02 V at ss, outp 10 mV under vq). Corner now 0.132 / 0.068 / 0.260 MHz at tt / ss / ff (bench
droop, schematic); droop at the LA output 2.60 / 2.80 / 2.30 % (row droop, max 5 %).
**Cost:** the loop slews the sink's gate at ~5 mV/us (40 nA into 8 pF), against ~30 before: a step of
the mean photocurrent settles over longer (signoff/pending target_tia_loop_slew).
