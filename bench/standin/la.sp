* Behavioural stand-in (bench side, development only): 36 dB, 3 GHz, limits at 600 mVppd.
.subckt la inp inn outp outn vdd vss iref
Bg g0 vss V = 0.15 * tanh(60 * (v(inp) - v(inn)) / 0.3)
R1 g0 g1 1k
C1 g1 vss 53f
Bp outp vss V = 0.85 + v(g1)
Bn outn vss V = 0.85 - v(g1)
Rl iref vss 10k
.ends la
