# Lock sweep: re-locks read as instant or as time-outs

Symptom: the first lock sweep on the synthetic case printed lock_words of 1 for some start phases and
the harness's 8,000-word time-out for others (design-time run, +200 ppm, 4 phases).
Cause: after writing `start` the harness tested `locked` at once; the register pulse reaches the
sequencer a word later, so `locked` still held the last run's value and the harness read the last
run's LOCKTIME and went on to the next start while the sequencer was still settling. Which of the
time-outs came from that overlap was not traced; all of them went with the fix.
Fix: the harness waits two word_clk edges after the write and stops if `locked` has not fallen
(tb/train/tb_rx.sv do_lock); the same sweep then locked in 64 to 95 words from every phase.
