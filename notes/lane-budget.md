# Lane and blocks: the CPU budgets are missed with the block data made in every bench [R10, L3]

- Symptom: with bench/pi_table.py as committed at 3b03776, bench `lane` (block simulations, model,
  training, then the transistor lane) took 1110.0 CPU s at tt against its 600 s budget, and bench
  `blocks` 666.3 s at tt against 120 s (lane 1045.2 / 1342.4 s and blocks 571.5 / 621.6 s at ss / ff). Runs: `signoff sim runs/lane/lane.toml
  lane|blocks --corner C --samples 0|2` in a clean checkout of 3b03776 (runs/lane/lane.toml: a
  design-time copy of signoff/rx.toml with the three benches of bench/lane.py), schematic, on a
  shared machine (load 6 to 8 on 8 cores), 2026-12-20.
- Split of the lane at tt (cpu_blocks_s, cpu_model_s, cpu_op_s, cpu_transient_s): 707.2, 3.5, 19.8,
  379.1 s. Inside the block simulations (bench blocks at tt): interpolator tables 595.5 s; the rest
  (load run, both front ends, LA, samplers) about 65 s. A mismatch sample (tt, sample 1) took
  1726.6 s: block data 1232.9 s (64 codes of table instead of 32 by the mirror, eight samplers),
  transient 461.5 s.
- The same benches run earlier in the shared tree, with an uncommitted rework of the interpolator
  table in progress there, took 762.6 / 680.6 / 897.0 s (lane, tt / ss / ff; tables 216.5 s at tt) and
  284.8 / 218.6 s (blocks, tt / ff): the lane's figures and codes at tt were the same in both.
- Causes: (1) the interpolator tables (bench/pi_table.py pi_tables(), both slices, 64 codes, four
  phases) are most of the block data; (2) no cache: each of the benches blocks, lane and tia_ac makes
  its own block data at each corner, so the tables are paid three times a corner, and twice over in a
  mismatch sample; (3) the transient alone (350 to 540 s over the corners) leaves little of the 600 s.
- Fix: not reached here. With the block data at its own 120 s budget, the lane at tt would cost about
  120 + 4 + 20 + 380 = 524 s; that rests on the interpolator table being made cheaper (under way in
  bench/pi_table.py). The budgets stay listed as missed, with these figures.
