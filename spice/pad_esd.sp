* pad_esd: the optical input's bond pad with the kit's 2 kV ESD diodes and the short wire to the TIA.
* Ports: pad (bench side), core (to tia.in), vdd, vss. Target 150 fF +-10 % at the pad's bias, which is
* the TIA input's DC level (0.11 to 0.14 V over the corners, set by the TIA's regulated cascode).
* The kit's bondpad model is empty, so the pad's metal is an estimated wire load (plain C).
* Measured (schematic, 1 GHz, core open, pad at 0.126 V): 149.4 fF tt, 151.9 fF ss, 146.5 fF ff;
* design-time deck bench/frontend_ac.sp; design note "pad_esd: capacitance at the pad's bias".
.subckt pad_esd pad core vdd vss
* ESD to vdd and to vss, one 2 kV diode each (about 53 fF together at 0.13 V, tt)
Xdp vdd pad vss diodevdd_2kv
Xdn vdd pad vss diodevss_2kv
* estimated wire load: the pad's metal, 80 um x 80 um (the kit's bondpad size) at ~0.014 fF/um2
Cpad pad vss 90f
* estimated wire load: about 30 um of Metal2 from pad to the TIA input, resistance and capacitance
Rwire pad core 2
Cwire core vss 6f
.ends pad_esd
