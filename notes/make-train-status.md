# make train: stopped before training whenever a row of bench blocks was missed

- Symptom: `make train MODE=long CORNER=tt` ran bench blocks through `signoff sim` and stopped there with
  make's error, printing no codes and writing no plot (2026-12-20, tt, schematic block data).
- Cause: `signoff sim` exits 1 when any row of the bench is missed, and row sensitivity is still
  missed at tt (31.98 uApp, model estimate, pending); the recipe's second line, the training, never ran.
- Fix: the recipe runs the training on the block data that bench blocks wrote whatever signoff's
  status, fails if that file is missing, and then exits with signoff's status (Makefile, target train).
  Rerun: `make train MODE=long CORNER=tt` printed reach 1, pie 58, pid 2, margin 9, wrote
  docs/train_long.png and docs/margin_long.png, and exited non-zero with the missed row.
