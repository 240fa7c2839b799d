# A made-up record of the demux's clk-to-q for the SDC generator's test (tests/test_flow.py): the
# slow corner sets both maxima, the fast one both minima, and tt lies between.
[[run]]
corner = "ss"
run = "made-up case"
date = "2026-12-20"
source = "schematic"
tcq_d_min_ps = 200.0
tcq_d_max_ps = 240.0
tcq_e_min_ps = 360.0
tcq_e_max_ps = 420.0

[[run]]
corner = "tt"
run = "made-up case"
date = "2026-12-20"
source = "schematic"
tcq_d_min_ps = 150.0
tcq_d_max_ps = 170.0
tcq_e_min_ps = 260.0
tcq_e_max_ps = 300.0

[[run]]
corner = "ff"
run = "made-up case"
date = "2026-12-20"
source = "schematic"
tcq_d_min_ps = 100.0
tcq_d_max_ps = 125.0
tcq_e_min_ps = 190.0
tcq_e_max_ps = 220.0
