# pi: INL 17.6 deg with fast mixer edges

Symptom: first full run of bench pi (runs/clock/pi-tt, tt, schematic, mixer loads 600 ohm // 0.2 pF):
monotonic, but INL 17.6 deg (end-point line from code 0), DNL 6.2 deg; the same staircase in every
quadrant, steps of 12 ps near the quadrant ends and 53 ps at codes 5-6 of each quadrant.

Cause: with a 0.14 ns output time constant the I and Q contributions reach the mixer output as
nearly square, exponentially settling edges 0.40 ns apart; the zero crossing of their weighted sum
does not move linearly with the weight (it sticks near the dominant input). Extra bleed current in
every pair (to keep the pairs' source nodes alive at small weight) changed nothing (17.8 deg), so the
pairs' own dynamics were not the cause.

Found with runs/clock/quad (one quadrant, ideal lines, ckbuf loaded by four mixers). A first set of
those runs was wrong: the deck had no diode on the pi's iref nets, so the mixers ran at whatever
current the bias PMOS forced; every figure from it was dropped.

Fix: mixer load 600 ohm // 0.94 pF (cap_cmim 25u x 25u), time constant 0.58 ns > T/4: the edges
become near-triangular and overlap across the 90 deg between I and Q. Quadrant INL (runs/clock/quad,
tt): 0.2 pF 17.9 deg, 0.49 pF 11.1 deg, 0.94 pF 5.8 deg. Cost: mixer swing ~0.16-0.22 Vpp a side and
~200 ps more delay at code 0.
