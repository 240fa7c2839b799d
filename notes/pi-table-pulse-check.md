# pi: the table's pulse check failed a mismatch sample that toggled

Symptom: `signoff sim runs/pi/pi.toml pi_table --corner tt --samples 2 -j 1` (at 41980c7) stopped
sample 2 with "a phase stopped toggling in a measured period", while every phase had its one rising
edge in every measured period (read back from that run's pi_table.dat).

Cause: the shortest-pulse figures counted the pulses that start inside each measured period
[t, t + T). A rising or falling edge that sits on the period's start and moves across it as the step
settles leaves that period with none, so the count came out short; the table's own reading had the
same weakness for rising edges.

Fix: both take each phase's last rising (and falling) edge before the period's end, and accept it
if it lies less than T/8 before the period's start (bench/pi_table.py read_edges and measure; a
test in tests/test_pi_table.py places an edge 0.2 ps before the start). Both samples then ran: 182
and 161 CPU s, no nonmonotonic step.
