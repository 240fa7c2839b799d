# frontend_sr: the pulse-width distortion misses 0.1 UI at ss, made in the S2D

**Symptom.** Bench frontend_sr (130 fF, 400 uApp PRBS7, one PRBS7 period measured at the LA output)
gives PWD 0.107 to 0.122 UI over the eight reach codes at ss, against the 0.1 UI that the review's R8
sets at every code; the ones come out wider than the zeros at every code and corner. tt: 0.063 to
0.076 UI, ff: 0.026 to 0.043 UI. The eye itself stays open: 0.953 UI, 926 mVppd at ss at the code
found (reach 1). Design-time runs, `signoff sim runs/frontend_sr/sr.toml frontend_sr --corner C
--samples 0`, 2026-12-20: the TIA extracted from its layout (fingers merged, as signoff/rx.toml gives
it), the other blocks schematic.

**Where.** The same run's waveforms at each stage, ss, code 1 (the one at the LA output is the
bench's pwd_signed_ui: + means ones wider):

| stage (threshold) | ones - zeros, UI |
|---|---|
| TIA output, at its mean over the window (the S2D's reference is that mean through a 120 kHz low-pass) | -0.056 |
| S2D output, zero crossings | +0.110 |
| LA output, zero crossings | +0.117 |

The S2D's switching delay is asymmetric: 37 ps from the TIA output crossing its mean to the S2D's
output crossing zero when a one begins (the TIA output falls), 71 ps when it ends (tt: 40 and 58 ps);
the LA's delay is the same both ways (164 and 165 ps at ss). At 400 uApp the TIA output swings from
0.18 to 1.11 V at code 1 (0.37 to 0.95 V at code 7), far beyond the linear range of the S2D's
degenerated pair (tail current times XRS, about 150 mV: an estimate); its output spans -531 to
+370 mV.

**Tried (design-time, the ss deck of the bench run with spice/s2d.sp changed in a copy, code 1 unless
said; scripts runs/frontend_sr/exp/run.py and thr.py, not in the repository):**

| change in the copy | PWD at the LA output, UI |
|---|---|
| none (reproduces the bench) | 0.117 |
| S2D degeneration XRS doubled (l 5.2 um) | 0.152 (code 7: 0.140) |
| XRS halved (l 1.3 um) | 0.096 (code 7: 0.085; code 0: 0.1005) |
| about 150 fF (cap_cmim 10 x 10 um) across XRS | 0.122 (code 7: 0.104) |
| ideal 0.8 mA tails instead of XNt1, XNt2 | 0.217 |
| no change, 200 uApp instead of 400 (a swing check, not a fix) | 0.100 |
| the S2D's input driven by an ideal copy of the TIA output (a behavioural source, so the S2D no longer loads the TIA) | -0.008 |
| the same copy through 300 ohm | +0.008 |
| the same copy through 860 ohm (about the TIA's stage-3 load) | +0.069 |
| the same copy clamped to +-0.3 V / +-0.15 V about the S2D's reference (tanh) | +0.032 / +0.032 |
| S2D input pair XM1, XM2 at half width (16 um, 4 fingers) | +0.029 |

The S2D's swing alone is not the cause: fed from a stiff copy of the TIA output it takes the full
swing and gives no duty error. The error appears as the source driving the S2D's input gets weaker,
and the TIA's output is the drain of a common-source stage with an rppd load of about 860 ohm
(spice/tia.sp, stage 3). The TIA output's own PWD at its mean hardly changes between these runs
(-0.056 UI loaded by the S2D, -0.060 with the S2D on the copy), so what the S2D adds lies in how its
input pair, swinging between cut-off and full current, draws charge from that node; that inner
mechanism is an inference, not separated here.

**Cause.** The S2D's input pair (32 um) on the TIA's high-impedance output, under the short-reach swing
at every reach code: the ones come out wider. The LA passes the duty error on, and its offset loop
cannot take it out (an estimate: moving each crossing by 12 ps at the S2D output's slope of about
11 mV/ps takes about 130 mV at the LA's input, and the loop's subtractor has a fifth of the input
pair's gm).

**Fix (proposed; the S2D and TIA are not this bench's files).** Drive the S2D from a lower impedance
than the TIA's stage 3: a buffer of about 300 ohm or less between the TIA output and the S2D (0.008 UI
here; its level shift and current are the designer's), or a smaller S2D input pair (16 um: 0.029 UI
here, with the S2D's gain, noise and tail headroom at long reach to be checked again), or a lower
stage-3 load in the TIA. Bench frontend_sr measures any of them at every code and corner. Until
then the miss is listed (signoff/pending).

**Done** (2026-12-20): the S2D's third cut (input pair 16 um, XRS halved, loads 4u/6u, XCf 4.5 um
square) gives 0.0195 / 0.0307 / 0.0457 UI at ss / tt / ff, worst code (design-time bench frontend_sr;
notes/s2d-short-reach-pwd.md).
