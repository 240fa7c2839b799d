#!/usr/bin/env python3
"""The anser-rx lane: PRBS7 from the long-reach photodiode through the trace, pad, TIA, S2D, LA,
quarter-rate interpolators and StrongARM samplers to the 1:2 demuxes, on transistors, in ngspice.

signoff runs it as bench `lane` (`make lane CORNER=tt`): the deck includes $SIGNOFF_HEADER (models,
temperature, vdd of the corner) and $SIGNOFF_NETLIST (every leaf block), and spice/rx_slice.sp on
top. The run starts from the operating point at the mean photocurrent (the photodiode's PWL holds
Ipp/2 until the data starts), with the hand-set codes below, open loop at 0 ppm.

Printed figures (each measured in this run, or the bench exits non-zero):
  bits            data bits compared with PRBS7 (captured from d[7:0] on ck311's rising edge)
  errors          bit errors among them; printed only when bits >= 127 and the stream aligned [R7]
  edge_checked, edge_errors
                  edge bits e[m] held against their data neighbours d[m-1], d[m] where those agree,
                  with the word alignment as built: e lags d by EDGE_LAG words (issue 4, case 2)
  eye_mvppd, eye_ui
                  inner eye of the LA output (the sampler input), folded on the sent bits
  power_mw        mean power of the IP's own supply over the compared window
  code_distance   the data slice's sampling instant from the eye centre, in codes (UI/16) [R3]
  cpu_s           CPU seconds of the bench [R10]

Development only (never in signoff): --standin BLOCKS swaps blocks for the behavioural stand-ins in
bench/standin/, and --dev CORNER runs without signoff in runs/lane-dev/.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from common import (UI, T, CODE, BenchError, Corner, cpu_seconds, fail, figure,  # noqa: E402
                    run_ngspice, solved_nodeset, started_from_op)
import sources  # noqa: E402
from tools import prbs  # noqa: E402

BLOCKS = ["pad_esd", "tia", "s2d", "la", "ckbuf", "pi", "sampler", "demux", "xfer", "bias"]

# ---- Hand-set codes (README "Lane codes" says how they were chosen) ----
REACH = 0            # TIA reach code, long reach: the code of bench tia_ac (README "Lane codes")
PHI = 6              # CDR phase: edge slice pie = PHI (README "Lane codes")
PID_OFFSET = 0       # mission offset; pid = PHI + 8 + offset (mod 64)

IPP = 20e-6          # photocurrent swing, long reach
C_PD = 300e-15       # long-reach photodiode
T_EDGE = 100e-12     # photocurrent edges 0-100 % (20-80 %: 60 ps)
T_START = 1.0e-9     # mean photocurrent held until here: the .op is at the mean
SEED = 0x5A          # PRBS7 start state (fixed)
N_BITS = 184         # bits sent: 17 or 18 words (136 or 144 bits) are compared after T_GUARD
T_GUARD = 18e-9      # words captured before this are dropped: the interpolators load their codes
                     # within 6 T of the start (their registers start as the .op left them) and the
                     # demux adds up to 2.1 words (notes/lane-startup-guard.md)
EDGE_LAG = 1         # the edge transfer costs one ck311 word (spice/xfer.sp): e of word n+1 pairs
                     # with d of word n, so the RTL delays d by one word (issue 4, case 2)
CLK_VPPD = 0.6       # quadrature clocks, open-circuit differential swing
CLK_CM = 0.8
CLK_EDGE = 100e-12   # 0-100 % (20-80 %: 60 ps)
T_CLK0 = 0.2e-9      # first rising edge of I
C_RTL = 5e-15        # estimated input load of the RTL on d, e, ck311


def gray(c):
    return c ^ (c >> 1)


def code_lines(prefix, value, width, supply):
    lines = []
    for bit in range(width - 1, -1, -1):
        level = "{vdd}" if (value >> bit) & 1 else "0"
        lines.append(f"V{prefix}{bit} {prefix}{bit} 0 {level}")
    return lines


def deck(corner_includes, bits, tstop, reach, pid, pie):
    pwl = sources.pd_pwl(bits, IPP, UI, T_START, T_EDGE)
    lines = [f"* anser-rx lane: PRBS7 {IPP*1e6:.0f} uApp, long reach, reach {reach}, pid {pid}, pie {pie}",
             corner_includes,
             f".include {ROOT / 'spice/rx_slice.sp'}",
             f".include {ROOT / 'bench/trace.sp'}",
             "* the IP's own supply; bench-side code lines and the reference use their own",
             "Vdd vdd 0 {vdd}",
             "Vbench vb 0 {vdd}",
             "Iref vb iref 50u",
             *sources.photodiode("pd", "pdn", C_PD, pwl),
             "Xtrace pdn pad lr_trace",
             *sources.clocks(T_CLK0, CLK_VPPD, CLK_CM, CLK_EDGE),
             *code_lines("reach", reach, 3, "vb"),
             *code_lines("pid", gray(pid), 6, "vb"),
             *code_lines("pie", gray(pie), 6, "vb"),
             "Xrx pad iref ckip ckin ckqp ckqn reach2 reach1 reach0 pid5 pid4 pid3 pid2 pid1 pid0",
             "+ pie5 pie4 pie3 pie2 pie1 pie0 d7 d6 d5 d4 d3 d2 d1 d0 e7 e6 e5 e4 e3 e2 e1 e0 ck311 vdd 0 rx_slice"]
    for net in [f"d{m}" for m in range(8)] + [f"e{m}" for m in range(8)] + ["ck311"]:
        lines.append(f"C_{net} {net} 0 {C_RTL:g}  $ estimated RTL input load")
    return "\n".join(lines) + "\n"


def control(tstop):
    vectors = (["v(xrx.lap)", "v(xrx.lan)", "v(ck311)"] + [f"v(d{m})" for m in range(8)]
               + [f"v(e{m})" for m in range(8)]
               + [f"v(xrx.dph{p})" for p in (0, 90, 180, 270)] + ["i(vdd)"])
    lines = [".options method=gear reltol=1e-3 gminsteps=0",
             ".control",
             "save " + " ".join(vectors),
             f"tran 5p {tstop:.4e}",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata lane.dat " + " ".join(vectors),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# The lane's operating point (notes/lane-transient-op.md). At DC the LA is balanced by its offset
# loop, so every sampler sees no input, and the flip-flops of the interpolators and demuxes hold
# whatever their clocks' levels leave them: hundreds of symmetric bistable loops, on which gmin and
# source stepping wander and fail at some corners and samples. So the op starts (.nodeset) with every
# storage loop in one definite, self-consistent state; the nodesets are released during the op and
# the solution is the circuit's own. Its node voltages then seed the transient.
LATCH_STATE = {
    # master holds 0, so the slave (fed by the master's inverse) holds 1 and q is 0
    "dmx_ff": {"m": 0, "mb": 1, "mf": 0, "sl": 1, "sf": 1},
    "xfr_ff": {"m": 0, "mb": 1, "mf": 0, "sl": 1, "sf": 1},
    "pi_dff": {"m1": 0, "m2": 1, "m3": 0, "s1": 1},
    # StrongARM precharged, set and reset paths idle, output latch holding 0
    "sampler": {"om": 1, "op": 1, "s": 0, "r": 0, "sb": 1, "rb": 1, "q": 0, "qb": 1},
}


def subcircuits(*texts):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in the texts."""
    found = {}
    for text in texts:
        lines = []
        for raw in text.splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw.strip() and not raw.lstrip().startswith("*"):
                lines.append(raw.split("$")[0])
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
            elif words[0].lower() == ".ends" and current:
                found[current[0]] = (current[1], current[2])
                current = None
            elif current and words[0][0] in "xX":
                plain = [w.lower() for w in words if "=" not in w]
                current[2].append((plain[0], plain[1:-1], plain[-1]))
    return found


