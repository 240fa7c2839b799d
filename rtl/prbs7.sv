// prbs7 - PRBS7 generator and self-synchronising checker, 32 bits a word (anser-rx)
//
// Polynomial x^7 + x^6 + 1, as tools/prbs.py: each bit b[n] = b[n-7] ^ b[n-6] is shifted in at the
// bottom of a 7-bit state and sent; bit k of a word is bit 32w+k of the stream, bit 0 the earliest.
// The sequence repeats every 127 bits, and any 32 consecutive bits of it hold at least 10 transitions
// (31 neighbour pairs; tools/prbs.py min_window_transitions over every start).
//
// Checker: flag[k] = r[n] ^ r[n-6] ^ r[n-7] with n = 32w+k, the last seven bits of the word before
// taken from a history register, so it locks to any start after seven bits and needs no seed. One
// received bit in error raises up to three flags (at n, n+6 and n+7). All zeros satisfy the
// recursion, so a dead or stuck input would pass it [R5]: a word with fewer than MIN_TRANS transitions
// (of its 31 neighbour pairs) is therefore counted as errored too. MIN_TRANS = 8 sits below the
// sequence's minimum of 10, so a clean PRBS7 word never trips it.
//
// Outputs are registered: they describe the word that was on rx_word one word_clk edge earlier.
module prbs7 #(
  parameter logic [6:0] SEED      = 7'h7F,  // generator start state after reset (nonzero)
  parameter int         MIN_TRANS = 8       // fewer transitions in a word than this: word errored
) (
  input  logic        clk,          // word_clk
  input  logic        rst_n,
  // generator
  input  logic        gen_inject,   // flip bit 0 of the next generated word (self-test of the checker)
  output logic [31:0] gen_word,     // one PRBS7 word a clock
  // checker
  input  logic [31:0] rx_word,      // received word, bit 0 the earliest
  output logic        werr,         // the word had a flagged bit or too few transitions
  output logic [5:0]  err_bits      // flagged bits in the word (0..32)
);
  // ---------------- generator: 32 steps of the Fibonacci register a clock ----------------
  // (functions and continuous assignments rather than always_comb with variables written in a loop:
  // Icarus would wake such a process on its own writes)
  function automatic logic [38:0] gen32(input logic [6:0] s0);   // {state after, 32 bits}
    logic [6:0]  s;
    logic [31:0] bits;
    logic        b;
    s = s0;
    for (int k = 0; k < 32; k++) begin
      b       = s[6] ^ s[5];             // taps x^7 and x^6
      s       = {s[5:0], b};
      bits[k] = b;
    end
    return {s, bits};
  endfunction

  function automatic logic [5:0] popcount32(input logic [31:0] x);
    logic [5:0] n;
    n = '0;
    for (int k = 0; k < 32; k++) n = n + {5'b0, x[k]};
    return n;
  endfunction

  logic [6:0]  state;
  logic [6:0]  gstate_n;
  logic [31:0] gbits_n;

  assign {gstate_n, gbits_n} = gen32(state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= SEED;
      gen_word <= '0;
    end else begin
      state    <= gstate_n;
      gen_word <= gbits_n ^ {31'b0, gen_inject};
    end
  end

  // ---------------- checker ----------------
  logic [6:0]  hist;            // bits 32w-7 .. 32w-1 of the stream, the earliest in bit 0
  logic [38:0] ext;             // ext[i] = bit 32w-7+i
  logic [31:0] flag;
  logic [30:0] change;
  logic [5:0]  nflag, nchange;

  assign ext    = {rx_word, hist};
  assign change = rx_word[31:1] ^ rx_word[30:0];

  for (genvar k = 0; k < 32; k++) begin : g_flag
    assign flag[k] = ext[k + 7] ^ ext[k + 1] ^ ext[k];   // r[n] ^ r[n-6] ^ r[n-7]
  end
  assign nflag   = popcount32(flag);
  assign nchange = popcount32({1'b0, change});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hist     <= '0;
      werr     <= 1'b1;       // nothing received yet: not a clean word
      err_bits <= '0;
    end else begin
      hist     <= rx_word[31:25];
      werr     <= (nflag != 6'd0) || (nchange < 6'(MIN_TRANS));
      err_bits <= nflag;
    end
  end
endmodule
