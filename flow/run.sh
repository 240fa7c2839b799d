#!/bin/sh
# Runs the stock ORFS flow (the Makefile in $FLOW_HOME) on rx_logic with flow/config.mk.
#   flow/run.sh [WORK_HOME] [TARGET...]     default build/flow, target finish (6_final.odb, .gds)
# FLOW_CORES (default: every core this process may run on) sets the threads of OpenROAD; the detailed router
# takes most of the time and shares out well (668 s wall with 6 threads against 1276 s with 2).
# Logs, reports and results go under WORK_HOME (never into git). The flow's `make lvs` fails as
# installed and is not called; signoff's block checks do not apply to this configuration (kind
# models), so the bench flow's own STA and the detailed router's DRC count stand for the logic.
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${1:-$ROOT/build/flow}
[ $# -gt 0 ] && shift
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts)}"
command -v openroad >/dev/null || { echo "run.sh: openroad not found" >&2; exit 1; }
command -v yosys >/dev/null || { echo "run.sh: yosys not found" >&2; exit 1; }
python3 "$ROOT/flow/sdc.py" --check
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
# Threads: the cores this process may run on. Not `nproc`, which follows OMP_NUM_THREADS: signoff
# sets that to 1 for its benches (one thread an ngspice run), and the router then ran on one thread.
CORES=$(python3 -c "import os; print(len(os.sched_getaffinity(0)))")
# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
  NUM_CORES="${FLOW_CORES:-$CORES}" "${@:-finish}"
