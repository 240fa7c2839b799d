"""bench/pi_table.py without a simulator: the lines it drives, the loads it reads, the mirror and the
unwrapping of its tables, and its refusal of a missing edge [R7]."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import pi_table as pt  # noqa: E402

T = pt.T


def weights(c):
    lines = pt.lines_of(c)
    wq = sum(lines[f"t{k}"] for k in range(16))
    return lines, wq, 16 - wq


def test_lines_follow_the_slice_conventions():
    for c in range(64):
        lines, wq, wi = weights(c)
        m = c % 32
        assert wq == (m if m <= 16 else 32 - m)
        # thermometer: unit k to Q exactly when k < wQ; every line has its complement
        assert all(lines[f"t{k}"] == int(k < wq) for k in range(16))
        assert all(lines[f"tb{k}"] == 1 - lines[f"t{k}"] for k in range(16))
        assert lines["sib"] == 1 - lines["si"] and lines["sqb"] == 1 - lines["sq"]
        assert lines["si"] == int(16 <= c <= 47)      # I negative for c = 16..47
        assert lines["sq"] == int(c >= 32)            # Q negative for c = 32..63


def test_a_sign_swaps_only_at_zero_weight():
    for c in range(64):
        a, wq_a, wi_a = weights(c)
        b, wq_b, wi_b = weights((c + 1) % 64)
        if a["si"] != b["si"]:
            assert wi_a == 0 or wi_b == 0
        if a["sq"] != b["sq"]:
            assert wq_a == 0 or wq_b == 0
        changed = [k for k in range(16) if a[f"t{k}"] != b[f"t{k}"]]
        assert len(changed) <= 1


def test_mirror_code_has_both_signs_inverted_and_the_same_weights():
    for c in range(32):
        a, wq_a, _ = weights(c)
        b, wq_b, _ = weights(c + 32)
        assert wq_a == wq_b and a["si"] != b["si"] and a["sq"] != b["sq"]


def ideal_raw(delay0=0.65e-9, codes=range(64)):
    return {p: {c: (delay0 + c * T / 64 + k * T / 4) % T for c in codes} for k, p in enumerate(pt.PHASES)}


def test_mirror_and_unwrap_rebuild_an_ideal_table():
    half = ideal_raw(codes=[(c - 8) % 64 for c in range(32)])     # the edge slice's walk
    table = pt.unwrap_table(pt.expand_mirror(half))
    for k, p in enumerate(pt.PHASES):
        want = [0.65e-9 + c * T / 64 + k * T / 4 for c in range(64)]
        assert np.allclose(table[p], want, atol=1e-15)
    f = pt.figures(table)
    assert f["spacing_err_ps"] < 1e-3 and f["inl_deg"] < 1e-3 and f["nonmonotonic"] == 0


def test_mirror_refuses_a_walk_that_holds_both_halves():
    with pytest.raises(pt.TableError):
        pt.expand_mirror(ideal_raw(codes=[0, 32]))


def test_a_missing_edge_is_an_error():
    data, edge, t_code, t_meas, t_stop = pt.schedule(range(3))
    t = np.arange(0, t_stop, 1e-12)
    y = np.zeros_like(t)          # a phase that never rises
    ys = {(tag, p): y for tag in ("d", "e") for p in pt.PHASES}
    with pytest.raises(pt.TableError, match="0 rising edges"):
        pt.read_edges(t, ys, {"d": data, "e": edge}, t_meas, 1.2)


@pytest.mark.parametrize("method", [pt.CHEAP, pt.REFERENCE])
def test_the_walk_enters_every_measured_code_by_a_step(method):
    data, edge, t_code, t_meas, t_stop = pt.schedule(range(32), method)
    n = method.warmup
    assert data[:n] == list(range(64 - n, 64)) and data[n:] == list(range(32))
    assert all((b - a) % 64 == 1 for a, b in zip(data, data[1:]))
    holds = [m - c for c, m in zip(t_code, t_meas)]
    for k, (d, e, h) in enumerate(zip(data, edge, holds)):
        zero = d % 16 == 0 or e % 16 == 0
        swap = k + 1 < len(data) and (data[k + 1] % 16 == 0 or edge[k + 1] % 16 == 0)
        lag = 0 if swap else method.lag
        assert abs(h - method.settle - lag - (method.zero_extra if zero else 0)) < 1e-15
    # the steps are whole periods apart
    assert all(abs(((b - a) / pt.T) - round((b - a) / pt.T)) < 1e-9 for a, b in zip(t_code, t_code[1:]))
    # a measured period ends a lag after the next code's lines, or at them where that step swaps a sign
    # (enters a zero weight of either slice); the run goes on a period past the last
    for k, (m, nxt) in enumerate(zip(t_meas, t_code[1:])):
        swap = data[k + 1] % 16 == 0 or edge[k + 1] % 16 == 0
        assert abs(m + pt.T - nxt - (0 if swap else method.lag)) < 1e-15
    assert t_stop > t_meas[-1] + 2 * pt.T
    assert 0 <= method.lag < 0.3 * pt.T       # the mixer's latency: an edge < 0.3 T after a step is the old code's


def test_the_cheap_deck_carries_capacitors_and_the_reference_deck_the_cells():
    wires, n_ff = pt.slice_loads(), pt.demux_pin_load()
    data, edge, t_code, t_meas, t_stop = pt.schedule(range(2))
    codes = {"d": data, "e": edge}
    cheap = pt.deck("* inc", 1.2, codes, t_code, t_stop, 30e-12, wires, n_ff, "lumped", "trtol=20")
    ref = pt.deck("* inc", 1.2, codes, t_code, t_stop, 10e-12, wires, n_ff, "real", "")
    assert "vdd 0 sampler" not in cheap and "vdd 0 dmx_ff" not in cheap and "cs_dph0 dph0 0 1.3e-14" in cheap
    assert cheap.count(" sampler\n") == 0 and ref.count(" sampler\n") == 8 and ref.count(" dmx_ff\n") == 16
    assert ".options gminsteps=0 trtol=20" in cheap and ".tran 5p" in cheap and " 3.000e-11\n" in cheap
    # lines as behavioural sources (no breakpoints), each holding its last level to the end
    assert all(line.startswith("b") for line in cheap.splitlines() if line.startswith(("vd_", "bd_", "ve_", "be_")))


def test_loads_come_from_rx_slice_and_demux():
    wires = pt.slice_loads()
    assert set(wires) == {"ck", "d", "e"}
    assert all(c > 0 for tag in wires for c in wires[tag].values())
    assert pt.demux_pin_load() == 2


def test_mismatch_is_seen_in_the_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    plain = tmp_path / "plain.spice"
    plain.write_text(".lib /x/cornerMOSlv.lib mos_tt\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".lib /x/cornerMOSlv.lib mos_tt_mismatch\n")
    assert not pt.in_mismatch(f".include {plain}")
    assert pt.in_mismatch(f".include {drawn}")
    with pytest.raises(pt.TableError):
        pt.in_mismatch(f".include {tmp_path / 'missing.spice'}")


def square(t, edges, width):
    """A 0/1.2 V wave high for `width` after each rising edge."""
    y = np.zeros_like(t)
    for e in edges:
        y[(t >= e) & (t < e + width)] = 1.2
    return y


def test_an_edge_that_drifts_across_the_window_start_is_still_read():
    t = np.arange(0, 20e-9, 0.5e-12)
    t0 = 5e-9
    # the period stretches by 0.3 ps as a step settles: the edge sits 0.2 ps before the window's start
    # and the next 0.1 ps after its end, so the window [t0, t0 + T) holds none
    edges = [t0 - 0.2e-12 - k * T for k in range(3, 0, -1)] + [t0 - 0.2e-12, t0 + T + 0.1e-12, t0 + 2 * T + 0.1e-12]
    y = square(t, edges, T / 2)
    ys = {("d", p): y for p in pt.PHASES}
    raw = pt.read_edges(t, ys, {"d": [7]}, [t0], 1.2)
    assert abs(raw["d"]["ph0"][7] - (t0 - 0.2e-12 - pt.T_CLK0) % T) < 0.3e-12


def test_two_periods_are_averaged():
    t = np.arange(0, 20e-9, 0.5e-12)
    t0 = 5e-9
    base = t0 + 0.3 * T
    edges = [base - k * T for k in range(3, 0, -1)] + [base, base + T + 1e-12, base + 2 * T]
    y = square(t, edges, T / 2)
    raw = pt.read_edges(t, {("d", "ph0"): y}, {"d": [3]}, [t0], 1.2, periods=2)
    assert abs(raw["d"]["ph0"][3] - (base + 0.5e-12 - pt.T_CLK0) % T) < 0.3e-12


def test_the_twin_walk_reads_every_code_once_mod_32():
    data = pt.TWIN_WALK
    edge = [(c - pt.EDGE_LEAD) % 64 for c in data]
    assert sorted(c % 32 for c in data + edge) == list(range(32))


def test_the_twin_walk_enters_each_run_of_codes_by_a_step():
    method = pt.replace(pt.CHEAP, rewarm=True)
    walk, read = pt.walk_of(pt.TWIN_WALK, method)
    assert [c for c, r in zip(walk, read) if r] == pt.TWIN_WALK
    # a warm-up +1 step before the first code and before the jump to 16
    assert walk == [63, *range(8), 15, *range(16, 24)] and read.count(False) == 2
    data, edge, t_code, t_meas, t_stop = pt.schedule(pt.TWIN_WALK, method)
    assert data == walk
    # the period before the jump (code 7) ends at the jump, as before a sign swap
    k = walk.index(7)
    assert abs(t_meas[k] + pt.T - t_code[k + 1]) < 1e-15
    # the steps stay whole periods apart
    assert all(abs(((b - a) / pt.T) - round((b - a) / pt.T)) < 1e-9 for a, b in zip(t_code, t_code[1:]))
    # without rewarm (pi_spacing's walks) a jump gets no warm-up, as before
    assert not pt.CHEAP.rewarm and pt.walk_of([0, 16], pt.CHEAP)[0] == [63, 0, 16]


def test_which_walk_a_table_takes():
    # without mismatch the CI table reads 16 codes on the twin slices, the reference 32 a slice;
    # in a mismatch sample every slice reads all 64
    codes, method, twins = pt.table_walk(True, pt.CHEAP)
    assert codes == pt.TWIN_WALK and method.rewarm and twins
    codes, method, twins = pt.table_walk(True, pt.REFERENCE)
    assert list(codes) == list(range(32)) and not method.rewarm and not twins
    codes, method, twins = pt.table_walk(False, pt.CHEAP)
    assert list(codes) == list(range(64)) and not twins
    assert pt.twin_slices()


def test_twins_merge_into_one_table_for_both_slices():
    data = ideal_raw(codes=pt.TWIN_WALK)
    edge = ideal_raw(codes=[(c - pt.EDGE_LEAD) % 64 for c in pt.TWIN_WALK])
    merged = pt.merge_twins({"d": data, "e": edge})
    assert merged["d"] is merged["e"]
    table = pt.unwrap_table(pt.expand_mirror(merged["d"]))
    for k, p in enumerate(pt.PHASES):
        assert np.allclose(table[p], [0.65e-9 + c * T / 64 + k * T / 4 for c in range(64)], atol=1e-15)
    # a code read on both slices (or with its mirror) is refused, and so is a code never read
    with pytest.raises(pt.TableError, match="both slices"):
        pt.merge_twins({"d": data, "e": ideal_raw(codes=[3])})
    with pytest.raises(pt.TableError, match="every code"):
        pt.merge_twins({"d": data, "e": ideal_raw(codes=[8])})
