# Flow: the router ran on one thread under signoff

- Symptom: in the clean-clone CI of commit 0b16d8e (2026-12-20) the bench flow's ORFS run was started
  with NUM_CORES=1 (`openroad -threads 1` in the process list), where a design-time run of
  `python3 flow/bench.py` with FLOW_CORES=6 had routed in 668 s wall against 1276 s with 2 threads.
- Cause: flow/run.sh took its default thread count from `nproc`, and GNU nproc follows
  OMP_NUM_THREADS. signoff sets OMP_NUM_THREADS=1 (and OPENBLAS_NUM_THREADS=1) for its benches, so that
  each ngspice run keeps to one thread; the bench's process could still run on all eight cores
  (affinity mask ff, read from /proc of the running openroad).
- Fix: run.sh counts the cores in the process's affinity mask (Python's os.sched_getaffinity), which
  no thread variable changes; FLOW_CORES still overrides it. The flow's figures do not depend on the
  thread count: 2 and 6 threads gave the same slack, violations, cells and area to the last digit
  (runs/flow/b3 and `FLOW_CORES=6 python3 flow/bench.py`, design-time, flow/README.md).
- Check: `signoff sim signoff/rx.toml flow --corner tt --samples 0` with the fix (design-time,
  2026-12-21) started OpenROAD with `-threads 8`; it was stopped after placement to leave the machine
  to the CI run, so the routed figures at eight threads under signoff are the next CI's.
