"""tools/merge_fingers.py: fingers of one transistor (same model, gate, bulk, l, finger w, and the same
source/drain pair in either order) become one multi-finger device with the totals; nothing else moves;
bad input fails."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers as M  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers_small.spice"


def test_fingers_merged_others_kept():
    merged, fingers, devices = M.merge(CASE.read_text().splitlines())
    assert (fingers, devices) == (6, 4)
    mos = [line for line in merged if "sg13_lv" in line]
    follower = [line for line in mos if line.startswith("X0 ")]
    assert len(follower) == 1
    assert "w=18u" in follower[0] and "ng=3" in follower[0]
    assert "ad=3.42p" in follower[0] and "ps=19.14u" in follower[0] and "pre_layout=0" in follower[0]
    # a different l or a different finger width is another device, left alone
    assert sum(line.startswith(("X3 ", "X4 ", "X5 ")) for line in mos) == 3
    for kept in ("Cw0 in outp 1.5e-15", "X6 outp vdd vss rppd l=4u w=2u", "X7 outp vss cap_cmim l=20u w=20u",
                 ".subckt tia in outp vdd vss", ".ends"):
        assert kept in merged


def test_total_width_kept_and_a_doubled_finger_seen():
    merged, _, _ = M.merge(CASE.read_text().splitlines())
    doubled = CASE.read_text().replace("X2 ns in vss ns", "X2 ns in vss ns").splitlines()
    doubled.insert(5, "X9 vss in ns ns sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0")
    merged2, fingers2, _ = M.merge(doubled)
    assert fingers2 == 7
    assert any("w=24u" in line and "ng=4" in line for line in merged2)
    assert not any("w=24u" in line for line in merged)


@pytest.mark.parametrize("text", ["", "* nothing\n.subckt tia a b\nR1 a b 1k\n.ends\n",
                                  ".subckt tia a b\nX0 a b sg13_lv_nmos w=1u l=0.13u\n.ends\n",
                                  ".subckt tia a b c d\nX0 a b c d sg13_lv_nmos w=1u\n.ends\n"])
def test_bad_input_fails(tmp_path, text):
    src = tmp_path / "in.spice"
    src.write_text(text)
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(src), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "merge_fingers:" in run.stderr
    assert not (tmp_path / "out.spice").exists()
