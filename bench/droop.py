#!/usr/bin/env python3
"""Bench droop [L7]: baseline wander of the long-reach front end over 72 identical bits.

Circuit (bench tia_ac's frontend()): a 300 fF photodiode -> lr_trace (bench/trace.sp) -> pad_esd -> tia
-> s2d -> la, the LA loaded by the estimated sampler and wire load (60 fF a side), bias block fed 50 uA,
the hand-set long-reach code (tia_ac's HAND_CODE). The photocurrent (bench/sources.py pd_pwl) is 20 uApp
(0 for a zero, 20 uA for a one, 100 ps edges), held at its 10 uA mean until T_START so that the run
starts from the operating point at the mean photocurrent; then 127 bits of PRBS7 (seed PRBS_SEED), one
bit of the opposite value if the PRBS ends on the run's value, then 72 identical bits. Two transients:
one with 72 ones, one with 72 zeros. Before the first, an .ac of the same circuit at the same
operating point gives the slow loops' high-pass corners.

Droop (defined here, used for every node): each bit is sampled once, at the phase (delay after the
bit's start at the photodiode, scanned in UI/40 steps over 0..3 UI) where the PRBS7 eye is widest in
height over the reference bits REF_FIRST..126. Over those reference bits, with the node's polarity
taken so that a one is positive: mean1, mean0 = the mean sample of the ones and of the zeros; the
centre c = (mean1 + mean0) / 2 and the PRBS7 level L_ref = (mean1 - mean0) / 2. In the run, bit n
(n = 1..72) has the level L(n) = +-(sample(n) - c) (+ for a run of ones, - for zeros). The first bits of
the run still rise through the chain's bandwidth, and PRBS7 holds runs of up to 7 bits, so the run's
starting level is its highest over bits 1..8, and the loss is counted from there to its lowest over
bits 8..72:

    droop = (max over n = 1..8 of L(n) - min over n = 8..72 of L(n)) / L_ref x 100 %

the level lost over the run relative to the PRBS7 level before it (>= 0; 0 when the level never
falls). Design target at the LA output: <= 5 % at every corner. A waveform that does not reach the
run's last bit, a reference without an open eye, or a pattern that is not what the bench built, fails
the bench (no figure is printed from it).

Figures (schematic):
  droop_la_ones_pct, droop_la_zeros_pct   droop at the LA output (differential, the sampler's input)
  droop_la_pct          the larger of the two (target <= 5 %)
  droop_s2d_ones_pct, droop_s2d_zeros_pct, droop_s2d_pct   the same at the S2D output (the LA's input,
                        where the LA's limiting does not hide the wander)
  droop_tia_ones_pct, droop_tia_zeros_pct, droop_tia_pct   the same at tia.outp (single-ended)
  level_la_mv, level_s2d_mv, level_tia_mv   L_ref of each node (ones run), in mV
  tia_hp_mhz            -3 dB high-pass corner of |v(tia.outp) / i_pd| (first rising crossing of its
                        20 MHz value - 3 dB): the TIA slow loop's corner (target <= 0.3 MHz)
  s2d_hp_mhz, la_hp_mhz   the same to the S2D and LA outputs (all the loops in the path)
  cpu_s
Bench settings: transient step capped at TMAX (10 ps, 1/40 UI); checked against 2 ps at tt
(signoff sim with --tmax 2e-12, schematic: every droop figure within 0.2 percentage points; again on
the second cut of the TIA, 2026-12-20: within 0.10 points, LA output 2.600 % against 2.634 %).
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import UI, BenchError, figure, main, measures, read_wrdata, run_ngspice, started_from_op  # noqa: E402
from sources import pd_pwl, prbs7_bits  # noqa: E402
from tia_ac import C_PD_LR, F_LOW, I_MEAN_LR, HAND_CODE, frontend  # noqa: E402

IPP = 20e-6            # long reach, 20 uApp
T_EDGE = 100e-12       # photocurrent edges, 0-100 %
T_START = 2e-9         # mean photocurrent until here
PRBS_SEED = 0x7F
N_PRBS = 127
RUN = 72               # identical bits
SKIP = 7               # PRBS7's longest run: the run's start level is its highest over bits 1..SKIP+1
REF_FIRST = 16         # reference bits REF_FIRST..126: the first bits carry the switch-on from the mean
TAIL = 2               # bits of the opposite value after the run, so its last bit has a trailing edge
TMAX = 10e-12          # largest transient step
PHASE_STEP = UI / 40
PHASE_SPAN = 3 * UI
NODES = {"tia": -1, "s2d": +1, "la": +1}    # polarity: the sign that makes a one positive


def pattern(value, seed=PRBS_SEED):
    """PRBS7 bits, one separator bit if needed, RUN identical bits of value, TAIL opposite bits.

    Returns (bits, run_first): bits[run_first:run_first + RUN] is the run."""
    bits = prbs7_bits(N_PRBS, seed)
    if bits[-1] == value:
        bits.append(1 - value)
    first = len(bits)
    return bits + [value] * RUN + [1 - value] * TAIL, first


def samples(t, v, bits_count, t0, ui, phase):
    """v at t0 + n ui + phase for n = 0..bits_count-1; fails where the waveform does not reach."""
    when = t0 + np.arange(bits_count) * ui + phase
    if len(t) < 2 or when[0] < t[0] or when[-1] > t[-1]:
        raise BenchError(f"the waveform ({t[0] if len(t) else 0:.3g} to {t[-1] if len(t) else 0:.3g} s) "
                         f"does not hold every bit's sample ({when[0]:.3g} to {when[-1]:.3g} s)")
    return np.interp(when, t, v)


def best_phase(t, v, bits, t0, ui, ref, sign, step=PHASE_STEP, span=PHASE_SPAN):
    """The phase in [0, span) where min(ones) - max(zeros) over bits[ref[0]:ref[1]] is largest."""
    b = np.asarray(bits)
    sel = np.zeros(len(b), bool)
    sel[ref[0]:ref[1]] = True
    if (b[sel] == 1).sum() < 8 or (b[sel] == 0).sum() < 8:
        raise BenchError("the reference holds too few ones or zeros")
    best = (-np.inf, None)
    for phase in np.arange(0.0, span, step):
        when_last = t0 + (ref[1] - 1) * ui + phase
        if when_last > t[-1]:
            break
        s = sign * samples(t, v, ref[1], t0, ui, phase)[ref[0]:]
        bb = b[ref[0]:ref[1]]
        height = s[bb == 1].min() - s[bb == 0].max()
        if height > best[0]:
            best = (height, phase)
    if best[1] is None or not best[0] > 0:
        raise BenchError(f"the reference's eye is closed (best opening {best[0]:.3g})")
    return best[1], best[0]


def droop(t, v, bits, run_first, t0, ui, sign, ref_first=REF_FIRST, run=RUN, skip=SKIP):
    """Droop of one node (see the module text): returns dict(droop_pct, level, phase, height)."""
    b = np.asarray(bits)
    if run_first < ref_first + 16 or run_first + run > len(b):
        raise BenchError("the pattern has no reference before the run or no whole run")
    value = int(b[run_first])
    if not (b[run_first:run_first + run] == value).all() or b[run_first - 1] == value:
        raise BenchError("the run is not RUN identical bits after an opposite bit")
    if run <= skip:
        raise BenchError("the run is no longer than PRBS7's runs: no droop data")
    phase, height = best_phase(t, v, bits, t0, ui, (ref_first, run_first - 1), sign)
    s = sign * samples(t, v, run_first + run, t0, ui, phase)
    rb, rs = b[ref_first:run_first - 1], s[ref_first:run_first - 1]
    mean1, mean0 = rs[rb == 1].mean(), rs[rb == 0].mean()
    centre, level = (mean1 + mean0) / 2, (mean1 - mean0) / 2
    if not level > 0:
        raise BenchError("the reference's ones are not above its zeros")
    lv = (s[run_first:run_first + run] - centre) * (1 if value else -1)
    d = (lv[:skip + 1].max() - lv[skip:].min()) / level * 100
    if not math.isfinite(d):
        raise BenchError("droop not finite")
    return dict(droop_pct=float(d), level=float(level), phase=float(phase), height=float(height))


def deck(corner, value, with_ac, tmax=TMAX):
    bits, first = pattern(value)
    pwl = pd_pwl(bits, IPP, UI, T_START, T_EDGE, mean_lead=True)
    t_stop = T_START + len(bits) * UI
    lines = []
    for line in frontend(corner, HAND_CODE, I_MEAN_LR, C_PD_LR, trace=True):
        if line.startswith("Ipd "):
            lines += [f"* photocurrent: mean until {T_START * 1e9:g} ns, {N_PRBS} bits of PRBS7, "
                      f"{RUN} bits of {value}", f"Ipd 0 pd {pwl}",
                      "* ac probe (0 A at DC)", "Iac 0 pd dc 0 ac 1"]
        else:
            lines.append(line)
    ctl = [".control", "op"]
    if with_ac:
        ctl += ["ac dec 40 1e3 1e9"]
        for name, expr in (("tia", "v(tout)"), ("s2d", "v(sp) - v(sn)"), ("la", "v(lp) - v(ln)")):
            ctl += [f"let {name}_db = db(abs({expr}))",
                    f"meas ac {name}_mid find {name}_db at={F_LOW:g}",
                    f"let {name}_thr = {name}_mid - 3",
                    f"meas ac {name}_hp_hz when {name}_db={name}_thr rise=1"]
    ctl += [f"tran {tmax:g} {t_stop:.6g} 0 {tmax:g}",
            f"wrdata droop_{'ones' if value else 'zeros'}.dat v(tout) v(sp)-v(sn) v(lp)-v(ln)", ".endc", ".end"]
    text = "\n".join([f"* droop: 72 identical {'ones' if value else 'zeros'} after PRBS7, 20 uApp, "
                      f"long reach, code {HAND_CODE}, {corner.name}", *lines, *ctl]) + "\n"
    return text, bits, first, t_stop


def body(corner, tmax=TMAX):
    figures = {}
    for value, name in ((1, "ones"), (0, "zeros")):
        text, bits, first, t_stop = deck(corner, value, with_ac=(value == 1), tmax=tmax)
        log = run_ngspice(text, f"droop_{name}", corner.dir)
        started_from_op(log, f"droop ({name})")
        if value == 1:
            m = measures(log)
            for node in NODES:
                if f"{node}_hp_hz" not in m:
                    raise BenchError(f"{node}_hp_hz not measured")
                figures[f"{node}_hp_mhz"] = m[f"{node}_hp_hz"] / 1e6
        t, waves = read_wrdata(Path(corner.dir) / f"droop_{name}.dat")
        if t[-1] < t_stop * 0.999:
            raise BenchError(f"the {name} transient stopped at {t[-1]:.4g} s of {t_stop:.4g} s")
        for (node, sign), v in zip(NODES.items(), waves):
            r = droop(t, v, bits, first, T_START, UI, sign)
            figures[f"droop_{node}_{name}_pct"] = r["droop_pct"]
            if value == 1:
                figures[f"level_{node}_mv"] = r["level"] * 1e3
    for node in NODES:
        figures[f"droop_{node}_pct"] = max(figures[f"droop_{node}_ones_pct"], figures[f"droop_{node}_zeros_pct"])
    print(f"long_reach_code = {HAND_CODE}")
    for name in sorted(figures):
        figure(name, figures[name], "{:.3f}")


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tmax", type=float, default=TMAX,
                    help="largest transient step in s (default TMAX; a finer one checks the default)")
    args = ap.parse_args()
    main(lambda corner: body(corner, args.tmax))
