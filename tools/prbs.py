"""PRBS7 (x^7 + x^6 + 1): generator, aligned compare and transition count, for the benches.

The generator is a 7-bit Fibonacci shift register: each step the new bit is b[n] = b[n-7] ^ b[n-6]
(taps 7 and 6), shifted in at the bottom and sent. It repeats every 127 bits, 64 ones and 63 zeros,
and r[n] ^ r[n-6] ^ r[n-7] = 0 holds on it (the logic's self-synchronising check).

compare() aligns a received stream to the sequence by trying every one of the 127 rotations, without a
polarity search (an inverted lane is an error), and refuses a stream that does not align: when the best
rotation still has more than a quarter of the bits wrong it raises NoAlignment, so a misaligned, dead or
random stream never scores 0 errors [R7]. A result of fewer than 127 compared bits says so
(Result.enough is False); the caller prints errors only when enough is True.

    from tools import prbs
    bits = prbs.prbs7_bits(190, 0x5A)
    errors, compared, rotation = prbs.compare(rx)
"""
from typing import NamedTuple, Sequence

import numpy as np

PERIOD = 127                   # 2^7 - 1
MIN_COMPARED = 127             # a count of errors is printed only over at least one period [R7]
MAX_WRONG = 0.25               # best rotation with more than this fraction wrong: no alignment


class NoAlignment(Exception):
    """The received stream matches no rotation of PRBS7 well enough to count errors."""


class Result(NamedTuple):
    errors: int                # mismatches at the best rotation
    compared: int              # bits compared (the whole received stream)
    rotation: int              # received bit 0 = sequence bit `rotation` of prbs7_bits(127, seed)

    @property
    def enough(self):
        """True when at least one full period was compared, so errors may be printed."""
        return self.compared >= MIN_COMPARED


def _check_seed(seed):
    if not isinstance(seed, (int, np.integer)) or not 1 <= int(seed) <= 0x7F:
        raise ValueError(f"PRBS7 seed must be a nonzero 7-bit state, got {seed!r}")


def prbs7_bits(n, seed=0x7F):
    """n bits of PRBS7 from the 7-bit start state seed (1..127); a list of 0/1 ints."""
    _check_seed(seed)
    if n < 0:
        raise ValueError(f"bit count must be >= 0, got {n}")
    state = int(seed)
    out = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1     # taps x^7 and x^6
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def _as_bits(bits):
    arr = np.asarray(list(bits))
    if arr.ndim != 1 or not np.all((arr == 0) | (arr == 1)):
        raise ValueError("a bit stream holds only 0 and 1")
    return arr.astype(np.int8)


def compare(received: Sequence[int], seed=0x7F, max_wrong=MAX_WRONG):
    """Align received to PRBS7 and count errors: returns Result(errors, compared, rotation).

    Every rotation of the 127-bit sequence is tried; the one with the fewest mismatches wins (the
    lowest rotation on a tie). Raises NoAlignment for an empty stream or when the best rotation has more
    than max_wrong of the bits wrong. The seed only sets the origin of `rotation`.
    """
    rx = _as_bits(received)
    n = len(rx)
    if n == 0:
        raise NoAlignment("empty stream: nothing to align")
    ref = np.array(prbs7_bits(PERIOD, seed), dtype=np.int8)
    index = (np.arange(PERIOD)[:, None] + np.arange(n)[None, :]) % PERIOD
    wrong = (ref[index] != rx[None, :]).sum(axis=1)
    rotation = int(np.argmin(wrong))
    errors = int(wrong[rotation])
    if errors > max_wrong * n:
        raise NoAlignment(f"best rotation {rotation} has {errors} of {n} bits wrong "
                          f"(more than {max_wrong:.0%}): stream not aligned to PRBS7")
    return Result(errors, n, rotation)


def transitions(bits):
    """Number of places where a bit differs from the one before it."""
    arr = _as_bits(bits)
    return int(np.count_nonzero(arr[1:] != arr[:-1]))


def min_window_transitions(bits, width=32):
    """Fewest transitions inside any window of `width` consecutive bits (the R5 dead-input test)."""
    arr = _as_bits(bits)
    if len(arr) < width:
        raise ValueError(f"need at least {width} bits, got {len(arr)}")
    change = np.concatenate(([0], (arr[1:] != arr[:-1]).astype(int)))
    csum = np.cumsum(change)
    # transitions inside bits k..k+width-1 are the changes at positions k+1..k+width-1
    return int((csum[width - 1:] - csum[:len(arr) - width + 1]).min())
