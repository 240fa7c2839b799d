#!/usr/bin/env python3
"""Runs one bench of signoff/rx.toml at one corner through `signoff sim` (no mismatch samples) and
prints what signoff printed. It fails (non-zero exit) when the bench's run failed or printed none of
its figures, when a figure named after the corner is missing, or when `errors` is not 0. The rows
that signoff judges are printed by it; a row of a part not built yet (model_agreement) does not make
this command fail, but `signoff run` lists it.

    python3 tools/run_bench.py lane tt bits errors
"""
import re
import subprocess
import sys


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: run_bench.py BENCH CORNER [FIGURE ...]")
    bench, corner, wanted = sys.argv[1], sys.argv[2], sys.argv[3:]
    cmd = ["signoff", "sim", "signoff/rx.toml", bench, "--corner", corner, "--samples", "0"]
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(proc.stdout, end="")
    log = f"build/signoff/rx.sim.{bench}/spec/{bench}/{corner}/command.log"
    line = next((l for l in proc.stdout.splitlines() if l.startswith(f"{bench} {corner}:")), "")
    figures = dict(re.findall(r"(\w+)=([-+.\deE]+)(?=,|$)", line))
    if not line or not figures:
        sys.exit(f"{bench} at {corner} failed: no figure was measured; see {log}")
    missing = [name for name in wanted if name not in figures]
    if missing:
        sys.exit(f"{bench} at {corner} failed: {', '.join(missing)} not measured; see {log}")
    for name in wanted:
        print(f"{name} = {figures[name]}")
    if "errors" in wanted and float(figures["errors"]) != 0:
        sys.exit(f"{bench} at {corner}: {figures['errors']} bit errors")


if __name__ == "__main__":
    main()
