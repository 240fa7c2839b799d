#!/usr/bin/env python3
"""Bench pi: one interpolator slice through its own code path, all 64 codes, all four phases [R7, L3, L4].

Both slices are one netlist (spice/pi.sp) with equal loads (spice/rx_slice.sp), so one slice walked
through its code pins is enough here; bench pi_table gives both slices' tables with the lines driven
from the bench and the lane's loads, and is the reference for absolute delays. The deck is
bench/pi_table.py's clock path: the bias block fed 50 uA, the lane's quadrature clocks
(bench/pi_table.py lane_clocks(): the lane's sources, as the lane writes them) through 50 ohm into
ckbuf with rx_slice's wire loads, and the slice under test, the whole `pi` (synchroniser, decoder, line
registers, pi_core). To keep the bench at minutes, the other slice's mixers are left off ckbuf and
each phase carries capacitors in place of its sampler's clock (13 fF, bench/sampler.sp) and the demux's
cells (5 fF, estimated from the gates on the pin), with rx_slice's wire load: in bench pi_table's
design runs (runs/pi/table-tt, tt) those capacitors moved every delay alike by 1.7 and 0.6 ps, so
INL, monotonicity and spacing do not see them.

The Gray code pins (PWL, 50 ps edges) step every 2T + T/64, which follows the slice's own phase step,
so the pin edges stay a fixed distance from the slice's /2 capture edges (capture_margin_ps, checked in
the run). Code c is captured at the first capture edge e_c after its pins change, and its lines switch
at e_c + 4T (two synchroniser stages, then the line registers); it holds until e_c + 6T + T/64. The
reader (tools/pi_read.py) takes each phase's rising edge in [e_c + 5T + T/16, e_c + 6T + T/16): every
phase is read 1 to 2 periods after its lines switched. A +1 step settles over ~3 periods with up to
~5 ps of overshoot (bench/pi_table.py), so a phase read early in its window keeps up to ~3 ps of the
step: the same for every code, so it moves that phase's whole curve and shows in spacing_err_deg
(up to ~1 deg more than bench pi_table's settled spacing), hardly in INL.

TMAX 30 ps: against 10 ps the figures move by up to 0.15 deg at tt and ss (docs/blocks/pi.md), for 26 %
fewer time points than 20 ps. The code pins are behavioural pwl() sources: a PWL source's breakpoint at
every pin edge restarts ngspice's integration at first order and a tenth of the step.

Figures: nonmonotonic, inl_deg, dnl_deg (every phase, end-point line through code 0 and code 64),
spacing_err_deg (worst |spacing - 90 deg| over codes and the four spacings) [L4], delay_code0_ps (I
crossing at the source to ph0), capture_margin_ps, idd_slice_ma (the slice under test),
idd_clock_ma (bias and ckbuf), cpu_s. Any code without an edge of any phase ends the bench with an
error.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import common  # noqa: E402
import pi_read  # noqa: E402
import pi_table  # noqa: E402
from lane import T_CLK0  # noqa: E402

T = common.T
PHASES = pi_table.PHASES
HOLD = 2 * T + T / 64   # one code on the pins: one /2 capture period plus the code's own delay step
T_START = 8 * T         # code 0 from the operating point (loaded by 6T)
D_NOM = 700e-12         # I crossing at the source to the capture edge (ph0 at code 0 plus the divider
                        # and its buffers, tt); the pins switch half a period from it
MARGIN = 150e-12        # the least distance of a pin edge from a capture edge that the run accepts
READ = (5 * T + T / 16, 6 * T + T / 16)   # each code's window after its capture edge
EDGE_CODE = 50e-12      # code pins' edges
TMAX = 30e-12           # largest time step (checked against 10 ps, docs/blocks/pi.md)
TRTOL = 7               # ngspice's default (20 made no difference here: the step sits at TMAX)
PARTNER_CODE = 56       # the static partner slice's code (bench pi_step)
C_SAMPLER = 13e-15      # a sampler's clock pin (bench/sampler.sp)
C_DEMUX = 5e-15         # the demux's cells on a phase pin: one inverter and two flip-flops' clock gates (estimate)


def gray(c):
    return c ^ (c >> 1)


def pwl_bits(codes, t_code, vdd):
    """Six point lists (bit 5 first) for codes held from t_code[k], for behavioural sources' pwl() of
    time: the straight segments of a PWL source without its breakpoints, which restart ngspice's
    integration at first order and a tenth of the step at every corner."""
    out = []
    for bit in range(5, -1, -1):
        level = [(gray(c) >> bit) & 1 for c in codes]
        pts = [(0.0, level[0] * vdd)]
        for k in range(1, len(codes)):
            if level[k] != level[k - 1]:
                pts.append((t_code[k] - EDGE_CODE / 2, level[k - 1] * vdd))
                pts.append((t_code[k] + EDGE_CODE / 2, level[k] * vdd))
        pts.append((max(pts[-1][0], t_code[-1]) + 1e-6, pts[-1][1]))
        out.append(", ".join(f"{t:.6e}, {v:.4g}" for t, v in pts))
    return out


def clock_front(vdd):
    """Bias, the lane's quadrature clocks through 50 ohm, ckbuf and rx_slice's wire loads on its outputs."""
    lines = [f"vbench vb 0 {vdd}", "iref vb iref 50u",
             "xbias iref ib_tia ib_s2d ib_la ib_ck ib_pid ib_pie vdd 0 bias",
             *pi_table.lane_clocks(),
             "xck ckip ckin ckqp ckqn ip in qp qn vdd 0 ib_ck ckbuf"]
    for net, c in pi_table.slice_loads()["ck"].items():
        lines.append(f"cw_{net} {net} 0 {c:.4g}  $ rx_slice's estimated wire load, ckbuf to both slices")
    return lines


def slice_lines(tag, codes, t_code, vdd, supply, iref):
    """One slice (tag d or e): its Gray-code pins stepped by the bench, and the pi on them."""
    lines = [f"b{tag}c{bit} {tag}c{bit} 0 V=pwl(time, {pts})"
             for bit, pts in zip(range(5, -1, -1), pwl_bits(codes, t_code, vdd))]
    pins = " ".join(f"{tag}c{b}" for b in range(5, -1, -1))
    outs = " ".join(f"{tag}ph{p[2:]}" for p in PHASES)
    lines.append(f"x{tag} ip in qp qn {pins} {outs} {supply} 0 {iref} pi")
    return lines


def partner_lines(vdd):
    """The other slice beside ckbuf (bench pi_step): its pi_core with static lines at PARTNER_CODE,
    outputs on their wire loads."""
    lines = pi_table.lines_of(PARTNER_CODE)
    out = [f"vp_{n} p_{n} 0 {lines[n] * vdd}" for n in pi_table.LINE_ORDER]
    sig = " ".join(f"p_{n}" for n in pi_table.LINE_ORDER)
    out.append(f"xp ip in qp qn {sig} pph0 pph90 pph180 pph270 pdq pdqb vdd 0 ib_pie pi_core")
    out += [f"cpw{k} pph{k} 0 20f" for k in (0, 90, 180, 270)]
    return out


def deck(corner_includes, vdd, codes, t_code, t_stop, tmax, trtol=None):
    trtol = TRTOL if trtol is None else trtol
    wires = pi_table.slice_loads()
    lines = [f"* bench pi: one slice through its code pins, {len(codes)} codes, all four phases",
             corner_includes,
             f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}",
             *clock_front(vdd),
             *slice_lines("d", codes, t_code, vdd, "vddd", "ib_pid")]
    for p in PHASES:
        net = f"dph{p[2:]}"
        lines += [f"* {net}: a sampler's clock, the demux's cells (estimates), rx_slice's wire load",
                  f"cs_{net} {net} 0 {C_SAMPLER:.3g}", f"cm_{net} {net} 0 {C_DEMUX:.3g}",
                  f"cw_{net} {net} 0 {wires['d'][p]:.4g}"]
    vecs = "v(dph0) v(dph90) v(dph180) v(dph270) v(xd.kd)"
    # source stepping straight away: gmin stepping fails on the flip-flops' bistable loops
    lines += [f".options gminsteps=0 trtol={trtol:g}", f".tran 5p {t_stop:.6e} 0 {tmax:.3e}",
              ".control", f"save {vecs} vddd#branch vdd#branch", "run",
              "meas tran idd_slice avg i(vddd) from=1n",
              "meas tran idd_clock avg i(vdd) from=1n",
              f"wrdata pi_ph.dat {vecs}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def body(corner, tmax=TMAX, trtol=None):
    codes = list(range(64))
    t0 = T_START + ((T_CLK0 + D_NOM + T / 2 - T_START) % T)
    t_code = [t0 + k * HOLD for k in range(64)]
    t_stop = t_code[-1] + READ[1] + 2 * T + 50e-12
    log = common.run_ngspice(deck(corner.includes(), corner.vdd, codes, t_code, t_stop, tmax, trtol), "pi", corner.dir)
    m = common.measures(log)
    for key in ("idd_slice", "idd_clock"):
        if key not in m:
            raise common.BenchError(f"measure {key} missing")
    t, ys = common.read_wrdata(corner.dir / "pi_ph.dat")
    if len(ys) != 5 or t[-1] < t_stop - 1e-12:
        raise common.BenchError("pi_ph.dat does not hold the whole run")
    half = corner.vdd / 2
    cap = pi_read.rising(t, ys[4], half)
    if len(cap) < t_stop / (2 * T) - 6:
        raise common.BenchError(f"the slice's /2 capture clock toggled {len(cap)} times")
    captured = []
    margin = min(min(abs(x - tc) for x in cap) for tc in t_code[1:])
    if margin < MARGIN:
        raise common.BenchError(f"a pin edge came {margin * 1e12:.0f} ps from a capture edge: "
                                "the bench's timing assumption (D_NOM) does not hold at this corner")
    for tc in t_code:
        after = [x for x in cap if x > tc]
        if not after:
            raise common.BenchError("no capture edge after a pin change")
        captured.append(after[0])
    rise = {p: pi_read.rising(t, y, half) for p, y in zip(PHASES, ys[:4])}
    data = {"T": T, "t_ref": T_CLK0, "window": list(READ),
            "slices": {"data": {"codes": codes, "t_code": captured, "rise": rise}}}
    try:
        total, per = pi_read.analyse(data)
    except pi_read.ReaderError as error:
        raise common.BenchError(f"pi reader: {error}")
    p = per["data"]
    for ph, f in p["phases"].items():
        print(f"# {ph}: nonmonotonic {f['nonmonotonic']}, inl {f['inl_deg']:.2f} deg, dnl {f['dnl_deg']:.2f} deg; "
              "steps (ps): " + " ".join(f"{s:.1f}" for s in f["steps_ps"]))
    common.figure("nonmonotonic", total["nonmonotonic"], "{:.0f}")
    common.figure("inl_deg", total["inl_deg"], "{:.3f}")
    common.figure("dnl_deg", total["dnl_deg"], "{:.3f}")
    common.figure("spacing_err_deg", total["spacing_err_deg"], "{:.3f}")
    common.figure("delay_code0_ps", p["delay0_ps"], "{:.1f}")
    common.figure("capture_margin_ps", margin * 1e12, "{:.0f}")
    common.figure("idd_slice_ma", -m["idd_slice"] * 1e3, "{:.3f}")
    common.figure("idd_clock_ma", -m["idd_clock"] * 1e3, "{:.3f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--tmax", type=float, default=TMAX * 1e12, help="largest time step, ps (step checks)")
    ap.add_argument("--trtol", type=float, default=TRTOL, help="ngspice's trtol (step checks)")
    a = ap.parse_args()
    corner = common.Corner()
    try:
        body(corner, a.tmax * 1e-12, a.trtol)
    except common.BenchError as error:
        common.fail(str(error))
    common.figure("cpu_s", common.cpu_seconds(), "{:.1f}")


if __name__ == "__main__":
    main()
