# pi bench: the first stepped transient ran for more than 14 CPU minutes

Symptom: the first cut of bench pi (both slices, codes held 4T each, 421 ns) was still running after
14 CPU minutes at tt, with ngspice at 1 GB and growing.

Cause: three things. (1) No `save`: ngspice kept every node of ~1800 transistors at every time point.
(2) The cost of the slice itself: ~12 ms an iteration for both slices (PSP load time is 80 % of it),
~3.2 iterations a time point, a time point every ~9 ps with tmax = 10 ps: about 2.3 s of CPU a
nanosecond for each slice (runs/clock/prof/prof2.sp, 10 ns, `rusage all`). (3) The schedule: 4T a code
is what a reader needs when it knows nothing of the slice's capture phase.

Fix: `save` only the vectors the reader uses; the pins step every 2T + T/64, which follows the
slice's own phase step, so the pin edges stay half a period from the capture edges whichever ph0 edge
the /2 clock uses, and each code has a settled window [t_c + 6T, t_c + 7T) after one capture period
(the bench checks the margin in the run: capture_margin_ps). 64 codes now take 129T instead of 256T.
