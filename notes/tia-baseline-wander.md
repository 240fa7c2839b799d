# tia: baseline wander over 72 identical bits, hidden by the LA's limiting

**Symptom:** bench droop (300 fF -> trace -> pad -> TIA -> S2D -> LA, 20 uApp, 127 bits of PRBS7 then
72 identical bits, code 0, schematic, `signoff sim` at each corner): the level at the S2D output (the
LA's input) falls by 15.8 / 11.0 / 27.2 % of the PRBS7 level over the run at tt / ss / ff (19.1 % at
tt with res wcs and cap bcs); at tia.outp 13.5 / 9.4 / 24.0 %. The TIA slow loop's high-pass corner
is 0.66 / 0.29 / 1.55 MHz against the 0.3 MHz design target. The LA output, where the design target
of 5 % is set, loses only 3.7 / 4.1 / 2.9 % (2.5 to 4.5 % at the crossed conditions): the LA limits.

**Cause:** the slow loop's unity gain is Zt x gm_sink x gm_ota / (2 pi Ci) (notes/tia-slow-loop.md);
the OTA's 0.25 uA tail and the sink's gm follow the process and temperature, so the corner moves 5x
from ss to ff; 72 bits (28.9 ns) at a 1.55 MHz corner lose 1 - exp(-2 pi 1.55 MHz 28.9 ns) = 25 %.

**Fix:** with the TIA's redesign (slow loop): a corner <= 0.3 MHz at every corner (a gm_ota that
tracks 1/Zt, or a larger Ci). The LA-output droop meets its target today only because the LA limits:
at 20 uApp the S2D swings 66 to 106 mVppd, far above the LA's input threshold; at the sensitivity
limit that margin is what is lost. Listed in signoff/pending (slow-loop corner); the droop at the LA
output is proposed as a row of its own.
