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
  covers the data's arrival and the demux's latency: T_GUARD = 9.5 ns and 148 bits sent. In the first
  staged runs (tt, samples 1 and 4, 184 bits) the first correct data and edge words were read at
  11.65 ns, the word before at 8.44 ns was not (runs/lane/dev/firstword.py on their lane.dat). The
  lane checks the phases from 3 T on against the run (start_codes).
