#!/usr/bin/env python3
"""Bench reach_step [R6]: how long the front end takes to settle after a reach-code step.

Circuit (bench tia_ac's frontend()): a 300 fF photodiode -> lr_trace (bench/trace.sp) -> pad_esd -> tia
-> s2d -> la, the LA loaded by the estimated sampler and wire load, bias block fed 50 uA. The
photocurrent is PRBS7 at 20 uApp (bench/sources.py pd_pwl: 0 and 20 uA, 100 ps edges), held at its
10 uA mean until T_START. The reach lines come from the bench's code sources, CMOS levels (0 or vdd)
with 50 ps edges: code 0 from the start, 7 at STEPS[0], 3 at STEPS[1] (every line moves at once).

Start: the operating point at code 0 and the mean photocurrent is solved first by a plain op
(common.solved_nodeset) and handed to the transient as .nodeset; a transient whose own op falls back
to the pseudo-transient fails the bench.

Settle time (defined here): each bit is sampled once at the LA output (differential, the sampler's
input), at a phase fixed for each hold: the one (scanned in UI/40 steps over 0..3 UI after the bit's
start at the photodiode) where the eye over the hold's last REF_SPAN is highest. A window is one
whole PRBS7 period (127 bits), so every window holds the same pattern and a settled front end gives
every window the same eye; windows start every STRIDE bits. In each window: height h = min over
ones - max over zeros, centre c = (mean of ones + mean of zeros) / 2. The settled values H and C are
the means over the windows that lie wholly in the hold's last REF_SPAN. A window is off when
|h - H| > TOL x H or |c - C| > TOL x H (TOL = 5 %). settle_ns is the time from the step to the end
(last bit's sample) of the last off window that starts after the step; with no off window, the end
of the first window (the bench resolves no less). The hold must itself be settled: a window in the
last REF_SPAN off by more than TOL/2, an eye that is not open there (H <= 0), or a settle time longer
than half the hold (a slow tail would make the hold's end a wrong reference) fails the bench ("never
settles"), as does a waveform that stops short of the hold's end.

Figures (schematic):
  settle_07_ns       settle time after the step 0 -> 7
  settle_73_ns       settle time after the step 7 -> 3
  settle_ns          the larger of the two
  eye_min_07_mv, eye_min_73_mv   the lowest window height after each step (negative: the eye closed)
  eye_07_mv, eye_73_mv           the settled height H of each hold
  eye_0_mv           the height over the last REF_SPAN before the first step (code 0)
  cpu_s
The logic's reach search waits >= 1.5 x the larger of settle_ns at ss and ff [R6].
Bench settings: Gear integration (the trace's ladder rings numerically under the trapezoidal rule at
steps of 100 ps and more, notes/tia-reach-step-ringing.md), transient step capped at TMAX (20 ps),
checked against a run with --tmax 10e-12 at ss. Cost: about 15 CPU minutes a corner (one transient
of 16.5 us, ~950,000 time points).
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import (UI, BenchError, figure, main, read_wrdata, run_ngspice,  # noqa: E402
                    solved_nodeset, started_from_op)
from sources import pd_pwl, prbs7_bits  # noqa: E402
from tia_ac import C_PD_LR, I_MEAN_LR, frontend  # noqa: E402

IPP = 20e-6
T_EDGE = 100e-12           # photocurrent edges, 0-100 %
T_START = 2e-9             # mean photocurrent until here, then PRBS7
CODE_EDGE = 50e-12         # code lines' edges, 0-100 %
CODES = (0, 7, 3)          # from the start, after STEPS[0], after STEPS[1]
STEPS = (0.5e-6, 8.5e-6)   # step times
T_STOP = 16.5e-6           # each hold after a step: 8 us
REF_SPAN = 1.0e-6          # the settled reference: a hold's last 1 us
PERIOD = 127               # a window: one PRBS7 period
STRIDE = 16                # windows start every 16 bits (6.4 ns)
TOL = 0.05                 # tolerance, of the settled eye height
TMAX = 20e-12
PHASE_STEP = UI / 40
PHASE_SPAN = 3 * UI
OPTIONS = ".options method=gear"


def code_pwl(bit, vdd):
    """PWL of one reach line over the code sequence CODES, switching at STEPS with CODE_EDGE edges."""
    pts = [(0.0, (CODES[0] >> bit) & 1)]
    for t, old, new in zip(STEPS, CODES[:-1], CODES[1:]):
        a, b = (old >> bit) & 1, (new >> bit) & 1
        if a != b:
            pts += [(t - CODE_EDGE / 2, a), (t + CODE_EDGE / 2, b)]
    return "PWL(" + " ".join(f"{t:.6g} {v * vdd:.4g}" for t, v in pts) + ")"


def window_eyes(samples_v, bits, first, last, period=PERIOD, stride=STRIDE):
    """Eyes of the windows bits[k:k + period] for k = first, first + stride, ... with k + period <= last.

    samples_v: the sampled (one-positive) level of every bit. Returns (starts, heights, centres)."""
    s, b = np.asarray(samples_v, float), np.asarray(bits)
    starts = np.arange(first, last - period + 1, stride)
    if len(starts) == 0:
        raise BenchError(f"no whole window between bits {first} and {last}")
    h, c = np.empty(len(starts)), np.empty(len(starts))
    for i, k in enumerate(starts):
        ws, wb = s[k:k + period], b[k:k + period]
        if wb.min() == wb.max():
            raise BenchError(f"window at bit {k} holds only one value")
        ones, zeros = ws[wb == 1], ws[wb == 0]
        h[i] = ones.min() - zeros.max()
        c[i] = (ones.mean() + zeros.mean()) / 2
    return starts, h, c


def settle_time(t_end, starts_after, heights, centres, ref, hold, tol=TOL):
    """Settle time of one hold from its windows (see the module text).

    t_end: each window's end time measured from the step; starts_after: True for windows that start
    after the step; ref: True for the windows of the settled reference; hold: the hold's length.
    Returns (settle_s, H, C)."""
    t_end, h, c = (np.asarray(x, float) for x in (t_end, heights, centres))
    after, ref = np.asarray(starts_after, bool), np.asarray(ref, bool)
    if ref.sum() < 2:
        raise BenchError("the settled reference holds fewer than two windows")
    if not after.any():
        raise BenchError("no window starts after the step")
    if not np.all(np.isfinite(h)) or not np.all(np.isfinite(c)):
        raise BenchError("a window's eye is not finite")
    H, C = h[ref].mean(), c[ref].mean()
    if not H > 0:
        raise BenchError(f"never settles: the eye is not open at the hold's end ({H * 1e3:.1f} mV)")
    spread = max(np.abs(h[ref] - H).max(), np.abs(c[ref] - C).max())
    if spread > tol / 2 * H:
        raise BenchError(f"never settles: the hold's last windows still move by {spread / H * 100:.1f} % "
                         f"of the eye (> {tol / 2 * 100:g} %)")
    off = after & ((np.abs(h - H) > tol * H) | (np.abs(c - C) > tol * H))
    if off.any():
        settle = t_end[off].max()
    else:
        settle = t_end[after].min()
    if settle > hold / 2:
        raise BenchError(f"never settles: off until {settle * 1e9:.0f} ns, later than half the "
                         f"{hold * 1e9:.0f} ns hold")
    return float(settle), float(H), float(C)


def hold_phase(t, v, bits, bit_start, ref_first, ref_last, step=PHASE_STEP, span=PHASE_SPAN):
    """The sampling phase where the eye over bits ref_first..ref_last-1 is highest, and that height."""
    b = np.asarray(bits)[ref_first:ref_last]
    if (b == 1).sum() < 8 or (b == 0).sum() < 8:
        raise BenchError("the reference holds too few ones or zeros")
    best = (-np.inf, None)
    for phase in np.arange(0.0, span, step):
        when = bit_start[ref_first:ref_last] + phase
        if when[-1] > t[-1]:
            break
        s = np.interp(when, t, v)
        height = s[b == 1].min() - s[b == 0].max()
        if height > best[0]:
            best = (height, phase)
    if best[1] is None:
        raise BenchError("the waveform does not reach the reference")
    return best[1], best[0]


def analyse(t, v, bits, t0=T_START, ui=UI, steps=STEPS, t_stop=T_STOP):
    """settle figures from the LA output v(t) (one-positive) and the bits sent from t0."""
    if len(t) < 2 or t[-1] < t_stop * 0.999:
        raise BenchError(f"the transient stopped at {t[-1] if len(t) else 0:.4g} s of {t_stop:.4g} s")
    bit_start = t0 + np.arange(len(bits)) * ui
    bounds = [t0, *steps, t_stop]
    out = {}
    names = ["0"] + [f"{a}{b}" for a, b in zip(CODES[:-1], CODES[1:])]
    for k, name in enumerate(names):
        lo, hi = bounds[k], bounds[k + 1]
        ref_first = int(np.searchsorted(bit_start, hi - REF_SPAN))
        ref_last = int(np.searchsorted(bit_start, hi - PHASE_SPAN - ui))   # every sample before hi
        if ref_last - ref_first < 2 * PERIOD:
            raise BenchError(f"hold {name}: the reference span holds too few bits")
        phase, _ = hold_phase(t, v, bits, bit_start, ref_first, ref_last)
        first = int(np.searchsorted(bit_start, lo))
        s = np.interp(bit_start[:ref_last] + phase, t, v)
        starts, h, c = window_eyes(s, bits[:ref_last], first, ref_last)
        t_win_end = bit_start[starts + PERIOD - 1] + phase
        ref = starts >= ref_first
        if k == 0:
            if ref.sum() < 2 or not h[ref].mean() > 0:
                raise BenchError("the eye at code 0 before the first step is not open")
            out["eye_0_mv"] = h[ref].mean() * 1e3
            continue
        after = bit_start[starts] >= lo
        settle, H, _ = settle_time(t_win_end - lo, after, h, c, ref, hi - lo)
        out[f"settle_{name}_ns"] = settle * 1e9
        out[f"eye_{name}_mv"] = H * 1e3
        out[f"eye_min_{name}_mv"] = h[after].min() * 1e3
    out["settle_ns"] = max(out[f"settle_{n}_ns"] for n in names[1:])
    return out


def circuit(corner):
    n_bits = int(math.ceil((T_STOP - T_START) / UI)) + 2
    seq = prbs7_bits(PERIOD, 0x7F)
    bits = (seq * (n_bits // PERIOD + 1))[:n_bits]
    pwl = pd_pwl(bits, IPP, UI, T_START, T_EDGE, mean_lead=True)
    lines = [f"* reach_step: PRBS7 at 20 uApp, long reach, codes {CODES[0]} -> {CODES[1]} -> {CODES[2]}, "
             f"{corner.name}"]
    for line in frontend(corner, CODES[0], I_MEAN_LR, C_PD_LR, trace=True):
        if line.startswith("Vreach"):
            bit = int(line[len("Vreach")])
            lines.append(f"Vreach{bit} reach{bit} 0 {code_pwl(bit, corner.vdd)}")
        elif line.startswith("Ipd "):
            lines += [f"* photocurrent: mean until {T_START * 1e9:g} ns, then PRBS7", f"Ipd 0 pd {pwl}"]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", bits


def body(corner, tmax):
    text, bits = circuit(corner)
    nodeset = solved_nodeset(text, "reach_step_op", corner.dir)   # Gear, as the transient
    deck = (text + nodeset + OPTIONS + "\n.control\n"
            f"tran {tmax:g} {T_STOP:g} 0 {tmax:g}\n"
            "wrdata reach_step.dat v(lp)-v(ln)\n.endc\n.end\n")
    log = run_ngspice(deck, "reach_step", corner.dir)
    started_from_op(log, "reach_step")
    t, (vla,) = read_wrdata(Path(corner.dir) / "reach_step.dat")
    for name, value in analyse(t, vla, bits).items():
        figure(name, value, "{:.1f}")


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tmax", type=float, default=TMAX,
                    help="largest transient step in s (default TMAX; a finer one checks the default)")
    args = ap.parse_args()
    main(lambda corner: body(corner, args.tmax))
