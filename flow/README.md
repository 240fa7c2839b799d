# flow/: the logic's OpenROAD flow

rx_logic (`rtl/`, top `rx_logic`) through the stock OpenROAD-flow-scripts in `$FLOW_HOME` on
ihp-sg13g2, and the bench `flow` that reads the routed design back.

| file | what it is |
|---|---|
| `config.mk` | the ORFS configuration: slang front end, CORNERS = slow fast (1.08 V 125 C and 1.32 V -40 C Liberty), 45 % utilisation, tracks and global-routing adjustment for this kit, CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um, repair after the tree with 50 ps setup and hold margins; threads from flow/run.sh (every core by default) |
| `rx_logic.sdc` | the constraints, **generated** by `sdc.py` from `demux_tcq.toml` |
| `sdc.py` | writes the SDC; `--check` fails if the committed SDC is not what the record gives |
| `demux_tcq.toml` | the demux's clk-to-q from ck311's fall to d and e, as bench demux_timing printed them at ss, ff and tt (schematic) |
| `pre_cts.tcl` | word_clk's root buffer before the tree (notes/flow-word-clk-tree.md) |
| `post_cts.tcl` | the SDC sourced again with the tree built (propagated clocks), then setup and hold repair |
| `make_tracks.tcl`, `fastroute.tcl` | routing tracks on the cells' grid; global-routing capacity 0.3 |
| `run.sh` | `flow/run.sh [WORK_HOME] [TARGET]`: the stock flow with this configuration (default build/flow, target finish) |
| `sta.tcl` | the bench's STA of 6_final.odb at one Liberty corner a session |
| `bench.py` | bench flow: the flow from nothing, then setup_slack_ns, hold_slack_ns, derate_pct, violations |

Not run or not judged here: the flow's `make lvs` fails as installed and is never called.
signoff's block checks (its own STA, DRC and LVS of a digital block) do not apply to this
configuration (kind models), so the bench's STA and the detailed router's DRC and antenna counts
stand for the logic. The parasitics are the flow's own OpenRCX extraction (one set, the kit's
nominal rules) at both Liberty corners.

## Constraints [R2]

ck311 is a 3.2150 ns clock on its port; word_clk is generated from it (divide by 4) on the output of
the word_clk flip-flop, and from the clock tree on, on its root buffer. d and e launch on ck311's
falling edge in the demux and are captured on its rising edge by the first flip-flop on each pin, so
they are `-clock_fall` input delays against ck311: `-max` is the largest clk-to-q recorded (ss) plus
one interpolator code (UI/16 = 25.1 ps), `-min` the smallest (ff) less one code.

| pin | clk-to-q ss | tt | ff | SDC -min | SDC -max |
|---|---|---|---|---|---|
| d | 196.6 .. 239.7 ps | 141.2 .. 171.9 | 99.1 .. 124.5 | 74.0 ps | 264.8 ps |
| e | 364.1 .. 422.3 ps | 260.7 .. 303.5 | 188.6 .. 221.6 | 163.5 ps | 447.4 ps |

Clk-to-q: `signoff sim signoff/rx.toml demux_timing --corner C --samples 0 -j 1 --schematic`,
2026-12-20, schematic. The bench now prints its clk-to-q against these bounds (sdc_d_max_margin_ps and
so on, max / min side): ss d 25.1 / 122.6 ps, e 25.1 / 200.6 ps; ff d 140.3 / 25.1 ps, e 225.8 /
25.1 ps (second ss and ff runs, the same clk-to-q to the 0.1 ps); tt d 92.9 / 67.2 ps, e 143.9 / 97.2 ps.

Design choices in the SDC, each stated there: the word transfer ck311 -> word_clk has two ck311
cycles of setup (a multicycle of 2 from the launch side), and its hold is judged against the capture
edge itself, one cycle short of the two the RTL gives (the flow buys that with hold buffers); the
register port and the outputs have 4 ns of the 12.86 ns word outside, no hold help; rst_n is a false
path (asynchronous, synchronised in each domain, recovery and removal timed inside); inputs driven by
a buf_4, 10 fF on each output; 5 % derate early and late on every delay.

## Results

Run: `signoff sim runs/flow/flow.toml flow --corner tt --out runs/flow/b3` with an empty HOME, where
runs/flow/flow.toml is the `[[bench]]` entry proposed for signoff/rx.toml plus the include of the
locked rows (design-time, 2026-12-20, rtl/ as last changed at d1eed82, 2 threads, on the shared
machine, load about 6 of 8 cores). From the extracted layout (the flow's routed design and its
OpenRCX extraction):

| figure | value | row |
|---|---|---|
| setup_slack_ns (worst of slow and fast, 5 % derate) | +1.1132 ns (slow); +1.2267 fast | slack_setup >= 0: met |
| hold_slack_ns | +0.0953 ns (fast, u_deser.d_q[3] -> d_q2[3] on ck311); +0.2578 slow (rs311[0] -> rs311[1]) | slack_hold >= 0: met |
| derate_pct (as the timer wrote its constraints back) | 5 | flow_derate >= 5: met |
| violations (router DRC + antennas after routing) | 0 + 0 | route_violations <= 0: met |
| d and e capture paths [R2] | 16 of 16 timed; setup +1.2267 ns, hold +1.2972 ns (worst of both corners) | - |
| cells, area | 8,492 cells and 128,402 um^2 after synthesis; 8,983 cells (fill excluded) and 147,727 um^2 routed | - |
| die | 569.2 x 569.2 um, core at 45 % | - |
| time | flow 1276 s wall; the bench 1286 s wall and 2212 CPU s (detailed routing 939 s, global routing 160 s), on 2 threads; with 6 threads (FLOW_CORES=6, `python3 flow/bench.py --work runs/lead/flow8/orfs`, design-time, the same figures to the last digit) the flow took 668 s wall and the bench 2447 CPU s | - |

The flow inserts 484 hold buffers after the tree and 32 after global routing; the repair's worst
endpoints were the word transfer's (w_e, word: its hold judged one cycle short of the truth, above,
against word_clk's tree of 6 to 7 levels).
The detailed router starts at 3,014 violations and ends at 0 after five passes.

Constrained: OpenSTA's check_setup on the routed design (slow, design-time) finds only rst_n without
an input delay (a false path, above) and the word_clk port without an output delay (a clock); the
clock latencies are 0.48 .. 0.56 ns for ck311 and 3.28 .. 3.78 ns for word_clk (through its divider
flip-flop and a tree of 6 to 7 levels) at the slow corner.

`rx_logic_layout.png`: the routed GDS of that run, drawn by tools/layout_png.py (`main(gds, png,
560)`), generated.
