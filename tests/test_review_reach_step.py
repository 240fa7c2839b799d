"""The settle definition of bench/reach_step.py on made-up LA outputs: an offset that decays after each
code step gives the settle time it should, within the bench's window resolution; an output that never
settles, closes at the end or stops short fails instead of reading a time."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import reach_step as R  # noqa: E402
from common import UI, BenchError  # noqa: E402

A = 0.45             # made-up limited level, +-A
DELAY = 300e-12      # made-up delay from the photodiode to the LA output
DT = 20e-12
WINDOW = (R.PERIOD + R.STRIDE) * UI


def bits_sent():
    n = int(math.ceil((R.T_STOP - R.T_START) / UI)) + 2
    seq = R.prbs7_bits(R.PERIOD, 0x7F)
    return (seq * (n // R.PERIOD + 1))[:n]


def made_up(offset_of_t, stop=R.T_STOP, height_of_t=None, limit=False):
    """+-A NRZ of the bench's bits, DELAY late, plus an offset (and an optional level) over time.

    limit=True: a made-up limiter instead, A clip(3 (+-1 + offset), -1, 1): the offset is then in units
    of the limiter's input amplitude, and the output hides offsets below 2/3 of it."""
    bits = bits_sent()
    t = np.arange(0.0, stop, DT)
    k = np.clip(np.floor((t - R.T_START - DELAY) / UI).astype(int), 0, len(bits) - 1)
    sign = np.where(np.asarray(bits)[k] == 1, 1.0, -1.0)
    if limit:
        return t, A * np.clip(3 * (sign + offset_of_t(t)), -1, 1), bits
    level = A if height_of_t is None else height_of_t(t)
    return t, sign * level + offset_of_t(t), bits


def decaying(o0, tau):
    def offset(t):
        out = np.zeros_like(t)
        for ts in R.STEPS:
            after = t >= ts
            out[after] += o0 * np.exp(-(t[after] - ts) / tau) * (1 if ts == R.STEPS[0] else -1)
        return out
    return offset


def test_decaying_offset_gives_its_settle_time():
    o0, tau = 0.3, 0.5e-6
    t, v, bits = made_up(decaying(o0, tau))
    out = R.analyse(t, v, bits)
    # off while |offset| > TOL x H, H = 2A; a window's centre is its mean offset, so the last off window
    # ends up to one window (plus a stride) after the offset falls through the tolerance
    t_in = tau * math.log(o0 / (R.TOL * 2 * A))
    for name in ("settle_07_ns", "settle_73_ns"):
        assert t_in * 1e9 - 1 <= out[name] <= (t_in + WINDOW) * 1e9 + 1
    assert out["settle_ns"] == max(out["settle_07_ns"], out["settle_73_ns"])
    assert out["eye_07_mv"] == pytest.approx(2 * A * 1e3, rel=1e-3)
    # an offset moves no height; only its change within one window (at most o0 (1 - e^(-window/tau)))
    assert 2 * A * 1e3 >= out["eye_min_07_mv"] >= (2 * A - o0 * (1 - math.exp(-WINDOW / tau))) * 1e3


def test_limited_output_closes_and_settles():
    """Through the made-up limiter an input offset of 2 closes the eye; the output's centre is off by
    more than 5 % of the eye while the offset exceeds 0.7: the worst zero, A clip(3 (o - 1)), is then
    above -0.9 A, and the height 0.1 A (5 % of 2 A) short."""
    o0, tau = 2.0, 0.4e-6
    t, v, bits = made_up(decaying(o0, tau), limit=True)
    out = R.analyse(t, v, bits)
    t_in = tau * math.log(o0 / 0.7)
    for name in ("settle_07_ns", "settle_73_ns"):
        assert t_in * 1e9 - 1 <= out[name] <= (t_in + WINDOW) * 1e9 + 1
        assert out[name.replace("settle", "eye_min").replace("_ns", "_mv")] <= 0


def test_no_disturbance_reads_one_window():
    t, v, bits = made_up(lambda t: np.zeros_like(t))
    out = R.analyse(t, v, bits)
    assert out["settle_ns"] == pytest.approx(R.PERIOD * UI * 1e9, abs=UI * 1e9)


def test_never_settles_fails():
    t, v, bits = made_up(decaying(0.3, 4e-6))      # still moving at the end of each 8 us hold
    with pytest.raises(BenchError, match="never settles"):
        R.analyse(t, v, bits)


def test_slow_oscillation_fails():
    t, v, bits = made_up(lambda t: 0.1 * np.sin(2 * np.pi * t / 0.8e-6))
    with pytest.raises(BenchError, match="never settles"):
        R.analyse(t, v, bits)


def test_eye_closed_at_the_end_fails():
    t, v, bits = made_up(lambda t: np.zeros_like(t), height_of_t=lambda t: np.where(t > R.STEPS[1], 0.0, A))
    with pytest.raises(BenchError):
        R.analyse(t, v, bits)


def test_waveform_cut_short_fails():
    t, v, bits = made_up(decaying(0.3, 0.5e-6), stop=R.T_STOP - 2e-6)
    with pytest.raises(BenchError, match="stopped"):
        R.analyse(t, v, bits)


def test_settle_time_rules():
    ends = np.arange(10) * 1e-7
    after = np.ones(10, bool)
    ref = np.arange(10) >= 7
    h = np.full(10, 1.0)
    c = np.array([0.5, 0.2, 0.06, 0.04, 0, 0, 0, 0, 0, 0])
    settle, H, C = R.settle_time(ends, after, h, c, ref, 1e-6)
    assert (settle, H, C) == (pytest.approx(2e-7), 1.0, 0.0)   # the last window off by > 5 % ends at 0.2 us
    with pytest.raises(BenchError):
        R.settle_time(ends, after, h, c, ref, 0.3e-6)          # off beyond half the hold
    with pytest.raises(BenchError):
        R.settle_time(ends, after, h, c, np.zeros(10, bool), 1e-6)  # no reference
    with pytest.raises(BenchError):
        R.settle_time(ends, after, np.full(10, np.nan), c, ref, 1e-6)  # not finite
