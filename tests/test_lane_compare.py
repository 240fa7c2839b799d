"""The lane's compare on made-up waveforms [R7]: a stream that does not align, or too short a run,
never prints an error count; a clean stream scores 0 and a flipped bit scores 1.

The waveforms are written here in the layout that bench/lane.py asks ngspice for (wrdata with one
time column and named vectors): ck311 at 311.04 MHz, the eight data and edge words sampled by it, the
LA output carrying the sent bits, the data slice's clocks and the supply current.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402
from common import BenchError  # noqa: E402
from tools import prbs  # noqa: E402

UI, T = lane.UI, lane.T
LATENCY = 5.3 * UI          # photodiode to LA output, made up
WORD_DELAY = 2              # words from the LA output to d at the RTL, made up


def waveforms(path, n_bits, words_rx):
    """Write a wrdata file: sent bits on the LA output, words_rx on d, e = d one word late."""
    sent = prbs.prbs7_bits(n_bits, lane.SEED)
    tstop = lane.T_START + n_bits * UI
    t = np.arange(0, tstop, 2e-12)
    k = np.clip(((t - lane.T_START - LATENCY) // UI).astype(int), 0, n_bits - 1)
    vd = np.where(np.array(sent)[k] == 1, 0.4, -0.4)
    vd[t < lane.T_START + LATENCY] = 0.0
    cols = {"v(xrx.lap)": 0.85 + vd / 2, "v(xrx.lan)": 0.85 - vd / 2}
    ck = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * t / (2 * T) - 0.3))
    cols["v(ck311)"] = ck
    rises = lane.crossings(t, ck, 0.6)
    d = np.zeros((len(t), 8))
    e = np.zeros((len(t), 8))
    for n, r in enumerate(rises):
        if n >= len(words_rx):
            break
        launch = r - T                          # words change on ck311's falling edge
        d[t >= launch] = words_rx[n]
        if n > 0:
            e[t >= launch] = words_rx[n - 1]
    for m in range(8):
        cols[f"v(d{m})"] = 1.2 * d[:, m]
        cols[f"v(e{m})"] = 1.2 * e[:, m]
    for p in (0, 90, 180, 270):
        cols[f"v(xrx.dph{p})"] = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * (t - p / 360 * T) / T))
    cols["i(vdd)"] = np.full(len(t), -20e-3)
    names = list(cols)
    with open(path, "w") as stream:
        stream.write(" ".join(["time"] + names) + "\n")
        np.savetxt(stream, np.column_stack([t] + [cols[n] for n in names]), fmt="%.6e")
    return sent, tstop


def sent_words(n_words, shift=0):
    bits = prbs.prbs7_bits(8 * (n_words + 8), lane.SEED)
    start = 8 * WORD_DELAY + shift
    return [bits[start + 8 * n: start + 8 * n + 8] for n in range(n_words)]


def test_clean_stream_scores_zero(tmp_path):
    words = sent_words(30)
    sent, tstop = waveforms(tmp_path / "lane.dat", lane.N_BITS, words)
    r = lane.analyse(tmp_path / "lane.dat", sent, 1.2, tstop)
    assert r["bits"] >= 127 and r["errors"] == 0
    assert r["edge_errors"] == 0 and r["edge_checked"] > 20


def test_one_flipped_bit_scores_one(tmp_path):
    words = sent_words(30)
    words[10] = list(words[10])
    words[10][3] ^= 1
    sent, tstop = waveforms(tmp_path / "lane.dat", lane.N_BITS, words)
    assert lane.analyse(tmp_path / "lane.dat", sent, 1.2, tstop)["errors"] == 1


def test_misaligned_stream_never_scores(tmp_path):
    """Words whose bits are shuffled within each word do not align to PRBS7: no error count."""
    rng = np.random.default_rng(7)
    words = [list(rng.permutation(w)) for w in sent_words(30)]
    sent, tstop = waveforms(tmp_path / "lane.dat", lane.N_BITS, words)
    with pytest.raises(prbs.NoAlignment):
        lane.analyse(tmp_path / "lane.dat", sent, 1.2, tstop)


def test_stuck_stream_never_scores(tmp_path):
    sent, tstop = waveforms(tmp_path / "lane.dat", lane.N_BITS, [[0] * 8] * 30)
    with pytest.raises(prbs.NoAlignment):
        lane.analyse(tmp_path / "lane.dat", sent, 1.2, tstop)


def test_short_run_prints_no_errors(tmp_path):
    sent, tstop = waveforms(tmp_path / "lane.dat", 60, sent_words(30))
    with pytest.raises(BenchError, match="127"):
        lane.analyse(tmp_path / "lane.dat", sent, 1.2, tstop)


def test_lane_command_exits_nonzero_on_a_misaligned_run(tmp_path, monkeypatch, capsys):
    """The whole command (design-time mode fixed): a run whose words don't align ends with a non-zero exit and no errors line."""
    rng = np.random.default_rng(3)
    words = [list(rng.permutation(w)) for w in sent_words(30)]
    waveforms(tmp_path / "lane.dat", lane.N_BITS, words)
    log = ("lane_op_begin\nTotal analysis time (seconds) = 1.5\nTotal iterations = 5\nlane_op_end\n"
           "v(xrx.lap) = 8.4e-01\nv(xrx.lan) = 8.4e-01\n")
    monkeypatch.setattr(lane, "run_ngspice", lambda *a, **k: log)
    monkeypatch.setattr(lane, "staged_op", lambda *a, **k: lane.StagedOp("", 0.0, []))
    for name in ("h", "n"):
        (tmp_path / name).write_text("* made up\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "h", "SIGNOFF_NETLIST": tmp_path / "n",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(sys, "argv", ["lane.py", "--mode", "fixed"])
    with pytest.raises(SystemExit) as ended:
        lane.main()
    assert ended.value.code not in (0, None)
    out = capsys.readouterr()
    assert "not aligned" in out.err and "errors =" not in out.out
