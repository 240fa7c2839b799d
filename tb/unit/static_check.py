"""Static checks of the logic (rtl/*.sv), top rx_logic:

  verilator --lint-only -Wall            no warning (waivers: none; unused bits are named unused_*)
  yosys read_slang + synth -top rx_logic  no latch, `check -assert` clean; generic cell count
  the same mapped to the kit's sg13g2_stdcell (typical Liberty): cells, flip-flops, area
  iverilog -g2012                        compiles, with no message

Prints "name = number" lines (lint_warnings, latches, cells_generic, cells_sg13g2, flops, area_um2,
icarus_messages)
and exits non-zero when a tool is missing, a step fails or a figure can't be read.

    python3 tb/unit/static_check.py [--out DIR]
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = "rx_logic"
LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class CheckError(Exception):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(f.name == f"{TOP}.sv" for f in files):
        raise CheckError(f"rtl/{TOP}.sv not found")
    return [str(f) for f in files]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise CheckError(f"{name} is not on PATH")
    return path


def run(cmd, log, env=None):
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=ROOT, env=env, timeout=600)
    return r.returncode, Path(log).read_text()


def lint(out):
    rc, text = run([tool("verilator"), "--lint-only", "-Wall", f"--top-module", TOP, *sources()],
                   out / "lint.log")
    warnings = len(re.findall(r"^%Warning", text, re.M))
    errors = len(re.findall(r"^%Error", text, re.M))
    if rc != 0 and warnings == 0 and errors == 0:
        raise CheckError(f"verilator exited {rc} with no message (see {out / 'lint.log'})")
    return warnings + errors


def synth(out):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CheckError("PDK_ROOT is not set: no standard-cell Liberty")
    lib = Path(pdk) / LIB
    if not lib.is_file():
        raise CheckError(f"{lib} not found")
    script = (f"read_slang {' '.join(sources())} --top {TOP}; synth -top {TOP}; check -assert; "
              "tee -o generic.stat stat; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; "
              f"dfflibmap -liberty {lib}; abc -liberty {lib}; opt_clean; "
              f"tee -o mapped.stat stat -liberty {lib}")
    env = dict(os.environ, TMPDIR="/tmp")          # abc hangs with a long TMPDIR
    for f in ("generic.stat", "mapped.stat"):
        (out / f).unlink(missing_ok=True)
    cmd = [tool("yosys"), "-q", "-l", str(out / "yosys.log"), "-p",
           script.replace("-o generic.stat", f"-o {out / 'generic.stat'}")
                 .replace("-o mapped.stat", f"-o {out / 'mapped.stat'}")]
    rc, _ = run(cmd, out / "yosys.out", env)
    if rc != 0:
        raise CheckError(f"yosys exited {rc} (latch, check failure or error; see {out / 'yosys.log'})")
    generic = (out / "generic.stat").read_text()
    mapped = (out / "mapped.stat").read_text()
    latches = len(re.findall(r"DLATCH", generic + mapped))
    m_gen = re.search(r"^\s+(\d+)\s+cells\s*$", generic, re.M)
    m_map = re.search(r"^\s+(\d+)\s+\S+\s+cells\s*$", mapped, re.M)
    m_ff = re.search(r"^\s+(\d+)\s+\S+\s+sg13g2_dfrbpq_1\s*$", mapped, re.M)
    m_area = re.search(r"Chip area for module .*: ([0-9.]+)", mapped)
    if not (m_gen and m_map and m_ff and m_area):
        raise CheckError(f"yosys statistics not understood (see {out})")
    return dict(latches=latches, cells_generic=int(m_gen.group(1)), cells_sg13g2=int(m_map.group(1)),
                flops=int(m_ff.group(1)), area_um2=float(m_area.group(1)))


def icarus(out):
    rc, text = run([tool("iverilog"), "-g2012", "-o", str(out / f"{TOP}.vvp"), "-s", TOP, *sources()],
                   out / "iverilog.log")
    if rc != 0:
        raise CheckError(f"iverilog exited {rc}:\n{text}")
    return len([line for line in text.splitlines() if line.strip()])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "rtl" / "static"))
    args = ap.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        warnings = lint(out)
        print(f"lint_warnings = {warnings}", flush=True)
        figures = synth(out)
        for k, v in figures.items():
            print(f"{k} = {v:.1f}" if isinstance(v, float) else f"{k} = {v}", flush=True)
        messages = icarus(out)
        print("icarus_compiles = 1", flush=True)
        print(f"icarus_messages = {messages}", flush=True)
    except (CheckError, subprocess.TimeoutExpired) as e:
        print(f"static_check: {e}", file=sys.stderr)
        return 2
    if warnings or figures["latches"] or messages:
        print("static_check: lint warnings, latches or Icarus messages", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
