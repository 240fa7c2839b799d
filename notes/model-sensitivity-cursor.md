# Sensitivity estimate: the first dump sampled the wrong bit

Symptom: the first sensitivity run on the synthetic case printed the search's bound (10001 uApp): the
linear output dumped for a sent one was negative as often as positive.
Cause: the dump took each data sampler's phase within the UI and sampled at t_start + n UI + phase for
bit n, but behind the front end's delay (about 0.8 UI) that instant decides an earlier bit.
Fix: the bit a sampler decides is the kernel's largest tap at its phase (the cursor); the dump samples
at t_start + (n + cursor) UI + phase for bit n (tb/train/tb_rx.sv do_sens). A closed-form test now
holds the estimate to 2 x 7.03 x the input noise with no ISI (tests/test_model_closed.py).
