create_clock -name ck311 -period 3.2150 [get_ports {ck311}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -net_delay -late 1.0200
