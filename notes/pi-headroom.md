# pi / ckbuf: tail sources in triode, mixers at ~60 % of their current

Symptom: operating point of the first cut (runs/clock/t1op.sp, tt, schematic): the ckbuf tail node at
0.15 V and its outputs swinging 0.21 V instead of 0.4 V; in the pi mixer the unit-source drains at
0.23 V and the I tail at 0.20 V, the mixer output showing 0.56 mA of the 0.8 mA design current.

Cause: devices sized for the current at a textbook Vgs. In SG13G2 sg13_lv the NMOS needs ~0.55 V at
low density and 0.75-0.82 V at ~140 uA/um, so the first cut's 4u mixer pairs (0.8 mA) and 10u ckbuf
pairs (1 mA) ate the headroom that the stacked switches and the mirror outputs need (ckbuf: input
common mode 0.8 V, three levels; pi: input common mode ~1.0 V, four levels).

Fix: ckbuf pairs 20u, tails 80u/0.4u from a 4u/0.4u diode (lower overdrive); pi input pairs 16u
(~50 uA/um), sign switches 8u. Tail node of the mixer now ~0.41 V, ckbuf ~0.21 V (runs/clock/t1.sp).
