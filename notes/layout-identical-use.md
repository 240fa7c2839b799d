# layout: vdd shorted to vss after the feedback pairs moved rows (Magic dropped two devices)

- Symptom: after the feedback pairs' signal halves moved into the gain stages' row, `signoff extract
  signoff/tia.toml tia` reported "the ports vdd and vss are shorted". A metal-only trace of
  build/gds/tia.gds (KLayout, design-time script) found one Metal2 stub carrying a vdd via and a vss
  via: three devices of the bias row had been drawn on one spot.
- Cause: every device was generated at the origin and each row was put together at y = 0. When XMd1b
  and XMr1 (same generator settings as XMd1a, XMf1) were moved onto the place where an identical use
  already stood, Magic printed "would end up on top of an identical copy of itself. I'm going to
  forget about the new copy", so they were never placed; the script's later moves of those names
  moved the previously selected device instead.
- Fix: layout/tia.tcl generates each device at a place of its own (100 um apart, below the layout) and
  puts each row together at 1000 um times its index before moving it to its final height. Rerun: no
  "identical copy" message, LVS matched, DRC clean.
