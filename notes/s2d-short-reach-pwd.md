# s2d: the short reach's pulse-width distortion, fixed in the S2D (third cut)

**Symptom.** Bench frontend_sr (130 fF photodiode, 400 uApp PRBS7, the TIA extracted, the other blocks
schematic) gave PWD 0.107 to 0.122 UI at the LA output over the eight reach codes at ss, against the
0.1 UI that the plan's design review sets at every code (R8); tt 0.063 to 0.076, ff 0.026 to 0.043. The
ones came out wider than the zeros at every code and corner.

**Cause** (the short-reach PWD note, notes/sr-pwd-s2d.md): the S2D's 32 um input pair on the TIA's
stage-3 node (drain of a common-source stage with an rppd load of about 860 ohm), which at 400 uApp
swings 0.18 to 1.11 V, far beyond the degenerated pair's linear range. The pair goes from cut-off to
full current and back; its switching delay was 37 ps when a one begins and 71 ps when it ends (ss).
Fed from a stiff copy of the TIA output the same S2D gave no duty error, so the error grows with the
charge that the pair draws from a weak node. That inner mechanism is an inference, not separated.

**Attempts** (design-time; the ss deck of bench frontend_sr, as its 2026-12-20 run wrote it, with the
S2D subcircuit replaced; codes 0 and 1, the worst and the trained code of the second cut; the S2D's gain
and -3 dB bandwidth from an .ac of the same deck at the mean photocurrent, code 0, v(s2p, s2n) over
v(tout) at 100 MHz; scripts runs/s2d/exp/run.py, op.py and mk.py, not in the repository). One change at
a time against the line above it or against the second cut:

| S2D change (ss) | PWD at the LA output, code 0 / 1, UI | S2D gain at ss, dB | S2D -3 dB at ss, GHz | outputs' CM at ss, V |
|---|---|---|---|---|
| none, second cut (32 um pair, XRS 4u/2.6u, XRL 4u/5.5u) | - / 0.117 | 3.76 | 3.55 | 0.851 |
| pair 24 um | 0.084 / 0.080 | | | |
| pair 16 um | 0.032 / 0.029 | 1.99 | 3.75 | 0.914 |
| pair 16 um, tails 120 um (more current) | 0.056 / 0.052 | | | 0.872 |
| pair 16 um, XRL l 6.5u (gain back) | 0.036 / 0.033 | 3.26 | 3.35 | 0.877 |
| pair 16 um, XRS l 1.95u, XRL l 6u | 0.025 / 0.022 | 3.01 | 3.54 | 0.895 |
| pair 16 um, XRS l 1.95u, XRL l 6.5u | 0.027 / 0.025 | 3.61 | 3.36 | 0.877 |
| pair 16 um, XRS l 1.3u (half), XRL l 6u | 0.016 / 0.013 | 3.44 | 3.55 | 0.895 |
| the same, XCf 4.5 um square (was 4 um) | 0.0002 / - (code 5: 0.018) | 3.44 | 3.24 | 0.895 |
| the same, XCf 5 um square | -0.018 / - (code 5: 0.009) | 3.44 | 2.95 | 0.895 |

The line with XCf 4 um, run through bench frontend_sr (`signoff sim signoff/rx.toml frontend_sr
--corner C --samples 0 -j 1`, runs/s2d/fsr_C), met the row at every code: PWD at most 0.0266 / 0.0164 /
0.0329 UI at ss / tt / ff. But bench blocks at ss gave input noise 1.341 uArms and sensitivity 20.02
uApp at code 0 against 1.295 and 19.23 for the second cut on the same tree (runs/s2d/blocks_ss,
blocks_ss_base): the 16 um pair loads the TIA's output less, so the chain behind the trace widened
from 1.792 to 1.856 GHz at code 0 and passed more noise. XCf, the capacitor that sets that bandwidth,
was then grown: at 4.5 um square bench blocks at ss read 1.813 GHz, 1.312 uArms, 19.53 uApp; at 5 um
square 1.754 GHz, 1.280 uArms, 20.06 uApp (the estimate follows the phase that training picks, not the
noise alone). 4.5 um is the fix.

