// anser-rx model: the quadrature clocks at the bench source and the sampling instants.
//   t(P, k) = t_clk0 + t_0 + P T_rx + tau_k(C) + sigma_j N(0,1)
//   T_rx = T / (1 + ppm 1e-6): the clock's offset from the far end's bit rate (T = 4 UI);
//   t_clk0 I's first rising edge at the bench source (the lane's time origin, blocks.json lane);
//   t_0 a start phase (the lock sweep's); tau_k(C) the slice's delay at its code (mdl_pi);
//   sigma_j = 0.02 UI rms random jitter, drawn afresh at every sampling instant (seeded).
module mdl_clock;
  import mdl_pkg::*;

  real ui, period, t_clk0;
  real t_rx, t0, sj;
  prng rng;

  task automatic load();
    ui = pget("lane.ui", 0);
    period = 4.0 * ui;
    t_clk0 = pget("lane.t_clk0", 0);
  endtask

  function automatic void restart(real ppm, real start, real jitter_ui, longint unsigned seed);
    t_rx = period / (1.0 + ppm * 1.0e-6);
    t0 = start;
    sj = jitter_ui * ui;
    rng = new(seed);
  endfunction

  function automatic real instant(longint p, real tau);
    real t;
    t = t_clk0 + t0 + real'(p) * t_rx + tau;
    if (sj > 0.0) t = t + sj * rng.normal();
    return t;
  endfunction
endmodule
