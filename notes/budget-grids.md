# budget: the .ac and .noise frequency grids differ

- Symptom: bench budget first refused its own run at tt with "the .ac and .noise frequency grids
  differ". The check had asked for the same frequencies within 1e-9, and the two sweeps had the same
  number of points (2026-12-20, tt, schematic).
- Cause: for the same `dec 40` sweep, ngspice's .ac spreads its points to land on the stop frequency
  (a ratio of 1.0592683 per step from 1 MHz to 20 GHz). The .noise steps by exactly 10^(1/40) =
  1.0592537. The grids drift apart by up to 1.4e-5 relative.
- Fix: the noise file takes the .noise's frequencies. The transimpedance is interpolated onto them,
  in log magnitude and unwrapped phase on log f. The bench now checks that the .noise frequencies
  rise and lie inside the .ac sweep. Rerun at tt: see notes/budget-noise-sweep-stop.md. With 80 points
  a decade, noise_uarms and sensitivity_uapp move by 0.06 % and 0.01 % (docs/budget.md).
