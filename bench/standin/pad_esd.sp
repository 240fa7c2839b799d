* Behavioural stand-in (bench side, development only): the pad as 150 fF.
.subckt pad_esd pad core vdd vss
R1 pad core 1
C1 core vss 150f
.ends pad_esd
