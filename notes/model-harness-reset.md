# Training harness: a code jump of 8 at the start of every run

Symptom: every model training run printed `data code 0 -> 8 after 7 ck311 cycles` (a move of more than
one code), counted as a pi violation (design-time runs on the synthetic case, 2026-12-20).
Cause: the harness started the model with the codes on rx_logic's pins two ck311 cycles after reset;
the word_clk domain's flip-flops, whose reset is released by their own clock, took their reset values
(pid = 8) only at the first word_clk edge, after the model had read 0. With rst_n starting low there was
also no falling edge for the asynchronous resets.
Fix: rst_n starts high and falls at the first reset; the harness waits three word_clk edges after
releasing it before it reads the codes (tb/train/tb_rx.sv reset_logic).
