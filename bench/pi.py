#!/usr/bin/env python3
"""Bench pi: both interpolator slices, all 64 codes each, in one stepped transient [R7].

Cells: ckbuf, pi (data and edge slice), bias. The bench sources 50 uA into bias.iref; bias.out3 feeds
ckbuf, out4 the data slice, out5 the edge slice. The quadrature clocks (622.08 MHz, Q lags I by 90 deg,
400 mVppd, common mode 0.8 V) come from pulse sources with 100 ps 0-100 % edges through 50 ohm.
Loads: each ph output 10 fF (StrongARM clock) + 10 fF (demux retime flops) + 20 fF (estimated wire
load); each ckbuf output 30 fF (estimated wire load to the two slices).

The Gray code pins (PWL, 50 ps edges) step every 4T: the data slice walks c = 0..63, the edge slice
c - 8 (56..63, 0..55), as in the lane (edge slice leads by 8 codes). tools/pi_read.py takes the one
ph0 rising edge of each code's settled window, measures its phase against the I input clock (the
sources' zero crossing), and gives nonmonotonic (backward steps over both slices), inl_deg (end-point
line: code 0 to code 64 = code 0 one period later), dnl_deg. Any code of either slice without an
edge ends the bench with an error.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import common  # noqa: E402
import pi_read  # noqa: E402

T = common.T
HOLD = 2 * T + T / 64   # one code on the pins: one /2 capture period plus the code's own delay step
T_START = 10 * T        # code 0 (data) / 56 (edge) from the operating point, loaded by then (<= 8T)
D_NOM = 660e-12         # I input crossing to ph0 rising at code 0, tt (bench pi, schematic); the pins
                        # switch half a period away, centred between the two slices (8 codes apart)
MARGIN = 150e-12        # the least distance of a pin edge from a capture edge that the run accepts
AMP = 0.2               # single-ended amplitude: 0.8 +- 0.1 V a pin = 400 mVppd
EDGE_IN = 100e-12       # clock sources' 0-100 % edges
EDGE_CODE = 50e-12      # code pins' edges
TMAX = 10e-12           # largest time step: edges of ~30 ps are resolved to ~1 ps at the crossing


def gray(c):
    return c ^ (c >> 1)


def pwl_bits(codes, t_code, vdd):
    """Six PWL sources' point lists (bit 5 first) for codes held from t_code[k]."""
    out = []
    for bit in range(5, -1, -1):
        level = [(gray(c) >> bit) & 1 for c in codes]
        pts = [(0.0, level[0] * vdd)]
        for k in range(1, len(codes)):
            if level[k] != level[k - 1]:
                pts.append((t_code[k] - EDGE_CODE / 2, level[k - 1] * vdd))
                pts.append((t_code[k] + EDGE_CODE / 2, level[k] * vdd))
        out.append(" ".join(f"{t:.6e} {v:.4g}" for t, v in pts))
    return out


def clock_source(name, node, td, sign, cm=0.8):
    lo, hi = cm - sign * AMP / 2, cm + sign * AMP / 2
    return (f"{name} {node} 0 pulse({lo:.4f} {hi:.4f} {td:.6e} {EDGE_IN:.3e} {EDGE_IN:.3e} "
            f"{T / 2 - EDGE_IN:.6e} {T:.6e})")


def clock_front():
    """Bias, the bench's quadrature clocks through 50 ohm, ckbuf and its estimated wire loads."""
    lines = ["iref vdd ib 50u",
             "xbias ib b0 b1 b2 b3 b4 b5 vdd 0 bias",
             clock_source("vip", "sip", 0.0, +1), clock_source("vin", "sin", 0.0, -1),
             clock_source("vqp", "sqp", T / 4, +1), clock_source("vqn", "sqn", T / 4, -1),
             "rip sip ckip 50", "rin sin ckin 50", "rqp sqp ckqp 50", "rqn sqn ckqn 50",
             "xck ckip ckin ckqp ckqn i_p i_n q_p q_n vdd 0 b3 ckbuf"]
    for net in ("i_p", "i_n", "q_p", "q_n"):
        lines += ["* estimated wire load, ckbuf to both slices", f"cw_{net} {net} 0 30f"]
    return lines


def slice_lines(tag, codes, t_code, vdd, supply):
    """One slice (tag d or e): its Gray-code pins stepped by the bench, and the pi on them."""
    lines = [f"v{tag}c{bit} {tag}c{bit} 0 pwl({pts})"
             for bit, pts in zip(range(5, -1, -1), pwl_bits(codes, t_code, vdd))]
    pins = " ".join(f"{tag}c{b}" for b in range(5, -1, -1))
    outs = " ".join(f"{tag}ph{p}" for p in (0, 90, 180, 270))
    lines.append(f"x{tag} i_p i_n q_p q_n {pins} {outs} {supply} 0 {'b4' if tag == 'd' else 'b5'} pi")
    return lines


