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
  capacitance). signoff/tia.toml keeps Magic's own netlist for the drawn TIA's row. Check, bench tia_ac
  at ss at the code found: see docs/blocks/tia_layout.md (the merged netlist against Magic's).
