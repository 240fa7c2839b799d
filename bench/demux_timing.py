#!/usr/bin/env python3
"""Bench demux_timing [R1, R2]: setup and hold of every retime stage of both slices and of the edge
transfer, from the waveforms of one transistor run per case; the demux's clk-to-q for the RTL's SDC.

Circuit (schematic, cells ckbuf pi sampler demux xfer bias): the bench's quadrature clocks -> ckbuf ->
data and edge pi (bias.out3/out4/out5 from 50 uA into bias.iref) -> four data and four edge samplers
-> demux (data, cksplit = its own ck311) and demux (edge, cksplit = the data ck311) -> xfer. Wire
loads as in rx_slice. Each sampler's input is its own PRBS7, advanced on the falling edge of that
sampler's clock (bench-side XSPICE), so it is steady around every decision whatever the clocks'
absolute delay: data samplers at 400 mVppd (fastest clk-to-q, hold), edge samplers at 1 mV
differential (slowest clk-to-q, setup) and common mode 0.75 V.

Cases: interpolator codes at quadrant boundaries, with the edge slice leading by the ends of the
offset range: (pie, pid) = (16, 16): offset -8, edge leads by 0 codes; (16, 31): offset +7, 15 codes.
(The mission offset 0 lies between them; each case costs ~14 CPU minutes at ss, so it is not run.)

Margin of a stage: for every crossing (vdd/2) of a flop's D net after the pipeline has filled,
setup = next capturing clock edge - crossing, hold = crossing - last capturing clock edge, the clock
taken at the flop's own clock pin (rising edge at vdd/2). Stages: s1 (retime), div (divider chain),
s2 (1:2 and re-capture), s3 (launch on ck311 falling), xfer (capture on ck311 rising, launch on ck311
falling). The bench also checks that each word holds the samples it should: d word n = samples
8n..8n+7 of the data slice, e word n+1 (after the transfer) = the edge samples of the same periods.

Figures (per case the worst is kept): setup_<stage>_<slice>_ps, hold_<stage>_<slice>_ps,
setup_xfer_ps, hold_xfer_ps, worst_setup_ps, worst_hold_ps (over s1, div, s2, s3 of both slices),
tcq_sampler_edge_max_ps, tcq_sampler_data_min_ps, tcq_d_min_ps, tcq_d_max_ps, tcq_e_min_ps,
tcq_e_max_ps (from ck311's falling edge at its pin to d / e_out), word_errors, e_word_lag.

    signoff sim signoff/rx.toml demux_timing --corner tt
    Each case first solves its operating point with a plain op and starts the transient from it
    (bench/common.py solved_nodeset; notes/demux-timing-start.md).
    (design time only: --bench-clocks replaces ckbuf + pi by ideal CMOS phases, 40 ps edges)
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import (ROOT, T, UI, CODE, BenchError, Corner, figure, main, run_ngspice,  # noqa: E402
                    solved_nodeset, started_from_op)
import sources  # noqa: E402

CASES = [(16, 16), (16, 31)]               # (pie, pid)
N_PERIODS = 14                             # run length in 622.08 MHz periods
T_FILL = 6 * T                             # crossings before this are the pipeline filling: not judged
CLK_VPPD, CLK_CM, CLK_EDGE, T_CLK0 = 0.6, 0.8, 100e-12, 0.2e-9
OD_DATA, VCM_DATA = 0.4, 0.95              # differential peak-to-peak swing, common mode
OD_EDGE, VCM_EDGE = 2e-3, 0.75              # +-1 mV differential
C_PIN = 5e-15                              # estimated RTL input load on d, e, ck311
C_PH = 20e-15                              # estimated wire load of each phase line (as rx_slice)
SEEDS = [0x5A, 0x33, 0x47, 0x1D, 0x6C, 0x2B, 0x71, 0x0F]   # PRBS7 start states, one a sampler


def gray(c):
    return c ^ (c >> 1)


def prbs_lines(name, clk, inp, inn, seed, od, vcm, vh):
    """A PRBS7 (x^7 + x^6 + 1) stepped on clk's falling edge, driving inp/inn at vcm +- od/4."""
    lines = [f"A{name}c [{clk}] [{name}_ck] dt_adc{vh}"]
    lines.append(f"A{name}n {name}_ck {name}_ckn dt_inv")
    for k in range(7):
        bit = (seed >> k) & 1
        src = f"{name}_fb" if k == 0 else f"{name}_s{k - 1}"
        lines.append(f"A{name}f{k} {src} {name}_ckn NULL NULL {name}_s{k} NULL dt_ff{bit}")
    lines.append(f"A{name}x [{name}_s5 {name}_s6] {name}_fb dt_xor")
    lines.append(f"A{name}d [{name}_s6] [{name}_a] dt_dac")
    lines.append(f"B{name}p {inp} 0 V={vcm:g} + {od / 2:g}*(v({name}_a) - 0.5)")
    lines.append(f"B{name}m {inn} 0 V={vcm:g} - {od / 2:g}*(v({name}_a) - 0.5)")
    return lines


