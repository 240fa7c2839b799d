"""Every block in spice/ is transistors and kit devices, with the junction areas the kit needs.

signoff's kind `models` does not check this (kit-notes, signoff), so the project does: no ideal
source, controlled source, behavioural element, switch or digital model inside the IP; every MOS has
ad/as/pd/ps; plain R and C appear only as estimated wire loads, written as such; every subcircuit
that a block calls is a kit device or defined in the same file; the top only instantiates.
"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["pad_esd", "tia", "s2d", "la", "ckbuf", "pi", "sampler", "demux", "xfer", "bias"]
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim", "diodevdd_2kv", "diodevss_2kv"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def logical_lines(text):
    """Netlist lines with continuations joined and comments cut, each with the raw text around it."""
    out, raw = [], text.splitlines()
    for i, line in enumerate(raw):
        stripped = line.strip()
        if stripped.startswith("+") and out:
            out[-1][0] += " " + stripped[1:].split("$")[0]
            continue
        if not stripped or stripped.startswith("*"):
            continue
        out.append([stripped.split("$")[0].split(";")[0], i, line])
    return out, raw


def subckt_names(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


@pytest.mark.parametrize("block", BLOCKS + ["rx_slice"])
def test_block_is_transistors_and_kit_devices(block):
    path = ROOT / "spice" / f"{block}.sp"
    assert path.exists(), f"spice/{block}.sp is missing"
    text = path.read_text()
    own = subckt_names(text)
    assert block in own, f"spice/{block}.sp defines no subcircuit {block}"
    lines, raw = logical_lines(text)
    problems = []
    for line, index, original in lines:
        word = line.split()[0]
        kind = word[0].upper()
        if word.startswith("."):
            if word.lower() in (".model", ".include", ".lib", ".control", ".tran", ".ac", ".op"):
                problems.append(f"line {index + 1}: {word} does not belong in a block file")
            continue
        if kind in "VIEFGHBALSWKTOUYNPQDJZ":
            problems.append(f"line {index + 1}: element {word} is not a transistor or kit device")
            continue
        if kind in "RC":
            # the line itself, or the comment above its group of R/C lines, says so
            back = index - 1
            while back >= 0 and raw[back].strip()[:1].upper() in ("R", "C"):
                back -= 1
            context = original + " " + (raw[back] if back >= 0 else "")
            if "estimated" not in context.lower():
                problems.append(f"line {index + 1}: plain {word} must be an estimated wire load, written as such")
            continue
        if kind == "X":
            tokens = [t for t in line.split() if "=" not in t]
            model = tokens[-1].lower()
            if model not in KIT and model not in own and not (block == "rx_slice" and model in BLOCKS):
                problems.append(f"line {index + 1}: {word} calls {model}, neither a kit device nor defined here")
            if model in MOS:
                params = {p.split("=")[0].lower() for p in line.split() if "=" in p}
                missing = {"w", "l", "ad", "as", "pd", "ps"} - params
                if missing:
                    problems.append(f"line {index + 1}: {word} lacks {sorted(missing)}")
            continue
        if kind == "M":
            problems.append(f"line {index + 1}: {word}: the kit's MOS are subcircuits (X...)")
            continue
    assert not problems, "\n".join(problems)


def test_top_only_instantiates_blocks():
    text = (ROOT / "spice" / "rx_slice.sp").read_text()
    lines, _ = logical_lines(text)
    for line, index, _original in lines:
        word = line.split()[0]
        if word[0].upper() == "X":
            model = [t for t in line.split() if "=" not in t][-1].lower()
            assert model in BLOCKS, f"rx_slice line {index + 1} calls {model}, not a block"
