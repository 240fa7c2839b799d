// anser-rx model: the far end and the photodiode (bench side, as bench/lane.py and bench/sources.py).
//
//   bit n (n = 0, 1, ...) of PRBS7 (x^7 + x^6 + 1, tools/prbs.py) from the lane's start state fills
//   [t_start + n UI, t_start + (n+1) UI] at the photodiode; the photocurrent is b_n Ipp, its mean
//   Ipp/2, so the front end sees the deviation
//       a_n = (b_n - 1/2) Ipp                                        (A)
//   and a_n = 0 before t_start (the lane holds the mean current there).
// Patterns for the logic bench: PRBS7; all zeros or all ones (the light stuck off or on); no light
// swing at all (Ipp = 0: noise only).
module mdl_source;
  import mdl_pkg::*;

  localparam int NBUF = 16384;                // bits kept: far more than a kernel and a word
  localparam int PRBS = 0, ZEROS = 1, ONES = 2, NONE = 3;

  real     ui, t_start, ipp;
  int      seed, pattern;
  logic [6:0] state;
  longint  n_made;                            // bits made so far: 0 .. n_made-1
  real     a_buf [NBUF];

  task automatic load();
    ui      = pget("lane.ui", 0);
    t_start = pget("lane.t_start", 0);
    seed    = int'(pget("lane.seed", 0));
    assert (seed >= 1 && seed <= 127) else $fatal(1, "model: PRBS7 start state %0d", seed);
  endtask

  // start again from bit 0 with this pattern and swing
  function automatic void restart(int pat, real ipp_a);
    pattern = pat;
    ipp     = ipp_a;
    state   = 7'(seed);
    n_made  = 0;
  endfunction

  function automatic logic next_bit();        // one step of the shift register (tools/prbs.py)
    logic b;
    b = state[6] ^ state[5];
    state = {state[5:0], b};
    return b;
  endfunction

  // a_n, the photocurrent's deviation from its mean during bit n (A)
  function automatic real a(longint n);
    logic b;
    if (n < 0 || pattern == NONE) return 0.0;
    while (n_made <= n) begin
      case (pattern)
        PRBS:    b = next_bit();
        ZEROS:   b = 1'b0;
        ONES:    b = 1'b1;
        default: b = 1'b0;
      endcase
      a_buf[int'(n_made % longint'(NBUF))] = b ? 0.5 * ipp : -0.5 * ipp;
      n_made++;
    end
    assert (n >= n_made - longint'(NBUF)) else $fatal(1, "model: bit %0d asked for after bit %0d", n, n_made - 1);
    return a_buf[int'(n % longint'(NBUF))];
  endfunction

  // the bit sent (0 or 1) during bit n, for counting the model's own errors
  function automatic logic sent(longint n);
    return a(n) > 0.0;
  endfunction

  // index of the bit whose interval holds time t at the photodiode
  function automatic longint index_at(real t);
    return longint'($floor((t - t_start) / ui));
  endfunction
endmodule
