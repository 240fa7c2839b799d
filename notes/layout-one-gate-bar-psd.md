# layout: pSD.i and pSD.j at every MOS with one gate bar

- Symptom: first DRC of the drawn TIA: 15 pSD.i (pSD enclosure of a PFET gate, 0.30 um) and 55 pSD.j
  (pSD space to an NFET gate, 0.30 um), at the top of the devices' guard rings (e.g. (37.5, 107.65)).
- Cause: the devices were generated with a gate contact on top only (topc 1, botc 0). The generator
  shifts such a device down inside its guard ring, which stays centred, so the gate's top end came
  closer to the ring's implant than the rules allow.
- Fix: gate contacts at both ends (topc 1, botc 1): the device is symmetric in its ring. The bottom
  bar of a single finger is under Metal1's minimum area; see layout-metal1-min-area. Rerun: no pSD.
