# Lane on stand-ins: the interpolator snapped to the I and Q edges

- Symptom: on stand-ins, the lane's code distance moved by 4, 0.8, 0.8 and 6 codes for code steps of
  4 (`python3 bench/lane.py --dev tt --standin all --phi 0..12`): the sampling phase stuck near the
  input clocks' edges.
- Cause: the ideal mixer weighted the bench's trapezoidal clocks (100 ps edges, 1607 ps period). A sum
  of two trapezoids whose edges do not overlap crosses zero at one input's edge or the other's, so the
  phase moves in a staircase, not linearly with the weights.
- Fix: the clock buffer stand-in band-limits I and Q to near sine waves (one pole at 500 MHz) before
  the mixer, as a real CML interpolator needs slow input edges (rise time comparable to the quadrature
  spacing, T/4 = 402 ps). The step then followed the code. The transistor ckbuf/pi must do the same.
