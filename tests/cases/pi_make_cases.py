#!/usr/bin/env python3
"""Generator of the pi reader's test inputs (tests/cases/pi_*.json); the JSON files are its output.

pi_ideal.json: both slices, 64 codes, ph0 edges at the ideal phase (code x T/64 + 400 ps) - reads clean.
pi_stuck_code.json: the same, but the data slice's ph0 stops toggling while code 37 is at the mixers
(no rising edge in code 37's window): the reader must exit non-zero.
pi_backward.json: ideal except one backward step (code 20 moved 30 ps earlier): nonmonotonic = 1.
pi_four_ideal.json: both slices, all four phases (ph90, ph180, ph270 at T/4, T/2, 3T/4 after ph0), ideal.
pi_four_spacing.json: as pi_four_ideal, but the data slice's ph90 is 30 ps late at every code: spacing
error 30 ps = 6.72 deg, INL and monotonicity untouched.
pi_four_stuck_ph270.json: as pi_four_ideal, but the edge slice's ph270 has no edge while code 12 is at
the mixers: the reader must exit non-zero.
Timing as bench pi: code k on the pins from t_k = t_0 + k (2T + T/64), half a period after the
nominal ph0 edge; code k at the mixers from t_k + 5T (synthetic); window [t_k + 6T, t_k + 7T).
"""
import json
from pathlib import Path

T = 4.0 / 2.48832e9
HERE = Path(__file__).resolve().parent


def slice_edges(codes, t_code, delay=400e-12, skip_code=None, shift=None):
    rise = []
    t_stop = t_code[-1] + 7 * T
    k = 0
    t = 0.0
    n = 0
    while True:
        # the mixers hold code codes[j] from t_code[j] + 6T on; before that, the first code
        j = max([i for i, tc in enumerate(t_code) if tc + 5 * T <= n * T + delay] or [0])
        c = codes[j]
        t = n * T + delay + c * T / 64 + (shift.get(c, 0.0) if shift else 0.0)
        n += 1
        if t > t_stop:
            break
        if skip_code is not None and c == skip_code:
            continue
        rise.append(t)
    return rise


def case(skip=None, shift=None):
    t_code = [10 * T + 400e-12 + T / 2 + k * (2 * T + T / 64) for k in range(64)]
    data = list(range(64))
    edge = [(c - 8) % 64 for c in data]
    return {"T": T, "t_ref": 0.0, "window": [6 * T, 7 * T],
            "slices": {"data": {"codes": data, "t_code": t_code, "rise": slice_edges(data, t_code, skip_code=skip, shift=shift)},
                       "edge": {"codes": edge, "t_code": t_code, "rise": slice_edges(edge, t_code)}}}


def four(codes, t_code, late90=0.0, skip270=None):
    """Each code's window [t_k + 6T, t_k + 7T) gets one rising edge of each phase, ph0 at 0.1 T into the
    window (the window itself moves by T/64 a code), the others T/4 apart (wrapped into the window); an edge one period
    earlier stands before each (the unsettled period the reader must not take)."""
    rise = {f"ph{90 * k}": [] for k in range(4)}
    for c, tk in zip(codes, t_code):
        for k in range(4):
            if k == 3 and c == skip270:
                continue
            x = (0.1 * T + k * T / 4 + (late90 if k == 1 else 0.0)) % T
            rise[f"ph{90 * k}"] += [tk + 5 * T + x, tk + 6 * T + x]
    return rise


def case_four(late90=0.0, skip270=None):
    t_code = [10 * T + 400e-12 + T / 2 + k * (2 * T + T / 64) for k in range(64)]
    data = list(range(64))
    edge = [(c - 8) % 64 for c in data]
    return {"T": T, "t_ref": 0.0, "window": [6 * T, 7 * T],
            "slices": {"data": {"codes": data, "t_code": t_code, "rise": four(data, t_code, late90=late90)},
                       "edge": {"codes": edge, "t_code": t_code, "rise": four(edge, t_code, skip270=skip270)}}}


if __name__ == "__main__":
    (HERE / "pi_ideal.json").write_text(json.dumps(case()))
    (HERE / "pi_stuck_code.json").write_text(json.dumps(case(skip=37)))
    (HERE / "pi_backward.json").write_text(json.dumps(case(shift={20: -30e-12})))
    (HERE / "pi_four_ideal.json").write_text(json.dumps(case_four()))
    (HERE / "pi_four_spacing.json").write_text(json.dumps(case_four(late90=30e-12)))
    (HERE / "pi_four_stuck_ph270.json").write_text(json.dumps(case_four(skip270=12)))
