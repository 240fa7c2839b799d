# budget: no sampling phase opened the eye (the chain's latency)

- Symptom: tools/budget.py on bench budget's tt file found no sampling phase with BER 1e-12 below
  10 mApp ("the eye does not reach BER 1e-12 at any of 64 phases"). The same file gives an output
  noise of 2.17 uArms and a clean linear eye (2026-12-20, tt, code 0, schematic).
- Cause: the phases tried spanned the first UI of each bit. The chain from the photodiode to the LA
  output, behind the trace, delays the bit by about 1.4 UI, so every phase in that UI sampled a
  neighbouring bit. The white-noise test file has a flat, zero-delay transimpedance, so the tests did
  not show this.
- Fix: the search is now centred on the chain's latency, which is the lag where the waveform
  correlates best with the bits sent (PRBS7's sharp autocorrelation finds it). It spans one UI around
  that lag, as the model's cursor does. Rerun at tt: sensitivity_uapp is 31.98 uApp at 1.445 UI after
  the bit's start, against the model's 31.98 (docs/budget.md).
