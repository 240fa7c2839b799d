# benches: an ngspice message landed inside a printed number

- Symptom: in the clean-clone CI run of 2026-12-20 (17:09 UTC start, the first with the extracted TIA),
  bench lane at tt mismatch sample 3 stopped with "bench error: not measured: s2d_diff", so row
  prbs_mismatch had no value there. The short-reach front end's log held the line
  `s2d_diff = 9.4773819213e-0Note: Starting dynamic gmin stepping` (code 3's operating point needed
  gmin stepping; the other seven codes did not).
- Cause: bench/common.py run_ngspice sent ngspice's stdout and stderr into one file. ngspice buffers
  its output (prints, echoes, measures) and not its messages, so a message written between two flushes
  of the output cut a printed value in two. The value was refused rather than misread, but any line could
  have been cut.
- Fix: run_ngspice writes the output to NAME.log and the messages to NAME.err, and returns the output
  followed by the messages, so every search over the whole text (errors, SPARSE, "transient op",
  source stepping) still sees both, and no printed line can be cut. Run: the CI run that followed
  (see README, Sign-off state).
