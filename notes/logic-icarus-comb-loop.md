# Logic: Icarus hung on always_comb blocks that write variables in a loop

- Symptom: the first closed-loop unit bench (tb/unit/tb_lock.sv, one case) ran for 5 CPU minutes in
  Icarus 13 without simulating a word; Icarus had warned "constant selects in always_* processes are
  not fully supported (the process will be sensitive to all bits in 's[6:0]')".
- Cause: prbs7's generator and both popcounts (prbs7, cdr) were always_comb blocks that wrote a local
  variable many times in a for loop and read it back. Icarus makes such a block sensitive to the very
  variables it writes, so each evaluation woke the block again: a zero-delay loop. Verilator and Yosys
  were content, so lint and synthesis did not show it.
- Fix: the generator's 32 steps and the popcounts are functions called from continuous assignments; the
  filter's arithmetic is continuous assignments too (rtl/prbs7.sv, rtl/cdr.sv). No always_comb in rtl/
  writes a variable more than once. After the fix the case ran in 0.7 s (Icarus).
- Run: `iverilog -g2012 ... tb/unit/tb_lock.sv` in runs/rtl, before and after the change.
