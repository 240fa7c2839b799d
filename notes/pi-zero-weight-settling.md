# pi: at the quadrant ends the phase settles slowly after the sign swap

Symptom: in bench pi_table at tt the data slice's code 0 (held since the operating point) came 1.7 to
2.9 ps earlier than the edge slice's code 0 (reached by the step 63 -> 0), where every other code of
the two slices agreed within 0.3 ps (`signoff sim runs/pi/pi.toml pi_table --corner tt`, schematic).
A design run that held code 0 for 16 periods after the step 62 -> 63 -> 0 (runs/pi/table-tt/swap,
tt) showed ph0 drifting by ~1 ps after the first three periods, with a time constant of ~7 ns,
towards a value ~0.7 ps away from the one held since the operating point.

Cause: at codes 0, 16, 32, 48 one pair of each mixer carries no current, and its sign switches
change state there (the swap at zero weight that keeps a code step glitch-free [R4]). The switches'
gate edges kick the idle pair's tail node, which then has no current to restore it and floats
back slowly; the idle pair's little current moves the crossing until it has.

Fix: in the benches, bench/pi_table.py walks into every measured code by +1 steps and holds a
zero-weight code 3 T longer in its reference table (~1 ps left) and 1 T longer in the table CI makes
(cost; the codes next to the four differ from the reference by up to 2.5 ps at ss, docs/blocks/pi.md); bench pi_spacing reads its zero-weight codes after 3 T and
says so. In the circuit, nothing yet: a small bleed on each tail node would hold it (it changes the
weights and so the INL; not tried). The ~1 ps, history-dependent at four codes, stays in the table's
accuracy (docs/blocks/pi.md).
