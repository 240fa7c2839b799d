#!/usr/bin/env python3
"""Runs one bench of signoff/rx.toml at one corner through `signoff sim` (no mismatch samples) and
prints its figures. With names after the corner, it also demands that those figures were printed:
a bench that printed none of them has failed, whatever signoff's exit code.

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
    line = next((l for l in proc.stdout.splitlines() if l.startswith(f"{bench} {corner}:")), "")
    figures = dict(re.findall(r"(\w+)=([^,\s]+)", line))
    missing = [name for name in wanted if name not in figures or figures[name] == "none"]
    if proc.returncode != 0 or missing:
        why = f"missing {', '.join(missing)}" if missing else f"signoff exited {proc.returncode}"
        sys.exit(f"{bench} at {corner} failed ({why}); see build/signoff/rx.sim.{bench}/spec/{bench}/{corner}/command.log")
    for name in wanted:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