def deck(corner, data_codes, edge_codes, t_code, t_stop):
    vdd = corner.vdd
    lines = [f"* bench pi: 64 codes of both slices in one stepped transient, corner {corner.name}",
             corner.includes(),
             f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}", f"vdde vdde 0 {vdd}",
             *clock_front()]
    for tag, codes in (("d", data_codes), ("e", edge_codes)):
        lines += slice_lines(tag, codes, t_code, vdd, f"vdd{tag}")
        for p in (0, 90, 180, 270):
            lines += ["* StrongARM sampler clock, demux retime flops, estimated wire load",
                      f"c{tag}s{p} {tag}ph{p} 0 10f", f"c{tag}m{p} {tag}ph{p} 0 10f", f"c{tag}w{p} {tag}ph{p} 0 20f"]
    # source stepping straight away: gmin stepping fails on the flip-flops' bistable loops (and says
    # so in the log, which the bench rightly counts as a failure); source stepping converges in ~9 s
    lines += [".options gminsteps=0", f".tran 5p {t_stop:.6e} 0 {TMAX:.3e}",
              ".control", "save v(dph0) v(eph0) v(xd.kd) v(xe.kd) vddd#branch vdde#branch vdd#branch", "run",
              "meas tran idd_data avg i(vddd) from=1n",
              "meas tran idd_edge avg i(vdde) from=1n",
              "meas tran idd_main avg i(vdd) from=1n",
              "wrdata pi_ph0.dat v(dph0) v(eph0) v(xd.kd) v(xe.kd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def body(corner):
    steps = list(range(64))
    t_ref = EDGE_IN / 2
    t0 = T_START + ((t_ref + D_NOM + T / 2 - T / 16 - T_START) % T)
    t_code = [t0 + k * HOLD for k in steps]
    data_codes = steps
    edge_codes = [(c - 8) % 64 for c in steps]
    t_stop = t_code[-1] + 7 * T + 50e-12
    log = common.run_ngspice(deck(corner, data_codes, edge_codes, t_code, t_stop), "pi", corner.dir)
    m = common.measures(log)
    for key in ("idd_data", "idd_edge", "idd_main"):
        if key not in m:
            raise common.BenchError(f"measure {key} missing")
    t, (ph_d, ph_e, kd_d, kd_e) = common.read_wrdata(corner.dir / "pi_ph0.dat")
    half = corner.vdd / 2
    margin = []
    for kd in (kd_d, kd_e):
        cap = pi_read.rising(t, kd, half)
        if len(cap) < t_stop / (2 * T) - 6:
            raise common.BenchError(f"a slice's /2 capture clock toggled {len(cap)} times")
        margin.append(min(min(abs(x - tc) for x in cap) for tc in t_code[1:]))
    if min(margin) < MARGIN:
        raise common.BenchError(f"a pin edge came {min(margin) * 1e12:.0f} ps from a capture edge: "
                                "the bench's timing assumption (D_NOM) does not hold at this corner")
    data = {"T": T, "t_ref": t_ref, "window": [6 * T, 7 * T],
            "slices": {"data": {"codes": data_codes, "t_code": t_code, "rise": pi_read.rising(t, ph_d, half)},
                       "edge": {"codes": edge_codes, "t_code": t_code, "rise": pi_read.rising(t, ph_e, half)}}}
    try:
        total, per = pi_read.analyse(data)
    except pi_read.ReaderError as error:
        raise common.BenchError(f"pi reader: {error}")
    for name, p in per.items():
        print(f"# {name} slice: nonmonotonic {p['nonmonotonic']}, inl {p['inl_deg']:.2f} deg, "
              f"dnl {p['dnl_deg']:.2f} deg; steps (ps): " + " ".join(f"{s:.1f}" for s in p["steps_ps"]))
    common.figure("nonmonotonic", total["nonmonotonic"], "{:.0f}")
    common.figure("inl_deg", total["inl_deg"], "{:.3f}")
    common.figure("dnl_deg", total["dnl_deg"], "{:.3f}")
    common.figure("delay_code0_ps", per["data"]["delay0_ps"], "{:.1f}")
    common.figure("capture_margin_ps", min(margin) * 1e12, "{:.0f}")
    common.figure("idd_data_ma", -m["idd_data"] * 1e3, "{:.3f}")
    common.figure("idd_edge_ma", -m["idd_edge"] * 1e3, "{:.3f}")
    common.figure("idd_ckbuf_bias_ma", -m["idd_main"] * 1e3, "{:.3f}")


if __name__ == "__main__":
    common.main(body)
