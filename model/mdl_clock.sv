// anser-rx model: the quadrature clocks at the bench source and the sampling instants.
//   t(P, k) = t_clk0 + t_0 + P T_rx + tau_k(C) + sigma_j N(0,1)
//   T_rx = T / (1 + ppm 1e-6): the clock's offset from the far end's bit rate (T = 4 UI);
//   t_clk0 I's first rising edge at the bench source (the lane's time origin, blocks.json lane);
//   t_0 a start phase (the lock sweep's); tau_k(C) the slice's delay at its code (mdl_pi);
//   sigma_j = 0.02 UI rms random jitter, drawn afresh at every sampling instant (seeded).
// Sinusoidal jitter (the jitter-tolerance sweep, tools/jtol.py), off unless sj_set() is called:
//   t(P, k) += r(t_n) (A/2) UI sin(2 pi f (t_n - t_on) + phase),   t_n = t_clk0 + t_0 + P T_rx
//   A in UIpp, f in Hz; r rises linearly from 0 at t_on to 1 at t_on + t_ramp (0 before t_on).
//   Moving the receiver's sampling instants by +d stands for moving the far end's bit edges by -d:
//   the two differ only by the SJ's change over the kernel's span (16 UI), at most
//   pi A f 16 UI = 0.02 A UI at 20 MHz.
module mdl_clock;
  import mdl_pkg::*;

  real ui, period, t_clk0;
  real t_rx, t0, sj;
  prng rng;
  real sj_half = 0.0;                         // SJ: A/2 UI (s); 0 = off, every instant as before
  real sj_w = 0.0, sj_ph = 0.0;               // 2 pi f (rad/s), phase at t_on (rad)
  real sj_on = 0.0, sj_ramp = 0.0;            // SJ start and ramp (s)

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

  // sinusoidal jitter from t_on on (the caller's time, s), amplitude a_uipp UIpp at f_hz
  function automatic void sj_set(real a_uipp, real f_hz, real phase, real t_on, real t_ramp);
    assert (a_uipp >= 0.0 && f_hz >= 0.0 && t_ramp >= 0.0) else $fatal(1, "model: SJ %g UIpp at %g Hz", a_uipp, f_hz);
    sj_half = 0.5 * a_uipp * ui;
    sj_w = 2.0 * PI * f_hz;
    sj_ph = phase;
    sj_on = t_on;
    sj_ramp = t_ramp;
  endfunction

  // the nominal start of period p (no code delay, no jitter)
  function automatic real nominal(longint p);
    return t_clk0 + t0 + real'(p) * t_rx;
  endfunction

  function automatic real instant(longint p, real tau);
    real t, tn, r;
    tn = nominal(p);
    t = tn + tau;
    if (sj > 0.0) t = t + sj * rng.normal();
    if (sj_half > 0.0 && tn > sj_on) begin
      r = (sj_ramp > 0.0 && tn - sj_on < sj_ramp) ? (tn - sj_on) / sj_ramp : 1.0;
      t = t + r * sj_half * $sin(sj_w * (tn - sj_on) + sj_ph);
    end
    return t;
  endfunction
endmodule
