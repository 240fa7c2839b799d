* Behavioural stand-in (bench side, development only): the reference copied to six outputs.
.subckt bias iref out0 out1 out2 out3 out4 out5 vdd vss
Rin iref vss 10k
G0 vdd out0 iref vss 1e-4
G1 vdd out1 iref vss 1e-4
G2 vdd out2 iref vss 1e-4
G3 vdd out3 iref vss 1e-4
G4 vdd out4 iref vss 1e-4
G5 vdd out5 iref vss 1e-4
.ends bias
