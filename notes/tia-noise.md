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

**Where the sampler decides** [L1]: the figure above stops at 2 GHz at the TIA output, while the S2D and
LA pass beyond and the input-referred density still rises. Taken at the LA output over the whole band
(1 MHz to 20 GHz; the integral to 50 GHz is the same to six digits) and referred to the photodiode by
the midband gain (photodiode to LA output at 20 MHz), the long-reach code's noise is 2.17 uArms (tt),
2.33 (ss), 1.89 (ff), and 1.97 to 2.43 at the crossed conditions (ss 1.14 V -40 C: 2.43), against the
1.2 uArms design target; no code does better than code 0 (bench frontend_lr, schematic). This is what
the sensitivity estimate must use; it waits for the TIA's redesign and stands in signoff/pending.
