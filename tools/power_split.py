#!/usr/bin/env python3
"""The slice's supply current split by block: the transistor lane's own deck, with each block instance
of spice/rx_slice.sp fed through a 0 V source of its own.

Design time, at one corner, through signoff (a [[bench]] whose command is this script, run by
`signoff sim CONFIG BENCH --corner tt --samples 0`): $SIGNOFF_HEADER and $SIGNOFF_NETLIST are the
corner's models and the leaf blocks as signoff gives them to bench lane (the TIA extracted where the
configuration says so). Not in CI. The codes are given (--reach, --pie, --pid: e.g. those a lane run
printed), or found as bench lane finds them: block simulations, the model, long-reach training at
0 ppm (lane.trained_codes, about 200 CPU s more).

What it runs (bench/lane.py's functions, unchanged):
  1 the lane's staged operating point (lane.staged_op) on spice/rx_slice.sp as it is;
  2 one deck, lane.deck() with a probed copy of rx_slice (probe_top() below: every instance's vdd pin
    on a net of its own, fed from vdd by a 0 V source Vp_<instance>; nothing else changed), started
    from that .nodeset: its op (clocks static at their t = 0 levels: the static current alone), then
    the lane's transient with the lane's settings (TSTEP, TMAX = 30 ps, gear, reltol 1e-3, trtol 20;
    the lane's TMAX is checked against a 5 ps run in notes/lane-step.md, and this split's against its
    own 5 ps run, --tmax 5e-12 --trtol 7, in docs/datasheet.md) and the lane's PRBS7 at the codes given;
  3 each probe's current averaged over the lane's own power window (T_GUARD to the end less 0.5 ns,
    as lane.analyse() takes power_mw), times the corner's vdd.
The probes' sum is checked against the IP supply's own current i(vdd) (within 0.1 %, or the run
fails), and i(vdd)'s mean is printed as power_mw, to hold beside bench lane's power_mw at the same
codes. The bias block's vdd carries the 50 uA it sources into each block's iref pin (bias.sp), so
those currents are booked to bias; the bench's reference current and code pins have their own source
(Vbench) and are not counted, as in the lane.

Prints, for each instance x (pad, tia, s2d, la, ck, pid, pie, sd0..3, se0..3, dd, de, xf, bias):
  op_ma_<x>      its supply current at the op, mA
  mean_ma_<x>    its mean supply current over the window, mA
and by block (sum of its instances): op_mw_<block>, power_mw_<block> (mean), then power_mw (i(vdd)),
power_sum_mw (the probes), op_mw (i(vdd) at the op), cpu_s.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402
from common import BenchError, Corner, cpu_seconds, fail, figure, logical_lines, run_ngspice  # noqa: E402
from tools import prbs  # noqa: E402

SUM_TOLERANCE = 1e-3     # the probes' sum against i(vdd), relative


def probe_top(text, top="rx_slice"):
    """rx_slice's text with every instance's vdd pin on its own net vdd_<inst>, fed by Vp_<inst> from
    vdd. Returns (text, [(instance, cell)]). Raises BenchError when an instance does not have exactly
    one vdd node, or an element other than an instance touches vdd."""
    lines = logical_lines(text)
    out, probes, inside = [], [], False
    for line in lines:
        words = line.split()
        low = [w.lower() for w in words]
        if low[0] == ".subckt" and low[1] == top:
            inside = True
            out.append(line)
            continue
        if low[0] == ".ends" and inside:
            out += [f"Vp_{inst} vdd vdd_{inst} 0" for inst, _ in probes]
            inside = False
            out.append(line)
            continue
        if inside and not low[0].startswith("."):
            nodes = [w for w in low[1:] if "=" not in w]
            if low[0][0] == "x":
                at = [k for k, w in enumerate(nodes[:-1]) if w == "vdd"]
                if len(at) != 1:
                    raise BenchError(f"instance {words[0]} of {top} has {len(at)} vdd nodes, not one")
                inst = low[0]
                words[1 + at[0]] = f"vdd_{inst}"
                probes.append((inst, nodes[-1]))
                line = " ".join(words)
            elif "vdd" in nodes:
                raise BenchError(f"element {words[0]} of {top} touches vdd: its current would go unbooked")
        out.append(line)
    if not probes:
        raise BenchError(f"no instance found in subcircuit {top}")
    return "\n".join(out) + "\n", probes


def control(probes, tstop, tmax=lane.TMAX, trtol=lane.TRTOL):
    names = ["i(vdd)"] + [f"i(v.xrx.vp_{inst})" for inst, _ in probes]
    return "\n".join([
        f".options method={lane.METHOD} reltol={lane.RELTOL:g} trtol={trtol:g} gminsteps=0 srcsteps=0",
        ".control",
        "optran 1 0 0 0 1n 0",
        "save " + " ".join(names),
        "op",
        "echo split_op_begin",
        "print " + " ".join(names),
        "echo split_op_end",
        f"tran {lane.TSTEP:.4g} {tstop:.6e} 0 {tmax:.4g}",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata split.dat " + " ".join(names),
        ".endc",
        ".end"]) + "\n", names


def op_currents(log, names):
    """{vector: amps} printed between split_op_begin and split_op_end."""
    block = re.search(r"split_op_begin(.*?)split_op_end", log, re.S)
    if not block:
        raise BenchError("the split run's log holds no operating point print")
    found = {}
    for name in names:
        m = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", block.group(1), re.M | re.I)
        if not m:
            raise BenchError(f"the split run's op print lacks {name}")
        found[name] = float(m.group(1))
    return found


def window_means(datfile, names):
    """Mean of each vector over the lane's power window; returns ({vector: amps}, t_lo, t_hi)."""
    with open(datfile) as stream:
        header = [w.lower() for w in stream.readline().split()]
    data = np.loadtxt(datfile, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        raise BenchError("the split run wrote no waveform")
    col = {h: data[:, k] for k, h in enumerate(header)}
    missing = [n for n in names if n.lower() not in col]
    if missing:
        raise BenchError(f"the split run's waveform file lacks {missing}")
    t = data[:, 0]
    t_hi = t[-1] - 0.5e-9
    keep = (t > lane.T_GUARD) & (t < t_hi)
    if keep.sum() < 100:
        raise BenchError("the split run's power window holds fewer than 100 points")
    tw = t[keep]
    means = {}
    for n in names:
        iw = col[n.lower()][keep]
        means[n] = np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0])
    return means, lane.T_GUARD, t_hi


