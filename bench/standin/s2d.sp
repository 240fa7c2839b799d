* Behavioural stand-in (bench side, development only): gain 2 differential, reference = mean of in.
* Inverting, so that s2d.outp - s2d.outn rises with photocurrent.
.subckt s2d in outp outn vdd vss iref
Ravg in avg 1meg
Cavg avg vss 10p
Bp outp vss V = 0.9 - (v(in) - v(avg))
Bn outn vss V = 0.9 + (v(in) - v(avg))
Rl iref vss 10k
.ends s2d
