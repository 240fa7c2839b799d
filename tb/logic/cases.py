"""Channels of the logic bench, made at run time from the fixed block-data case
tests/cases/model_blocks_synth.json (itself made by tests/cases/model_make_blocks.py): the front-end
entries are replaced by closed-form responses chosen so that each case tests one rule of the logic.
These are bench channels, not simulations of the design.

  base     each reach code a second-order front end behind the slow loops: codes 0..3 slow (ISI),
           code 4 the widest eye, codes 5..7 ringing (ISI), input noise 0.5 uArms, so one code has the
           widest eye by a clear step (the reach search must find it from every start [R3])
  one      only code 5 opens the eye; every other code's response is ten times slower [R3]
  dead3    code 3 dead: its gain 1/1000 of the others and the TIA railed, so the LA output sits at
           -0.4 V and every bit reads 0 [R5]
  alldead  every code dead: calibration can't succeed, `fail` must rise [R5]
"""
import copy
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import model_make_blocks as gen  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_blocks_synth.json"


def second_order(g, f0, q, td, f_la):
    """H(f) = g e^(-s td) w0^2 / (s^2 + s w0/q + w0^2) / (1 + s/w_la)^2, the fast part."""
    w0, wl = 2 * math.pi * f0, 2 * math.pi * f_la

    def h(f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return g * np.exp(-s * td) * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2) / (1 + s / wl) ** 2
    return h


def entry_of(base, h_fast, in_arms, reach, dead=False):
    """One code's entry: .ac with the generator's slow loops, the pulse by FFT, the noise, the DC."""
    e = copy.deepcopy(base)
    f = np.array(e["ac"]["f"])
    s = 2j * math.pi * f
    la = h_fast(f) * gen.slow(s, "la")
    e["ac"]["la"] = gen.cplx(la)
    e["ac"]["s2d"] = gen.cplx(la / 40 / gen.slow(s, "la") * gen.slow(s, "s2d"))
    e["ac"]["tia"] = gen.cplx(la / 80 / gen.slow(s, "la") * gen.slow(s, "tia"))
    mid = abs(h_fast(np.array([gen.F_MID]))[0] * gen.slow(2j * math.pi * gen.F_MID, "la"))
    e["noise"] = {"la_out_vrms": in_arms * mid, "f_lo": 1e3, "f_hi": 20e9, "midband_ohm": mid, "in_arms": in_arms}
    p = gen.pulse_of(h_fast)
    e["pulse"] = {"ipulse": gen.IPULSE, "t": gen.axis(gen.T_PULSE), "s2d": gen.rnd(p / 40), "la": gen.rnd(p)}
    if dead:
        e["dc"] = {"tia_out": 1.1, "s2d_diff": -0.1, "la_diff": -0.4}
    if reach == "sr":
        e["large"] = large_of(h_fast, dead)
    return e


def large_of(h_fast, dead):
    """A 400 uApp PRBS7 record through the fast part, compressed at the S2D and limited by the LA."""
    bits = gen.prbs7(28, 90)
    t_start, ipp = 1e-9, 400e-6
    t = np.arange(0, t_start + len(bits) * gen.UI, 10e-12)
    p = gen.pulse_of(h_fast) / gen.IPULSE / 40
    s2d = np.zeros_like(t)
    for n, b in enumerate(bits):
        s2d += (b - 0.5) * ipp * np.interp(t - t_start - n * gen.UI, gen.T_PULSE, p, left=0, right=0)
    s2d = 0.15 * np.tanh(s2d / 0.15)
    la = gen.la_limit(s2d) + (-0.4 if dead else 0.0)
    return {"ipp": ipp, "t_start": t_start, "bits": bits, "t": gen.axis(t), "s2d": gen.rnd(s2d),
            "la": gen.rnd(np.clip(la, -0.46, 0.46))}


# each reach: (gain to the LA output, delay, the LA's two poles, input noise) and per code the
# second-order corner and quality factor: codes 0..3 slow (ISI), code 4 the best, codes 5..7 ringing
PLAN = {
    "lr": (80e3, 300e-12, 6e9, 0.5e-6, [0.40e9, 0.50e9, 0.60e9, 0.70e9, 1.3e9, 1.3e9, 1.3e9, 1.3e9],
           [0.7, 0.7, 0.7, 0.7, 0.7, 2.2, 2.6, 3.0]),
    "sr": (70e3, 220e-12, 6e9, 0.5e-6, [0.25e9, 0.30e9, 0.40e9, 0.55e9, 1.6e9, 1.6e9, 1.6e9, 1.6e9],
           [0.7, 0.7, 0.7, 0.7, 0.7, 2.5, 3.5, 4.5]),
}
BEST = 4                                   # the base channel's widest eye, both reaches
ONE = 5                                    # the only code that opens in case "one"


def make(name):
    """The blocks dict of case `name`."""
    raw = json.loads(CASE.read_text())
    b = copy.deepcopy(raw)
    b["generated"] = f"tb/logic/cases.py case '{name}' from {CASE.relative_to(ROOT)} (bench channel)"
    for reach in ("lr", "sr"):
        g, td, f_la, i_n, f0s, qs = PLAN[reach]
        for c in range(8):
            f_c, q, dead = f0s[c], qs[c], False
            if name == "one":
                f_c, q = (f0s[BEST], qs[BEST]) if c == ONE else (f0s[BEST] / 10, qs[BEST])
            if (name == "dead3" and c == 3) or name == "alldead":
                dead = True
            gain = g * (1e-3 if dead else 1.0)
            b["frontend"][reach][c] = entry_of(raw["frontend"][reach][c], second_order(gain, f_c, q, td, f_la),
                                               i_n, reach, dead)
    return b


def write(name, path):
    Path(path).write_text(json.dumps(make(name), separators=(",", ":")))
    return Path(path)
