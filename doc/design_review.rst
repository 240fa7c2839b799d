Second design review of the plan: cases taken into the design
=============================================================

The cases below came from a second reading of the plan and the specification (issue 4). Each is
entered here in the project's own words, with what the design does about it and what shows it.
Where the part is not built yet, the rule is in the part's description and the case is on the
pending list (``signoff/pending``).

1. Phase codes crossing into the interpolator slices
----------------------------------------------------
The codes leave the logic on its word clock and are captured by each slice on its own divided clock,
whose phase the logic does not know. A binary code stepping 31 to 32 changes six bits; a slice that
catches half of them jumps by up to 2 UI. Held for the plan. The design sends the codes Gray-coded
(one line changes per step) and each ``pi`` registers them twice on its own divided clock before
decoding, then registers every decoded line once more (``spice/pi.sp``, docs/interfaces.md "Phase
codes"). Shown by bench ``pi_step``, which steps the Gray code at the slice's capturing edge. The
logic's side (Gray encoder, at most one code a word including the scan offset) waits for the RTL.

2. Delay of edge bits against data bits through xfer
----------------------------------------------------
If the transfer costs a word and the logic assumes it does not, the phase detector compares each
edge bit with data eight bits away and never locks, while every row passes. Held for the plan. The
transfer's latency is stated in ``spice/xfer.sp``; the lane checks every edge bit against its two
data neighbours in the same word wherever they agree (figures ``edge_checked`` and ``edge_errors``
of bench ``lane``). The RTL must use the same alignment; it is pending with the logic.

3. Margin scan moving the samples the phase detector needs
----------------------------------------------------------
With the loop closed on the edge slice while the data offset runs -8..+7, at -8 the data and edge
samples coincide and every transition votes the same way; the integrator winds up. Held for the
plan. The rule for the logic (pending): during each offset's count, detector votes are ignored and
phi advances by the frozen integrator alone; the scan returns to offset 0 and re-locks before the
next offset; the integrator is cleared at each new reach code.

4. Interpolator that powers up with no output clock
---------------------------------------------------
The line registers are clocked by the slice's own divided clock; a register state that selects no
quadrant would stop the clock for good. Held for the plan as written. The design makes every line
steer a current between two complementary paths (both rails of each register), so every register
state mixes a clock and no dead state exists; a power-up deck starts the slice from a forced worst
state (see ``bench/pi_powerup.sp`` and the review table).
