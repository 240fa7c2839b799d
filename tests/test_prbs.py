"""Tests of tools/prbs.py: the PRBS7 generator, the aligned compare [R7] and the transition count [R5]."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import prbs  # noqa: E402

SEED = 0x5A          # the lane's start state


def test_period_and_weight():
    for seed in range(1, 128):
        bits = prbs.prbs7_bits(2 * 127, seed)
        assert bits[:127] == bits[127:], f"seed {seed:#x}: not periodic in 127"
        assert sum(bits[:127]) == 64, f"seed {seed:#x}: {sum(bits[:127])} ones in a period"
        assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 254)), "not x^7 + x^6 + 1"
    one = prbs.prbs7_bits(254, SEED)
    assert min(k for k in range(1, 128) if one[k:k + 127] == one[:127]) == 127, "period shorter than 127"


def test_seed_checked():
    for bad in (0, 128, -1):
        with pytest.raises(ValueError):
            prbs.prbs7_bits(10, bad)


def test_clean_stream():
    rx = prbs.prbs7_bits(190, SEED)[11:]          # any start: the compare finds the rotation
    errors, compared, rotation = prbs.compare(rx)
    assert (errors, compared) == (0, 179)
    assert prbs.compare(rx).enough
    # the rotation is the index of rx[0] in the seed-0x7F period
    ref = prbs.prbs7_bits(127 + len(rx), 0x7F)
    assert ref[rotation:rotation + len(rx)] == rx


def test_three_flipped_bits():
    rx = prbs.prbs7_bits(190, SEED)
    for k in (3, 80, 150):
        rx[k] ^= 1
    errors, compared, _ = prbs.compare(rx)
    assert (errors, compared) == (3, 190)


def test_misaligned_streams_raise():
    rng = np.random.default_rng(20261219)       # fixed seed
    clean = prbs.prbs7_bits(190, SEED)
    cases = {
        "random": rng.integers(0, 2, 190).tolist(),
        "stuck at 0": [0] * 190,
        "stuck at 1": [1] * 190,
        "inverted (no polarity search)": [1 - b for b in clean],
        "each bit twice (half-rate slip)": [b for b in clean[:95] for _ in (0, 1)],
        "alternating": [k & 1 for k in range(190)],
    }
    for name, rx in cases.items():
        with pytest.raises(prbs.NoAlignment):
            result = prbs.compare(rx)
            pytest.fail(f"{name}: aligned with {result}")
    with pytest.raises(prbs.NoAlignment):
        prbs.compare([])


def test_short_stream_reported():
    result = prbs.compare(prbs.prbs7_bits(100, SEED))
    assert result.compared == 100 and not result.enough
    assert prbs.compare(prbs.prbs7_bits(127, SEED)).enough


def test_bad_symbols_rejected():
    with pytest.raises(ValueError):
        prbs.compare([0, 1, 2] * 50)


def test_transitions():
    assert prbs.transitions([0, 0, 1, 1, 0, 1]) == 3
    assert prbs.transitions([1] * 40) == 0
    period = prbs.prbs7_bits(127 + 32, SEED)
    assert prbs.transitions(period[:128]) == 64          # one period, closed on itself
    assert prbs.min_window_transitions(period, 32) >= 10  # PRBS7's fewest in any 32 bits [R5]
    assert prbs.min_window_transitions([0] * 40, 32) == 0
