#!/usr/bin/env python3
"""Reader of the interpolator's stepped transient (bench pi) [R7].

The bench puts code c on the Gray pins at t_c and says in which window [t_c + w0, t_c + w1) the slice's
ph0 shows code c, settled (bench pi: pins every 2T + T/64, half a period away from the slice's capture
edges, so code c is at the mixers from t_c + 5.5T at the latest to t_c + 7T at the earliest, whichever
of the two ph0 edges the /2 capture clock uses, and the window is [t_c + 6T, t_c + 7T)). The last ph0
rising edge in the window is the edge measured for code c. A code whose window holds no ph0 rising
edge (a clock that stopped, a slice that is dead or stuck) is an error, never dropped.

Figures, per slice and over both slices:
  nonmonotonic  count of backward steps (phase step < 0) over the 64 steps c -> c+1 of each slice,
                the wrap 63 -> 0 (+1 code, one period later) included
  inl_deg       max |INL| in degrees of the clock, against the end-point line through code 0 and
                code 64 (= code 0 one period later), i.e. the ideal step T/64 from code 0
  dnl_deg       max |step - T/64| in degrees, the 64 steps of each slice

Input (JSON, also what the bench hands over): {"T": s, "t_ref": s (an I rising zero crossing),
"window": [w0, w1] (s, after t_c), "slices": {name: {"codes": [c at step k], "t_code": [t_k], "rise": [ph0 rising edge times]}}}.
`python3 tools/pi_read.py FILE.json` prints the figures and exits non-zero on any missing edge.
"""
import json
import math
import sys


class ReaderError(Exception):
    """A code without a measured edge, or an input that can't be read."""


def rising(t, y, level):
    """Times where y crosses level upwards, linearly interpolated."""
    out = []
    for i in range(len(y) - 1):
        if y[i] < level <= y[i + 1]:
            out.append(t[i] + (level - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i]))
    return out


def code_edges(T, codes, t_code, rise, window):
    """{code: edge time} from the window [t_c + w0, t_c + w1) of every step; every code needed."""
    if len(codes) != len(t_code):
        raise ReaderError("codes and t_code differ in length")
    found = {}
    for code, t0 in zip(codes, t_code):
        lo, hi = t0 + window[0], t0 + window[1]
        inside = [r for r in rise if lo <= r < hi]
        if not inside:
            raise ReaderError(f"code {code}: no ph0 rising edge in its window "
                              f"[{lo * 1e9:.3f}, {hi * 1e9:.3f}) ns")
        found[code] = inside[-1]
    missing = [c for c in range(64) if c not in found]
    if missing:
        raise ReaderError(f"codes never applied or measured: {missing}")
    return found


def slice_figures(T, t_ref, edges):
    """Phases (s, unwrapped from code 0) and the figures of one slice."""
    phase = [((edges[c] - t_ref) % T) for c in range(64)]
    unwrapped = [phase[0]]
    for c in range(1, 64):
        step = (phase[c] - unwrapped[-1]) % T
        if step > T / 2:
            step -= T
        unwrapped.append(unwrapped[-1] + step)
    closing = (phase[0] + T - unwrapped[-1]) % T     # step 63 -> 64 (code 0 a period later)
    if closing > T / 2:
        closing -= T
    steps = [unwrapped[c + 1] - unwrapped[c] for c in range(63)] + [closing]
    ideal = T / 64
    deg = 360.0 / T
    inl = [(unwrapped[c] - unwrapped[0] - c * ideal) * deg for c in range(64)]
    turn = sum(steps)
    if abs(turn - T) > T / 4:
        raise ReaderError(f"the 64 steps add to {turn * deg:.1f} deg, not one turn")
    return {
        "nonmonotonic": sum(1 for s in steps if s < 0),
        "inl_deg": max(abs(v) for v in inl),
        "dnl_deg": max(abs(s - ideal) * deg for s in steps),
        "delay0_ps": phase[0] * 1e12,
        "steps_ps": [s * 1e12 for s in steps],
        "inl_list": inl,
    }


def analyse(data):
    """Figures over every slice in data; raises ReaderError on any missing edge."""
    T = float(data["T"])
    t_ref = float(data["t_ref"])
    window = [float(w) for w in data["window"]]
    if len(window) != 2 or not 0 < window[1] - window[0] <= T * 1.0001:
        raise ReaderError(f"window {window} is not one period long")
    if not data.get("slices"):
        raise ReaderError("no slices")
    per = {}
    for name, s in data["slices"].items():
        edges = code_edges(T, s["codes"], s["t_code"], s["rise"], window)
        per[name] = slice_figures(T, t_ref, edges)
    total = {
        "nonmonotonic": sum(p["nonmonotonic"] for p in per.values()),
        "inl_deg": max(p["inl_deg"] for p in per.values()),
        "dnl_deg": max(p["dnl_deg"] for p in per.values()),
    }
    for v in total.values():
        if not math.isfinite(v):
            raise ReaderError("non-finite figure")
    return total, per


def main(argv):
    if len(argv) != 2:
        print("usage: pi_read.py FILE.json", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            data = json.load(f)
        total, per = analyse(data)
    except (ReaderError, KeyError, ValueError, TypeError, OSError) as e:
        print(f"pi_read error: {e}", file=sys.stderr)
        return 1
    for name, p in per.items():
        print(f"{name}: nonmonotonic {p['nonmonotonic']} inl_deg {p['inl_deg']:.2f} dnl_deg {p['dnl_deg']:.2f}")
    for k, v in total.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
