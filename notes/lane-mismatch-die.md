# Lane in a mismatch sample: the block data and the transistor lane are not the same die

- Symptom: mismatch sample 1 at tt (`signoff sim runs/lane/lane.toml lane --corner tt --samples 2`,
  runs/lane/lane.toml a design-time copy of signoff/rx.toml with bench/lane.py's benches; schematic,
  2026-12-20): the block data of the sample give the LA alone an output offset of -35.0 mV and the
  long-reach front end's LA output a DC of -65.1 mV at code 0, while the transistor lane of the same
  sample printed la_offset_mv = +22.28 at code 0. The samplers' offsets in the block data were -8.35,
  9.90, -10.10, 5.70 (data) and 35.15, 7.60, -0.55, -7.20 mV (edge). The lane ran clean (0 errors in
  136 bits, eye 940.6 mVppd, model_eye_error_pct 1.63), and training's codes (reach 0, pie 58, pid 2)
  put the data samplers -1.73 codes from the transistor eye's centre (-2.44 for the ph90 sampler)
  against -1.31 on the model. Sample 2 the same way: LA alone -23.3 mV and the front end's LA output
  -7.2 mV at code 1 in the block data, la_offset_mv = -36.70 in the lane (0 errors in 136 bits,
  model_eye_error_pct 1.30).
- Cause: the kit's mismatch models draw each device's deviations with agauss() in the parameters of
  each subcircuit instance, from the sample's `.option seed`, in the order ngspice expands the deck.
  The block decks (bench/blocks_sim.py: front end, LA alone, samplers, interpolator tables) hold other
  devices in another order than the lane's deck, so one seed gives each its own draws: the model is
  fitted to a die of the same statistics, not to the die that the transistor lane simulates, and
  training's codes are not chosen for that die's offsets.
- Fix: open. The codes and the eye still come from the same corner and the same distributions, and
  the eye heights agree within 2 % in this sample. Two ways would tie them: take the die-dependent
  figures (LA output offset, the eight samplers' offsets) from the lane's own deck (its staged
  operating point and a short sampler trip search on the same netlist) and hand them to the model
  before training; or make the block data from cuts of the lane's deck that keep its instance order.
  Neither is built; listed in signoff/pending.
