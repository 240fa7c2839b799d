# s2d: tails in triode, common mode over 1.0 V at ff

**Symptom:** first cut (tail 2 x 30u/0.26u, loads 4u/5.4u): the stage drew 1.29 mA of its 1.5 mA, and
its output common mode was 0.96 V at tt, 1.02 V at ff (limit 0.8 to 1.0 V); gain 1.4 dB.
**Cause:** with the input at tia.outp's ~0.76 V, the 16u pair needed ~0.65 V of Vgs and left its
tails ~0.12 V: they ran in triode and their current followed the corner.
**Fix:** pair 32u (lower Vgs, tails at ~0.14 V), tails 2 x 80u/0.26u from a 4u diode, loads 4u/5.5u,
degeneration 4u/2.6u. Now (bench tia_ac, schematic, loaded by spice/la.sp as it stood at 22:06 UTC):
3.9 dB, 5.79 GHz, CM 0.889 V, 1.67 mA at tt; 3.8 dB, 5.45 GHz, CM 0.836 V, 1.47 mA at ss; 4.0 dB,
6.01 GHz, CM 0.947 V, 1.86 mA at ff. (With the LA input of earlier the same day the bandwidth read 4.27 GHz
at tt and 4.15 GHz at ss: the figure follows the LA's input capacitance.)

**Later (third cut, notes/s2d-short-reach-pwd.md):** the short reach's duty error brought the pair back
to 16 um (with XRS halved, loads 4u/6u, XCf 4.5 um square). The tails now sit at 0.055 to 0.091 V (ss
1.14 V -40 C to ff), in triode as the second cut's 0.09 to 0.14 V already were, and carry 0.52 to 0.78
mA a side; the outputs' common mode is 0.895 / 0.932 / 0.974 V at ss / tt / ff and 0.910 V at ss 1.14 V
-40 C, inside 0.8 to 1.0 V (design-time operating points of bench frontend_sr's deck).