def split(corner, reach, pie, pid, tmax=lane.TMAX, trtol=lane.TRTOL):
    folder = Path(corner.dir)
    folder.mkdir(parents=True, exist_ok=True)
    top_text = (ROOT / "spice" / "rx_slice.sp").read_text()
    probed, probes = probe_top(top_text)
    probed_file = folder / "rx_slice_probed.sp"
    probed_file.write_text("* rx_slice with a 0 V supply probe on each instance (written by tools/power_split.py)\n"
                           + probed)
    bits_tx = prbs.prbs7_bits(lane.N_BITS, lane.SEED)
    tstop = lane.T_START + lane.N_BITS * lane.UI
    pins = lane.code_levels(reach, pid, pie)

    def circuit_of(stage, top_file):
        return lane.deck(corner.includes(), bits_tx, tstop, reach, pid, pie, stage, top_file)

    op = lane.staged_op(circuit_of, Path(corner.netlist).read_text(), folder, corner.vdd, pins, top_text)
    for stage, method, seeds, held in op.report:
        print(f"* op stage {stage}: {method}, {seeds} nodes seeded, {held} nets held", flush=True)
    ctl, names = control(probes, tstop, tmax, trtol)
    log = run_ngspice(circuit_of(None, probed_file) + op.nodeset + ctl, "split", folder)
    if re.search(r"gmin stepping|source stepping|transient op", log, re.I):
        raise BenchError("the split deck's op was not found by plain Newton from the staged .nodeset")
    at_op = op_currents(log, names)
    means, t_lo, t_hi = window_means(folder / "split.dat", names)
    print(f"* codes reach {reach}, pie {pie}, pid {pid}; window {t_lo*1e9:.2f} to {t_hi*1e9:.2f} ns; "
          f"TMAX {tmax*1e12:.0f} ps, trtol {trtol:g}", flush=True)

    total = -means["i(vdd)"]
    probe_sum = sum(means[f"i(v.xrx.vp_{inst})"] for inst, _ in probes)
    if not abs(probe_sum - total) <= SUM_TOLERANCE * abs(total):
        raise BenchError(f"the probes sum to {probe_sum*1e3:.4f} mA against i(vdd) {total*1e3:.4f} mA")
    by_cell_op, by_cell_mean = {}, {}
    for inst, cell in probes:
        name = inst[1:]
        i_op, i_mean = at_op[f"i(v.xrx.vp_{inst})"], means[f"i(v.xrx.vp_{inst})"]
        figure(f"op_ma_{name}", i_op * 1e3, "{:.4f}")
        figure(f"mean_ma_{name}", i_mean * 1e3, "{:.4f}")
        by_cell_op[cell] = by_cell_op.get(cell, 0.0) + i_op
        by_cell_mean[cell] = by_cell_mean.get(cell, 0.0) + i_mean
    for cell in by_cell_op:
        figure(f"op_mw_{cell}", by_cell_op[cell] * corner.vdd * 1e3, "{:.3f}")
        figure(f"power_mw_{cell}", by_cell_mean[cell] * corner.vdd * 1e3, "{:.3f}")
    figure("op_mw", -at_op["i(vdd)"] * corner.vdd * 1e3, "{:.3f}")
    figure("power_sum_mw", probe_sum * corner.vdd * 1e3, "{:.3f}")
    figure("power_mw", total * corner.vdd * 1e3, "{:.3f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--reach", type=int, help="TIA reach code the lane runs (with --pie and --pid; "
                    "without all three, the codes come from training as in bench lane)")
    ap.add_argument("--pie", type=int, help="edge interpolator code")
    ap.add_argument("--pid", type=int, help="data interpolator code")
    ap.add_argument("--tmax", type=float, default=lane.TMAX,
                    help="largest transient step, s (the lane's 30 ps; 5 ps with --trtol 7 for the step check)")
    ap.add_argument("--trtol", type=float, default=lane.TRTOL, help="ngspice trtol (the lane's 20)")
    a = ap.parse_args()
    given = [a.reach, a.pie, a.pid]
    if any(v is None for v in given) and any(v is not None for v in given):
        fail("give all three of --reach, --pie and --pid, or none (the codes from training)")
    corner = Corner()
    try:
        if a.reach is None:
            found = lane.trained_codes(corner, lane.Clock())
            print(f"* codes from training (model, {corner.name}): reach {found['reach']}, pie {found['pie']}, "
                  f"pid {found['pid']}", flush=True)
            a.reach, a.pie, a.pid = found["reach"], found["pie"], found["pid"]
        split(corner, a.reach, a.pie, a.pid, a.tmax, a.trtol)
    except (BenchError, prbs.NoAlignment) as error:
        fail(str(error))
    figure("cpu_s", cpu_seconds(), "{:.1f}")


if __name__ == "__main__":
    main()
