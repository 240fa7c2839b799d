// regs - register port of the logic: controls, overrides and read-back (anser-rx)
//
// Synchronous to word_clk. A write takes effect on the word_clk edge at which reg_we is high; a read
// returns, on reg_rdata, the register addressed at the previous edge (one word_clk of latency;
// reg_rdata comes straight from flip-flops). Bits marked W1P are pulses: writing 1 acts once and the
// bit reads 0. Unused bits read 0 and writes to read-only addresses are ignored.
//
//  addr name      access  fields
//  0x0  CTRL      rw      [0] start (W1P: train again)  [1] hold (votes frozen, phi advanced by the
//                         integrator)  [2] force_reach_en  [3] force_phi_en  [4] centre (mission offset
//                         at the centre of the clean run)  [5] loopback (checker fed by the generator)
//                         [6] err_clr (W1P)  [7] inject (W1P: one flipped bit in the generator)
//                         [10:8] scan_sel (code whose clean map reads at SCANMAP)
//  0x1  FORCE     rw      [2:0] forced reach code  [13:8] forced phi
//  0x2  STATUS    ro      [0] locked  [1] fail  [3:2] fail cause  [6:4] reach  [7] search busy
//                         [11:8] sequencer state  [15:12] reach search state
//  0x3  CODES     ro      [5:0] pie (binary; int phi with the loop running)  [13:8] pid (binary)  [15:14] last vote (signed)
//  0x4  BEST      ro      [2:0] best code  [7:3] its margin  [12:8] mission offset (signed)  [13] found
//  0x5  SCANMAP   ro      clean offsets of code scan_sel: bit i = offset i-8
//  0x6+i MARGIN   ro      i = 0..3: [4:0] margin of code 2i  [5] code 2i acquired
//                         [12:8] margin of code 2i+1  [13] code 2i+1 acquired
//  0xA  ERRWORDS  ro      errored words since reset, start or err_clr (saturating)
//  0xB  ERRBITS   ro      checker flags since reset, start or err_clr (saturating)
//  0xC  LOCKTIME  ro      words from the final acquire to locked (counting while it acquires)
//  0xD  BRINGUP   ro      words from reset release or start to locked or fail
//  0xE  INTEG     ro      the CDR integrator, signed, 2^-14 code a word (1 LSB = 0.119 ppm)
//  0xF  ID        ro      ID parameter
module regs #(
  parameter logic [15:0] ID = 16'hA511
) (
  input  logic               clk,             // word_clk
  input  logic               rst_n,
  input  logic               reg_we,
  input  logic [3:0]         reg_addr,
  input  logic [15:0]        reg_wdata,
  output logic [15:0]        reg_rdata,
  // controls
  output logic               start,           // one clock
  output logic               hold,
  output logic               force_reach_en,
  output logic [2:0]         force_reach,
  output logic               force_phi_en,
  output logic [5:0]         force_phi,
  output logic               centre_en,
  output logic               loopback,
  output logic               inject,          // one clock
  // read-back
  input  logic               locked,
  input  logic               fail,
  input  logic [1:0]         fail_cause,
  input  logic [2:0]         reach,
  input  logic               search_busy,
  input  logic [3:0]         seq_state,
  input  logic [3:0]         search_state,
  input  logic [5:0]         pie_code,
  input  logic [5:0]         pid_code,
  input  logic signed [1:0]  vote,
  input  logic [2:0]         best_code,
  input  logic [4:0]         best_margin,
  input  logic signed [4:0]  mission_offset,
  input  logic               found,
  input  logic [127:0]       maps,
  input  logic [39:0]        margins,
  input  logic [7:0]         acquired,
  input  logic               werr,
  input  logic [5:0]         err_bits,
  input  logic [15:0]        lock_time,
  input  logic [15:0]        bringup_time,
  input  logic signed [15:0] integ
);
  logic [2:0]  scan_sel;
  logic        unused_wdata;                 // bits 15:14 of a write reach no register
  assign unused_wdata = ^reg_wdata[15:14];
  logic        err_clr;
  logic [15:0] err_words, err_flags;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start          <= 1'b0;
      hold           <= 1'b0;
      force_reach_en <= 1'b0;
      force_phi_en   <= 1'b0;
      centre_en      <= 1'b0;
      loopback       <= 1'b0;
      err_clr        <= 1'b0;
      inject         <= 1'b0;
      scan_sel       <= '0;
      force_reach    <= '0;
      force_phi      <= '0;
    end else begin
      start   <= 1'b0;
      err_clr <= 1'b0;
      inject  <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          4'h0: begin
            start          <= reg_wdata[0];
            hold           <= reg_wdata[1];
            force_reach_en <= reg_wdata[2];
            force_phi_en   <= reg_wdata[3];
            centre_en      <= reg_wdata[4];
            loopback       <= reg_wdata[5];
            err_clr        <= reg_wdata[6];
            inject         <= reg_wdata[7];
            scan_sel       <= reg_wdata[10:8];
          end
          4'h1: begin
            force_reach <= reg_wdata[2:0];
            force_phi   <= reg_wdata[13:8];
          end
          default: ;
        endcase
      end
    end
  end

  // error counters, saturating
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      err_words <= '0;
      err_flags <= '0;
    end else if (err_clr || start) begin
      err_words <= '0;
      err_flags <= '0;
    end else begin
      if (werr && err_words != 16'hFFFF) err_words <= err_words + 16'd1;
      err_flags <= (17'(err_flags) + 17'(err_bits) > 17'h0FFFF) ? 16'hFFFF : err_flags + 16'(err_bits);
    end
  end

  // read-back, registered (the packed words are continuous assignments, so that the case below selects
  // whole nets: Icarus makes an always_comb with part-selects sensitive to every bit of the vector)
  logic [15:0] rd;
  logic [15:0] map_sel;
  logic [15:0] mreg0, mreg1, mreg2, mreg3;
  assign map_sel = maps[16*scan_sel +: 16];
  assign mreg0 = {2'b0, acquired[1], margins[9:5],   2'b0, acquired[0], margins[4:0]};
  assign mreg1 = {2'b0, acquired[3], margins[19:15], 2'b0, acquired[2], margins[14:10]};
  assign mreg2 = {2'b0, acquired[5], margins[29:25], 2'b0, acquired[4], margins[24:20]};
  assign mreg3 = {2'b0, acquired[7], margins[39:35], 2'b0, acquired[6], margins[34:30]};

  always_comb begin
    case (reg_addr)
      4'h0: rd = {5'b0, scan_sel, 2'b0, loopback, centre_en, force_phi_en, force_reach_en, hold, 1'b0};
      4'h1: rd = {2'b0, force_phi, 5'b0, force_reach};
      4'h2: rd = {search_state, seq_state, search_busy, reach, fail_cause, fail, locked};
      4'h3: rd = {vote, pid_code, 2'b0, pie_code};
      4'h4: rd = {2'b0, found, mission_offset, best_margin, best_code};
      4'h5: rd = map_sel;
      4'h6: rd = mreg0;
      4'h7: rd = mreg1;
      4'h8: rd = mreg2;
      4'h9: rd = mreg3;
      4'hA: rd = err_words;
      4'hB: rd = err_flags;
      4'hC: rd = lock_time;
      4'hD: rd = bringup_time;
      4'hE: rd = integ;
      4'hF: rd = ID;
      default: rd = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= rd;
  end
endmodule
