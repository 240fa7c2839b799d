// reach_search - steps the TIA reach code, scores each by its interpolator margin (anser-rx)
//
// For each reach code c = 0..7, on the far end's PRBS7:
//   SETTLE  reach = c; votes frozen and the integrator held at 0 for SETTLE_WORDS words, >= 1.5 x the
//           settle time of the front end's slow loops after a code step [R6]: bench reach_step
//           (schematic) settles 0 -> 7 in 2206 ns at ss, 1183 ns at ff and 2534 ns at the crossed
//           corner ff 1.14 V 85 C, so 320 words = 4.1 us
//   ACQ     loop running; acquired when LOCK_WORDS consecutive words are clean (no checker flag, at
//           least 8 transitions) with the loop running; no lock within ACQ_TIMEOUT words: margin 0
//   TRACK   loop running for TRACK_WORDS more, so that the integrator settles on the frequency offset
//           before its votes are frozen: TRACK_COARSE words in the acquiring gear (time constant
//           KP/KI = 128 words: 512 words leave 0.1 x e^-4 = 0.002 code a word of a 200 ppm offset),
//           then the tracking gear (time constant 512 words, 1024 words more: e^-2 again), whose
//           smaller steps quieten the integrator's random walk. What the integrator misses, the
//           frozen phase drifts during each count (about 80 words) and the mean phase M trails by
//           (see cdr). The tracking gear stays on through the scan; ACQ uses the acquiring gear.
//           The split was chosen on the model and the stand-in (notes/logic-scan-reference.md).
//   scan    for each data offset o = -8 .. +7 in turn [R3; second review of the plan, case 3]:
//           WALK    votes frozen (phi advanced by the integrator alone); offset = o, which the cdr
//                   walks one code a word; wait until pid has arrived (time-out WALK_TIMEOUT)
//           PIPE    PIPE_WORDS words more, so that the words judged were sampled at the new code
//           COUNT   SCAN_WORDS words; o is clean when none of them is errored
//           BACK    offset = 0, votes still frozen, wait until pid is back (time-out WALK_TIMEOUT)
//           FLUSH   PIPE_WORDS words, so that no vote from the offset code reaches the filter
//           RELOCK  loop running; RELOCK_WORDS consecutive clean words (time-out RELOCK_TIMEOUT)
//           A time-out in BACK or RELOCK ends the code's scan: the offsets not yet counted stay unclean.
//   SCORE   margin = the number of clean offsets in the unbroken run that contains offset 0 (0 when
//           offset 0 itself is unclean), 0..16 codes of the data slice, one code = UI/16. The code with
//           the widest margin is kept; a tie keeps the lower code. centre = (right - left) >>> 1, where
//           left and right count the clean offsets of that run below and above 0.
// found = 0 after code 7 means that no code locked with a clean offset 0: the sequencer raises fail.
module reach_search #(
  parameter int SETTLE_WORDS   = 320,
  parameter int ACQ_TIMEOUT    = 2048,
  parameter int LOCK_WORDS     = 64,
  parameter int TRACK_WORDS    = 1536,
  parameter int TRACK_COARSE   = 512,
  parameter int RELOCK_WORDS   = 16,
  parameter int RELOCK_TIMEOUT = 1024,
  parameter int PIPE_WORDS     = 6,
  parameter int SCAN_WORDS     = 64,
  parameter int WALK_TIMEOUT   = 64
) (
  input  logic               clk,          // word_clk
  input  logic               rst_n,
  input  logic               start,        // pulse: search from code 0
  input  logic               abort,        // back to idle, results kept as they are
  input  logic               hold,         // loop held by the register: no vote reaches the filter
  input  logic               werr,         // checker: the last word judged was errored
  input  logic               settled,      // cdr: pid has reached its target
  output logic               busy,
  output logic               done,         // one clock at the end of code 7
  output logic [2:0]         code,         // reach code under test
  output logic               votes_en,
  output logic               integ_clr,
  output logic               fine,         // tracking gear of the cdr's integrator
  output logic signed [4:0]  offset,
  output logic               found,        // some code has margin > 0
  output logic [2:0]         best_code,
  output logic [4:0]         best_margin,
  output logic signed [4:0]  best_centre,
  output logic [127:0]       maps,         // bits 16c+i: offset i-8 of code c clean
  output logic [39:0]        margins,      // bits 5c+4..5c: margin of code c
  output logic [7:0]         acquired,     // code c locked in ACQ
  output logic [3:0]         state         // for the status register
);
  typedef enum logic [3:0] {
    S_IDLE = 4'd0, S_SETTLE = 4'd1, S_ACQ = 4'd2, S_WALK = 4'd3, S_PIPE = 4'd4, S_COUNT = 4'd5,
    S_BACK = 4'd6, S_FLUSH = 4'd7, S_RELOCK = 4'd8, S_SCORE = 4'd9, S_DONE = 4'd10, S_TRACK = 4'd11
  } st_t;

  st_t         st;
  logic [15:0] tmr;          // words in the present state
  logic [15:0] clean_run;    // consecutive clean words with the loop running
  logic [3:0]  idx;          // scan index, offset = idx - 8
  logic [15:0] cur_map;      // clean offsets of the code under test
  logic        bad;          // an errored word seen in this offset's count

  // margin and centre of a clean map (bit i = offset i-8)
  function automatic logic [4:0] margin_of(input logic [15:0] m);
    logic [4:0] n;
    logic       run;
    if (!m[8]) return 5'd0;
    n = 5'd1;
    run = 1'b1;
    for (int i = 9; i < 16; i++) begin
      run = run & m[i];
      n = n + {4'b0, run};
    end
    run = 1'b1;
    for (int i = 7; i >= 0; i--) begin
      run = run & m[i];
      n = n + {4'b0, run};
    end
    return n;
  endfunction

  function automatic logic signed [4:0] centre_of(input logic [15:0] m);
    logic [4:0] left, right;
    logic       run;
    logic signed [5:0] diff;
    left = '0;
    right = '0;
    run = m[8];
    for (int i = 9; i < 16; i++) begin
      run = run & m[i];
      right = right + {4'b0, run};
    end
    run = m[8];
    for (int i = 7; i >= 0; i--) begin
      run = run & m[i];
      left = left + {4'b0, run};
    end
    diff = $signed({1'b0, right}) - $signed({1'b0, left});
    return 5'(diff >>> 1);
  endfunction

  logic       run;
  logic [4:0] m_now;
  assign run   = votes_en && !hold;
  assign m_now = margin_of(cur_map);

  always_comb begin
    votes_en  = (st == S_ACQ) || (st == S_TRACK) || (st == S_RELOCK);
    integ_clr = (st == S_SETTLE);
    fine      = !(st == S_ACQ || (st == S_TRACK && tmr < 16'(TRACK_COARSE)));
    offset    = (st == S_WALK || st == S_PIPE || st == S_COUNT) ? 5'(signed'({1'b0, idx}) - 5'sd8)
                                                                  : 5'sd0;
    busy      = (st != S_IDLE);
    state     = st;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st          <= S_IDLE;
      tmr         <= '0;
      clean_run   <= '0;
      idx         <= '0;
      cur_map     <= '0;
      bad         <= 1'b0;
      code        <= '0;
      done        <= 1'b0;
      found       <= 1'b0;
      best_code   <= '0;
      best_margin <= '0;
      best_centre <= '0;
      maps        <= '0;
      margins     <= '0;
      acquired    <= '0;
    end else begin
      done <= 1'b0;
      tmr  <= (tmr == 16'hFFFF) ? tmr : tmr + 16'd1;
      if (run && !werr) clean_run <= (clean_run == 16'hFFFF) ? clean_run : clean_run + 16'd1;
      else              clean_run <= '0;

      if (abort) begin
        st <= S_IDLE;
      end else if (start) begin              // from any state: search again from code 0
        st          <= S_SETTLE;
        tmr         <= '0;
        code        <= '0;
        found       <= 1'b0;
        best_code   <= '0;
        best_margin <= '0;
        best_centre <= '0;
        maps        <= '0;
        margins     <= '0;
        acquired    <= '0;
        cur_map     <= '0;
      end else begin
        case (st)
          S_IDLE: ;
          S_SETTLE: if (tmr == 16'(SETTLE_WORDS - 1)) begin
            st        <= S_ACQ;
            tmr       <= '0;
            clean_run <= '0;
          end
          S_ACQ: begin
            if (run && !werr && clean_run == 16'(LOCK_WORDS - 1)) begin
              acquired[code] <= 1'b1;
              idx            <= '0;
              st             <= S_TRACK;
              tmr            <= '0;
            end else if (tmr == 16'(ACQ_TIMEOUT - 1)) begin
              st  <= S_SCORE;
              tmr <= '0;
            end
          end
          S_TRACK: if (tmr == 16'(TRACK_WORDS - 1)) begin
            st  <= S_WALK;
            tmr <= '0;
          end
          S_WALK: begin
            if (tmr >= 16'd3 && settled) begin
              st  <= S_PIPE;
              tmr <= '0;
            end else if (tmr == 16'(WALK_TIMEOUT - 1)) begin
              st  <= S_BACK;                 // offset not reached: stays unclean
              tmr <= '0;
            end
          end
          S_PIPE: if (tmr == 16'(PIPE_WORDS - 1)) begin
            st  <= S_COUNT;
            tmr <= '0;
            bad <= 1'b0;
          end
          S_COUNT: begin
            bad <= bad | werr;
            if (tmr == 16'(SCAN_WORDS - 1)) begin
              cur_map[idx] <= !(bad | werr);
              st           <= S_BACK;
              tmr          <= '0;
            end
          end
          S_BACK: begin
            if (tmr >= 16'd3 && settled) begin
              st  <= S_FLUSH;
              tmr <= '0;
            end else if (tmr == 16'(WALK_TIMEOUT - 1)) begin
              st  <= S_SCORE;
              tmr <= '0;
            end
          end
          S_FLUSH: if (tmr == 16'(PIPE_WORDS - 1)) begin
            st        <= S_RELOCK;
            tmr       <= '0;
            clean_run <= '0;
          end
          S_RELOCK: begin
            if (run && !werr && clean_run == 16'(RELOCK_WORDS - 1)) begin
              tmr <= '0;
              if (idx == 4'd15) st <= S_SCORE;
              else begin
                idx <= idx + 4'd1;
                st  <= S_WALK;
              end
            end else if (tmr == 16'(RELOCK_TIMEOUT - 1)) begin
              st  <= S_SCORE;
              tmr <= '0;
            end
          end
          S_SCORE: begin
            maps[16*code +: 16]  <= cur_map;
            margins[5*code +: 5] <= m_now;
            if (m_now > best_margin) begin
              best_code   <= code;
              best_margin <= m_now;
              best_centre <= centre_of(cur_map);
              found       <= 1'b1;
            end
            cur_map <= '0;
            tmr     <= '0;
            if (code == 3'd7) st <= S_DONE;
            else begin
              code <= code + 3'd1;
              st   <= S_SETTLE;
            end
          end
          S_DONE: begin
            done <= 1'b1;
            st   <= S_IDLE;
          end
          default: st <= S_IDLE;
        endcase
      end
    end
  end
endmodule
