#!/usr/bin/env python3
"""Bench pi_step: the interpolator stepping 0 -> 63 -> 0 in +-1 steps, one code a word, clocks running
[R4, L11]. A make target (minutes of CPU a corner), not a CI bench; its results are recorded.

The logic moves a slice's code by at most one step a word: 32 bits at 77.76 MHz, 8 T of the 622.08 MHz
clock. The first version of this bench stepped the pins every 2 T, the slice's own capture period, so
where a pin edge met a capture edge two codes reached the mixers at one edge (a 2.68-code jump at tt):
a case the logic never makes. Here the pins move once every WORD = 8 T.

Deck: bench pi's clock path (bias, the lane's clocks through 50 ohm, ckbuf with rx_slice's wire loads,
the other slice's pi_core with static lines beside it), one slice `pi` walked through its Gray-code
pins, its demux (cksplit = its own ck311, as the data slice in rx_slice), and on every phase a real
sampler's clock and rx_slice's wire load (the demux is the real one). Both slices are one netlist with
equal loads; the walk below gives this slice every code step, both directions, and every position of
the pin edges against its capture edges, which is all the other slice would add.

The pins change at a fixed phase of the I clock, so while the slice's clock walks one period over the
64 up steps, the pin edges sweep half of its /2 capture period; the down walk starts one T later, so it
sweeps the other half: every position of the pin edge against the capture edge is met, within one code
step (25 ps), coincidence included.

Figures:
  min_high_share, min_low_share  shortest high / low pulse over ph0..ph270 after the start, in T
  ck311_min_share                shortest high or low pulse of ck311, in 2T
  max_jump_codes                 largest change of ph0's period from T, over consecutive periods, in codes
                                 (a +-1 step moves one period by about one code)
  ck311_count, ck311_expected    ck311 rising edges over a window that holds a whole number of ck311
                                 periods at code 0 at both ends; ck311_count_error = |count - expected|
  capture_gap_ps                 the closest a pin edge came to a capture edge of the slice
  cpu_s
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import common  # noqa: E402
import pi  # noqa: E402
import pi_read  # noqa: E402
import pi_table  # noqa: E402

T = common.T
WORD = 8 * T            # the logic moves a code at most once a word (32 bits, 77.76 MHz)
T_START = 10 * T        # code 0 from the operating point; loaded within three /2 edges (<= 6T + 2T)
SETTLE = 9 * T          # after the last pin step: 6T to reach the mixers, and margin
TOP = 63                # the walk's turning code
TMAX = 20e-12           # largest time step: pulse widths and jumps to ~1 ps (a code is 25 ps); checked
                        # against 10 ps (docs/blocks/pi.md)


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


def deck(corner, codes, t_code, t_stop, tmax):
    vdd = corner.vdd
    wires = pi_table.slice_loads()
    lines = [f"* bench pi_step: 0 -> {TOP} -> 0 in +-1 steps, one a word, corner {corner.name}",
             corner.includes(),
             f"vdd vdd 0 {vdd}",
             *pi.clock_front(vdd),
             *pi.partner_lines(vdd),
             *pi.slice_lines("d", codes, t_code, vdd, "vdd", "ib_pid"),
             "* sampler inputs: the LA output's common mode with a settled decision",
             f"vsp sin_p 0 {pi_table.SAMPLER_CM + pi_table.SAMPLER_VD / 2:.4f}",
             f"vsn sin_n 0 {pi_table.SAMPLER_CM - pi_table.SAMPLER_VD / 2:.4f}"]
    outs = " ".join(f"dph{p[2:]}" for p in pi_table.PHASES)
    for p in pi_table.PHASES:
        net = f"dph{p[2:]}"
        lines += [f"xs_{net} sin_p sin_n {net} sq_{net} sqb_{net} vdd 0 sampler",
                  f"cw_{net} {net} 0 {wires['d'][p]:.4g}  $ rx_slice's estimated wire load"]
    # the data slice's demux: split on its own ck311, as in rx_slice; sampler outputs held low
    lines.append(f"xm 0 0 0 0 {outs} ck311 " + " ".join(f"o{m}" for m in range(7, -1, -1)) + " ck311 vdd 0 demux")
    lines += ["* estimated RTL input load on ck311 (as the lane)", "c_ck311 ck311 0 5f"]
    vecs = "v(dph0) v(dph90) v(dph180) v(dph270) v(ck311) v(xd.kd)"
    # source stepping straight away: gmin stepping fails on the flip-flops' bistable loops
    lines += [".options gminsteps=0", f".tran 5p {t_stop:.6e} 0 {tmax:.3e}",
              ".control", f"save {vecs}", "run", f"wrdata pi_step.dat {vecs}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def body(corner, tmax):
    up = list(range(TOP + 1))
    down = list(range(TOP - 1, -1, -1))
    codes = up + down
    t_code = [T_START + k * WORD for k in range(len(up))]
    t_code += [t_code[-1] + WORD + T + k * WORD for k in range(len(down))]
    t_end_walk = t_code[-1]
    half = corner.vdd / 2
    t_stop = t_end_walk + SETTLE + 4 * T
    common.run_ngspice(deck(corner, codes, t_code, t_stop, tmax), "pi_step", corner.dir)
    t, ys = common.read_wrdata(corner.dir / "pi_step.dat")
    if len(ys) != 6 or t[-1] < t_stop - 1e-12:
        raise common.BenchError("pi_step.dat does not hold the whole run")
    t = list(t)
    ys = [list(y) for y in ys]
    ph, ck311, kd = ys[:4], ys[4], ys[5]

    t_from = T_START - 2 * T     # the code-0 clocks are settled before the walk starts
    mins_h, mins_l = [], []
    for y in ph:
        h, lo = pulses(t, y, half, t_from)
        if len(h) < (t_end_walk - t_from) / T or len(lo) < (t_end_walk - t_from) / T:
            raise common.BenchError(f"a ph output toggled only {len(h)} times after the start")
        mins_h.append(min(h))
        mins_l.append(min(lo))
    h, lo = pulses(t, ck311, half, t_from)
    if not h or not lo:
        raise common.BenchError("ck311 does not toggle")
    ck_min = min(h + lo) / (2 * T)
    r = pi_read.rising(t, ck311, half)
    first = [x for x in r if t_from <= x < t_from + 2 * T]
    if not first:
        raise common.BenchError("ck311: no rising edge before the walk")
    t_a = first[0] + T
    periods = int((t_end_walk + SETTLE - t_a) / (2 * T)) + 1
    t_b = t_a + periods * 2 * T
    if t_b > t[-1] - T:
        raise common.BenchError("the run ends before the ck311 window")
    count = sum(1 for x in r if t_a <= x < t_b)

    # ph0's period against T, over consecutive periods: the largest change, in codes
    rr = [x for x in pi_read.rising(t, ph[0], half) if x > t_from]
    jump = max(abs(b - a - T) / (T / 64) for a, b in zip(rr, rr[1:]))
    cap = pi_read.rising(t, kd, half)
    gap = min(min(abs(x - tc) for x in cap) for tc in t_code[1:])

    common.figure("min_high_share", min(mins_h) / T, "{:.4f}")
    common.figure("min_low_share", min(mins_l) / T, "{:.4f}")
    common.figure("ck311_min_share", ck_min, "{:.4f}")
    common.figure("max_jump_codes", jump, "{:.3f}")
    common.figure("ck311_count", count, "{:.0f}")
    common.figure("ck311_expected", periods, "{:.0f}")
    common.figure("ck311_count_error", abs(count - periods), "{:.0f}")
    common.figure("capture_gap_ps", gap * 1e12, "{:.1f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--tmax", type=float, default=TMAX * 1e12, help="largest time step, ps (step checks)")
    a = ap.parse_args()
    corner = common.Corner()
    try:
        body(corner, a.tmax * 1e-12)
    except common.BenchError as error:
        common.fail(str(error))
    common.figure("cpu_s", common.cpu_seconds(), "{:.1f}")


if __name__ == "__main__":
    main()
