// anser-rx model: one CML interpolator slice (data or edge) and the path of its code.
//   code path: rx_logic sends the code Gray-coded on word_clk; the slice registers it twice on its
//     own divided clock and once more after decoding, so a code reaches the samplers about 3 ck311
//     cycles after it leaves the logic (docs/interfaces.md "Phase codes"): here a code that leaves
//     the logic at a ck311 rising edge is read at the next one and passes LAT = 2 more registers,
//     so it sets the sampling instants of the cycle that starts 3 rising edges after it left
//   phase:   tau_k(C) = table_k[C mod 64] + floor(C / 64) T                          (s)
//     table_k the transistor slice's delay from I's rising crossing at the bench source to phase
//     ph(90k)'s rising crossing at the sampler clock pin, code up = later (blocks.json pi) [L4, L10];
//     C the unwrapped code: a step 63 -> 0 is +1 code, so the clock edges stay continuous
// Rule held here (an assertion, counted): the code moves by at most one step a word (4 ck311 cycles).
module mdl_pi #(parameter string SLICE = "data", parameter int LAT = 2);
  import mdl_pkg::*;

  real        tab [4][64];
  real        period;
  logic [5:0] pipe [LAT];                     // the code on its way to the mixers (Gray)
  longint     cu;                             // unwrapped code at the mixers
  int         last_in;                        // last code seen at the slice's input (binary)
  int         since;                          // ck311 cycles since the input last moved
  int         violations;                     // moves of more than one code, or twice in a word

  task automatic load();
    string s;
    period = 4.0 * pget("lane.ui", 0);
    for (int k = 0; k < 4; k++) begin
      s = $sformatf("pi.%s.ph%0d", SLICE, 90 * k);
      assert (pcount(s) == 64) else $fatal(1, "model: %s has %0d codes", s, pcount(s));
      for (int c = 0; c < 64; c++) tab[k][c] = pget(s, c);
    end
  endtask

  // start with the code g (Gray) everywhere on its way; c0 an unwrapped start, g's code mod 64
  function automatic void restart(logic [5:0] g);
    for (int i = 0; i < LAT; i++) pipe[i] = g;
    cu = longint'(gray2bin(g));
    last_in = gray2bin(g);
    since = 4;
    violations = 0;
  endfunction

  // one ck311 rising edge: the code at the slice's input moves one register on
  function automatic void clock(logic [5:0] g_in);
    int b, d;
    b = gray2bin(g_in);
    since++;
    if (b != last_in) begin
      d = ((b - last_in + 96) % 64) - 32;
      if (d > 1 || d < -1 || since < 4) begin
        violations++;
        $display("model: %s code %0d -> %0d after %0d ck311 cycles (at most one code a word)",
                 SLICE, last_in, b, since);
      end
      last_in = b;
      since = 0;
    end
    d = ((gray2bin(pipe[LAT-1]) - int'(((cu % 64) + 64) % 64) + 96) % 64) - 32;
    cu = cu + longint'(d);
    for (int i = LAT - 1; i > 0; i--) pipe[i] = pipe[i-1];
    pipe[0] = g_in;
  endfunction

  // the code at the mixers, unwrapped, and its phase delay for phase k (0..3 = ph0..ph270)
  function automatic longint code();
    return cu;
  endfunction

  /* verilator lint_off UNUSEDSIGNAL */      // k: an int index, 0..3
  function automatic real tau(int k);
    longint m, q;
    m = ((cu % 64) + 64) % 64;
    q = (cu - m) / 64;
    return tab[k][int'(m)] + real'(q) * period;
  endfunction

  // phase delay at a given code, unwrapped (for open-loop runs)
  function automatic real tau_at(int k, longint c);
    longint m, q;
    m = ((c % 64) + 64) % 64;
    q = (c - m) / 64;
    return tab[k][int'(m)] + real'(q) * period;
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */
endmodule
