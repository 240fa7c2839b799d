# Logic: the CDR filter did not fit one word at the slow corner

- Symptom: a pre-placement timing estimate (Yosys `synth` mapped to sg13g2_stdcell slow 1.08 V 125 C,
  `abc -D 12860`; OpenSTA with ck311 at 3.215 ns, word_clk generated from it divide by 4, ideal
  clocks) gave the word_clk domain a path of 16.8 ns against its 12.86 ns period: -4.2 ns of slack.
  A second finding of the same run: Yosys had merged word_clk's flip-flop with bit 1 of the
  deserialiser's cycle counter (the two are equal), so the clock root also drove counter logic.
- Cause: one word held the search's state decode (nets of 68 and 25 loads), the integrator's add and
  clamp, phi's add, the mean phase's add, then the data code's add and one-code step, all in series.
- Fix: the cdr in stages: its control inputs registered on entry; the filter reads registers only, and
  the integrator's step (0 or KI v) is chosen by comparing the registered I with constants, so phi's sum
  is phi + I + a selected constant with no adder before it; the codes are made from the registered phi
  a word later. The deserialiser counts the word's cycles in a self-correcting one-hot ring, so
  word_clk's flip-flop equals no other. Afterwards the same estimate gave the word_clk domain a worst
  path of 7.1 ns (+5.5 ns slack at slow, +9.7 ns at fast 1.32 V -40 C); the ck311 domain +0.63 ns at
  slow (the 64-load word-register enable, unbuffered); the word transfer +2.76 ns, checked over one
  ck311 cycle. The reset nets (627 loads, unbuffered) fail recovery in this estimate, as any
  unbuffered net of that size does; the flow buffers them. These are estimates without placement,
  routing or clock tree, not the flow's figures.
- Cost: one more word of loop latency. On the stand-in's extreme eyes the scan reference's spread grew
  (see notes/logic-scan-reference.md), and the mean phase and rate were shortened to 16 words for it.
- Runs: runs/rtl/sta*.tcl on netlists written by Yosys from rtl/ before and after.
