"""The lane's staged operating point without a simulator: the switch-level seeds of storage loops,
the cut of a subcircuit into a stage, and the refusal of an op that needed source stepping or the
pseudo-transient [L2].

The flip-flop below is a made-up transmission-gate master-slave cell written for these tests, in the
style of the project's own (two latches, each an inverter pair closed by a clocked gate).
"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import common  # noqa: E402
import lane  # noqa: E402

CELLS = """
.subckt t_inv a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XN y a vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends t_inv
.subckt t_tg a b gn gp vdd vss
XN a gn b vss sg13_lv_nmos w=0.3u l=0.13u
XP a gp b vdd sg13_lv_pmos w=0.3u l=0.13u
.ends t_tg
* master transparent while ck = 0, slave while ck = 1; q follows d at ck's rising edge
.subckt t_dff d q ck ckb vdd vss
XT1 d m1 ckb ck vdd vss t_tg
XI1 m1 m2 vdd vss t_inv
XI2 m2 m3 vdd vss t_inv
XT2 m3 m1 ck ckb vdd vss t_tg
XT3 m2 s1 ck ckb vdd vss t_tg
XI3 s1 q vdd vss t_inv
XI4 q qb vdd vss t_inv
XT4 qb s1 ckb ck vdd vss t_tg
.ends t_dff
* a register of two flops on pin d, and a divider (its own qb fed back) on the same clock
.subckt t_top d ck vdd vss
XCB ck ckb vdd vss t_inv
XR1 d r1 ck ckb vdd vss t_dff
XR2 r1 r2 ck ckb vdd vss t_dff
XDV dvb dv ck ckb vdd vss t_dff
XDI dv dvb vdd vss t_inv
XREF bias bias vss vss sg13_lv_nmos w=1u l=1u
.ends t_top
"""


def flat(top_line):
    net = common.Netlist(CELLS, top_line)
    devices = list(net.flatten())
    mos = [(k[4], n[0], n[1], n[2]) for p, k, n in devices if k.startswith("mos-")]
    analog, digital = common.node_classes(devices)
    scope = {x for t, d, g, s in mos for x in (d, g, s)} - analog
    return mos, scope, digital, analog


@pytest.mark.parametrize("d", [0, 1])
def test_flow_mode_loads_a_register_whatever_its_clock(d):
    """Every latch passes its input: both flops of the register hold the pin's level, clock unknown."""
    mos, scope, digital, _ = flat("X1 d ck vdd 0 t_top\n")
    value, picked, unknown = common.switch_level(mos, {"vdd": 1, "0": 0, "d": d}, scope, flow=True)
    for flop in ("x1.xr1", "x1.xr2"):
        assert value[f"{flop}.m1"] == d and value[f"{flop}.s1"] == 1 - d
    assert value["x1.r1"] == d and value["x1.r2"] == d


def test_a_divider_is_picked_and_the_register_is_not():
    """The divider's loop has no steady input: it is the only storage loop set by a pick."""
    mos, scope, digital, _ = flat("X1 d ck vdd 0 t_top\n")
    value, picked, unknown = common.switch_level(mos, {"vdd": 1, "0": 0, "d": 1}, scope, flow=True)
    assert picked and all(p.startswith("x1.xdv.") or p in ("x1.dv", "x1.dvb") for p in picked)


@pytest.mark.parametrize("ck", [0, 1])
def test_real_clock_level_gives_a_consistent_state(ck):
    """With the clock's level known, the holding latches keep what flow mode loaded and the
    transparent ones follow their inputs: every inverter's output is the inverse of its input."""
    mos, scope, digital, _ = flat("X1 d ck vdd 0 t_top\n")
    given = {"vdd": 1, "0": 0, "d": 1, "ck": ck}
    loaded, _, _ = common.switch_level(mos, given, scope, flow=True)
    value, picked, unknown = common.switch_level(mos, given, scope, stored=loaded)
    assert not [n for n in unknown if n in digital]
    level = {**value, **given}
    for t, d_, g, s in mos:
        if t == "n" and s == "0" and level.get(g) == 1:      # an on pull-down holds its drain low
            assert level.get(d_) == 0, (d_, g)


def test_diode_and_inverter_pairs_as_loops():
    mos = [("n", "b", "b", "0"),                       # diode-connected: no storage loop
           ("p", "y", "x", "vdd"), ("n", "y", "x", "0"),
           ("p", "x", "y", "vdd"), ("n", "x", "y", "0")]  # cross-coupled inverters: a loop
    assert common.storage_loops(mos, {"b", "x", "y"}) == {"x", "y"}


def test_node_classes():
    mos, scope, digital, analog = flat("X1 d ck vdd 0 t_top\n")
    assert "x1.bias" in analog and "x1.bias" not in digital
    assert "x1.xr1.m1" in digital and "x1.r1" in digital