The S2D's output tells the same: at code 1 its own PWD fell from 0.110 (32 um) to 0.060 (16 um) and
0.040 UI (16 um, XRS halved, XCf 4 um). More tail current made it worse (120 um tails; ideal 0.8 mA tails gave
0.217 UI with the 32 um pair in the earlier note); a smaller pair and less degeneration made it better.

**Fix** (spice/s2d.sp, third cut): input pair XM1, XM2 16 um (4 fingers) instead of 32 um; degeneration
XRS 4u/1.3u (~90 ohm) instead of 4u/2.6u; loads XRL1, XRL2 4u/6u instead of 4u/5.5u; XCf 4.5 um square
instead of 4 um. The first three set the operating point below (XCf does not move it). The smaller pair
needs ~0.05 V more Vgs, so its tails sit lower, deeper in triode (operating point of the frontend_sr
deck at the mean photocurrent, code 0):

| corner | tia.outp, V | pair Vgs, V | tail Vds / Vdsat, V | tail current, mA | outputs' CM, V | S2D gain, dB | S2D -3 dB, GHz |
|---|---|---|---|---|---|---|---|
| ss, second cut | 0.735 | 0.622 | 0.113 / 0.195 | 0.700 | 0.851 | 3.76 | 3.55 |
| ss, third cut | 0.735 | 0.664 | 0.071 / 0.195 | 0.545 | 0.895 | 3.44 | 3.55 |
| tt, second cut | 0.738 | 0.609 | 0.129 / 0.175 | 0.803 | 0.900 | 3.88 | 3.87 |
| tt, third cut | 0.738 | 0.657 | 0.081 / 0.175 | 0.659 | 0.932 | 4.07 | 3.87 |
| ff, second cut | 0.742 | 0.599 | 0.143 / 0.155 | 0.908 | 0.955 | 4.01 | 4.12 |
| ff, third cut | 0.742 | 0.651 | 0.091 / 0.155 | 0.782 | 0.974 | 4.52 | 4.13 |
| ss 1.14 V -40 C, second cut | 0.764 | 0.673 | 0.091 / 0.146 | 0.671 | 0.867 | 4.56 | 3.52 |
| ss 1.14 V -40 C, third cut | 0.764 | 0.709 | 0.055 / 0.146 | 0.520 | 0.910 | 4.35 | 3.53 |

(S2D gain and -3 dB in this table: the lines with XCf 4 um; with the fix's XCf 4.5 um the -3 dB is
3.24 / 3.54 / 3.79 GHz at ss / tt / ff and 3.23 at ss 1.14 V -40 C, the gain and the operating point
unchanged. Operating point from op.py's .op, gain and -3 dB from its .ac, design-time, frontend_sr
deck.)

The tails were already below their saturation voltage in the second cut at every corner; in the third
cut they carry 14 to 23 % less and act more as resistors, so the S2D's current follows the input's
level more than before. Within what was run that costs nothing measurable: the outputs' common mode
stays inside the LA's 0.8 to 1.0 V (the S2D tail-headroom note), the gain is 0.26 dB lower at ss
(bench tia_ac), the S2D draws 0.3 mA less, and the rows below hold.

**Checks of the third cut** (design-time `signoff sim signoff/rx.toml BENCH --corner C --samples 0 -j 1
--out runs/s2d/NAME`, 2026-12-20; the TIA extracted, the other blocks schematic):

