# A trimmed configuration for tests/test_datasheet.py (rows, limits and benches as in
# signoff/rx.toml and the locked limits it includes, two corners, seven rows). The run beside it
# (rx/, tia/) is trimmed from the clean-clone CI of commit 58fcd8c.
kind = "models"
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

[[cell]]
name = "tia"
layout = "build/gds/tia.gds"
extracted = "build/extracted/tia_merged.spice"
parasitics = "c"

[[bench]]
name = "blocks"
command = "python3 bench/lane.py --mode blocks"
cell = ["pad_esd", "tia", "s2d", "la", "ckbuf", "pi", "sampler", "demux", "bias"]

[[bench]]
name = "lane"
command = "python3 bench/lane.py --mode lane"
cell = ["pad_esd", "tia", "s2d", "la", "ckbuf", "pi", "sampler", "demux", "xfer", "bias"]

[[bench]]
name = "pi_spacing"
command = "python3 bench/pi_spacing.py"
cell = ["ckbuf", "pi", "sampler", "demux", "bias"]

[[spec]]
name = "prbs"
about = "PRBS7 errors, long reach at 20 uApp, with the codes the logic found on the model (transistors)"
figure = "lane.errors"
max = 0

[[spec]]
name = "power"
about = "Slice power at typical, clock buffers included (transistors)"
figure = "lane.power_mw"
max = 65
unit = "mW"
corners = ["tt"]

[[spec]]
name = "sr_eye_width"
about = "Short reach, TIA and limiter at 400 uApp: eye width at the limiter output (transistors)"
figure = "frontend_sr.eye_ui"
min = 0.6
unit = "UI"

[[spec]]
name = "sensitivity"
about = "Estimated sensitivity at BER 1e-12, long reach, .noise input noise and 0.02 UIrms random jitter (model estimate)"
figure = "blocks.sensitivity_uapp"
max = 30
unit = "uApp"

[[spec]]
name = "sensitivity_stretch"
about = "Stretch: estimated sensitivity at BER 1e-12 (model estimate)"
figure = "blocks.sensitivity_uapp"
max = 20
unit = "uApp"
stretch = true

[[spec]]
name = "overload_stretch"
about = "Stretch: PRBS7 errors at 800 uApp, short reach (transistors)"
figure = "lane_overload.errors"
max = 0
stretch = true

[[spec]]
name = "pi_spacing_sigma"
figure = "pi_spacing.spacing_dev_ps"
max = 5
unit = "ps"
samples = 5
statistic = "sigma"
corners = ["tt"]
about = "Interpolator: sigma of the data slice's ph0 -> ph90 spacing at code 8 over five fixed-seed mismatch samples (transistors; the project's own row [L5])"
