* Behavioural stand-in (bench side, development only): an ideal comparator and flip-flop,
* 100 ps clock-to-q.
.subckt sampler inp inn clk q qb vdd vss
Bc cmp vss V = v(inp) > v(inn) ? 1.2 : 0
Aadc [cmp clk] [dcmp dclk] sa_adc
Aff dcmp dclk NULL NULL dq dqb sa_ff
Adac [dq dqb] [q qb] sa_dac
.model sa_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model sa_ff d_dff(clk_delay=80p rise_delay=1p fall_delay=1p)
.model sa_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends sampler
