# layout: bench tia_ac found no reach-DAC diodes in the extracted TIA

- Symptom: `signoff sim signoff/tia.toml tia_ac --corner ss --samples 0` on the first clean layout
  stopped with "the reach DAC's feedback and dummy diodes (nets nf, nd) and their tails are not found
  in the tia's netlist".
- Cause: the bench (bench/blocks_sim.py, dac_tails) finds a diode as an NMOS whose first terminal
  (drain) equals its gate, and sums the tails' drain currents with their signs. Magic's extraction
  names a finger's right-hand diffusion its drain: the diode XNf came out as "vss nf nf vss", and
  the fingers of a shared-diffusion tail alternate, half of them with vss as drain, so their signed
  currents would cancel.
- Fix: the diodes and the tails are drawn with unshared fingers (the generator's doverlap 0), each
  with its drain on its right-hand strip (`dright` in layout/tia.tcl), and Metal1 bars join their
  separate gate contacts. Every diode and tail finger then extracts with the schematic's drain.
  The bench still depends on the terminal order that an extraction happens to give; reading a diode
  as drain or source = gate and summing the tails' currents by magnitude would end that dependence
  (bench/blocks_sim.py is not part of the layout; the change was made there afterwards: dac_tails
  takes a diode with its drain or its source on the gate and the deck sums abs() of each tail's
  current; bench frontend_lr finds each tail by the net it feeds and sums magnitudes too. Tests:
  tests/test_blocks_sim.py and tests/test_review_frontend_lr.py, on the schematic and on extracted
  fingers with alternating drains).
  Rerun: bench tia_ac ran on the extracted TIA at ss (see docs/blocks/tia_layout.md).
