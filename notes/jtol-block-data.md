# Jitter tolerance: errors with no jitter on stale block data

Symptom: the first trial runs of the jitter-tolerance sweep (tools/jtol.py's model run, +run=jtol, long
reach, 20 uApp, 1 MHz) flagged 9 errored words in 65,536 with no sinusoidal jitter at all, so every
frequency would have failed at its smallest amplitude (design-time, model, 2026-12-20).

Cause: the block data was a bench blocks run from earlier in the day, left in build/ (the TIA's first
cut, before it was drawn): the model's sensitivity estimate on it is 31.98 uApp, so at 20 uApp the
decision's Q is about 7.03 x 20 / 32 = 4.4, a bit error rate near 5e-6: some ten errors in 2 Mbit from
the noise alone. The sweep measured the old front end's noise, not the loop.

Fix: the sweep takes its block data from a bench blocks run of the same commit (`make sweep-jtol` runs
it first, as `make train` does; JTOL_BLOCKS names another file on purpose), and the record names that
run and its sensitivity. On the block data of commit 82a0741 (the TIA extracted from its layout,
sensitivity 17.77 uApp, Q about 7.9 at 20 uApp) no word errs with no jitter in 8,388,608 bits. The
record's block data was made on a clean export of the commit: the shared work tree held another change
to the interpolator-table bench that was not committed (its blocks.json came out the same except for
its CPU figure).
