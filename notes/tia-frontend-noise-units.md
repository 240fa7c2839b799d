# frontend_lr: ngspice's integrated noise is an rms value

**Symptom:** the first frontend_lr run printed in_noise_uarms = 1956 and out_noise_mvrms = 91 while the
noise densities were ~30 pA/sqrt(Hz) and ~0.1 uV/sqrt(Hz).
**Cause:** the bench took the square root of ngspice's inoise_total and onoise_total as if they were
A^2 and V^2; ngspice's integrated totals (plot noise2) are already rms (A, V). A numpy integral of the
output density (4.95 mV) matched onoise_total.
**Fix:** the bench uses the totals as rms values; it also prints the output noise over the
transimpedance (in_noise_out_uarms) next to the integrated input-referred density (in_noise_uarms).
