# crossed: the bandwidth behind the trace is lowest at ff, 1.14 V, 85 C

**Symptom:** bench frontend_lr (300 fF photodiode -> trace -> pad -> TIA -> S2D -> LA, all eight reach
codes; `signoff sim` with the crossed conditions as corners, schematic, docs/corners.md) gives a
photodiode-to-LA-output -3 dB frequency of 1.12 GHz at code 0 and 1.20 GHz at the best code (7) at
ff, 1.14 V, 85 C, against the 1.75 GHz design target at the best code; the lowest of any condition
run (locked ss 1.26 to 1.44 GHz over the codes, notes/tia-reach-code.md; tt res wcs/cap bcs 1.34 to
1.41; tt res bcs/cap wcs 1.59 to 1.73; ss, 1.14 V, -40 C 2.21 to 2.25). The lane still runs clean
there at the code training found (reach 2, 1.17 GHz behind the trace: 136 bits, 0 errors, eye
737 mVppd / 0.984 UI).

**Cause:** two poles in a row with nothing to lift them. Behind the trace the TIA's own response ends
at 1.20 GHz at code 0 (the trace and the input impedance set it: notes/tia-reach-code.md); the LA adds
its own roll-off at 2.41 GHz with no peaking at this condition and its least gain, 27.9 dB
(notes/crossed-la-gain.md: fast devices at 85 C and 1.14 V, low gm/Id, rppd at bcs). Where the LA
peaks (5.1 dB at 1.9 GHz at ss, 1.14 V, -40 C), the chain reaches 2.2 GHz behind a TIA of 1.15 GHz.
The two effects were read from the benches' separate figures, not separated in one run.

**Fix:** none in this step: the target is already missed at the locked corners and waits for the
TIA's redesign (input network and reach code [L6]); the LA's tails that track 1/R
(notes/crossed-la-gain.md) would hold its gain and bandwidth at this condition. Listed in
signoff/pending (target_lr_bandwidth) with these figures.
