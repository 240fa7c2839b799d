* Behavioural stand-in (bench side, development only): ideal interpolator. Decodes the Gray code,
* mixes cos(theta) I + sin(theta) Q (delay theta = 2 pi c / 64) and limits to CMOS with NULL30 ps edges.
.subckt pi i_p i_n q_p q_n code5 code4 code3 code2 code1 code0 ph0 ph90 ph180 ph270 vdd vss iref
B5 b5 vss V = v(code5) > 0.6 ? 1 : 0
B4 b4 vss V = abs(v(b5) - (v(code4) > 0.6 ? 1 : 0))
B3 b3 vss V = abs(v(b4) - (v(code3) > 0.6 ? 1 : 0))
B2 b2 vss V = abs(v(b3) - (v(code2) > 0.6 ? 1 : 0))
B1 b1 vss V = abs(v(b2) - (v(code1) > 0.6 ? 1 : 0))
B0 b0 vss V = abs(v(b1) - (v(code0) > 0.6 ? 1 : 0))
Bth th vss V = 6.283185307 * (32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)) / 64
Bm0 m0 vss V = cos(v(th)) * (v(i_p) - v(i_n)) + sin(v(th)) * (v(q_p) - v(q_n))
Bm9 m9 vss V = -sin(v(th)) * (v(i_p) - v(i_n)) + cos(v(th)) * (v(q_p) - v(q_n))
Ba a0 vss V = 0.6 + 0.6 * tanh(40 * v(m0))
Bb a9 vss V = 0.6 + 0.6 * tanh(40 * v(m9))
Ra a0 ph0 100
Ca ph0 vss 100f
Rb a9 ph90 100
Cb ph90 vss 100f
Bc ph180 vss V = 1.2 - v(ph0)
Bd ph270 vss V = 1.2 - v(ph90)
Rl iref vss 10k
.ends pi
