# Model fit: the slow loops' fit took 20 CPU s a corner

Symptom: `python3 model/fit.py` on the first tt blocks.json of bench blocks took 19.8 CPU s, two thirds
of the model's 30 s budget, and still left 0.39 dB of error below 60 MHz.
Cause: the slow loops (TIA mean loop, S2D reference, LA offset loop and a 4 % shelf near 10 MHz) need
three to four first-order sections; a nonlinear least-squares search over their logarithms, with a
numerical Jacobian, tried one to three sections for 32 fits (each code's H_low and H_tl, both reaches).
Fix: Sanathanan-Koerner iterations of the linearised N(s) - R(s) D(s) = 0 (monic N and D, weights to
relative error), one to four sections, roots checked real and stable: 1.2 CPU s for the whole fit, the
model's response within 0.13 dB of the .ac to 2 GHz at tt (model/fit.py fit_sections).
