"""The pi bench's reader (tools/pi_read.py) on inputs from tests/cases/pi_make_cases.py [R7]."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
READER = ROOT / "tools" / "pi_read.py"
CASES = ROOT / "tests" / "cases"


def run(name):
    return subprocess.run([sys.executable, str(READER), str(CASES / name)], capture_output=True, text=True)


def figures(text):
    out = {}
    for line in text.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            out[k.strip()] = float(v)
    return out


def test_ideal_reads_clean():
    r = run("pi_ideal.json")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["nonmonotonic"] == 0 and f["inl_deg"] < 0.01 and f["dnl_deg"] < 0.01


def test_stuck_code_fails():
    r = run("pi_stuck_code.json")
    assert r.returncode != 0
    assert "code 37" in r.stderr


def test_backward_step_counted():
    r = run("pi_backward.json")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["nonmonotonic"] == 1


def test_four_phases_ideal_read_clean():
    r = run("pi_four_ideal.json")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["nonmonotonic"] == 0 and f["inl_deg"] < 0.01 and f["spacing_err_deg"] < 0.01


def test_a_late_phase_is_a_spacing_error_only():
    r = run("pi_four_spacing.json")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert abs(f["spacing_err_deg"] - 30e-12 * 360 * 622.08e6) < 0.01
    assert f["nonmonotonic"] == 0 and f["inl_deg"] < 0.01


def test_a_missing_edge_of_any_phase_fails():
    r = run("pi_four_stuck_ph270.json")
    assert r.returncode != 0
    assert "code 12" in r.stderr and "ph270" in r.stderr
