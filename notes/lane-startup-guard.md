# Lane: errors in the first words of mismatch samples

- Symptom: `signoff sim signoff/rx.toml lane --corner tt --samples 5` (in a copy of the tree):
  samples 2 and 3 ran with eyes of 924 and 908 mVppd and the sampling 0.5 to 0.8 codes from the eye
  centre, yet scored 3 and 5 errors; every error was in the first one or two compared words.
- Cause: the compared window started at 8.5 ns, taken from the nominal run, where the first good word
  came at 9.7 ns. The interpolators' line registers start wherever the operating point left them and
  load the code within 4 to 6 T (up to 9.6 ns) of the start; the demux adds up to 2.1 words. In a
  mismatch sample the operating point left other register states, so the sampling clocks sat at
  another phase for the first words.
- Fix: the lane drops the words captured before 18 ns (6 T for the code to load plus the demux's
  latency) and sends 184 bits, so 136 or more bits are still compared; the data sampling instants
  for code_distance are taken from 18 ns on too.
- Superseded: the registers now start holding their codes (staged operating point), so the guard only
  covers the data's arrival and the demux's own pipeline. In the first staged runs (tt, samples 1 and
  4, 184 bits) the first correct data and edge words were read at 11.65 ns, the word before at
  8.44 ns was not (runs/lane/dev/firstword.py on their lane.dat), and T_GUARD became 9.5 ns.
- Second symptom: the 5 ps reference run at ss (`signoff sim runs/lane/study.toml lane_ref --corner ss`)
  scored 1 error in 128 bits with a 900 mVppd, 0.95 UI eye. Cause: its ck311 started in the other
  phase and 1.85 ns later than at tt, so the first word read after 9.5 ns was the second word of the
  run, and the demux's registers start as the staged op seeded them: the first two words carry those
  seeds, not samples (at tt, ss and ff alike the third word read is the first right one). Fix: the
  lane drops the first FLUSH_WORDS = 2 words read as well as those before T_GUARD, and sends 156 bits
  so that 16 words remain when the first compared word comes as late as 15.0 ns.
