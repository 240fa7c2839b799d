# Flow: the clock tree builder skipped word_clk, and hold repair gave up at -23 ns

- Symptom: the first run of the flow (`flow/run.sh` with FLOW_CORES=1, design-time, work folder in the
  flow's run folder) built a tree for ck311 alone (143 sinks, 49 buffers). For word_clk the tree
  builder printed `CTS-0105 Net "net103" already has clock buffer output104. Skipping...` and left
  its 941 sinks on the one net of the divider flip-flop's output. The repair after the tree (both
  Liberty corners, 5 % derate) found 112 hold violations, worst -23.369 ns at `word[24]$_DFF_PN0_/D`,
  inserted 161 hold buffers and stopped with RSZ-0064 (hold not repaired). The run was stopped in
  detailed routing (803 violations at 60 % of the first pass).
- Cause: word_clk (ck311 / 4) was generated on the output of the deserialiser's flip-flop
  `u_deser.word_clk`. Port buffering put `output104` on that net (the port word_clk), and the tree
  builder took it for the net's clock buffer. One unbuffered net of 941 clock pins has a
  transition of many ns at the slow corner, hence the absurd hold figures. The closing notes of
  signoff's help name the same trap on this machine: a generated clock on a divider's own output
  stops the tree builder; create it on a gate after the register.
- Second symptom: with word_clk generated on the output of an inserted buffer `wc_root2259`
  (insert_buffer, sg13g2_buf_16, then sg13g2_buf_8), the tree builder still printed `CTS-0105 Net
  "net2258" already has clock buffer wc_root2259. Skipping...`, the 941 sinks again on one net: worst
  hold -2.846 ns before the repair with buf_16; with buf_8 the repair inserted 655 hold buffers and
  stopped with RSZ-0064.
- Cause: the tree builder skips a clock net that holds a buffer of its buffer list whose source
  type is TIMING, which is what insert_buffer gives the instance (read back from the odb: master
  sg13g2_buf_8, source type TIMING, driving net2258).
- Fix: `flow/pre_cts.tcl` (PRE_CTS_TCL) moves the flip-flop's clock loads (the pins that are
  register clocks) behind one sg13g2_buf_8, `wc_root<N>`, placed at the flip-flop, and marks it as
  the netlist's own (`setSourceType NETLIST`); `flow/rx_logic.sdc` generates word_clk on that buffer's
  output wherever it exists (on the flip-flop's output before the tree). The port keeps the
  flip-flop's net and its port buffer. No RTL change. The tree builder then built word_clk's tree
  (941 sinks, 226 buffers, depth 6 to 7); the repair after it started from -1.598 ns and met hold
  with 484 buffers.
- Runs (design-time, the flow's run folder): `openroad` on the first run's 3_place.odb with
  flow/pre_cts.tcl (941 sinks behind `wc_root2259`, word_clk's source `wc_root2259/X`); `flow/run.sh
  WORK cts` on a bench run's placement with each of the three versions (CTS log lines above); then
  the bench flow from nothing (flow/README.md).
