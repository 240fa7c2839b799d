# tia: the reach DAC's tails left saturation, so its sum moved with the code

**Symptom:** bench frontend_lr (all eight codes, schematic): the tail sum of each feedback pair and its
dummy spread by 28.6 / 60.1 / 21.0 % over the codes at tt / ss / ff (Gf1: 204, 229, 178 uA at codes 0,
3, 7, tt), and behind the trace the bandwidth to the LA output moved only from 1.26 to 1.44 GHz at ss
over the codes [L6]; notes/crossed-reach-dac-cold.md has the crossed condition.
**Cause:** the tails (8u/0.5u, mirrored x8 from 1u/0.5u diodes) sat at the pairs' common source, vq
less the 4 um pair's Vgs, ~0.14 to 0.25 V, while their saturation voltage rose to 0.28 V at code 7;
the dummy tail at code 0 was in triode too (0.146 V against 0.26 V).
**Fix:** tails 48u/0.5u (ng 12) from 6u/0.5u diodes (the same x8), saturation ~0.17 V at code 7 (ss);
pairs 8 um (ng 2), whose lower Vgs leaves the tails >= 0.17 V at ss. Tail sum now 1.90 / 2.40 / 1.51 %
over the codes at tt / ss / ff (bench frontend_lr, schematic), 2.6 % at ss 1.14 V -40 C (design-time
deck runs/tia/explore.py). The codes now trade 9.2 dB of transimpedance (70.7 to 61.5 dBOhm at tt)
monotonically, and the bandwidth behind the trace rises monotonically with the code at every corner
(1.79 to 2.03 GHz at ss); why the code moves it little: notes/tia-trace-input-impedance.md. A code
step now settles in 51.5 ns (0 -> 7) and 141.3 ns (7 -> 3) at ss (bench reach_step through signoff
sim with a design-time copy of the configuration, schematic), against 2206 ns with the first cut,
since the stages' DC no longer moves.
