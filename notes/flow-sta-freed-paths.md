# Flow: the bench's STA crashed after the routed design's first figures

- Symptom: the first bench run from nothing (`signoff sim runs/flow/flow.toml flow --corner tt`,
  design-time) routed rx_logic to 0 violations, then exited 1: `sta at slow exited 1`; flow/sta.tcl
  had stopped at `invalid command name "get_object_name"`. With that fixed, the session on the same
  6_final.odb printed setup, hold and `input_paths 16 16`, then died with signal 11 in
  `sta::Path::minMax` (exit -11).
- Cause: `get_object_name` is not a command of this openroad; and the script kept the path ends of
  one find_timing_paths (setup from d and e) while it ran the next (hold), which frees them, and then
  read the first list's slack.
- Fix: clock names by `get_name`; each search's count and slack are read before the next search
  (flow/sta.tcl). The bench treats any non-zero exit, an `[ERROR` line or a missing `rxsta` key as
  a failure, so both showed as failures, not as figures.
- Run: `python3 runs/flow/sta_only.py` (scratch, the bench's run_sta on that run's results) at slow
  and fast: setup +1.1132 / +1.2267 ns, hold +0.2578 / +0.0953 ns, 16 / 16 capture paths.
