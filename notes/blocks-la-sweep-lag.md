# blocks: the LA's static transfer lagged its sweep

**Symptom.** With the triangle sweep of the LA's input at 0 -> +40 -> -40 -> 0 mV in 20 ns, the rising
and falling branches of the transfer differed by up to 108 mV at the output (tt, bench blocks under
development, schematic).

**Cause.** The LA delays its input by about 160 ps; at 8 mV/ns that is about 1.3 mV of input, which the
chain's 34 dB turns into about 100 mV where the transfer is steep. Averaging the two branches cancels
the lag only to first order; the rest bends the curve where it is steepest.

**Fix.** The sweep takes 80 ns (2 mV/ns): the branches differ by at most 17 mV at the output, and their
mean is the transfer. The offset loop's time constant (several microseconds) still leaves it at its
operating point over the sweep.