def deck(corner, case, bench_clocks, wrfile):
    pie, pid = case
    vdd = corner.vdd
    vh = f"{vdd / 2:.4f}".replace(".", "p")
    lines = [f"* demux_timing: pie {pie}, pid {pid}, corner {corner.name}", corner.includes(),
             "Vdd vdd 0 {vdd}", "Vbench vb 0 {vdd}"]
    if bench_clocks:
        lead = ((pid - pie) % 64) * CODE
        lines.append(f"* ideal CMOS phases (design time), edge slice leads by {lead * 1e12:.0f} ps")
        for sl, shift in (("d", 0.0), ("e", -lead)):
            for k, p in enumerate((0, 90, 180, 270)):
                td = 1e-9 + shift + k * T / 4 - 20e-12
                lines.append(f"V{sl}ph{p} {sl}ph{p} 0 PULSE(0 {{vdd}} {td:.6g} 40p 40p {T / 2 - 40e-12:.6g} {T:.6g})")
    else:
        lines += ["Iref vb iref 50u",
                  "Xbias iref ib0 ib1 ib2 ib_ck ib_pid ib_pie vdd 0 bias",
                  "* bias outputs of the blocks not in this bench: 10 kohm to ground (bench side)",
                  "Rb0 ib0 0 10k", "Rb1 ib1 0 10k", "Rb2 ib2 0 10k",
                  *sources.clocks(T_CLK0, CLK_VPPD, CLK_CM, CLK_EDGE),
                  "Xck ckip ckin ckqp ckqn ip in qp qn vdd 0 ib_ck ckbuf"]
        for n in ("ip", "in", "qp", "qn"):
            lines.append(f"Cw_{n} {n} 0 20f  $ estimated wire load, ckbuf to both pi slices")
        for sl, code in (("d", pid), ("e", pie)):
            g = gray(code)
            for bit in range(5, -1, -1):
                lines.append(f"V{sl}c{bit} {sl}c{bit} 0 {'{vdd}' if (g >> bit) & 1 else '0'}")
            cpins = " ".join(f"{sl}c{b}" for b in range(5, -1, -1))
            lines.append(f"Xpi{sl} ip in qp qn {cpins} {sl}ph0 {sl}ph90 {sl}ph180 {sl}ph270 vdd 0 ib_pi{sl} pi")
    for sl in ("d", "e"):
        for p in (0, 90, 180, 270):
            lines.append(f"Cw_{sl}ph{p} {sl}ph{p} 0 {C_PH:g}  $ estimated wire load, pi to samplers and demux")
    # samplers and their inputs
    for sl, od, vcm, base in (("d", OD_DATA, VCM_DATA, 0), ("e", OD_EDGE, VCM_EDGE, 4)):
        for k, p in enumerate((0, 90, 180, 270)):
            lines += prbs_lines(f"{sl}g{k}", f"{sl}ph{p}", f"{sl}inp{k}", f"{sl}inn{k}", SEEDS[base + k], od, vcm, vh)
            lines.append(f"Xs{sl}{k} {sl}inp{k} {sl}inn{k} {sl}ph{p} {sl}q{k} {sl}qb{k} vdd 0 sampler")
    lines += ["Xdd dq0 dq1 dq2 dq3 dph0 dph90 dph180 dph270 ck311 d7 d6 d5 d4 d3 d2 d1 d0 ck311 vdd 0 demux",
              "Xde eq0 eq1 eq2 eq3 eph0 eph90 eph180 eph270 ck311 ei7 ei6 ei5 ei4 ei3 ei2 ei1 ei0 ck311e vdd 0 demux",
              "Xxf ei7 ei6 ei5 ei4 ei3 ei2 ei1 ei0 ck311e ck311 e7 e6 e5 e4 e3 e2 e1 e0 vdd 0 xfer"]
    for net in [f"d{m}" for m in range(8)] + [f"e{m}" for m in range(8)] + ["ck311"]:
        lines.append(f"C_{net} {net} 0 {C_PIN:g}  $ estimated RTL input load")
    lines += [f".model dt_adc{vh} adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)",
              ".model dt_inv d_inverter(rise_delay=1p fall_delay=1p)",
              ".model dt_xor d_xor(rise_delay=1p fall_delay=1p)",
              ".model dt_ff0 d_dff(clk_delay=10p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)",
              ".model dt_ff1 d_dff(clk_delay=10p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)",
              ".model dt_dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)"]
    vecs = probe_nets()
    lines += [".options method=gear reltol=1e-3",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 2p {N_PERIODS * T + 1e-9:.6g}",
              f"wrdata {wrfile} " + " ".join(f"v({v})" for v in vecs),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


PH = ("ph0", "ph90", "ph180", "ph270")


def stage_list():
    """(stage, slice, D net, clock net whose rising edge captures) for every flop."""
    rows = []
    for sl, x in (("data", "xdd"), ("edge", "xde")):
        s = sl[0]
        for k in range(4):
            rows.append(("s1", sl, f"{s}q{k}", f"{s}{PH[(k + 2) % 4]}"))
        rows.append(("div", sl, f"{x}.nsplit", f"{s}ph0"))
        for k, src in enumerate(("div0", "div90", "div180"), start=1):
            rows.append(("div", sl, f"{x}.{src}", f"{s}{PH[k]}"))
        for k, dv in enumerate(("div0", "div90", "div180", "div270")):
            rows.append(("s2", sl, f"{x}.r{k}", f"{x}.{dv}b"))
            rows.append(("s2", sl, f"{x}.r{k}", f"{x}.{dv}"))
            rows.append(("s2", sl, f"{x}.f{k}", f"{x}.{dv}"))
        for k in range(4):
            rows.append(("s3", sl, f"{x}.a{k}", f"{x}.ck311ib"))
            rows.append(("s3", sl, f"{x}.g{k}", f"{x}.ck311ib"))
    for m in range(8):
        rows.append(("xfer", "edge", f"ei{m}", "xxf.ckt"))
        rows.append(("xfer", "edge", f"xxf.x{m}", "xxf.ckc"))
    return rows


def probe_nets():
    nets = ["ck311", "ck311e"] + [f"d{m}" for m in range(8)] + [f"e{m}" for m in range(8)]
    for s in ("d", "e"):
        nets += [f"{s}{p}" for p in PH] + [f"{s}inp{k}" for k in range(4)] + [f"{s}inn{k}" for k in range(4)]
    for row in stage_list():
        nets += [row[2], row[3]]
    seen, out = set(), []
    for n in nets:
        if n not in seen:
            seen.add(n)
            out.append(n)
    return out


def crossings(t, v, level, rising=None):
    above = v > level
    idx = np.nonzero(above[:-1] != above[1:])[0]
    out = []
    for i in idx:
        up = bool(above[i + 1])
        if rising is not None and up != rising:
            continue
        t0 = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        out.append(t0)
    return np.array(out)


def analyse(corner, wrfile, case, bench_clocks):
    data = np.loadtxt(wrfile, skiprows=1)
    names = open(wrfile).readline().split()
    if data.ndim != 2 or data.shape[0] < 100:
        raise BenchError(f"{wrfile} holds no waveform")
    col = {n.lower(): i for i, n in enumerate(names)}
    t = data[:, 0]
    vh = corner.vdd / 2

    def w(net):
        key = f"v({net})".lower()
        if key not in col:
            raise BenchError(f"{net} missing from {wrfile}")
        return data[:, col[key]]

    res = {}
    edges_cache = {}

    def clk_edges(net):
        if net not in edges_cache:
            edges_cache[net] = crossings(t, w(net), vh, rising=True)
        return edges_cache[net]

    for stage, sl, dnet, cnet in stage_list():
        key = stage if stage == "xfer" else f"{stage}_{sl}"
        ce = clk_edges(cnet)
        if len(ce) < 3:
            raise BenchError(f"clock {cnet} has {len(ce)} rising edges")
        for td in crossings(t, w(dnet), vh):
            if td < T_FILL:
                continue
            before, after = ce[ce <= td], ce[ce > td]
            if len(before) == 0 or len(after) == 0:
                continue
            s, h = after[0] - td, td - before[-1]
            old = res.get(key, (math.inf, math.inf, 0))
            res[key] = (min(old[0], s), min(old[1], h), old[2] + 1)
    # sampler clk-to-q and the sampled bits
    bits = {}
    sampler_err = [0]
    tcq = {"d": [], "e": []}
    for s in ("d", "e"):
        seq = []
        for k, p in enumerate(PH):
            ce = clk_edges(f"{s}{p}")
            diff = w(f"{s}inp{k}") - w(f"{s}inn{k}")
            qx = crossings(t, w(f"{s}q{k}"), vh)
            qv = w(f"{s}q{k}")
            for tc in ce:
                if tc + T / 2 > t[-1]:
                    continue
                i, j = np.searchsorted(t, tc), np.searchsorted(t, tc + T / 2 - 20e-12)
                # the sampler's decision (q just before the clock falls) is what the demux must carry;
                # a decision against the input's sign is counted apart (sampler_errors)
                seq.append((tc, k, int(qv[j] > vh)))
                if tc > T_FILL and int(qv[j] > vh) != int(diff[i] > 0):
                    sampler_err[0] += 1
                after = qx[(qx > tc) & (qx < tc + T / 2)]
                if tc > T_FILL / 3 and len(after):
                    tcq[s].append(after[0] - tc)
        bits[s] = sorted(seq)
    if not tcq["d"] or not tcq["e"]:
        raise BenchError("no sampler output transitions found")
    # words: launched on ck311 falling, read half a ck311 period later (the RTL's rising edge)
    cf = crossings(t, w("ck311"), vh, rising=False)
    cf = cf[(cf > T_FILL) & (cf + T < t[-1])]
    if len(cf) < 3:
        raise BenchError(f"only {len(cf)} ck311 falling edges after the pipeline fill")

    def words(prefix):
        out = []
        for tc in cf:
            i = np.searchsorted(t, tc + T)
            out.append([int(w(f"{prefix}{m}")[i] > vh) for m in range(8)])
        return np.array(out)

    dw, ew = words("d"), words("e")

    def align(wd, seq, tmax):
        """Index n0 with word[j][m] = seq[n0 + 8 j + m] for every word (None if there is none)."""
        b = [x[2] for x in seq]
        for n0 in range(0, len(b) - 8 * len(wd) + 1):
            if all(list(wd[j]) == b[n0 + 8 * j:n0 + 8 * j + 8] for j in range(len(wd))):
                return n0
        return None

    n0d = align(dw, bits["d"], None)
    n0e = align(ew, bits["e"], None)
    errors = 0
    if n0d is None:
        errors += 1
    if n0e is None:
        errors += 1
    lag = math.nan
    if n0d is not None and n0e is not None:
        # the data sample that the word's first edge sample precedes: same period, same sampler
        te = bits["e"][n0e][0]
        td_all = np.array([x[0] for x in bits["d"]])
        j = int(np.searchsorted(td_all, te - 20e-12))
        if bits["d"][j][1] != bits["e"][n0e][1]:
            errors += 1
        lag = (n0d - j) / 8.0
    # tcq of the words from ck311's falling edge at its pin
    tq = {}
    for prefix in ("d", "e"):
        vals = []
        for m in range(8):
            x = crossings(t, w(f"{prefix}{m}"), vh)
            for tc in cf:
                a = x[(x > tc) & (x < tc + T)]
                if len(a):
                    vals.append(a[0] - tc)
        if not vals:
            raise BenchError(f"no transitions on {prefix}7..{prefix}0")
        tq[prefix] = (min(vals), max(vals))
    return res, tcq, tq, errors, lag, len(dw), sampler_err[0]


def body(corner, bench_clocks=False, cases=CASES):
    worst = {}
    tcq_e_max, tcq_d_min = 0.0, math.inf
    tqd, tqe = [math.inf, 0.0], [math.inf, 0.0]
    errors, lags, nwords, serrors = 0, [], 0, 0
    for case in cases:
        name = f"demux_timing_{case[0]}_{case[1]}"
        wrfile = f"{name}.txt"
        text = deck(corner, case, bench_clocks, wrfile)
        cut = text.index(".control")
        nodeset = solved_nodeset(text[:cut], f"{name}_op", corner.dir)
        started_from_op(run_ngspice(text[:cut] + nodeset + text[cut:], name, corner.dir), name)
        res, tcq, tq, err, lag, nw, serr = analyse(corner, Path(corner.dir) / wrfile, case, bench_clocks)
        for k, (s, h, n) in res.items():
            old = worst.get(k, (math.inf, math.inf, 0))
            worst[k] = (min(old[0], s), min(old[1], h), old[2] + n)
        tcq_e_max = max(tcq_e_max, max(tcq["e"]))
        tcq_d_min = min(tcq_d_min, min(tcq["d"]))
        tqd = [min(tqd[0], tq["d"][0]), max(tqd[1], tq["d"][1])]
        tqe = [min(tqe[0], tq["e"][0]), max(tqe[1], tq["e"][1])]
        errors += err
        lags.append(lag)
        nwords += nw
        serrors += serr
        print(f"* case pie {case[0]} pid {case[1]}: word errors {err}, e word lag {lag}", flush=True)
    need = [f"{st}_{sl}" for st in ("s1", "div", "s2", "s3") for sl in ("data", "edge")] + ["xfer"]
    for k in need:
        if k not in worst or worst[k][2] == 0:
            raise BenchError(f"stage {k}: no data transitions measured")
    for k in need:
        figure(f"setup_{k}_ps", worst[k][0] * 1e12, "{:.1f}")
        figure(f"hold_{k}_ps", worst[k][1] * 1e12, "{:.1f}")
    demux = [k for k in need if k != "xfer"]
    figure("worst_setup_ps", min(worst[k][0] for k in demux) * 1e12, "{:.1f}")
    figure("worst_hold_ps", min(worst[k][1] for k in demux) * 1e12, "{:.1f}")
    figure("tcq_sampler_edge_max_ps", tcq_e_max * 1e12, "{:.1f}")
    figure("tcq_sampler_data_min_ps", tcq_d_min * 1e12, "{:.1f}")
    figure("tcq_d_min_ps", tqd[0] * 1e12, "{:.1f}")
    figure("tcq_d_max_ps", tqd[1] * 1e12, "{:.1f}")
    figure("tcq_e_min_ps", tqe[0] * 1e12, "{:.1f}")
    figure("tcq_e_max_ps", tqe[1] * 1e12, "{:.1f}")
    figure("words_checked", nwords, "{:.0f}")
    figure("word_errors", errors, "{:.0f}")
    figure("sampler_errors", serrors, "{:.0f}")
    if any(not math.isfinite(x) for x in lags) or len(set(lags)) != 1:
        raise BenchError(f"edge word lag not measured or not the same in every case: {lags}")
    figure("e_word_lag", lags[0], "{:.0f}")


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--bench-clocks", action="store_true",
                    help="design time only: ideal CMOS phases in place of ckbuf + pi")
    ap.add_argument("--case", action="append", default=[],
                    help="design time only: PIE,PID in place of the three cases")
    a = ap.parse_args()
    cases = [tuple(int(x) for x in c.split(",")) for c in a.case] or CASES
    main(lambda corner: body(corner, a.bench_clocks, cases))
