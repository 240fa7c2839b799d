# After the clock tree (POST_CTS_TCL in flow/config.mk; the stock CTS repair is skipped): the SDC is
# sourced again with the tree built, so its clocks are propagated, then setup and hold are repaired at
# both Liberty corners with the 5 % derate, and the placement legalised.
set ::clock_tree_built 1
source $::env(RX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
