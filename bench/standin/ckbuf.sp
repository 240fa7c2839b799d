* Behavioural stand-in (bench side, development only): the quadrature clocks, low-passed to near
* sine waves (one 500 MHz pole) so that the ideal interpolator stand-in mixes them smoothly.
.subckt ckbuf ckip ckin ckqp ckqn i_p i_n q_p q_n vdd vss iref
E1 a1 vss ckip vss 1
E2 a2 vss ckin vss 1
E3 a3 vss ckqp vss 1
E4 a4 vss ckqn vss 1
R1 a1 i_p 1k
C1 i_p vss 318f
R2 a2 i_n 1k
C2 i_n vss 318f
R3 a3 q_p 1k
C3 q_p vss 318f
R4 a4 q_n 1k
C4 q_n vss 318f
Rl iref vss 10k
.ends ckbuf
