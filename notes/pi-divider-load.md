# pi: ph0 moved +-9 ps on alternate periods (divider hung on the output chain)

Symptom: first transient of the slice (design run runs/clock/t1.sp, tt, fixed code, schematic):
ph0 rising edges came alternately 1598.7 ps and 1616.2 ps apart, and ph0 ran ~29 ps late against ph90,
while ph90 (no divider on its chain) was steady at 1607.4 ps.

Cause: the /2 divider's transmission gates were clocked straight from k0/k180, the inner nodes of the
ph0/ph180 CML-to-CMOS chains. A transmission gate's gate capacitance depends on whether its channel
conducts, which depends on the divider's state, so the chain's load and delay changed every other
period, and the extra load delayed ph0 as a whole.

Fix: the divider is clocked through one small inverter from each chain (XKC, XKCB in spice/pi.sp);
an inverter's input load is the same every period.
