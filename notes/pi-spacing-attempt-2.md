# pi_spacing_sigma, attempt 2 of 3: higher mixer loads and a preamplifier

- Row: pi_spacing_sigma (max 5 ps), the same command and five samples as attempt 1.
- Change: mixer loads 900 ohm (rppd 6u x 20.8u), 0.63 pF: the slope at the converter input 0.78 mV/ps
  and the loads' mismatch ~1 mV; the converter a preamplifier (pair 16u/1u, rppd 1u x 23u loads)
  before the 2u/0.26u 5-transistor stage; units 8u/1u.
- Result: sigma 8.37 ps (rms 5.3 to 9.6 ps a sample): the best of the three, still over 5 ps.
  Record: notes/pi-converter-offset.md.
