# pi_spacing_sigma, attempt 1 of 3: a larger converter pair in one stage

- Row: pi_spacing_sigma (the project's own [L5]), sigma of the data slice's ph0 -> ph90 spacing at
  code 8 over five fixed-seed mismatch samples at tt, max 5 ps; first cut 34.4 ps
  (`signoff sim runs/pi/pi.toml pi_spacing --corner tt --samples 5`, schematic).
- Change: the CML-to-CMOS converter's input pair 20u/1u and its mirror 8u/1u (then 16u/1u with a
  12u/0.3u to 24u/0.6u mirror), in the one 5-transistor stage, for less offset.
- Result: the slices stopped toggling ("0 rising edges in its measuring period"): the large devices
  made the stage an integrator, 90 deg late. No figure; reverted. Record: notes/pi-converter-integrator.md.