| check (design-time run) | second cut | third cut | limit |
|---|---|---|---|
| frontend_sr, ss (fsr2_ss): PWD over codes 0..7, UI | 0.107 to 0.122 | 0.0002 to 0.0195 (code 6) | <= 0.1 every code |
| frontend_sr, tt (fsr2_tt) | 0.063 to 0.076 | 0.0034 to 0.0307 (code 2) | <= 0.1 |
| frontend_sr, ff (fsr2_ff) | 0.026 to 0.043 | 0.0150 to 0.0457 (code 2) | <= 0.1 |
| frontend_sr eye_ui at the code found, ss / tt / ff | 0.953 / 0.969 / 0.953 | 0.953 / 0.969 / 0.953 | >= 0.6 |
| frontend_sr eye, mVppd, ss / tt / ff | 925.9 / 913.5 / 913.5 | 924.8 / 913.2 / 913.3 | |
| frontend_sr model_eye_error_pct, ss / tt / ff | 3.62 / 3.65 / 3.93 | 3.73 / 3.64 / 3.87 | <= 20 |
| blocks ss (blocks_ss_base / blocks_ss_cf4.5): sensitivity_uapp | 19.23 | 19.53 | <= 30 |
| blocks ss: lock_words | 190 | 199 | <= 4000 |
| blocks ss: lr_in_uarms_0 | 1.295 | 1.312 (+1.3 %) | target 1.2 |
| blocks ss: lr_bw_ghz_0 | 1.792 | 1.813 | |
| blocks tt (blocks_tt_base / blocks_tt): sensitivity_uapp | 17.77 | 17.87 | <= 30 |
| blocks tt: lock_words | 184 | 184 | <= 4000 |
| blocks tt: lr_in_uarms_0 | 1.218 | 1.226 (+0.7 %) | target 1.2 |
| lane ss (lane_ss): errors, eye | 0 of 136, 915.2 mVppd, 0.969 UI (CI) | 0 of 136, 910.7 mVppd, 0.969 UI | 0; >= 150; >= 0.6 |
| lane ss: model_eye_error_pct | 0.26 (CI) | 0.73 | <= 20 |
| lane ss: power_mw | 25.21 (CI) | 24.91 | |
| droop ss (droop_ss): droop_la_pct | 4.418 (CI) | 3.536 | <= 5 |
| droop ss: droop_s2d_pct, droop_tia_pct | 5.375, 2.450 (CI) | 4.548, 1.894 | |
| droop tt / ff (droop_tt, droop_ff): droop_la_pct | 2.94 / 2.44 (CI) | 3.449 / 3.084 | <= 5 |
| tia_ac ss (tia_ac_ss): gain, bw | 69.41 dBOhm, 2.442 GHz (CI) | 69.41 dBOhm, 2.767 GHz | >= 48; >= 1.75 |
| tia_ac ss: S2D gain, -3 dB, CM, current | 3.764 dB, 3.550 GHz, 0.848 V, 1.414 mA (CI) | 3.503 dB, 3.241 GHz, 0.891 V, 1.109 mA | |

"second cut" figures marked CI are the clean-clone CI of the landing that drew the TIA (2026-12-20);
blocks_ss_base and blocks_tt_base are the second cut run on the same tree as the third cut's runs (a
copy with spice/s2d.sp as committed before the change). Every run: the TIA extracted (fingers merged),
the other blocks schematic. frontend_sr's transient is at ngspice TMAX 10 ps (the bench's default); the same bench at TMAX 5 ps at
ss (`signoff sim runs/s2d/sr5.toml frontend_sr_5ps --corner ss --samples 0 -j 1`, a run-folder
configuration with rx.toml's library and TIA cell and the bench with `--tmax 5e-12`) gave PWD within
0.0001 UI of the 10 ps run at every code (worst 0.0194, code 6), eye height within 1.2 mV and eye
width within one UI/64 step (code 4), model_eye_error_pct 3.85 against 3.73.

**Faults** (the patches' hunks follow the third cut; each run once in a copy of the tree with the patch
applied): s2d_reference_cap, bench droop: 16.142 / 23.567 / 19.117 % at tt / ss / ff with it, 3.449 /
3.536 / 3.084 % without, caught by row droop at every corner; s2d_filter_cap (now 45 um square for the
4.5 um of the fix), bench blocks at tt: -3 dB 0.073 GHz at code 0, sensitivity_uapp 10000, lock_words
4097, caught by rows sensitivity and lock.

**Not run:** lane at tt and ff, tia_ac at tt and ff, frontend_sr and droop at the crossed corners,
mismatch samples; bench blocks at ff gave 15.39 uApp, 181 words, 1.082 uArms (CI of the second cut:
15.73, 184, 1.081).
