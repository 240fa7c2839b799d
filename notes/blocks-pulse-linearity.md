# blocks: the front end's pulse was compressed by the LA

**Symptom.** With one UI of 1 uA above the mean, the short-reach pulse at the LA output (tt, code 0)
peaked at 237.8 mV where the front end's own .ac predicts 258.4 mV: 8 % short, while the S2D's pulse
agreed with its .ac within 0.3 % (bench blocks under development, run at tt through
`signoff sim runs/blocks/blocks.toml`, schematic; the comparison is the inverse transform of the .ac
times the pulse's spectrum).

**Cause.** The gain from the photodiode to the LA output is about 107 dBOhm (224 kOhm) at code 0, so
1 uA swings the LA output to half its 0.46 V limit: the pulse was taken in the LA's compression, and
the model's kernel (the LA-output pulse over ipulse) would have been too small.

**Fix.** ipulse = 0.1 uA: the LA output peaks near 25 mV (about 5 % of its limit) and every pulse of
both reaches agrees with its .ac within 0.36 % of its peak at tt. The bench now checks this itself:
a pulse that differs from its own .ac by more than 2 % of its peak fails the run.
