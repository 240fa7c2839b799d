# channel: the loss ladder carries delay of its own

**Symptom.** First cuts of the long-reach trace (bench/trace.sp), sized in a frequency-domain script
(runs/channel/design2.py, design3.py) before any ngspice run: with skin branches cornered from 0.1 or
0.3 GHz and branch values from a least-squares fit to R ~ sqrt(f) and G ~ f, the ladder alone had
130 to 195 ps of group delay below 100 MHz and 30 to 70 ps at 1.244 GHz, more than the trace's whole
50 ps; with a plain series L or shunt C added to hold the ladder at 50 ohm, |S11| rose to -6 to -10 dB
in the 0-5 GHz band. The fit also left some branches at zero and pushed others to 380 ohm.

**Cause.** A loss that rises as sqrt(f) or as f can't be realised without reactance: each R || L skin
branch is an inductor below its corner, each R + C dielectric branch a capacitor, and the reactance is of
the order of the loss it brings (a skin impedance has equal real and imaginary parts). At -3 dB in
50 ohm the loss terms are about 20 ohm series and 15 ohm (as G Z0^2) shunt at 1.244 GHz, so the ladder's
own inductance and capacitance are those of a line of tens of ps. "The delay taken out" can remove only
the delay the loss does not demand. The low-frequency corners made it worse: L = R / (2 pi f_corner).

**Fix.** Corners at 0.5, 2 and 8 GHz (4x apart), skin branch R doubling and dielectric conductance
quadrupling from one corner to the next, written by hand rather than fitted; no plain L or C in the
ladder; four symmetric T cells. The ladder's own group delay is 34.7 ps at 1.244 GHz (about 130 ps
below 100 MHz: the slow skin-effect tail), and the T line carries the rest, TD = 15.3 ps, so the total
group delay at 1.244 GHz is 50.0 ps. Measured with `python3 -m pytest -s tests/test_channel.py`
(plain ngspice-45, no kit models): S21 = -2.999 dB at 1.244 GHz, |S11| = |S22| <= -22.1 dB from
10 MHz to 5 GHz, pulse against FFT of S21 within 0.03 % of the peak.

**Left open.** The delay is 50 ps at 1.244 GHz only; below 100 MHz the trace delays by about 145 ps.
A bench that needs the delay at another frequency reads it from the .ac, not from TD.
