#!/usr/bin/env python3
"""Generator of the pi reader's test inputs (tests/cases/pi_*.json); the JSON files are its output.

pi_ideal.json: both slices, 64 codes, ph0 edges at the ideal phase (code x T/64 + 400 ps) - reads clean.
pi_stuck_code.json: the same, but the data slice's ph0 stops toggling while code 37 is at the mixers
(no rising edge in code 37's window): the reader must exit non-zero.
pi_backward.json: ideal except one backward step (code 20 moved 30 ps earlier): nonmonotonic = 1.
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


if __name__ == "__main__":
    (HERE / "pi_ideal.json").write_text(json.dumps(case()))
    (HERE / "pi_stuck_code.json").write_text(json.dumps(case(skip=37)))
    (HERE / "pi_backward.json").write_text(json.dumps(case(shift={20: -30e-12})))
