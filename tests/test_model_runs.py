"""The model's runs end to end on the synthetic block-data case (model, not the design's figures):
`run_model.py all` prints every figure of bench blocks; a lock sweep on a channel that never locks
prints its run's length + 1, never 0 [R7]; a blocks.json that can't be fitted stops the runs."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb" / "logic"))

import cases  # noqa: E402
import run_model  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_blocks_synth.json"


@pytest.fixture(scope="module", autouse=True)
def model_binary():
    run = subprocess.run(["make", "-s", "-f", "model/model.mk"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]


def figures(text):
    return run_model.parse_figures(text)[0]


def test_all(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "model/run_model.py"), "all", "--blocks", str(CASE),
                          "--dir", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    f = figures(run.stdout)
    for name in ("model_ac_err_db", "reach_lr", "pie_lr", "pid_lr", "margin_lr", "reach_sr", "lock_words",
                 "bringup_words", "sensitivity_uapp", "model_eye_mvppd", "model_code_distance",
                 "model_settle_ns", "model_cpu_s"):
        assert name in f, name
    assert "estimate" in run.stdout
    assert f["lock_runs"] == 68
    assert 64 <= f["lock_words"] < 4000
    assert 0 < f["sensitivity_uapp"] < 100
    assert f["model_eye_mvppd"] > 100
    assert f["train_pi_violations_lr"] == 0 and f["train_pi_violations_sr"] == 0


def test_never_locks_prints_length_plus_one(tmp_path):
    blocks = cases.write("alldead", tmp_path / "alldead.json")
    params = run_model.fit(blocks, tmp_path)["params"]
    out = run_model.lock_sweep(params, {"lr": 0}, phases=1, ppms=(200.0,))
    assert out["lock_failed_runs"] == 2
    assert out["lock_words"] > 4000          # FINAL_TIMEOUT + 1: the run's length + 1


def test_unfittable_blocks_stop(tmp_path):
    bad = tmp_path / "b.json"
    bad.write_text("{}")
    run = subprocess.run([sys.executable, str(ROOT / "model/run_model.py"), "all", "--blocks", str(bad),
                          "--dir", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 1
    assert "model error: fit:" in run.stderr
    assert " = " not in run.stdout
