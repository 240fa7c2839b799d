# Demux: re-capturing the odd bit on the falling edge races stage 3

- Symptom: in the review's plan (stage 2 captures r_k on both edges of div(90k) and re-captures the
  odd one so both halves change together), re-capturing onto the falling edge makes stream 1's pair
  change on div90's falling edge, which is ck311's falling edge, the edge on which stage 3 captures
  it: setup and hold of that capture are only the difference of two clock-to-q delays, about 0 ps.
  Found by working the plan's edge times through before simulation (T = 1607.5 ps, edges of div(90k)
  at nT + kT/4).
- Cause: stage 2's outputs change on div(90k)'s falling edges at nT + kT/4, k = 0..3; ck311 = div90
  falls at the k = 1 instant.
- Fix: capture the earlier bit on the falling edge, re-capture it and capture the later bit on the
  rising edge: the pair of stream k then changes at the rising edge of div(90k), one period away from
  ck311's falling edge for k = 1, and (T + T/4 - kT/4) before the next ck311 fall in general: 0.8 to
  2.0 ns of setup, 1.2 to 2.4 ns of hold on paper. The lane's stand-in demux met the same rule from the
  pairing side (notes/lane-standin-demux-order.md).
