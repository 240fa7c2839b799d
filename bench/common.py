"""Shared plumbing of the anser-rx benches: the corner, the deck, one ngspice run, the figures.

Every bench is a command that signoff runs once for each corner and sample. It writes plain ngspice
decks that .include $SIGNOFF_HEADER (models, temperature, vdd) and $SIGNOFF_NETLIST (the listed
cells), runs them in $SIGNOFF_DIR, and prints its figures as "name = number". Any failed run, failed
measure or non-finite figure ends the bench with a non-zero exit, so nothing unmeasured is printed.
"""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UI = 1.0 / 2.48832e9          # 401.878 ps
T = 4 * UI                    # 622.08 MHz quarter-rate clock, 1607.5 ps
CODE = T / 64                 # interpolator step, 25.1 ps


class BenchError(Exception):
    """A run that failed or a figure that could not be measured."""


def fail(message):
    print(f"bench error: {message}", file=sys.stderr)
    sys.exit(1)


class Corner:
    """The corner that signoff hands the bench through its environment."""

    def __init__(self):
        need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            fail("run me through signoff (signoff sim signoff/rx.toml BENCH --corner tt); missing " + ", ".join(missing))
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
        self.seed = os.environ.get("SIGNOFF_SEED", "")

    def includes(self, extra=()):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / path}" for path in extra]
        return "\n".join(lines)


def run_ngspice(deck_text, name, folder):
    """Write folder/name.sp, run ngspice on it in batch mode, return the log text.

    A non-zero exit, an error line or a failed measure raises BenchError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    # gmin and source stepping may fail, and a step of source stepping may meet a singular matrix, on
    # the way to an operating point that a later method finds: those warnings are not failures (an
    # analysis that does not recover prints an error, which is)
    bad = [line for line in text.splitlines()
           if re.search(r"\b(error|fatal|singular|timestep too small|failed|aborted)\b", line, re.I)
           and "no error" not in line.lower()
           and not re.match(r"\s*Warning: ((dynamic gmin|true gmin|gmin|source) stepping failed|singular matrix)", line, re.I)]
    if code != 0 or bad:
        raise BenchError(f"ngspice on {deck} exited {code}: " + "; ".join(bad[:5]) + f" (log {log})")
    return text


def solved_nodeset(circuit, name, folder, options=".options method=gear reltol=1e-3 gminsteps=0"):
    """Solve the operating point of `circuit` (a deck without .control or .end) with a plain op, and
    return its node voltages as a .nodeset block for the transient that follows.

    On the larger decks ngspice's transient start can fail gmin and source stepping and fall back to a
    pseudo-transient that stops with slow loops unsettled, a state that is no operating point
    (notes/lane-transient-op.md). A plain op found the right point where that happened; its node
    voltages make the transient's own op converge at once. gmin stepping is skipped (gminsteps=0):
    on the lane it failed and left source stepping a worse start, while source stepping alone found
    the point at every code tried (notes/lane-transient-op.md). A plain op that itself needs the
    pseudo-transient fails the bench.
    """
    text = run_ngspice(f"{circuit}{options}\n.control\nop\nprint all > {name}_all.txt\n.endc\n.end\n",
                       name, folder)
    if re.search(r"transient op", text, re.I):
        raise BenchError(f"the operating point was not found by gmin or source stepping (see {name}.log)")
    lines = [".nodeset"]
    for line in (Path(folder) / f"{name}_all.txt").read_text().splitlines():
        node, _, value = line.partition("=")
        if value and "#" not in node:
            lines.append(f"+ v({node.strip()})={float(value):.6g}")
    if len(lines) < 2:
        raise BenchError(f"the operating point of {name} printed no node")
    return "\n".join(lines) + "\n"


def started_from_op(log_text, what):
    """A transient whose own op fell back to the pseudo-transient did not start from the op."""
    if re.search(r"transient op", log_text, re.I):
        raise BenchError(f"{what}: the transient did not start from the operating point")


def read_wrdata(path):
    """Columns of an ngspice wrdata file (pairs of x, y per vector): returns (x, [y1, y2, ...])."""
    import numpy as np

    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 2:
        raise BenchError(f"{path} holds no waveform")
    return data[:, 0], [data[:, k] for k in range(1, data.shape[1], 2)]


def measures(log_text):
    """name = value pairs from ngspice's meas and print lines."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return found


def figure(name, value, fmt="{:.6g}"):
    """Print one figure; a non-finite one ends the bench with a failure."""
    if value is None or not math.isfinite(value):
        fail(f"figure {name} is not finite ({value})")
    print(f"{name} = " + fmt.format(value), flush=True)


def cpu_seconds():
    """CPU seconds of this bench and its simulations [R10]."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def main(body):
    """Run a bench body(corner); print cpu_s; exit non-zero on any BenchError."""
    corner = Corner()
    try:
        body(corner)
    except BenchError as error:
        fail(str(error))
    figure("cpu_s", cpu_seconds(), "{:.1f}")
