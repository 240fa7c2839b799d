# layout: Metal1 area and notch errors at small contacts

- Symptom: DRC of the drawn TIA: M1.d (Metal1 area 0.09 um2) at the bottom gate contacts of every
  single-finger MOS (0.51 x 0.16 um, 0.082 um2) and at the 0.3 um fingers of the old OTA tail; M1.b
  (space or notch 0.18 um) where the script put a via pad 0.3 um square on a guard ring's 0.16 um
  Metal1, and, after a first widening, between a narrow finger's widened strip and its gate bars.
- Cause: the generator's single contacts are below the area rule, and pads wider than the line they
  sit on leave notches.
- Fix: the ring's via sits on a Metal1 tab below the ring (no notch); a single finger's bottom gate
  contact is widened sideways to 0.8 um (below the strips' ends, 0.3 um from the ring's sides); a
  finger under 0.5 um has its end strips widened outwards only, to the strip's own height, and the
  old OTA tail (0.3 um) had its ring moved out (set_x_to_guard). Rerun: DRC clean.
