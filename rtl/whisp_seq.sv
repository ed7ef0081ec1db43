// WHISP power-up sequencer (the architecture, "Logic").
//
// Runs one pass of sixteen row ramps (untilted, tilted toward 1, or toward 0), reads each row through the macro's
// four sense amplifiers, and for an enrolment builds the mask and the enrolled values; a test mode writes and reads a
// 4-word pattern. Synthesisable for sg13g2_stdcell: flops with an asynchronous active-low reset, no latches, no
// initial blocks. Every macro input is the Q of a flop (out_q), so no decode glitch can reach a wordline, the tilt
// driver or the supply switch; all of them are defined from reset on. S3, S4 and S7 name findings of the design
// review.
//
// One row, in cycles of the bench clock (20 ns first cut):
//   ERASE  N_ERASE  RAMP=0 ERASE=1: array supply clamped, every wordline high, every bitline at VSS (S4: no
//                   remanence carried from the last ramp into the next decision).
//   BIAS   N_BIAS   ERASE=0 TILT_EN=1 WLEN=1 ROW=r, TAP/POL of the pass. 6 cycles = 120 ns, longer than the 100 ns the
//                   tilt driver is allowed to settle 32 bitlines (a review case: with 2 cycles a 24 mV tilt had only
//                   reached 20 mV at release). TAP/POL are set from the pass's first ERASE and held for the whole
//                   pass, so the tap mux never switches within a row; they act only while TILT_EN is high.
//   RAMP   <=RDY_TIMEOUT  RAMP=1 and TILT_EN=0 on one edge, so the pair floats as the supply starts to rise. RDY is
//                   synchronised by two flops. No RDY within RDY_TIMEOUT cycles: error, no mask and no response (S7).
//                   The count runs to the synchronised RDY, so the macro's RDY must rise within RDY_TIMEOUT - 2
//                   cycles (1.96 us) of RAMP; the ramp's own limit is 1.25 us.
//   HOLD   N_HOLD   after the synchronised RDY, the supply settles to VDD with the wordline still high (S3). WLEN
//                   falls N_HOLD + 2 edges after the first edge that samples RDY high.
//   WLOFF  1        WLEN=0. PRE_N falls on the next edge, not this one: wordline, tilt release and precharge each
//                   have their own edge (the review's smaller points).
//   RDA/RDB x4      COL=0..3; cycle a PRE_N=0 (precharge), cycle b PRE_N=1 RD=1. DOUT[j] is sampled at the end of
//                   cycle b and is the cell of column 4j+COL: bit row*16 + 4j + COL of the pass result.
//   REL    1        RAMP=0 ERASE=0, the rest as in idle (PRE_N=1, TILT_EN=0, WLEN=0, RD=WE=0) but TAP/POL held for
//                   the pass and ROW already the next erase's. The header turns off on its own edge, one cycle
//                   before the clamp: with RAMP falling and ERASE rising on one edge the header PMOS still conducts
//                   while every wordline rises and every bitline is pulled to VSS (a 330 uA crowbar, and the header
//                   gate driven to -0.37 V through the Miller capacitor; the supply's transistor bench). The
//                   header turn-off ordered against the clamp is one of the review's smaller points.
//   then the next row's ERASE; after row 15 of the last pass the same release cycle (FREL), a final ERASE of N_ERASE
//   cycles and idle with ERASE=0 RAMP=0 PRE_N=1 (gated standby: the supply clamped, bitlines not precharged).
// One row, from the first cycle of its ERASE to the first of the next row's: N_ERASE + N_BIAS + N_HOLD + a + 12
// cycles, where a is the number of edges from the one where RAMP rises to the first that samples RDY high
// (a <= RDY_TIMEOUT - 2): ERASE N_ERASE, BIAS N_BIAS, RAMP a + 2, HOLD N_HOLD, WLOFF 1, reads 8, REL 1.
//
// The rule, wherever RAMP falls: after any cycle with RAMP=1 the next ERASE comes one cycle after RAMP falls, with a
// cycle of RAMP=0 ERASE=0 between (REL before a row's ERASE, FREL before the final ERASE: the end of a row, of a
// pass, of a test, or an error while RAMP is high, such as the RDY timeout or a refusal). From idle, or after a
// cycle with RAMP already low (an error at the end of BIAS), the ERASE starts at once.
//
// Storage is two 256-bit shift registers, resp_q and mask_q (the minimum for a mask and an enrolled value per cell).
// Each read k = row*4 + COL shifts its four DOUT bits in at the top, so after a pass read k sits at bits 4k+3..4k:
// the cell of row r, column 4j+c is bit 16r + 4c + j, a fixed permutation (wiring, no write decoders).
//   evaluate: resp_q = the untilted response.
//   (after an enrolment the response port returns the tilt-toward-1 pass, for diagnosis)
//   enrol:    pass 1 (toward 1) fills resp_q; pass 2 (toward 0) rotates resp_q by one read each read, so its
//             bits 3..0 are always pass 1's bits of the same read, and shifts mask_q in with (pass 1 == pass 2); it
//             counts the selected cells and the ones among them. After 64 rotations resp_q is back in order.
//             Enrolled value = response where the mask is 1.
// The host reads them through a 16-bit port by row (rd_row, rd_sel); the port returns zeros and rd_valid=0 unless the
// last operation ended without error, so an operation that ends in error emits no response and no mask.
//
// Refusal (S7, a missing reference makes both passes read the sense amplifiers' own offsets, so they agree):
//   selected fraction above 90 %  (selected >= 231 of 256), or
//   ones fraction of the AGREEING (selected) cells outside 10-90 %, or no cell selected.
// The agreeing cells are used rather than the tilt-toward-1 pass because that pass reads 1 in every unselected cell
// by design (about 80 % ones at the planned 40 % selection), close to the 90 % bound on a healthy array; the enrolled
// values are what the key is made of, so their balance is what must be checked.
//
// Test mode (op=2): RAMP=1 without erase until RDY (same timeout), N_HOLD cycles, then words w=0..3 at ROW=w COL=w
// with DIN = A, 5, 3, C: two cycles WLEN=1 WE=1 PRE_N=1, one cycle WLEN=0 with WE still 1 (the wordline closes while
// the write drivers still hold the bitlines, on its own edge), one precharge cycle PRE_N=0; then the four words are
// read back as in a row read (a: PRE_N=0, b: PRE_N=1 RD=1) and every wrong bit is counted (test_fail, fail_bits);
// then FREL (RAMP falls) and the final ERASE.
//
// A stuck-high RDY would make a ramp look ready at once, the same false enrolment as S7: RDY must be low in the last
// cycle before RAMP rises (end of BIAS, or at the start of a test), else error.

