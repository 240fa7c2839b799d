* Behavioural stand-in (bench side, development only): edge words re-launched on ck311's falling edge.
.subckt xfer e_in7 e_in6 e_in5 e_in4 e_in3 e_in2 e_in1 e_in0 ck311e ck311 e_out7 e_out6 e_out5 e_out4 e_out3 e_out2 e_out1 e_out0 vdd vss
Aadc [e_in7 e_in6 e_in5 e_in4 e_in3 e_in2 e_in1 e_in0 ck311] [a7 a6 a5 a4 a3 a2 a1 a0 ck] xf_adc
Ainv ck ckb xf_inv
A7 a7 ckb NULL NULL b7 NULL xf_ff
A6 a6 ckb NULL NULL b6 NULL xf_ff
A5 a5 ckb NULL NULL b5 NULL xf_ff
A4 a4 ckb NULL NULL b4 NULL xf_ff
A3 a3 ckb NULL NULL b3 NULL xf_ff
A2 a2 ckb NULL NULL b2 NULL xf_ff
A1 a1 ckb NULL NULL b1 NULL xf_ff
A0 a0 ckb NULL NULL b0 NULL xf_ff
Adac [b7 b6 b5 b4 b3 b2 b1 b0] [e_out7 e_out6 e_out5 e_out4 e_out3 e_out2 e_out1 e_out0] xf_dac
.model xf_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model xf_ff d_dff(clk_delay=60p rise_delay=1p fall_delay=1p)
.model xf_inv d_inverter(rise_delay=1p fall_delay=1p)
.model xf_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends xfer