def latch_nodeset(netlist_text, top_text, vdd):
    """.nodeset lines putting every storage loop under Xrx (rx_slice) in the LATCH_STATE state."""
    subs = subcircuits(netlist_text, top_text)
    ports, _ = subs["rx_slice"]
    top_nets = "pad iref ckip ckin ckqp ckqn reach2 reach1 reach0 pid5 pid4 pid3 pid2 pid1 pid0 " \
               "pie5 pie4 pie3 pie2 pie1 pie0 d7 d6 d5 d4 d3 d2 d1 d0 e7 e6 e5 e4 e3 e2 e1 e0 ck311 vdd 0"
    values = {}

    def walk(name, path, netmap):
        for inst, nodes, model in subs[name][1]:
            if model not in subs:
                continue
            inner_ports = subs[model][0]
            here = f"{path}.{inst}"
            mapping = {p: netmap.get(n, f"{path}.{n}") for p, n in zip(inner_ports, nodes)}
            if model in LATCH_STATE:
                for node, level in LATCH_STATE[model].items():
                    net = mapping.get(node, f"{here}.{node}")
                    if net not in ("0", "vdd"):
                        values[net] = level * vdd
            walk(model, here, mapping)

    walk("rx_slice", "xrx", dict(zip(ports, top_nets.split())))
    if not values and any(name in subs for name in LATCH_STATE):
        raise BenchError("no storage loop was found under rx_slice")
    if not values:   # behavioural stand-ins only (development)
        return ""
    return ".nodeset\n" + "\n".join(f"+ v({net})={value:.4g}" for net, value in values.items()) + "\n"


