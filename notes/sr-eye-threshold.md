# frontend_sr: a duty error does not narrow the eye that the lane measures

**Symptom.** A test of bench frontend_sr's measures expected a made-up limiter output whose rising
zero crossings come a late and falling ones a early to show an eye 2a narrower (1 - 2a/UI). It showed
1.000 UI at a = 0.025 and 0.05 UI, while its PWD came out at the expected 4a/UI (tests/test_frontend_sr.py,
first version, `python3 -m pytest -q tests/test_frontend_sr.py`).

**Cause.** bench/lane.py's eye() folds the waveform on the sent bits and takes, at each delay, the
lowest sample of the ones less the highest sample of the zeros: the opening with the best threshold at
that delay, wherever that threshold lies. A duty error moves that threshold off zero but leaves the
opening closed only at the instant where a late rising edge meets an early falling one. The samplers
decide at a fixed threshold (zero plus their offset), so a duty error costs them timing margin that
eye_ui does not show. That is why the review's R8 asks for the PWD at every code beside the eye.

**Fix.** The test was wrong, not the measure: the duty-error test now checks the PWD (4a/UI) and that
the eye stays open, and a separate test gives the eye a known width with crossings spread by +-j over
the bits (1 - 2j/UI within the eye's UI/64 grid), with the PWD that spread gives counted run by run.
The bench prints pwd_ui beside eye_ui at the code found and pwd_ui_c0 .. _c7, pwd_ui_max at every code.
