// anser-rx model: the two demuxes and the transfer, as spice/demux.sp and spice/xfer.sp have them.
//   bit order: o[m] = bit 8n + m of a slice, m = 4j + k: sampler k (ph(90k)) in period j of the
//     pair of 622.08 MHz periods that make one ck311 cycle (o[0] the earliest)
//   latency: the pair sampled in ck311 cycle c leaves the data demux on the falling edge of cycle
//     c + 1 (3.25 - j - k/4 periods after each sample) and the RTL captures it on the rising edge
//     that starts cycle c + 2; the edge word of the same pair crosses xfer and leaves one ck311
//     cycle later (the transfer costs one word), so e of cycle c + 2 pairs with d of cycle c + 1
module mdl_demux;
  logic [7:0] dq [2];                         // words on their way: [0] newest
  logic [7:0] eq [3];

  function automatic void restart();
    for (int i = 0; i < 2; i++) dq[i] = '0;
    for (int i = 0; i < 3; i++) eq[i] = '0;
  endfunction

  // a ck311 rising edge: the pair sampled in this cycle enters
  function automatic void push(logic [7:0] dw, logic [7:0] ew);
    dq[1] = dq[0];
    dq[0] = dw;
    eq[2] = eq[1];
    eq[1] = eq[0];
    eq[0] = ew;
  endfunction

  // at the falling edge of the cycle after: the words the demux and xfer launch
  function automatic logic [7:0] d_out();
    return dq[1];
  endfunction

  function automatic logic [7:0] e_out();
    return eq[2];
  endfunction
endmodule
