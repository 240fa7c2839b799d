#!/usr/bin/env python3
"""Bench pi_step: the interpolator stepping 0 -> 63 -> 0 in +-1 steps with clocks running [R4].

Cells: ckbuf, pi (data and edge slice), demux (one a slice), bias. Clocks and loads as bench pi, but
the demux is the real one (data demux: cksplit = its own ck311; edge demux: cksplit = the data
demux's ck311) and each ph output carries a sampler clock (10 fF) and an estimated wire load (20 fF).
Sampler outputs q0..q3 are held low (the clocks are under test, not the data).

The data slice's code walks 0 -> 63 -> 0, one step a word (2T) as the logic moves it; the edge slice
walks the same 8 codes behind. The pins change at a fixed phase of the I clock, so while the slice's
clock walks one period the pin edges sweep half of the slice's /2 capture period; the down walk starts
one T later, so it sweeps the other half: every position of the pin edge against the capture edge is
met, within one code step (25 ps), including coincidence (the worst moment) [issue 4, case 1].

Figures:
  min_high_share, min_low_share  shortest high / low pulse over ph0..ph270 of both slices, in T
  ck311_min_share                shortest high or low pulse of both ck311, in 2T
  max_jump_codes                 largest phase change of ph0 between consecutive periods, in codes
  ck311_count_data/_edge         ck311 rising edges over the window, and ck311_expected: the window
                                 holds a whole number of ck311 periods at code 0 at both ends
  ck311_count_error              the larger |count - expected| of the two slices (0 when exact)
  capture_gap_ps                 the closest a pin edge came to a capture edge of the data slice
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import common  # noqa: E402
import pi_read  # noqa: E402
from pi import clock_front, slice_lines  # noqa: E402

T = common.T
WORD = 2 * T            # the logic moves a code at most once a word
T_START = 10 * T        # code 0 from the operating point; loaded within three /2 edges (<= 6T + 2T)
SETTLE = 9 * T          # after the last pin step: 6T to reach the mixers, and margin
TOP = 63                # the walk's turning code


def falling(t, y, level):
    return pi_read.rising(t, [-v for v in y], -level)


def pulses(t, y, level, t_from):
    """High and low pulse widths of y after t_from."""
    r = [x for x in pi_read.rising(t, y, level) if x > t_from]
    f = [x for x in falling(t, y, level) if x > t_from]
    ev = sorted([(x, 1) for x in r] + [(x, 0) for x in f])
    high, low = [], []
    for (ta, ka), (tb, kb) in zip(ev, ev[1:]):
        if ka == kb:
            raise common.BenchError("two rising or two falling crossings in a row")
        (high if ka == 1 else low).append(tb - ta)
    return high, low


def body(corner):
    up = list(range(TOP + 1))
    down = list(range(TOP - 1, -1, -1))
    codes = up + down
    t_code = [T_START + k * WORD for k in range(len(up))]
    t_code += [t_code[-1] + WORD + T + k * WORD for k in range(len(down))]
    edge_codes = [(c - 8) % 64 for c in codes]
    t_end_walk = t_code[-1]
    vdd = corner.vdd
    half = vdd / 2

    # window for the ck311 count: starts one T after a ck311 rising edge in the settled code-0 stretch
    # (found in the run), ends a whole number of ck311 periods later, after the walk has settled
    t_stop = t_end_walk + SETTLE + 4 * T
    lines = [f"* bench pi_step: 0 -> 63 -> 0 in +-1 steps, one a word, corner {corner.name}",
             corner.includes(),
             f"vdd vdd 0 {vdd}", *clock_front()]
    for tag, cds in (("d", codes), ("e", edge_codes)):
        lines += slice_lines(tag, cds, t_code, vdd, "vdd")
        outs = " ".join(f"{tag}ph{p}" for p in (0, 90, 180, 270))
        for p in (0, 90, 180, 270):
            lines += ["* StrongARM sampler clock, estimated wire load (the demux is connected)",
                      f"c{tag}s{p} {tag}ph{p} 0 10f", f"c{tag}w{p} {tag}ph{p} 0 20f"]
        # both demuxes split on the data slice's ck311, as in rx_slice
        lines.append(f"xm{tag} 0 0 0 0 {outs} dck311 " + " ".join(f"{tag}o{m}" for m in range(7, -1, -1))
                     + f" {tag}ck311 vdd 0 demux")
    # source stepping straight away: gmin stepping fails on the flip-flops' bistable loops
    lines += [".options gminsteps=0", f".tran 5p {t_stop:.6e} 0 10p",
              ".control",
              "save v(dph0) v(dph90) v(dph180) v(dph270) v(eph0) v(eph90) v(eph180) v(eph270) v(dck311)"
              " v(eck311) v(xd.kd)", "run",
              "wrdata pi_step.dat v(dph0) v(dph90) v(dph180) v(dph270) v(eph0) v(eph90) v(eph180) v(eph270)"
              " v(dck311) v(eck311) v(xd.kd)",
              ".endc", ".end"]
    common.run_ngspice("\n".join(lines) + "\n", "pi_step", corner.dir)
    t, ys = common.read_wrdata(corner.dir / "pi_step.dat")
    t = list(t)
    ys = [list(y) for y in ys]
    ph = ys[:8]
    ck311 = {"data": ys[8], "edge": ys[9]}
    kd = ys[10]

    t_from = T_START - 2 * T     # the code-0 clocks are settled before the walk starts
    mins_h, mins_l = [], []
    for y in ph:
        h, lo = pulses(t, y, half, t_from)
        if len(h) < (t_end_walk - t_from) / T or len(lo) < (t_end_walk - t_from) / T:
            raise common.BenchError(f"a ph output toggled only {len(h)} times after the start")
        mins_h.append(min(h))
        mins_l.append(min(lo))
    ck_min = []
    counts = {}
    for name, y in ck311.items():
        h, lo = pulses(t, y, half, t_from)
        if not h or not lo:
            raise common.BenchError(f"{name} ck311 does not toggle")
        ck_min.append(min(h + lo) / (2 * T))
        r = pi_read.rising(t, y, half)
        first = [x for x in r if t_from <= x < t_from + 2 * T]
        if not first:
            raise common.BenchError(f"{name} ck311: no rising edge before the walk")
        t_a = first[0] + T
        periods = int((t_end_walk + SETTLE - t_a) / (2 * T)) + 1
        t_b = t_a + periods * 2 * T
        if t_b > t[-1] - T:
            raise common.BenchError("the run ends before the ck311 window")
        counts[name] = (sum(1 for x in r if t_a <= x < t_b), periods)

    # ph0 phase per period, both slices: the largest change between consecutive periods
    jump = 0.0
    for y in (ph[0], ph[4]):
        r = [x for x in pi_read.rising(t, y, half) if x > t_from]
        for a, b in zip(r, r[1:]):
            d = (b - a - T) / (T / 64)
            jump = max(jump, abs(d))
    # closest approach of a pin edge to the data slice's capture edges (kd rising)
    cap = pi_read.rising(t, kd, half)
    gap = min(min(abs(x - tc) for x in cap) for tc in t_code[1:])

    common.figure("min_high_share", min(mins_h) / T, "{:.4f}")
    common.figure("min_low_share", min(mins_l) / T, "{:.4f}")
    common.figure("ck311_min_share", min(ck_min), "{:.4f}")
    common.figure("max_jump_codes", jump, "{:.3f}")
    common.figure("ck311_count_data", counts["data"][0], "{:.0f}")
    common.figure("ck311_count_edge", counts["edge"][0], "{:.0f}")
    common.figure("ck311_expected", counts["data"][1], "{:.0f}")
    common.figure("ck311_count_error", max(abs(c - e) for c, e in counts.values()), "{:.0f}")
    common.figure("capture_gap_ps", gap * 1e12, "{:.1f}")


if __name__ == "__main__":
    common.main(body)
