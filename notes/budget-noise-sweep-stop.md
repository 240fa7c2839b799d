# budget: the .noise sweep stopped short of 20 GHz

- Symptom: the first bench budget run at tt failed because tools/budget.py refused its noise file.
  The file's spectrum ended at 19.95 GHz, so it did not cover the whole band, 1 MHz to 20 GHz
  (2026-12-20, tt, schematic).
- Cause: ngspice's `.noise ... dec 40 1e6 2e10` steps the frequency by 10^(1/40) and stops at the
  last point at or below the stop frequency, which is 10^10.3 = 19.95 GHz. The `.ac` of the same
  sweep spreads its points so that it ends exactly on 20 GHz. The figure that frontend_lr and bench
  blocks call "1 MHz to 20 GHz" is therefore ngspice's onoise_total to 19.95 GHz. The difference is
  negligible: the density there is ~1e-18 V^2/Hz against a total of 0.27 V^2.
- Fix: bench budget sweeps both analyses to 22 GHz, so the .noise ends at 21.1 GHz.
  tools/budget.py integrates from exactly 1 MHz to 20 GHz, interpolating the density as a power law
  at the band's ends, and still refuses any file that does not span the band. Rerun at tt: noise_uarms
  is 2.1705 uArms, and tools/budget.py's output integral is 518.56 mVrms against ngspice's 518.55
  (its onoise_total to 21.1 GHz).
