# Lane and blocks: the CPU budgets are missed with the block data made in every bench [R10, L3]

- Symptom: bench `lane` (block simulations, model, training, then the transistor lane) took 762.6 CPU s
  at tt against its 600 s budget, 680.6 s at ss and 897.0 s at ff; bench `blocks` took 284.8 s at tt
  against 120 s (571.5 s at ss with the interpolator table as committed at 3b03776). Runs:
  `signoff sim runs/lane/lane.toml lane|blocks --corner C --samples 0` (runs/lane/lane.toml: a
  design-time copy of signoff/rx.toml with the three benches of bench/lane.py), schematic, on a shared
  machine (load 6 to 8 on 8 cores), 2026-12-20.
- Split of the lane at tt (cpu_blocks_s, cpu_model_s, cpu_op_s, cpu_transient_s): 291.7, 3.2, 22.8,
  444.6 s. Inside the block simulations (bench blocks at tt): interpolator tables 216.5 s, short-reach
  front end 38.6, long-reach front end 10.2, samplers 8.5, LA 2.8, load run 1.9. At ss and ff the
  transient took 349.3 and 541.8 s.
- Causes: (1) the interpolator tables (bench/pi_table.py pi_tables(), both slices, 64 codes, four
  phases) are most of the block data: 216.5 s at tt and 153 s at ff with the table being made cheaper
  at the time of these runs (not yet committed), 509.3 s at ss with the committed one; (2) no cache:
  each of the benches blocks, lane and tia_ac makes its own block data at each corner, so the tables are
  paid three times a corner (twice as many codes in a mismatch sample); (3) the transient alone
  (445 s at tt here, 350 s in the step table of notes/lane-step.md at lighter load) leaves 155 s for
  the rest of the 600 s.
- Fix: not reached here. With the block data at its own 120 s budget, the lane at tt would cost about
  120 + 3 + 23 + 445 = 591 s, inside 600 s on this machine's load and with room on an idle core; that
  rests on the interpolator table (the cheaper table under way in bench/pi_table.py). The budgets stay
  listed as missed, with these figures.