def test_stage_cut_keeps_its_cells_and_holds_nets():
    text = ("* top\n.subckt top a b vdd vss\nX1 a m vdd vss cella\nX2 m b vdd vss cellb\n"
            "Cw m vss 20f\n.ends top\n")
    cut = common.subckt_stage(text, "top", {"cellb"}, {"m": 0.75})
    assert "cellb" in cut and "cella" not in cut and "Cw" not in cut
    assert "Vhold0 m 0 0.75" in cut
    with pytest.raises(common.BenchError):
        common.subckt_stage(text, "other", {"cellb"})


@pytest.mark.parametrize("log", ["Note: Starting source stepping\nOne successful source step\n",
                                 "Note: Transient op started\nNote: Transient op finished successfully\n"])
def test_op_found_by_stepping_is_refused(tmp_path, monkeypatch, log):
    (tmp_path / "x_all.txt").write_text("a = 1.0\n")
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: log)
    with pytest.raises(common.BenchError, match="source stepping or the pseudo-transient"):
        common.op_solution("* deck\n", "x", tmp_path, gmin=True)


def test_op_with_a_non_finite_node_is_refused(tmp_path, monkeypatch):
    (tmp_path / "x_all.txt").write_text("a = 1.0\nb = nan\n")
    monkeypatch.setattr(common, "run_ngspice", lambda *a, **k: "")
    with pytest.raises(common.BenchError, match="non-finite"):
        common.op_solution("* deck\n", "x", tmp_path, gmin=False)


def test_a_cell_in_no_stage_stops_the_lane(tmp_path):
    top = (ROOT / "spice/rx_slice.sp").read_text().replace("Xbias iref", "Xnew iref n1 vdd vss newcell\nXbias iref")
    cells = ".subckt newcell a b vdd vss\nR1 a b 1k\n.ends newcell\n" + "".join(
        f".subckt {c} {' '.join(f'p{k}' for k in range(60))}\n.ends {c}\n" for c in lane.BLOCKS)
    with pytest.raises(common.BenchError, match="newcell"):
        lane.staged_op(lambda stage, f: "* deck\n", cells, tmp_path, 1.2, {}, top_text=top)


def test_smooth_clocks_keep_levels_crossings_and_edge_time():
    """The breakpoint-free clocks (common.smooth_clock_lines) cross mid-swing where sources.clocks'
    PULSE edges do, with the same 20-80 % time, and start at the same level as the op stages use."""
    import math
    import re
    import numpy as np
    import sources
    lines = sources.clocks(lane.T_CLK0, lane.CLK_VPPD, lane.CLK_CM, lane.CLK_EDGE)
    smooth = common.smooth_clock_lines(lines)
    held = common.smooth_clock_lines(lines, static=True)
    assert not any("PULSE" in l for l in smooth + held)
    assert sum(l.startswith("Bs_") for l in smooth) == 4 and sum(l.startswith("Rs_") for l in smooth) == 4
    for line in smooth:
        m = re.match(r"Bs_(\S+) \S+ 0 V=(\S+) \+ (\S+)\*tanh\((\S+)\*sin\((\S+)\*\(time - (\S+)\)\)\)", line)
        if not m:
            continue
        cm, a, k, w, t0 = (float(x) for x in m.groups()[1:])
        t = np.linspace(0, 3 * sources.T_CLK, 200001)
        v = cm + a * np.tanh(k * np.sin(w * (t - t0)))
        lo, hi = cm - abs(a), cm + abs(a)
        rising = v if a > 0 else 2 * cm - v
        up = np.nonzero((rising[:-1] < cm) & (rising[1:] >= cm))[0]
        assert abs(t[up[0]] - t0) < 1e-13                    # mid-swing crossing where PULSE's is
        i20 = np.nonzero((rising[:-1] < lo + 0.2 * (hi - lo)) & (rising[1:] >= lo + 0.2 * (hi - lo)))[0][0]
        i80 = np.nonzero((rising[:-1] < lo + 0.8 * (hi - lo)) & (rising[1:] >= lo + 0.8 * (hi - lo)))[0][0]
        assert abs((t[i80] - t[i20]) - 0.6 * lane.CLK_EDGE) < 1e-12
        name = m.group(1)
        level = [float(l.split()[3]) for l in held if l.startswith(f"Vs_{name} ")][0]
        assert math.isclose(level, v[0], abs_tol=1e-5)


def test_smooth_pwl_keeps_every_point():
    """The breakpoint-free photodiode (common.smooth_pwl_lines) carries the same points as its PWL."""
    import sources
    from tools import prbs
    pwl = sources.pd_pwl(prbs.prbs7_bits(40, lane.SEED), lane.IPP, lane.UI, lane.T_START, lane.T_EDGE)
    lines = sources.photodiode("pd", "pdn", lane.C_PD, pwl)
    out = common.smooth_pwl_lines(lines)
    assert out[0].startswith("Bpd 0 pdn I=pwl(time, ") and out[1].startswith("Cpd ")
    points = pwl[4:-1].replace("\n+", " ").split()
    assert out[0][len("Bpd 0 pdn I=pwl(time, "):-1].split(", ") == points
    with pytest.raises(common.BenchError):
        common.smooth_pwl_lines(["Ix 0 a PWL(0 1 1e-9)"])
