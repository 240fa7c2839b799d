* Behavioural stand-in (bench side, development only): 50 ohm input, 1.5 kOhm, one 2 GHz pole,
* mean photocurrent removed with a 10 us time constant. Output falls as photocurrent rises.
.subckt tia in outp vdd vss iref reach2 reach1 reach0
Vb vb vss 0.5
Rin in vb 50
Ravg in avg 1meg
Cavg avg vss 10p
Bt t0 vss V = (v(in) - v(avg)) * 30
R1 t0 t1 1k
C1 t1 vss 79.6f
Bo outp vss V = 0.6 - v(t1)
Rl iref vss 10k
.ends tia
