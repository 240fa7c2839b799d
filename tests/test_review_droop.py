"""The droop definition of bench/droop.py on made-up waveforms: a known loss is found, a flat run reads
0, and a waveform without droop data (cut short, no eye, wrong pattern) fails instead of reading 0."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import droop as D  # noqa: E402
from common import UI, BenchError  # noqa: E402

T0 = 2e-9
DELAY = 150e-12      # made-up delay from the photodiode to the node
A = 0.4              # made-up level: +-A for ones and zeros


def nrz(bits, loss=0.0, run_first=None, dt=5e-12, sign=+1, stop=None):
    """Made-up node: +-A, square, DELAY late; over the run the level falls linearly so that bit 72's
    sample is A (1 - loss)."""
    n = len(bits)
    t = np.arange(0.0, stop if stop is not None else T0 + (n + 1) * UI, dt)
    k = np.clip(np.floor((t - T0 - DELAY) / UI).astype(int), 0, n - 1)
    level = np.where(np.asarray(bits)[k] == 1, A, -A)
    if run_first is not None and loss:
        start = T0 + DELAY + run_first * UI
        span = (D.RUN - 0.5) * UI          # from the run's start to bit 72's centre
        frac = np.clip((t - start) / span, 0, None)
        inside = (k >= run_first) & (k < run_first + D.RUN)
        level = np.where(inside, level * (1 - loss * frac), level)
    return t, sign * level


@pytest.mark.parametrize("value", [1, 0])
def test_known_loss_is_found(value):
    bits, first = D.pattern(value)
    t, v = nrz(bits, loss=0.10, run_first=first)
    r = D.droop(t, v, bits, first, T0, UI, +1)
    assert r["level"] == pytest.approx(A, rel=1e-6)
    assert r["droop_pct"] == pytest.approx(10.0, abs=0.2)


def test_polarity_of_an_inverting_node():
    bits, first = D.pattern(1)
    t, v = nrz(bits, loss=0.05, run_first=first, sign=-1)
    assert D.droop(t, v, bits, first, T0, UI, -1)["droop_pct"] == pytest.approx(5.0, abs=0.2)
    with pytest.raises(BenchError):          # read with the wrong polarity the eye is closed
        D.droop(t, v, bits, first, T0, UI, +1)


def test_flat_run_reads_zero():
    bits, first = D.pattern(1)
    t, v = nrz(bits)
    assert D.droop(t, v, bits, first, T0, UI, +1)["droop_pct"] == pytest.approx(0.0, abs=1e-9)


def test_waveform_cut_short_fails():
    bits, first = D.pattern(1)
    t, v = nrz(bits, stop=T0 + (first + 40) * UI)
    with pytest.raises(BenchError):
        D.droop(t, v, bits, first, T0, UI, +1)


def test_no_eye_fails():
    bits, first = D.pattern(0)
    t = np.arange(0.0, T0 + (len(bits) + 1) * UI, 5e-12)
    with pytest.raises(BenchError):
        D.droop(t, np.full(len(t), 0.3), bits, first, T0, UI, +1)


def test_pattern_without_a_run_fails():
    bits, first = D.pattern(1)
    broken = list(bits)
    broken[first + 30] = 0                   # the run is broken: no 72 identical bits
    t, v = nrz(broken)
    with pytest.raises(BenchError):
        D.droop(t, v, broken, first, T0, UI, +1)


def test_pattern_is_prbs_then_opposite_bit_then_run():
    for value in (0, 1):
        bits, first = D.pattern(value)
        assert bits[first - 1] == 1 - value
        assert bits[first:first + D.RUN] == [value] * D.RUN
        assert bits[:D.N_PRBS] == D.prbs7_bits(D.N_PRBS, D.PRBS_SEED)
