# tia: the mean-photocurrent loop was a fast loop, then a stuck one

**Symptom 1** (first cut, design-time .ac, tt): the transimpedance rose from 61 dBOhm at 1 MHz to
74.7 dBOhm at 10 MHz and peaked 12 dB higher at 160 MHz: the slow loop that sinks the mean
photocurrent was active to tens of MHz.
**Cause:** loop unity gain = Zt x gm_sink x gm_ota / (2 pi Ci); with a 10 uA OTA (gm ~80 uS), 4 pF, a
~5 kOhm transimpedance and a 2 mS sink it sat near 60 MHz, not below 1 MHz.
**Fix:** OTA tail ~0.25 uA (0.3u/12u mirror from the 50 uA diode), Ci 8 pF, transimpedance brought
down to ~3 kOhm. The high-pass corner (-3 dB point below 20 MHz) is now 0.29/0.66/1.55 MHz at
ss/tt/ff with 10 uA, 0.36/0.81/1.83 MHz with 200 uA (design-time deck, schematic).

**Symptom 2:** tia.outp sat 40 to 120 mV above the replica level vq, and at short reach (200 uA, ss)
fell to 0.26 V with the sink's gate at vdd.
**Cause:** (a) the 5-transistor OTA's output cannot go below its tail node (~0.44 V with a weak-inversion
NMOS pair), and the sink (6u/0.5u) needed a lower gate voltage than that at long reach: the OTA sat at
its bottom, its input unbalanced; (b) the same sink could not carry 300 to 550 uA at the 0.11 to 0.14 V
that the input node leaves it (triode).
**Fix:** a short sink (20u/0.15u, higher Vt: it needs ~0.58 V at long reach and ~0.71 V at 400 uA, ss),
and a short-channel OTA pair (1u/0.13u: tail node ~0.36 V). tia.outp now stays at 0.747-0.764 V from 10
to 400 uA at ss, tt and ff (vq = 0.738 V).
