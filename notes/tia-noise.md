# tia: input noise from the bias chain and the follower

**Symptom:** the first .noise of the front end gave ~30 pA/sqrt(Hz) referred to the photodiode (100
nV/sqrt(Hz) at tia.outp, 300 MHz, tt), about 5 times the load resistor's share.
**Cause:** the per-device summary (`noise ... 1`, 300 MHz) put the PMOS source follower, its PMOS
current source and the whole PMOS bias chain (the TIA's 50 uA diodes and the bias block's mirror) on
top. Any noise voltage at the follower's output is an input-referred voltage of the regulated cascode;
the input node converts it to current through the 250 ohm input bias resistor and, at high frequency,
through the photodiode, pad (and, in long reach, trace) capacitance.
**Fix:** an rppd + cap_cmim low-pass (50 kOhm, 2 pF) on the PMOS bias line; the follower fed by an
rppd (2.3 kOhm, ~220 uA) instead of a PMOS source; the follower widened (20u). Output density at 300
MHz fell from 100 to 59 nV/sqrt(Hz) (tt, no trace).
**Still open:** behind the trace (bench frontend_lr, tt) the follower and the booster (Msf, M2, RD2)
dominate at 0.3 to 1 GHz: their ~4 nV/sqrt(Hz) times the input's capacitance. The output noise over
1 MHz-2 GHz divided by the transimpedance is 1.75 uArms (tt), 1.79 (ss), 1.60 (ff) against the 1.0
uArms budget. Tried and not kept: a larger RGC load with less input current (1.45 uArms but Zin
59 ohm and the front end's bandwidth through the trace down from 1.29 to 1.01 GHz); a 400 uA
follower (1.63 uArms, input level down to 0.111 V); a 1 mA booster with weaker gain stages (1.60
uArms, input level 0.098 V, 2.4 dB less gain). A real fix needs more booster and follower gm at the
same input headroom, i.e. more current there (~1 mA more) or a different input bias.
