# A trimmed configuration for tests/test_datasheet.py: signoff/tia.toml with its locked limits, two
# corners.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 85

[library]
cells = ["tia"]

[[cell]]
name = "tia"
layout = "build/gds/tia.gds"
schematic = "spice/tia.sp"
parasitics = "c"

[spice]
include = ["spice/pad_esd.sp", "spice/s2d.sp", "spice/la.sp"]

[[bench]]
name = "tia_ac"
command = "python3 bench/lane.py --mode tia_ac"
cell = "tia"

[[spec]]
name = "tia_bw_drawn"
about = "TIA -3 dB bandwidth, 300 fF photodiode and pad, long-reach code (extracted layout)"
figure = "tia_ac.bw_ghz"
min = 1.75
unit = "GHz"
cell = "tia"
