* a small extracted netlist, written by hand for tests/test_merge_fingers.py (Magic's style)
.subckt tia in outp vdd vss
Cw0 in outp 1.5e-15
X0 ns in vss ns sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X1 vss in ns ns sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X2 ns in vss ns sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X3 outp in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 outp in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X5 outp in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0
X6 outp vdd vss rppd l=4u w=2u
X7 outp vss cap_cmim l=20u w=20u
.ends