def operating_point(circuit, netlist, folder, vdd):
    """The lane's operating point at the mean photocurrent, as .nodeset lines for the transient."""
    seed = latch_nodeset(Path(netlist).read_text(), (ROOT / "spice" / "rx_slice.sp").read_text(), vdd)
    return solved_nodeset(circuit + seed, "lane_op", folder)


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation)."""
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def sample(t, v, times, level):
    return (np.interp(times, t, v) > level).astype(int)


def eye(t, vd, bits_tx, t_lo, t_hi):
    """Inner eye of vd folded on the sent bits: returns (height_v, width_ui, centre_delay_s).

    The delay D from a bit's start at the photodiode to the sampler input is searched on a grid of
    UI/64 over 0..24 UI; at each D the opening is min over sent ones minus max over sent zeros.
    """
    grid = 64
    start = T_START + np.arange(len(bits_tx)) * UI
    best = None
    delays = np.arange(0, 24 * grid) * UI / grid
    heights = np.full(len(delays), -np.inf)
    b = np.array(bits_tx)
    for i, d in enumerate(delays):
        when = start + d
        keep = (when > t_lo) & (when < t_hi)
        if keep.sum() < 100:
            continue
        v = np.interp(when[keep], t, vd)
        bk = b[keep]
        if bk.min() == bk.max():
            continue
        heights[i] = v[bk == 1].min() - v[bk == 0].max()
    i0 = int(np.argmax(heights))
    if not np.isfinite(heights[i0]) or heights[i0] <= 0:
        raise BenchError(f"eye closed: best opening {heights[i0]*1e3:.1f} mV")
    lo = i0
    while lo > 0 and heights[lo - 1] > 0:
        lo -= 1
    hi = i0
    while hi < len(heights) - 1 and heights[hi + 1] > 0:
        hi += 1
    width = (hi - lo + 1) / grid
    centre = delays[(lo + hi) // 2] if (hi - lo) % 2 == 0 else 0.5 * (delays[(lo + hi) // 2] + delays[(lo + hi) // 2 + 1])
    return heights[i0], min(width, 1.0), centre, delays, heights


def analyse(datfile, bits_tx, vdd, tstop, plot=None):
    with open(datfile) as stream:
        names = stream.readline().split()
    data = np.loadtxt(datfile, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        raise BenchError("the lane wrote no waveform")
    col = {name.lower(): data[:, k] for k, name in enumerate(names)}
    t = data[:, 0]
    if t[-1] < 0.99 * tstop:
        raise BenchError(f"the transient stopped at {t[-1]*1e9:.2f} ns of {tstop*1e9:.2f} ns")
    half = vdd / 2
    t_end = t[-1] - 0.5e-9

    # words: d and e captured on ck311's rising edge, as the RTL does
    edges = crossings(t, col["v(ck311)"], half, rising=True)
    edges = edges[(edges > T_GUARD) & (edges < t_end)]
    if len(edges) < 2:
        raise BenchError("ck311 has no rising edges in the compared window")
    period = np.median(np.diff(edges))
    if abs(period - 2 * T) > 0.02 * T:
        raise BenchError(f"ck311 period {period*1e12:.1f} ps, not {2*T*1e12:.1f} ps")
    d = np.array([sample(t, col[f"v(d{m})"], edges, half) for m in range(8)]).T   # words x 8
    e = np.array([sample(t, col[f"v(e{m})"], edges, half) for m in range(8)]).T
    rx = d.reshape(-1).tolist()
    bits = len(rx)
    if bits < 127:
        raise BenchError(f"only {bits} bits captured; at least 127 are needed [R7]")
    errors, compared, rotation = prbs.compare(rx)

    # edge bits against their data neighbours where those agree
    checked = wrong = 0
    for n in range(1, len(d) - EDGE_LAG):
        for m in range(8):
            before = d[n, m - 1] if m > 0 else d[n - 1, 7]
            if before == d[n, m]:
                checked += 1
                wrong += int(e[n + EDGE_LAG, m] != d[n, m])

    # eye at the sampler input
    vd = col["v(xrx.lap)"] - col["v(xrx.lan)"]
    height, width, centre, delays, heights = eye(t, vd, bits_tx, T_GUARD - 6e-9, t_end)

    # the data slice's sampling instants against the eye centre
    inst = np.concatenate([crossings(t, col[f"v(xrx.dph{p})"], half) for p in (0, 90, 180, 270)])
    inst = inst[(inst > T_GUARD) & (inst < t_end)]
    rel = (inst - T_START - centre) / UI
    offset = np.angle(np.mean(np.exp(2j * np.pi * rel))) / (2 * np.pi) * UI   # circular mean
    distance = offset / CODE

    window = (t > T_GUARD) & (t < t_end)
    tw, iw = t[window], col["i(vdd)"][window]
    power = -np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]) * vdd

    if plot:
        plot_eye(plot, t, vd, centre, bits_tx)
    return dict(bits=bits, errors=errors, compared=compared, edge_checked=checked, edge_errors=wrong,
                eye_mvppd=height * 1e3, eye_ui=width, power_mw=power * 1e3, code_distance=distance)


def plot_eye(path, t, vd, centre, bits_tx):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    t0 = T_START + centre - UI
    for n in range(30, len(bits_tx) - 2):
        a = t0 + n * UI
        keep = (t >= a) & (t <= a + 2 * UI)
        ax.plot((t[keep] - a) / UI, vd[keep] * 1e3, color="C0", lw=0.5, alpha=0.5)
    ax.set_xlabel("UI")
    ax.set_ylabel("LA output, mV differential")
    ax.set_title(os.environ.get("LANE_PLOT_TITLE", "lane eye at the sampler input"), fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def netlist_with_standins(folder, standins, source_netlist=None):
    """Development only: the cells, with some blocks swapped for bench/standin/ stand-ins."""
    text = []
    if source_netlist:
        whole = Path(source_netlist).read_text()
        for name in BLOCKS:
            if name in standins:
                continue
            match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", whole, re.M | re.S | re.I)
            if not match:
                raise BenchError(f"cell {name} is not in {source_netlist}")
            text.append(match.group(0))
    else:
        for name in BLOCKS:
            if name not in standins:
                text.append((ROOT / "spice" / f"{name}.sp").read_text())
    for name in standins:
        text.append((HERE / "standin" / f"{name}.sp").read_text())
    path = Path(folder) / "cells_standin.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--mode", choices=["lane"], default="lane")
    ap.add_argument("--standin", default="", help="development only: comma list of blocks, or 'all'")
    ap.add_argument("--dev", metavar="CORNER", help="development only: run without signoff")
    ap.add_argument("--plot", help="write an eye PNG here")
    ap.add_argument("--reach", type=int, default=REACH)
    ap.add_argument("--phi", type=int, default=PHI)
    a = ap.parse_args()
    standins = BLOCKS if a.standin == "all" else [s for s in a.standin.split(",") if s]
    unknown = [s for s in standins if s not in BLOCKS]
    if unknown:
        fail(f"unknown block(s) {unknown}")

    if a.dev:
        sys.path.insert(0, str(ROOT / "tools"))
        import ngrun
        folder = ROOT / "runs" / f"lane-dev-{a.dev}"
        folder.mkdir(parents=True, exist_ok=True)
        if a.dev not in ngrun.corners():
            fail(f"unknown corner {a.dev}")
        (folder / "header.spice").write_text(ngrun.header(a.dev))
        (folder / ".spiceinit").write_text(ngrun.spiceinit())
        vdd = ngrun.corners()[a.dev]["vdd"]
        net = netlist_with_standins(folder, standins)
        netlist = net
        includes = f".include {folder / 'header.spice'}\n.include {net}"
    else:
        corner = Corner()
        folder, vdd = corner.dir, corner.vdd
        if standins:
            net = netlist_with_standins(folder, standins, corner.netlist)
            netlist = net
            includes = f".include {corner.header}\n.include {net}"
        else:
            netlist = corner.netlist
            includes = corner.includes()
    for name in BLOCKS:
        if name not in standins and not (ROOT / "spice" / f"{name}.sp").exists():
            fail(f"block file spice/{name}.sp is missing")

    bits_tx = prbs.prbs7_bits(N_BITS, SEED)
    tstop = T_START + N_BITS * UI
    pid = (a.phi + 8 + PID_OFFSET) % 64
    pie = a.phi % 64
    try:
        circuit = deck(includes, bits_tx, tstop, a.reach, pid, pie)
        nodeset = operating_point(circuit, netlist, folder, vdd)
        started_from_op(run_ngspice(circuit + nodeset + control(tstop), "lane", folder), "lane")
        r = analyse(Path(folder) / "lane.dat", bits_tx, vdd, tstop, a.plot)
    except (BenchError, prbs.NoAlignment) as error:
        fail(str(error))
    if standins:
        print(f"standins = {len(standins)}")
    figure("bits", r["bits"], "{:d}")
    figure("errors", r["errors"], "{:d}")
    figure("edge_checked", r["edge_checked"], "{:d}")
    figure("edge_errors", r["edge_errors"], "{:d}")
    figure("eye_mvppd", r["eye_mvppd"], "{:.1f}")
    figure("eye_ui", r["eye_ui"], "{:.3f}")
    figure("power_mw", r["power_mw"], "{:.2f}")
    figure("code_distance", r["code_distance"], "{:.2f}")
    figure("cpu_s", cpu_seconds(), "{:.1f}")


if __name__ == "__main__":
    main()
