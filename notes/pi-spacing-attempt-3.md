# pi_spacing_sigma, attempt 3 of 3: a wider preamplifier and a longer second stage (as built)

- Row: pi_spacing_sigma (max 5 ps), the same command and five samples.
- Change: preamplifier pair 20u/1u, loads rppd 2u x 46u, second stage 2u/0.5u with a 3u/0.5u mirror.
- Result: sigma 9.64 ps (rms 4.5 to 10.2 ps): no better than attempt 2; kept for its toggle margin and
  judged in every CI since (9.638 ps in the clean-clone CI of commit 0b16d8e, 2026-12-20).
- Analysis (notes/pi-converter-offset.md): the preamplifier's output slope is only ~2.1 mV/ps, so the
  second stage's offset, its slewing currents' mismatch and the first inverter's threshold each weigh
  as much as the preamplifier's pair; 5 ps needs a converter whose later stages see a much steeper
  edge (a faster, higher-gain preamplifier chain, or one more gain stage), not larger devices.
