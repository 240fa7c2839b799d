# Logic: a data sample outside the stand-in's 0.3 UI eye after lock at +200 ppm

- Symptom: `python3 tb/unit/run.py lock` on the logic of 43465be: lock_eye0.3 failed once (+200 ppm,
  start phase 0.021 UI: one data sample outside the eye in the 512 words after `locked`); docs/logic.md
  recorded 0 failures for the logic of 77f5246. A trace of that case showed `locked` 72 words after the
  final acquire began, then the data sampler's place swinging out to about 2 codes from the bit centre
  near words 96..104 (the eye's half width is 2.4 codes), while the integrator went from 0 to the
  offset (-0.09 code a word).
- Cause: the final acquire clears the integrator (the settle before it holds it at 0), so at 200 ppm
  the integrator learns the offset with a time constant KP/KI = 128 words; 64 clean words (LOCK_WORDS)
  came before the peak of the phase error that this learning leaves.
- Fix: LOCK_WORDS = 128 (4,096 bits): `locked` comes after the peak. The lock bench then has 0
  failures, worst lock 194 words (0.5 UI eye) and 230 (0.3 UI); the model's lock_words is 174 on the
  logic bench's block case and 197 on the tt block data, against the row's 4,000.
- Runs: tb/unit/run.py lock on rtl/ and on design-time copies; a copy of tb_lock.sv printing the data
  sampler's place each word (design-time, not committed).
