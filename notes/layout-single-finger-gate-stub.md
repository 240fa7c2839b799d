# layout: Metal2 spacing errors at single-finger devices (gate stub beside the drain stub)

- Symptom: the first DRC of the drawn TIA (`signoff run signoff/tia.toml --only drc`) gave 17 M2.b
  (Metal2 space 0.21 um) and one V2.b, all at single-finger devices of the DAC and the replica (e.g.
  at (82.80, 118.28)).
- Cause: the script took a single finger's gate up at the gate label's x, half a strip pitch (0.255
  um at l = 0.13 um) from the drain strip's stub, which also goes up: 0.055 um between the stubs.
- Fix: every gate now leaves at the first source strip's x (sources go down, so that column is free
  above the gate bar), single fingers too; the gate bar reaches that strip. Rerun: no M2.b.
