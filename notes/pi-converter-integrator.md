# pi: large converter devices made the CML-to-CMOS stage an integrator, 90 deg late

Symptom: with the converter's input pair enlarged for offset (pi_c2c pair 20u/1u, mirror 8u/1u,
then 16u/1u with mirror 12u/0.3u to 24u/0.6u) the slices stopped toggling in bench pi_spacing ("0 rising
edges in its measuring period", signoff sim runs/pi/pi.toml pi_spacing --samples 5, tt), and in a
design deck (runs/pi/c2c, tt, ss, ff, schematic) ph0 rose on the falling zero crossing of the mixer
output, not the rising one.

Cause: two. (1) Headroom: from the mixer's ~0.98 V output common mode a weak-inversion pair sits
~0.45 V below its input, and a long-channel PMOS mirror needs ~0.75 V, so the pair's drains were
within 0.05-0.2 V of its source: triode. (2) Long channels on both sides raise the output node's
resistance until its pole lies far below 622 MHz: the stage integrates the mixer's triangle, its
output lags ~90 deg, and the edge comes where that integral crosses the inverter's threshold.

Fix: keep the 5-transistor stage short-channel (L = 0.5u) and put a resistively loaded
preamplifier with the large pair (20u/1u) in front of it; lower the mixer's output common mode
(900 ohm loads, ~0.84 V) for both stages' headroom. Result in notes/pi-converter-offset.md.
