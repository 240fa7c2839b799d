# pi: the power-up deck's initial conditions on q and qb were ignored

Symptom: `python3 tools/ngrun.py --corner tt --dir runs/pi/powerup bench/pi_powerup.sp` printed
"Warning : IC on non-existent node - xa.xcore.xdiv.q, ignored" for the q and qb of every flip-flop
of both slices (124 of the deck's initial conditions).

Cause: pi_dff's q and qb are its ports, so inside a slice they are the nets that the flip-flop
drives (r5, g5, tb0, t0, si, dq, ...), not nodes of the cell; the deck named them as cell nodes
(xa.xs15.q). Only m1, m2, m3 and s1 were held, so the worst states the deck claims (every storage
node at vdd/2; an illegal line state) were only partly set.

Fix: each such condition rewritten onto the net the flip-flop's q or qb drives in spice/pi.sp (a
loop over its pi_dff instances). Rerun at tt: no warning; both slices toggle from the first periods,
load code 37 and end on the same edge (docs/blocks/pi.md).
