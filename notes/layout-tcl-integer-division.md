# layout: a split resistor 1 um short, then "Mos width must be >= 0.15 um" (Tcl integer division)

- Symptom: LVS (`signoff extract signoff/tia.toml tia`) reported XRsf W=2 L=16 in the layout against
  L=17, and XRlp L=76 against 77, the two resistors drawn as two pieces in series. Later, after the
  second cut of spice/tia.sp, Magic printed "Mos width must be >= 0.15 um" and LVS lost a PMOS.
- Cause: Tcl's `expr` divides integers as integers: 17 / 2 gave a piece of 8 um, and a total width
  over the fingers (w 1 / nf 2, w 2 / nf 4) gave 0 for XPu2 and XPu4.
- Fix: layout/tia.tcl divides with `double()` (the pieces' l, the fingers' w, the narrow-finger
  test). Rerun: LVS matched, DRC clean.
