# crossed: bench pi_spacing's worst spacing at ss is the 16-code jump still settling

**Symptom:** bench pi_spacing (no mismatch, schematic, `signoff sim` with the crossed conditions as
corners; the bench as committed at fd771f7) printed a worst spacing error of 6.43 ps (1.44 deg) at ss,
1.14 V, -40 C, against 1.30 ps at ff 1.14 V 85 C and 2.25 / 3.18 ps at tt with res bcs/cap wcs and
res wcs/cap bcs. The same bench at the locked corners: 2.87 ps (tt), 7.02 ps (ss), 0.76 ps (ff). The
pattern is the same everywhere and only its size changes: at code 8 (entered by a +1 warm-up step)
every spacing is within 0.75 ps; at codes 24, 40 and 56 (each entered by a 16-code jump) one spacing
is about -2 x and two are about +1 x the same few ps (ss 1.14 V -40 C: -6.09, +2.89, +2.71 at code 24).
The design target (four phases within 5 deg of 90 deg apart) holds at every condition.

**Cause (the bench's hold, not the slice):** each code is held SETTLE = 3 T before its measured
period; the bench's own comment has a 16-code jump decay to < 0.3 ps in that time with a ~0.6 ns mixer
pole. At ss and at ss, 1.14 V, -40 C the phase is still moving when it is read: held 8 T instead (same
walk, same commit, SETTLE overridden in a design-time wrapper) the worst spacing error is 0.42 ps
(0.09 deg) at ss, 1.14 V, -40 C and 0.37 ps (0.08 deg) at the locked ss, so the slice's settled
spacing is well inside a degree and the 3 T figure there is the jump's settling. At tt and ff the 8 T
walk was not run, so how much of their 2.87 and 0.76 ps is settling is not known. Bench pi_table (a
+1 step into every code, 2 T) gives 2.27 / 2.01 ps at ss 1.14 V -40 C (docs/blocks/pi.md).

**Consequence:** none for the spacing sigma over mismatch [L5], whose figure is spacing_dev_ps at
code 8, entered by a +1 step. The worst-case figure spacing_err_deg overstates the slice's error at ss by about
6 ps.

**Fix (bench/pi_spacing.py, not this note's file, so not made here):** hold each jumped-to code
longer at slow corners (8 T settles to < 0.5 ps at ss and at ss 1.14 V -40 C) or walk into each
measured code by +1 steps as bench pi_table does; or say in its figure's text that it includes the
jump's settling. Listed in signoff/pending (bench_pi_spacing_settle).
