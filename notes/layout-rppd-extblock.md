# layout: every rppd was "no device" in LVS (EXTBlock missing from Magic's GDS)

- Symptom: the first `signoff extract signoff/tia.toml tia` on build/gds/tia.gds (from `make tia-gds`)
  reported "the resistor at (76.67,23.75) has no EXTBlock (111/0), so it is no device", rppd 0 in the
  layout and 10 in the schematic.
- Cause: the kit's Magic output rules (ihp-sg13g2-cifout.tech, layer EXTBLOCK) should write 111/0
  over each rppd, but the GDS that Magic 8.3.629 wrote has none: each rppd cell held its poly heads
  (5/0) and body (128/0) only. Without EXTBlock the kit's extraction rule finds no resistor.
- Fix: layout/tia.tcl adds 111/0 to every rppd cell after `gds write`, over the cell's poly and body
  grown by 0.18 um (the size Magic's own rule asks for), with the klayout module of $PYTHON_EXE.
  Rerun: LVS matched (apart from the next failure, layout-tcl-integer-division), DRC unchanged.
