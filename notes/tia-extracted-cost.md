# The extracted TIA made the front-end block simulations five times dearer

- Symptom: in the clean-clone CI run of 2026-12-20 (17:09 UTC start), the first with every bench of
  signoff/rx.toml on the extracted TIA (Magic's netlist), the front-end block simulations took 56 to
  82 CPU s (long reach) and 192 to 218 s (short reach) a corner against 11 to 13 and 39 to 48 s on the
  schematic; bench blocks 362 to 449 s (197 to 226), the lane 760 to 1155 s (585 to 797) and in a
  mismatch sample ~1065 s (~790). The whole CI took 15208 CPU s, over what 2 cores give in 120 minutes.
- Cause: Magic's extraction in LVS mode writes one device a gate finger. The TIA's 780 um follower
  came out as 130 PSP instances, its 90 um input device as 18, the whole TIA as 284 where the
  schematic has 40; the PSP model's cost goes with the instances, and the front-end decks are mostly
  the TIA.
- Fix: tools/merge_fingers.py merges the fingers of each transistor (same model, gate, bulk, l and
  finger width, the same source/drain pair in either order) into one device with w the total, ng the
  count and the fingers' own junction areas and perimeters summed, as the schematic writes a
  multi-finger device; the wiring capacitors are kept as extracted. `make tia-gds` writes it
  (build/extracted/tia_merged.spice) after `signoff extract`, and signoff/rx.toml's `extracted` key
  hands it to the slice's benches (signoff checks that it matches the schematic and holds Magic's
  capacitance). signoff/tia.toml keeps Magic's own netlist for the drawn TIA's row.
- What the merge changes: bench tia_ac's deck at ss, code 0 (the code found), run twice in one folder
  with only the TIA's netlist swapped (design-time, 2026-12-20): 69.41 dBOhm and 2.442 GHz, Zin 30.1
  ohm merged; 69.41 dBOhm and 2.033 GHz, Zin 32.3 ohm with Magic's fingers. The gain is the same; the
  bandwidth is not. Merging one transistor at a time in Magic's netlist: the stage-1 device M3 (14
  fingers) alone moves it to 2.241 GHz, M1 (18) to 2.137, the follower (130) to 2.040. A deck with one
  28u/0.13u NMOS at ss (vgs 0.55 V, vds 0.6 V) shows why: as one device with ng = 14, Cgg 21.4 fF and
  Cdg 9.7 fF; as 14 single-finger devices with the same total junctions, Cgg 31.7 fF and Cdg 15.0 fF,
  gm equal (3.11 mS). The kit's PSP model gives each instance its own gate-edge terms, so a finger
  drawn as its own device carries them at both of its ends. The multi-finger form is how the
  schematic, the kit's device generators and the kit's own LVS describe a transistor of shared
  fingers; the single-finger form is the conservative one. So the drawn TIA's own row (signoff/tia.toml)
  stays on Magic's netlist, 2.03 GHz at ss against 1.75, and the slice's benches run the merged
  netlist; both are figures of the extracted layout, and both are named where they are given.
