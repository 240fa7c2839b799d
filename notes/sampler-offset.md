# Sampler: offset sigma 10.8 mV against the 8 mV target (open)

- Symptom: 20 mismatch samples at tt (models mos_tt_mismatch, rndseed 1..20, each a slow ramp of the
  differential input from -30 mV to +30 mV over 100 periods, 0.6 mV resolution): offset mean +2.2 mV,
  sigma 10.8 mV (90 % interval 8.6 to 14.8 mV), extremes -11.3 and +18.8 mV. Schematic. Deck
  runs/sampling/mc/mc_deck.sp (the ramp part of bench/sampler.sp with the mismatch section of the
  models), loop runs/sampling/mc/mc.sh 20.
- Cause: the input pair (4u/0.3u, 5.0 mV for the pair) is not the main term. The cross-coupled NMOS
  (2u/0.13u, 7.6 mV each) and PMOS (1u/0.13u, 6.1 mV each) were taken to minimum length for
  regeneration speed (notes/sampler-clk-to-q.md), and the pair's gain at the moment the latch takes
  over is too low to divide their spread down.
- Next: latch devices of about 1 um^2 each (e.g. NMOS 4u/0.25u, PMOS 2u/0.25u), which costs
  regeneration speed, or a pre-amplifier / double-tail first stage with gain ahead of the latch, which
  also serves the clk-to-q target. Both open items are one redesign; the demux timing then has to be
  run again with the new clk-to-q.
