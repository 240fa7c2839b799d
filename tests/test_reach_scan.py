"""reach_search's scoring and choice of code, in Icarus, on error counts set by the test: the margin as
the sum over the clean run through offset 0 with partial credit for nearly clean offsets, offset 0
required clean, the lowest code within half a code of the widest, and no code found when none locks.
The counts are the test's own (every word judged: the integrator reads 0, so the phase does not sweep);
the closed loop is the logic bench's (tb/logic/). A missing simulator fails the test."""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# small waits, so a whole search takes a few thousand clock cycles; 2 passes of 8 words, credit
# falling to 0 at 4 errored words: a margin in quarter codes
PARAMS = dict(SETTLE_WORDS=2, ACQ_TIMEOUT=24, LOCK_WORDS=2, TRACK_WORDS=4, TRACK_COARSE=2,
              RELOCK_WORDS=2, RELOCK_TIMEOUT=16, PIPE_WORDS=1, SCAN_WORDS=8, SCAN_PASSES=2, JUDGE_LAG=2,
              CREDIT_ERRS=4, WALK_TIMEOUT=16)
N, E0 = 16, 4

BENCH = """
`timescale 1ns / 1ps
module tb_reach_scan;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, werr = 1'b0;
  logic busy, done, votes_en, integ_clr, fine, found;
  logic [2:0] code, best_code;
  logic signed [4:0] offset, best_centre;
  logic [4:0] best_margin;
  logic [127:0] maps;
  logic [39:0] margins;
  logic [7:0] acquired;
  logic [3:0] state;
  reach_search #(%(params)s) dut (
    .clk, .rst_n, .start, .abort(1'b0), .hold(1'b0), .werr, .settled(1'b1), .pie_code(6'd0),
    .integ(16'sd0), .busy, .done, .code, .votes_en, .integ_clr, .fine, .offset, .found, .best_code,
    .best_margin, .best_centre, .maps, .margins, .acquired, .state);
  always #5 clk = ~clk;

  int errs [8][2][16];          // errored words of code c, pass p, offset index i (offset i - 8)
  bit dead [8];                 // never acquires
  int pass, word, last_state;
  initial begin
    foreach (errs[c, p, i]) errs[c][p][i] = 0;
    foreach (dead[c]) dead[c] = 1'b0;
%(setup)s
  end

  // the checker's flag for the word now judged: errors come first in each count
  always @(negedge clk) begin
    if (state == 4'd5) begin
      werr <= (word < errs[code][pass][int'(offset) + 8]);
      word <= word + 1;
    end else begin
      werr <= (state == 4'd2 || state == 4'd8 || state == 4'd11) ? dead[code] : 1'b0;
      word <= 0;
    end
    if (state == 4'd1) pass <= 0;                               // settle: a new code
    if (last_state == 4'd8 && state == 4'd3 && offset == -5'sd8) pass <= pass + 1;
    last_state <= int'(state);
  end

  initial begin
    pass = 0; word = 0; last_state = 0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    fork
      begin wait (done); end
      begin repeat (200000) @(posedge clk); $display("timeout = 1"); end
    join_any
    @(posedge clk) #1;
    $display("found = %%0d", found);
    $display("best_code = %%0d", best_code);
    $display("best_margin = %%0d", best_margin);
    for (int c = 0; c < 8; c++) $display("margin_c%%0d = %%0d", c, margins[5*c +: 5]);
    $finish;
  end
endmodule
"""


def run_bench(tmp_path, setup):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus (iverilog, vvp) is not on PATH"
    params = ", ".join(f".{k}({v})" for k, v in PARAMS.items())
    tb = tmp_path / "tb_reach_scan.sv"
    tb.write_text(BENCH % {"params": params, "setup": setup})
    exe = tmp_path / "tb.vvp"
    r = subprocess.run([iverilog, "-g2012", "-s", "tb_reach_scan", "-o", str(exe), str(tb),
                        str(ROOT / "rtl" / "reach_search.sv")], capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run([vvp, "-n", str(exe)], capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    f = {k: int(v) for k, v in re.findall(r"^(\w+) = (-?\d+)\s*$", r.stdout, re.M)}
    assert "timeout" not in f, r.stdout
    for name in ["found", "best_code", "best_margin"] + [f"margin_c{c}" for c in range(8)]:
        assert name in f, (name, r.stdout)
    return f


def closed_eye(code, lo, hi, edges=None):
    """Setup lines: code's offsets outside lo..hi fully errored in both passes, edges {offset: (e1, e2)}."""
    lines = []
    for o in range(-8, 8):
        e = (0, 0) if lo <= o <= hi else (8, 8)
        e = (edges or {}).get(o, e)
        for p in range(2):
            lines.append(f"    errs[{code}][{p}][{o + 8}] = {e[p]};")
    return lines


def expected_sum(lo, hi, edges):
    """The margin in 1/E0 code: clean run through 0 plus credit, stopping at the first offset adding 0."""
    err = {o: (0 if lo <= o <= hi else N) for o in range(-8, 8)}
    for o, (a, b) in edges.items():
        err[o] = a + b
    total = 0
    for side in (range(0, 8), range(-1, -9, -1)):
        for o in side:
            credit = max(0, E0 - err[o])
            if credit == 0:
                break
            total += credit
    return total


def test_sum_credit_and_lowest_code_within_half_a_code(tmp_path):
    eyes = {
        2: (-4, 4, {5: (1, 0)}),            # 9 clean + 3/4: 9.75 codes, 10 in the register
        3: (-5, 4, {5: (0, 2)}),            # 10 clean + 1/2: 10.5, 11 (rounded half up)
        4: (-5, 5, {}),                     # 11 clean: the widest, 11
        5: (-3, 3, {0: (0, 1)}),            # offset 0 errored once: margin 0
    }
    setup = []
    for c in range(8):
        lo, hi, edges = eyes.get(c, (1, 0, {}))  # other codes: every offset errored
        setup += closed_eye(c, lo, hi, edges)
    f = run_bench(tmp_path, "\n".join(setup))
    sums = {c: (expected_sum(*eyes[c]) if c in eyes and eyes[c][0] <= 0 <= eyes[c][1]
                and 0 not in eyes[c][2] else 0) for c in range(8)}
    for c in range(8):
        assert f[f"margin_c{c}"] == (sums[c] + E0 // 2) // E0, (c, f)
    assert f["found"] == 1
    # code 3 is within half a code of code 4 (10.5 against 11): the lower code is kept; code 2 is not
    assert f["best_code"] == 3 and f["best_margin"] == 11, f


def test_no_code_found_when_none_locks(tmp_path):
    setup = [f"    dead[{c}] = 1'b1;" for c in range(8)]
    f = run_bench(tmp_path, "\n".join(setup))
    assert f["found"] == 0
    assert all(f[f"margin_c{c}"] == 0 for c in range(8)), f
