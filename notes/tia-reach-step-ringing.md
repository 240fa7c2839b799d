# tia: the long-reach front end "oscillated" in a microsecond run (trapezoidal ringing in the trace)

**Symptom:** a first reach-step run (photodiode 300 fF -> lr_trace -> pad -> TIA -> S2D -> LA, constant
10 uA, code 0 -> 7 -> 3, `tran 1n 12.5u 0 1n`, ss and ff, schematic) sat at its operating point for
~125 ns and then swung tia.outp from 0.12 to 1.14 V and the LA output rail to rail, irregularly, with a
~1 ns period, to the end; 277,000 time points and 7 CPU minutes for 12.5 us. With a 100 ps step cap it
started at 21 ns; with a 10 ps cap it stayed flat over 400 ns; without the trace it stayed flat at 100 ps
and 1 ns (design-time transients of the same circuit, ss).

**Cause:** numerical, not the circuit: the trace's RLGC ladder (bench/trace.sp) has branch time
constants down to 20 ps (skin branches R || L and dielectric branches R + C with corners up to
8 GHz). Under the trapezoidal rule a step much longer than such a time constant leaves a numerical mode
that is not damped, and the front end's 100 to 110 dBOhm to the LA output turns it into a limit cycle.

**Fix:** bench reach_step integrates with Gear (`.options method=gear`, as the op seed of
bench/common.py already does): the same 100 ps run stayed flat over 300 ns, and the 12.5 us code-step
run at constant light then took 25,000 to 35,000 points (31 to 48 s at ss and ff). The short benches
(frontend_lr's pulse at 2 ps, droop at 10 ps) keep the trapezoidal rule at steps that their finer-step
checks show converged.
