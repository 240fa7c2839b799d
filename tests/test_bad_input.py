"""Bad input stops with a clear message and a non-zero exit, and prints no figure it did not measure:
an unknown corner, a missing block file, a failed simulation, a non-finite figure."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import common  # noqa: E402


def test_unknown_corner():
    run = subprocess.run(["make", "-s", "lane", "CORNER=xx"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "unknown corner 'xx'" in run.stderr
    assert "errors" not in run.stdout and "bits" not in run.stdout


def test_missing_block_file(tmp_path):
    """A copy of the project without spice/la.sp: make lane stops at once, naming what is missing."""
    copy = tmp_path / "project"
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        if (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    (copy / "spice" / "la.sp").unlink()
    run = subprocess.run(["make", "-s", "lane", "CORNER=tt"], cwd=copy, capture_output=True, text=True, timeout=600)
    assert run.returncode != 0
    said = run.stdout + run.stderr
    assert "la.sp" in said or "spice/la" in said
    assert "errors =" not in run.stdout


def test_failed_simulation_raises(tmp_path):
    deck = "* broken deck\nR1 a 0 1k\nXnothere a 0 no_such_subckt\n.control\nop\n.endc\n.end\n"
    with pytest.raises(common.BenchError, match="ngspice"):
        common.run_ngspice(deck, "broken", tmp_path)


def test_non_finite_figure_exits(capsys):
    with pytest.raises(SystemExit) as ended:
        common.figure("eye_mvppd", float("nan"))
    assert ended.value.code != 0
    assert "eye_mvppd =" not in capsys.readouterr().out
