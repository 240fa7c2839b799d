// tb_prbs7 - prbs7: the generator against tools/prbs.py's sequence, and the checker on a clean
// stream, a dead word, a flipped bit, stuck 0, stuck 1, an inverted stream, 0101... and noise [R5].
// Self-checking; prints `failures = N`. +expect=FILE names the expected generator words (hex, one a
// line, bit 0 the earliest), written by tb/unit/run.py from tools/prbs.py.
`timescale 1ps / 1ps
module tb_prbs7;
  localparam int NW = 64;                // expected words in the file

  logic        clk = 1'b0, rst_n = 1'b1, gen_inject = 1'b0;
  logic [31:0] gen_word, rx_word = '0;
  logic        werr;
  logic [5:0]  err_bits;
  logic [31:0] expect_w[NW];
  int          failures = 0;
  string       fname;

  prbs7 dut (.*);

  always #5000 clk = ~clk;

  task automatic check(input bit cond, input string what);
    if (!cond) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // apply one received word, return the checker's verdict on it
  task automatic feed(input logic [31:0] w, output logic er, output int nb);
    @(negedge clk) rx_word = w;
    @(posedge clk) #1;
    er = werr;
    nb = int'(err_bits);
  endtask

  initial begin
    logic er;
    int nb, tot, k, nerr;
    logic [31:0] x;
    if (!$value$plusargs("expect=%s", fname)) $fatal(1, "tb_prbs7: no +expect=FILE");
    $readmemh(fname, expect_w);
    if ($isunknown(expect_w[NW-1])) $fatal(1, "tb_prbs7: %s holds fewer than %0d words", fname, NW);
    #100 rst_n = 1'b0;
    #20000 rst_n = 1'b1;

    // generator: word k after reset = bits 32k .. 32k+31 of tools/prbs.py's prbs7_bits(n, 0x7F)
    for (k = 0; k < NW; k++) begin
      @(posedge clk) #1;
      check(gen_word === expect_w[k], $sformatf("generator word %0d: %h, expected %h", k, gen_word, expect_w[k]));
    end

    // checker, clean stream (the expected words): no flag after the first word
    tot = 0;
    for (k = 0; k < NW; k++) begin
      feed(expect_w[k], er, nb);
      if (k > 0) begin
        check(!er, $sformatf("clean word %0d judged errored (%0d flags)", k, nb));
        tot += nb;
      end
    end
    $display("clean: %0d words, %0d flags", NW - 1, tot);

    // one dead word (all zeros) inside the clean stream: that word errored, clean again two words on
    for (k = 0; k < 8; k++) begin
      feed((k == 3) ? 32'h0 : expect_w[k], er, nb);
      if (k == 3) check(er, "dead word not errored");
      if (k >= 5) check(!er, $sformatf("word %0d after the dead word still errored", k - 3));
    end

    // one flipped bit: three flags in all (at n, n+6, n+7), then clean
    tot = 0; nerr = 0;
    for (k = 0; k < 8; k++) begin
      feed((k == 2) ? expect_w[8 + k] ^ 32'h0000_1000 : expect_w[8 + k], er, nb);   // continues word 7
      tot += nb;
      nerr += int'(er);
    end
    check(tot == 3, $sformatf("a flipped bit gave %0d flags, not 3", tot));
    check(nerr >= 1 && nerr <= 2, $sformatf("a flipped bit errored %0d words", nerr));

    // stuck at 0: the recursion holds on all zeros, so only the transition count catches it [R5]
    for (k = 0; k < 16; k++) begin
      feed(32'h0, er, nb);
      if (k > 0) begin
        check(er, "stuck-at-0 word not errored");
        check(nb == 0, "stuck-at-0 word flagged by the recursion (expected: by the transition count alone)");
      end
    end
    // stuck at 1
    for (k = 0; k < 16; k++) begin
      feed(32'hFFFF_FFFF, er, nb);
      if (k > 0) check(er, "stuck-at-1 word not errored");
    end
    // inverted PRBS7
    for (k = 0; k < 16; k++) begin
      feed(~expect_w[k], er, nb);
      if (k > 0) check(er, "inverted word not errored");
    end
    // 0101...: the most transitions, not PRBS7
    for (k = 0; k < 16; k++) begin
      feed(32'h5555_5555, er, nb);
      if (k > 0) check(er, "alternating word not errored");
    end
    // noise: every word errored
    x = 32'hC0FF_EE11;
    for (k = 0; k < 64; k++) begin
      x = x ^ (x << 13); x = x ^ (x >> 17); x = x ^ (x << 5);
      feed(x, er, nb);
      if (k > 0) check(er, "random word not errored");
    end

    // self-test path: the generator's own words through the checker, one injected flip -> 3 flags
    tot = 0;
    for (k = 0; k < 12; k++) begin
      @(negedge clk) gen_inject = (k == 4);
      rx_word = gen_word;
      @(posedge clk) #1;
      if (k > 1) tot += int'(err_bits);
    end
    gen_inject = 1'b0;
    check(tot == 3, $sformatf("inject gave %0d flags, not 3", tot));

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
