# pi: ph0/ph180 ~24 ps slower than ph90/ph270 (the divider's taps on two chains only)

Symptom: in the first lane at tt the data phases were 84.5 / 95.5 deg apart: dph0 -> dph90 377.5 ps,
dph90 -> dph180 426.3 ps (the edge slice the same), though the two mixers are exactly 90 deg apart
(review of the first lane, finding L4). Bench pi saved ph0 alone, so its INL never showed it.

Cause: the /2 divider that clocks the slice's registers hung on the ph0 and ph180 converter chains
(one tap inverter on each inner node k0, k180, driving the divider's clock pins); the ph90 and ph270
chains carried nothing, so their edges came earlier.

Fix: spice/pi.sp, subcircuit pi_core: every chain gets the same tap inverter, and the ph90/ph270 taps
clock a dummy flip-flop equal to the divider, whose outputs are loaded like the divider's (the first
buffer inverters). Run: `python3 bench/pi_table.py --dev tt` (runs/pi/table-tt, schematic, tt, the
first converter): worst spacing error over 64 codes and both slices 0.74 ps (0.17 deg).
