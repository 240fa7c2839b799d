* lr_trace: the long-reach package trace between the photodiode and the pad (bench side, not IP).
* Target (architecture, long reach): Z0 50 ohm, 50 ps delay, S21 = -3.0 dB at 1.244 GHz between
* 50-ohm ports, skin and dielectric loss (specification, inputs and channel).
* Form (kit notes, ngspice channels): an RLGC ladder that holds the loss with no plain L or C of its
* own (the delay taken out), then a lossless T line that carries the rest of the delay. LTRA stalls and
* TXL/CPL have no valid .ac, so the T line is the plain TRA with rel=10.
* The ladder keeps only the reactance its loss demands: each skin branch is inductive below its corner
* and each dielectric branch capacitive, so the ladder has a group delay of its own (34.7 ps at
* 1.244 GHz, about 130 ps below 100 MHz: the slow skin-effect tail); TD = 50 - 34.7 ps sets the total
* group delay at 1.244 GHz to 50 ps.
* Loss split at 1.244 GHz: about two thirds conductor (skin), one third dielectric.
* Checked by tests/test_channel.py (.ac S21, S11, group delay; pulse against the FFT of S21).
* Ground is node 0.

.subckt lr_trace a b
* four symmetric T cells: enough that no single lump dominates the reflection (S11 < -20 dB to 5 GHz)
Xc1 a  n1 lr_trace_cell
Xc2 n1 n2 lr_trace_cell
Xc3 n2 n3 lr_trace_cell
Xc4 n3 n4 lr_trace_cell
* lossless line carrying the delay the ladder does not: 50 ps - 34.7 ps at 1.244 GHz
T1 n4 0 b 0 Z0=50 TD=15.3p rel=10
.ends lr_trace

* one cell of four: half the series skin network, the shunt dielectric network, the other half.
* Skin: corners 0.5, 2, 8 GHz (4x apart) with branch R doubling (2x = sqrt 4), so R rises ~sqrt(f)
* from 0.5 to ~10 GHz; each branch is R || L with L = R / (2 pi f_corner).
* Dielectric: corners 0.5, 2, 8 GHz with branch conductance x4 each, so G rises ~f; each branch is
* R + C in series with C = 1 / (2 pi f_corner R), which makes all three C equal.
.subckt lr_trace_cell a b
* --- first half of the series network (values are 1/8 of the ladder total) ---
Rh1  a  s1 0.0625      $ DC resistance of the copper, 0.5 ohm over the trace
Rk11 s1 s2 1.585       $ skin branch 1: adds 12.7 ohm in total above 0.5 GHz
Lk11 s1 s2 0.5046n     $ corner 0.5 GHz: 1.585 / (2 pi 0.5 GHz)
Rk12 s2 s3 3.171       $ skin branch 2: 2x branch 1 (sqrt of the 4x corner step)
Lk12 s2 s3 0.2523n     $ corner 2 GHz
Rk13 s3 m  6.342       $ skin branch 3: 2x branch 2
Lk13 s3 m  0.1262n     $ corner 8 GHz
* --- shunt dielectric network at the cell's middle (values are 1/4 of the ladder total) ---
Rd1  m  d1 1601        $ dielectric branch 1: conductance 0.62 mS above 0.5 GHz
Cd1  d1 0  198.8f      $ corner 0.5 GHz: 1 / (2 pi 0.5 GHz 1601)
Rd2  m  d2 400.2       $ dielectric branch 2: 4x the conductance (G ~ f for a 4x corner step)
Cd2  d2 0  198.8f      $ corner 2 GHz
Rd3  m  d3 100.05      $ dielectric branch 3: 4x branch 2
Cd3  d3 0  198.8f      $ corner 8 GHz
* --- second half of the series network, same as the first ---
Rh2  m  t1 0.0625      $ DC resistance, second half
Rk21 t1 t2 1.585       $ skin branch 1
Lk21 t1 t2 0.5046n     $ corner 0.5 GHz
Rk22 t2 t3 3.171       $ skin branch 2
Lk22 t2 t3 0.2523n     $ corner 2 GHz
Rk23 t3 b  6.342       $ skin branch 3
Lk23 t3 b  0.1262n     $ corner 8 GHz
.ends lr_trace_cell
