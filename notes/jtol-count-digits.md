# Jitter tolerance: a count past 999,999 words read wrong

Symptom: the sweep's check with a longer count (tools/jtol.py --min-words 1048576) stopped at its first
trial: "the run counted 1048580 words, 1048576 asked for" (design-time, model, 2026-12-20).

Cause: the harness printed the words it counted through its show() task, which writes every figure with
six significant digits (%0.6g), so 1,048,576 came out as 1.04858e+06. tools/jtol.py compares the count
with the one it asked for and refuses a run that differs, which is what stopped it; the counts of the
sweep of record (262,144 words) have six digits and read exactly.

Fix: the jtol run prints jtol_counted_words as an integer (%0d). The error counts are 16-bit registers
and need no change.