`timescale 1ns / 1ps

module whisp_seq (
    input  logic         clk,
    input  logic         rst_n,
    // host
    input  logic         start,       // rising edge starts op when idle
    input  logic [1:0]   op,          // 0 evaluate, 1 enrol, 2 test
    input  logic [2:0]   tap_code,    // enrolment tap code, nonzero
    output logic         busy,
    output logic         done,        // level: the last operation has ended (cleared by start)
    output logic         error,       // level: the last operation ended in error
    output logic [2:0]   error_code,  // cause, see ERR_*
    output logic         test_fail,   // level: the last test read a wrong bit
    output logic [4:0]   fail_bits,   // how many of the 16 test bits were wrong
    input  logic [3:0]   rd_row,      // host read port: row
    input  logic [1:0]   rd_sel,      // 0 response, 1 mask, 2 enrolled values
    output logic [15:0]  rd_data,     // bit k = column k of the row
    output logic         rd_valid,
    // macro
    output logic         RAMP,
    output logic         ERASE,
    output logic [3:0]   ROW,
    output logic         WLEN,
    output logic         PRE_N,
    output logic         TILT_EN,
    output logic [2:0]   TAP,
    output logic         POL,
    output logic [1:0]   COL,
    output logic         RD,
    output logic         WE,
    output logic [3:0]   DIN,
    input  logic         RDY,
    input  logic [3:0]   DOUT
);

  // Project decisions: the cycle counts of one row (see the header).
  localparam int N_ERASE     = 8;
  localparam int N_BIAS      = 6;
  localparam int N_HOLD      = 10;
  localparam int RDY_TIMEOUT = 100;

  localparam logic [1:0] OP_EVAL = 2'd0, OP_ENROL = 2'd1, OP_TEST = 2'd2;

  localparam logic [2:0] ERR_NONE = 3'd0, ERR_RDY_TIMEOUT = 3'd1, ERR_RDY_STUCK = 3'd2, ERR_SELECTED = 3'd3,
                         ERR_ONES = 3'd4, ERR_BAD_OP = 3'd5, ERR_BAD_TAP = 3'd6;

  // Pass kinds.
  localparam logic [1:0] P_UNTILT = 2'd0, P_ONE = 2'd1, P_ZERO = 2'd2;

  // S_REL and S_FREL: the header release, one cycle with RAMP=0 and ERASE=0 after any cycle with RAMP=1 and before
  // the next ERASE (S_REL before a row's S_ERASE, S_FREL before S_FINAL). The header PMOS must be off before the
  // clamp and the erase start: with RAMP falling and ERASE rising on one edge, the header is still on while every
  // wordline rises and every bitline is pulled to VSS, a 330 uA crowbar, and the header gate is driven to -0.37 V
  // through the Miller capacitor (the supply's transistor bench).
  typedef enum logic [4:0] {
    S_IDLE, S_ERASE, S_BIAS, S_RAMP, S_HOLD, S_WLOFF, S_RDA, S_RDB, S_FINAL,
    S_TRAMP, S_THOLD, S_TWR, S_TWREL, S_TPRE, S_TRDA, S_TRDB, S_REL, S_FREL
  } state_t;

  // Macro outputs, one flop each (out_q, decoded from the next state below).
  typedef struct packed {
    logic       ramp, erase;
    logic [3:0] row;
    logic       wlen, pre_n, tilt_en;
    logic [2:0] tap;
    logic       pol;
    logic [1:0] col;
    logic       rd, we;
    logic [3:0] din;
  } macro_t;

  // ---- registers ----
  state_t       state_q;
  logic [6:0]   cnt_q;          // phase cycle counter (RDY_TIMEOUT fits in 7 bits)
  logic [3:0]   row_q;          // row of a pass, word of a test
  logic [1:0]   col_q;          // column of a read
  logic [1:0]   pass_q;         // P_*
  logic [1:0]   op_q;
  logic [2:0]   code_q;         // enrolment tap code, latched at start
  logic [1:0]   rdy_sync;       // two-flop synchroniser
  logic         start_q;        // for the rising edge of start
  logic [8:0]   sel_cnt_q;      // selected cells, 0..256
  logic [8:0]   ones_cnt_q;     // ones among the selected cells
  logic         resp_valid_q, mask_valid_q;
  logic [255:0] resp_q, mask_q;
  macro_t       out_q;
  macro_t       out_d;
  wire          ramp_now = out_q.ramp;   // RAMP, TAP and POL in this cycle
  wire [2:0]    tap_now  = out_q.tap;
  wire          pol_now  = out_q.pol;

  wire rdy_s  = rdy_sync[1];
  wire go     = start & ~start_q;

  // Test pattern: word w at ROW=w, COL=w.
  function automatic logic [3:0] pattern(input logic [1:0] w);
    case (w)
      2'd0: pattern = 4'hA;
      2'd1: pattern = 4'h5;
      2'd2: pattern = 4'h3;
      default: pattern = 4'hC;
    endcase
  endfunction

  // ---- next state ----
  state_t     state_d;
  logic [6:0] cnt_d;
  logic [3:0] row_d;
  logic [1:0] col_d, pass_d, op_d;
  logic [2:0] code_d;
  logic       fail_now;            // an error ends the operation in this cycle
  logic [2:0] fail_code;
  logic       finish_ok;           // the last pass ended; judge it

  // Refusal of an enrolment, on the counts including the last row's bits (sel_cnt_d, ones_cnt_d).
  logic [8:0]  sel_cnt_d, ones_cnt_d;
  logic [11:0] ones_x10, sel_x9;
  logic        refuse_sel, refuse_ones;
  assign ones_x10    = {ones_cnt_d, 3'b000} + {2'b00, ones_cnt_d, 1'b0};
  assign sel_x9      = {sel_cnt_d, 3'b000} + {3'b000, sel_cnt_d};
  assign refuse_sel  = sel_cnt_d >= 9'd231;                                   // > 90 % of 256
  assign refuse_ones = (sel_cnt_d == 9'd0) || (ones_x10 < {3'b000, sel_cnt_d}) || (ones_x10 > sel_x9);

  always_comb begin
    state_d   = state_q;
    cnt_d     = cnt_q + 7'd1;
    row_d     = row_q;
    col_d     = col_q;
    pass_d    = pass_q;
    op_d      = op_q;
    code_d    = code_q;
    fail_now  = 1'b0;
    fail_code = ERR_NONE;
    finish_ok = 1'b0;

    case (state_q)
      S_IDLE: begin
        cnt_d = '0;
        if (go) begin
          op_d   = op;
          code_d = tap_code;
          row_d  = '0;
          col_d  = '0;
          if (op == OP_EVAL) begin
            pass_d = P_UNTILT; state_d = S_ERASE;
          end else if (op == OP_ENROL) begin
            pass_d = P_ONE;
            if (tap_code == 3'd0) begin fail_now = 1'b1; fail_code = ERR_BAD_TAP; end
            else state_d = S_ERASE;
          end else if (op == OP_TEST) begin
            pass_d = P_UNTILT;
            if (rdy_s) begin fail_now = 1'b1; fail_code = ERR_RDY_STUCK; end
            else state_d = S_TRAMP;
          end else begin
            fail_now = 1'b1; fail_code = ERR_BAD_OP;
          end
        end
      end

      S_ERASE: if (cnt_q == 7'(N_ERASE - 1)) begin state_d = S_BIAS; cnt_d = '0; end

      S_BIAS: if (cnt_q == 7'(N_BIAS - 1)) begin
        if (rdy_s) begin fail_now = 1'b1; fail_code = ERR_RDY_STUCK; end
        else begin state_d = S_RAMP; cnt_d = '0; end
      end

      // cnt_q = number of edges since RAMP rose, minus one.
      S_RAMP, S_TRAMP: begin
        if (rdy_s) begin
          cnt_d = '0;
          if (state_q == S_RAMP) state_d = S_HOLD;
          else                   state_d = S_THOLD;
        end else if (cnt_q == 7'(RDY_TIMEOUT - 1)) begin
          fail_now = 1'b1; fail_code = ERR_RDY_TIMEOUT;
        end
      end

      S_HOLD: if (cnt_q == 7'(N_HOLD - 1)) begin state_d = S_WLOFF; cnt_d = '0; end

      S_WLOFF: begin state_d = S_RDA; col_d = '0; cnt_d = '0; end

      S_RDA: begin state_d = S_RDB; cnt_d = '0; end

      S_RDB: begin
        cnt_d = '0;
        if (col_q != 2'd3) begin
          col_d = col_q + 2'd1; state_d = S_RDA;
        end else begin
          col_d = '0;
          if (row_q != 4'd15) begin
            row_d = row_q + 4'd1; state_d = S_ERASE;
          end else if (pass_q == P_ONE) begin
            row_d = '0; pass_d = P_ZERO; state_d = S_ERASE;
          end else begin
            row_d = '0; finish_ok = 1'b1;
            state_d = S_FINAL;
            if (pass_q == P_ZERO && refuse_sel)       begin fail_now = 1'b1; fail_code = ERR_SELECTED; end
            else if (pass_q == P_ZERO && refuse_ones) begin fail_now = 1'b1; fail_code = ERR_ONES; end
          end
        end
      end

      S_FINAL: if (cnt_q == 7'(N_ERASE - 1)) begin state_d = S_IDLE; cnt_d = '0; end

      // Header release: RAMP fell on the edge into this cycle; ERASE rises on the next one.
      S_REL:  begin state_d = S_ERASE; cnt_d = '0; end
      S_FREL: begin state_d = S_FINAL; cnt_d = '0; end

      // ---- test mode ----
      S_THOLD: if (cnt_q == 7'(N_HOLD - 1)) begin state_d = S_TWR; cnt_d = '0; row_d = '0; end

      S_TWR:   if (cnt_q == 7'd1) begin state_d = S_TWREL; cnt_d = '0; end

      S_TWREL: begin state_d = S_TPRE; cnt_d = '0; end

      S_TPRE: begin
        cnt_d = '0;
        if (row_q != 4'd3) begin row_d = row_q + 4'd1; state_d = S_TWR; end
        else begin row_d = '0; state_d = S_TRDA; end
      end

      S_TRDA: begin state_d = S_TRDB; cnt_d = '0; end

      S_TRDB: begin
        cnt_d = '0;
        if (row_q != 4'd3) begin row_d = row_q + 4'd1; state_d = S_TRDA; end
        else begin row_d = '0; finish_ok = 1'b1; state_d = S_FINAL; end
      end

      default: begin state_d = S_IDLE; cnt_d = '0; end
    endcase

    // An error ends the operation: the supply is clamped and the array erased (final ERASE), then idle.
    if (fail_now) begin
      cnt_d = '0;
      row_d = '0;
      col_d = '0;
      if (state_q != S_IDLE) state_d = S_FINAL;
    end

    // Header release, wherever RAMP falls (the end of a row, of a pass or of a test, or an error with RAMP high):
    // ramp_now is RAMP in this cycle, so an ERASE that would follow it at once is put one cycle later, after a
    // cycle with RAMP=0 and ERASE=0. Row, column and pass counters have already been advanced for the ERASE.
    if (ramp_now && state_d == S_ERASE) begin state_d = S_REL;  cnt_d = '0; end
    if (ramp_now && state_d == S_FINAL) begin state_d = S_FREL; cnt_d = '0; end
  end

  // Pass-2 agreement of this read, and its counts.
  logic [3:0] p1_bits, agree, agree_ones;
  logic [2:0] n_agree, n_agree_ones;
  assign p1_bits      = resp_q[3:0];
  assign agree        = ~(p1_bits ^ DOUT);
  assign agree_ones   = agree & DOUT;
  assign n_agree      = 3'(agree[0]) + 3'(agree[1]) + 3'(agree[2]) + 3'(agree[3]);
  assign n_agree_ones = 3'(agree_ones[0]) + 3'(agree_ones[1]) + 3'(agree_ones[2]) + 3'(agree_ones[3]);

  wire sample_pass = (state_q == S_RDB);
  wire count_pass2 = sample_pass && pass_q == P_ZERO;
  assign sel_cnt_d  = sel_cnt_q  + (count_pass2 ? 9'(n_agree)      : 9'd0);
  assign ones_cnt_d = ones_cnt_q + (count_pass2 ? 9'(n_agree_ones) : 9'd0);

  // Test read-back: wrong bits of this word.
  logic [3:0] test_err;
  logic [2:0] n_test_err;
  assign test_err   = DOUT ^ pattern(row_q[1:0]);
  assign n_test_err = 3'(test_err[0]) + 3'(test_err[1]) + 3'(test_err[2]) + 3'(test_err[3]);

  // ---- macro outputs, decoded from the next state and registered ----
  // Idle: everything low but PRE_N (precharge off): gated standby.
  function automatic macro_t idle_out();
    idle_out       = '0;
    idle_out.pre_n = 1'b1;
  endfunction

  logic       in_pass_d;
  logic [1:0] word_d;          // test word: ROW=COL=word
  logic [3:0] word_din;
  assign word_d   = row_d[1:0];
  assign word_din = pattern(word_d);
  always_comb begin
    out_d       = idle_out();
    in_pass_d   = state_d == S_ERASE || state_d == S_BIAS || state_d == S_RAMP || state_d == S_HOLD ||
                  state_d == S_WLOFF || state_d == S_RDA || state_d == S_RDB || state_d == S_REL ||
                  state_d == S_FREL;
    if (in_pass_d) begin
      // TAP/POL are held for the whole pass, so the tap mux settles during ERASE and never switches in a row;
      // they act only while TILT_EN is high. In S_REL and S_FREL ROW is already the next ERASE's row (0 before
      // S_FINAL); TAP/POL are held below.
      out_d.row = row_d;
      out_d.tap = (pass_d == P_UNTILT) ? 3'd0 : code_d;
      out_d.pol = (pass_d == P_ONE);
    end
    case (state_d)
      S_IDLE:  ;
      S_ERASE: out_d.erase = 1'b1;
      S_BIAS:  begin out_d.tilt_en = 1'b1; out_d.wlen = 1'b1; end
      S_RAMP, S_HOLD: begin out_d.ramp = 1'b1; out_d.wlen = 1'b1; end
      S_WLOFF: out_d.ramp = 1'b1;
      S_RDA:   begin out_d.ramp = 1'b1; out_d.pre_n = 1'b0; out_d.col = col_d; end
      S_RDB:   begin out_d.ramp = 1'b1; out_d.rd = 1'b1; out_d.col = col_d; end
      S_FINAL: out_d.erase = 1'b1;
      // The header release: RAMP=0 ERASE=0, the rest as in idle but TAP/POL held as they were for the pass that
      // ran (pass_d may already be the next pass's; a new pass's TAP/POL start with its first ERASE).
      S_REL, S_FREL: begin out_d.tap = tap_now; out_d.pol = pol_now; end
      S_TRAMP, S_THOLD: out_d.ramp = 1'b1;
      S_TWR:   begin out_d.ramp = 1'b1; out_d.row = row_d; out_d.col = word_d; out_d.wlen = 1'b1;
                     out_d.we = 1'b1; out_d.din = word_din; end
      S_TWREL: begin out_d.ramp = 1'b1; out_d.row = row_d; out_d.col = word_d;
                     out_d.we = 1'b1; out_d.din = word_din; end
      S_TPRE:  begin out_d.ramp = 1'b1; out_d.row = row_d; out_d.col = word_d; out_d.pre_n = 1'b0; end
      S_TRDA:  begin out_d.ramp = 1'b1; out_d.row = row_d; out_d.col = word_d; out_d.pre_n = 1'b0; end
      S_TRDB:  begin out_d.ramp = 1'b1; out_d.row = row_d; out_d.col = word_d; out_d.rd = 1'b1; end
      default: ;
    endcase
  end

  // ---- sequential ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= S_IDLE;
      cnt_q        <= '0;
      row_q        <= '0;
      col_q        <= '0;
      pass_q       <= P_UNTILT;
      op_q         <= OP_EVAL;
      code_q       <= '0;
      rdy_sync     <= '0;
      start_q      <= 1'b0;
      sel_cnt_q    <= '0;
      ones_cnt_q   <= '0;
      resp_valid_q <= 1'b0;
      mask_valid_q <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      error        <= 1'b0;
      error_code   <= ERR_NONE;
      test_fail    <= 1'b0;
      fail_bits    <= '0;
      out_q        <= idle_out();
    end else begin
      state_q  <= state_d;
      cnt_q    <= cnt_d;
      row_q    <= row_d;
      col_q    <= col_d;
      pass_q   <= pass_d;
      op_q     <= op_d;
      code_q   <= code_d;
      rdy_sync <= {rdy_sync[0], RDY};
      start_q  <= start;
      out_q    <= out_d;

      if (state_q == S_IDLE && go) begin
        resp_valid_q <= 1'b0;
        mask_valid_q <= 1'b0;
        sel_cnt_q    <= '0;
        ones_cnt_q   <= '0;
        busy         <= !fail_now;
        done         <= fail_now;
        error        <= fail_now;
        error_code   <= fail_code;
        test_fail    <= 1'b0;
        fail_bits    <= '0;
      end else begin
        sel_cnt_q  <= sel_cnt_d;
        ones_cnt_q <= ones_cnt_d;
        if (fail_now) begin
          error      <= 1'b1;
          error_code <= fail_code;
        end else if (finish_ok) begin
          // The response is valid after an evaluation or an accepted enrolment; the mask after an enrolment.
          resp_valid_q <= (op_q != OP_TEST);
          mask_valid_q <= (op_q == OP_ENROL);
        end
        if (state_q == S_TRDB && test_err != 4'd0) begin
          test_fail <= 1'b1;
          fail_bits <= fail_bits + 5'(n_test_err);
        end
        if (state_q == S_FINAL && state_d == S_IDLE) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

  // Result storage, written only at the end of a read cycle b of a pass. The kit's flops all have a reset, so it is
  // reset too; it is never read while its valid flag is low.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      resp_q <= '0;
      mask_q <= '0;
    end else if (sample_pass) begin
      if (pass_q == P_ZERO) begin
        resp_q <= {resp_q[3:0], resp_q[255:4]};
        mask_q <= {agree, mask_q[255:4]};
      end else begin
        resp_q <= {DOUT, resp_q[255:4]};
      end
    end
  end

  // ---- host read port ----
  logic [15:0] resp_row, mask_row;
  logic [15:0] resp_sr_row, mask_sr_row;   // bit 4c+j of a row's slice is column 4j+c: transpose it
  assign resp_sr_row = resp_q[{rd_row, 4'b0} +: 16];
  assign mask_sr_row = mask_q[{rd_row, 4'b0} +: 16];
  always_comb begin
    for (int c = 0; c < 4; c++)
      for (int j = 0; j < 4; j++) begin
        resp_row[4 * j + c] = resp_sr_row[4 * c + j];
        mask_row[4 * j + c] = mask_sr_row[4 * c + j];
      end
  end
  always_comb begin
    rd_valid = 1'b0;
    rd_data  = '0;
    case (rd_sel)
      2'd0: if (resp_valid_q) begin rd_valid = 1'b1; rd_data = resp_row; end
      2'd1: if (mask_valid_q) begin rd_valid = 1'b1; rd_data = mask_row; end
      2'd2: if (mask_valid_q) begin rd_valid = 1'b1; rd_data = resp_row & mask_row; end
      default: ;
    endcase
  end

  assign {RAMP, ERASE, ROW, WLEN, PRE_N, TILT_EN, TAP, POL, COL, RD, WE, DIN} = out_q;

endmodule
