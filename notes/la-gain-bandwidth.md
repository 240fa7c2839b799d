# la: first cut missed both gain and bandwidth

**Symptom.** The first four-pair chain (plain resistively loaded pairs, ~14 uA/um, 0.9-1.1 Vppd
internal swings, 1.5/1.6/1.8/2.5 mA tails) gave 24.4 dB and a 1.50 GHz chain bandwidth at tt against
>= 32 dB and >= 2.5 GHz (design-time ac deck on a trial netlist in runs/la, schematic, tt, 70 fF per
output). A sweep of current density and swing at the same current only moved along one line: 29.4 dB at
1.21 GHz (12 uA/um, 1.0 Vppd) to 20.9 dB at 2.76 GHz (30 uA/um).

**Cause.** A limiting pair's gain is gm*RL = (gm/Id)(Itail*RL)/2, and Itail*RL is half the limited
swing, so at a given swing the gain per stage is set by gm/Id; the stage bandwidth is then set by the
fT that gm/Id allows, loaded by the next pair's Cgs, the Miller part of its Cgd, and the stage's own
drain. Four equal poles narrow the chain to 0.435 of a stage: >= 32 dB at >= 2.5 GHz asks each stage
for ~2.5 x 5.75 GHz = 14.4 GHz of gain-bandwidth; the plain chain gave 9-10 GHz. More current does not
help a chain of fan-out one (widths and capacitance scale with it).

**Fix.** (1) Larger internal swings: stages 1-3 load straight from vdd at 1.3 Vppd (output CM
~0.86 V, still ~0.25 V on the next tail), which buys gain that is then spent on a higher current
density (20 uA/um). (2) Neutralisation capacitors (gate of one device to the drain of the other,
~3x Cgd) in stages 2-4, which cancel the Miller part of each stage's input. (3) Stage 4 at 10 uA/um
(its own pole is far above the chain's), and more current in stage 3 (2.0 mA), which drives it.
Result (bench/la_ac.sp, schematic, input CM 0.9 V): 32.96 dB / 2.64 GHz at tt, 32.38 dB / 2.59 GHz at
ss, 33.54 dB / 2.52 GHz at ff. The margins are thin: 0.2 dB of gain at ss with a 1.0 V input CM, and
20 MHz of bandwidth at ff, where the gain is highest (-40 C) and the cmim 10 % smaller, so the
neutralisation is weakest; more of it raises the ss peaking (la-neutralisation). Before stage 3 got
its extra 0.2 mA the ff bandwidth was 2.48 GHz.
