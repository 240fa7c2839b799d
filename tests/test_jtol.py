"""tools/jtol.py (make sweep-jtol): the mask's interpolation, the amplitude search on made-up pass/fail
functions, and a model run whose output can't be read failing. No model run here."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import jtol  # noqa: E402
import run_model  # noqa: E402


# ------------------------------------------------------------------------------------ the mask

@pytest.mark.parametrize("f, a", [(10.0, 15.0), (600.0, 15.0), (6e3, 1.5), (100e3, 1.5), (1e6, 0.15),
                                  (20e6, 0.15)])
def test_mask_corners(f, a):
    assert jtol.mask_at(f) == pytest.approx(a, rel=1e-12)


def test_mask_between_corners():
    assert jtol.mask_at(300.0) == pytest.approx(15.0)                 # flat A3
    assert jtol.mask_at(2e3) == pytest.approx(15.0 * 600 / 2e3)       # -20 dB/decade: 4.5
    assert jtol.mask_at(30e3) == pytest.approx(1.5)                   # flat A2
    assert jtol.mask_at(316.2e3) == pytest.approx(1.5e5 / 316.2e3)    # -20 dB/decade: 0.474
    assert jtol.mask_at(5e6) == pytest.approx(0.15)                   # flat A1


def test_mask_outside_refused():
    with pytest.raises(ValueError):
        jtol.mask_at(5.0)
    with pytest.raises(ValueError):
        jtol.mask_at(30e6)


def test_mask_unordered_refused():
    with pytest.raises(ValueError):
        jtol.mask_at(50.0, ((10.0, 1.0, ""), (100.0, 1.0, ""), (80.0, 1.0, "")))


def test_slew_lines():
    # one code (UI/16) a word at 77.76 MHz: pi A f UI/s = 77.76e6 / 16 UI/s
    assert jtol.slew_limit(1e6, 1.0) == pytest.approx(77.76e6 / 16 / math.pi / 1e6)
    assert jtol.slew_limit(1e6, 1 / 8) == pytest.approx(jtol.slew_limit(1e6, 1.0) / 8)


# ---------------------------------------------------------------------------------- the search

def threshold(t):
    return lambda a: a <= t


@pytest.mark.parametrize("t, a0", [(0.37, 0.25), (0.37, 5.0), (12.0, 0.25), (0.051, 0.3), (63.0, 1.0)])
def test_search_brackets_threshold(t, a0):
    tol, fail, trials, status = jtol.search(threshold(t), a0)
    assert status == "bracketed"
    assert tol <= t < fail
    assert fail / tol <= jtol.RESOLUTION
    assert all((a <= t) == ok for a, ok in trials)
    assert tol == max(a for a, ok in trials if ok)


def test_search_floor():
    tol, fail, trials, status = jtol.search(threshold(0.01), 0.5)
    assert status == "floor" and tol is None and fail == jtol.A_MIN
    assert trials[-1] == (jtol.A_MIN, False)


def test_search_cap():
    tol, fail, trials, status = jtol.search(threshold(1000.0), 0.5)
    assert status == "cap" and fail is None and tol == jtol.A_MAX


def test_search_start_clamped():
    tol, fail, trials, status = jtol.search(threshold(0.3), 1e-6)
    assert trials[0][0] == jtol.A_MIN
    tol, fail, trials, status = jtol.search(threshold(0.3), 1e6)
    assert trials[0][0] == jtol.A_MAX


def test_search_bad_bounds():
    with pytest.raises(ValueError):
        jtol.search(threshold(1.0), 1.0, a_min=0.0)
    with pytest.raises(ValueError):
        jtol.search(threshold(1.0), 1.0, resolution=1.0)


def test_search_cost_bounded():
    # from any start, doubling to the cap and seven halvings: the bracket costs at most about twenty runs
    for t in (0.06, 0.5, 3.0, 40.0):
        for a0 in (0.05, 1.0, 64.0):
            assert len(jtol.search(threshold(t), a0)[2]) <= 20


# ------------------------------------------------------------------------------- reading a run

GOOD = {"done": 1.0, "jtol_locked": 1.0, "jtol_lock_words": 2600.0, "jtol_counted_words": 1000.0,
        "jtol_err_words": 0.0, "jtol_err_flags": 0.0, "jtol_locked_end": 1.0, "jtol_fail_end": 0.0,
        "pi_violations": 0.0}


def test_judge_pass_and_fails():
    assert jtol.judge(dict(GOOD), 1000) == (True, "pass")
    assert jtol.judge(dict(GOOD, jtol_err_words=3.0), 1000) == (False, "errors")
    assert jtol.judge(dict(GOOD, jtol_locked_end=0.0), 1000) == (False, "lost lock")
    assert jtol.judge(dict(GOOD, pi_violations=1.0), 1000) == (False, "pi violation")
    never = {"done": 1.0, "jtol_locked": 0.0, "jtol_lock_words": 16384.0, "jtol_counted_words": 0.0}
    assert jtol.judge(never, 1000) == (False, "never locked")


def test_unreadable_run_fails():
    # output with no figures at all, as from a crashed or foreign binary
    figs, other = run_model.parse_figures("Segmentation fault\nsomething else\n")
    with pytest.raises(jtol.JtolError):
        jtol.judge(figs, 1000)


def test_run_without_done_fails():
    figs = dict(GOOD)
    del figs["done"]
    with pytest.raises(jtol.JtolError):
        jtol.judge(figs, 1000)


@pytest.mark.parametrize("missing", ["jtol_err_words", "jtol_locked_end", "pi_violations", "jtol_counted_words"])
def test_missing_figure_fails(missing):
    figs = dict(GOOD)
    del figs[missing]
    with pytest.raises(jtol.JtolError):
        jtol.judge(figs, 1000)


def test_short_count_fails():
    with pytest.raises(jtol.JtolError):
        jtol.judge(dict(GOOD, jtol_counted_words=999.0), 1000)


def test_count_and_ramp_cover_sj_periods():
    for f in jtol.FREQS:
        assert jtol.words_for(f) >= jtol.MIN_PERIODS * jtol.WORD_RATE / f
        assert jtol.words_for(f) >= jtol.MIN_WORDS
        assert jtol.ramp_for(f) >= jtol.WORD_RATE / f
    assert jtol.words_for(100.0) == math.ceil(2 * jtol.WORD_RATE / 100.0)


def test_sweep_run_error_stops(tmp_path, monkeypatch):
    # a model run that fails (as run_model.run raises) ends the sweep with status 1, not a pass
    def broken(*args, **kwargs):
        raise run_model.ModelError("model run failed (exit 1)")
    monkeypatch.setattr(run_model, "fit", lambda blocks, folder: {"params": tmp_path / "p",
                                                                  "corner": {"name": "tt", "seed": ""}})
    monkeypatch.setattr(run_model, "train", lambda *a, **k: {"locked": 1.0, "fail": 0.0, "reach": 1.0,
                                                             "pie": 0.0, "pid": 8.0, "best_margin": 9.0})
    monkeypatch.setattr(run_model, "run", broken)
    assert jtol.main(["--blocks", "x.json", "--dir", str(tmp_path), "--freqs", "1e6"]) == 1


# ------------------------------------------------------------------------------- the record

def made_up_record(seed=1):
    """A sweep record as tools/jtol.py keeps it, with made-up figures: one bracketed point, one that
    passes at the cap, one that fails at the smallest amplitude, one whose bring-up never locked."""
    rows = [
        {"f": 10e3, "tol": None, "fail": None, "status": "never locked", "words": 1000,
         "log": [(19.3, False, "never locked", -1)]},
        {"f": 100e3, "tol": 64.0, "fail": None, "status": "cap", "words": 1000,
         "log": [(32.0, True, "pass", 0), (64.0, True, "pass", 0)]},
        {"f": 1e6, "tol": 0.5, "fail": 0.545, "status": "bracketed", "words": 1000,
         "log": [(0.5, True, "pass", 0), (0.545, False, "errors", 3)]},
        {"f": 20e6, "tol": None, "fail": 0.05, "status": "floor", "words": 1000,
         "log": [(0.05, False, "errors", 7)]},
    ]
    return {"rows": rows, "train": {"reach": 1, "pie": 59, "pid": 3, "margin": 12, "scan": list(range(-5, 7))},
            "source": "a made-up record (tests)", "run": "pytest", "seed": seed, "min_words": 1000,
            "date": "2026-12-20 00:00 UTC", "cpu_s": 1.0}


def test_redraw_writes_every_row(tmp_path):
    import json
    rec = tmp_path / "jtol.json"
    rec.write_text(json.dumps(made_up_record()))
    other = tmp_path / "other.json"
    other.write_text(json.dumps(made_up_record(seed=2)))
    doc, png = tmp_path / "jtol.md", tmp_path / "jtol.png"
    assert jtol.main(["--redraw", str(rec), "--compare", str(other), "--doc", str(doc), "--png", str(png)]) == 0
    text = doc.read_text()
    assert png.stat().st_size > 1000
    assert "never locked" in text and "fails at A_MIN" in text and "the search's cap" in text
    assert "| 1 MHz | 0.5 | 0.545 | 0.15 |" in text
    assert "Failures (kept in the table): 10 kHz" in text
    assert "seed 2" in text and "drawn from that sweep's record" in text


def test_redraw_of_a_cut_record_fails(tmp_path):
    rec = tmp_path / "jtol.json"
    rec.write_text('{"rows": [')
    assert jtol.main(["--redraw", str(rec), "--doc", str(tmp_path / "d.md")]) == 1
