`timescale 1ns / 1ps

module whisp_seq (
    input  logic         clk,
    input  logic         rst_n,
    // host
    input  logic         start,       // rising edge starts op when idle
    input  logic [1:0]   op,          // 0 evaluate, 1 enrol, 2 test
    input  logic [2:0]   tap_code,    // enrolment tap code, nonzero
    input  logic [3:0]   last_row,    // last row of a pass, 15 for the whole array
    output logic         busy,
    output logic         done,        // level: the last operation has ended (cleared by start)
    output logic         error,       // level: the last operation ended in error
    output logic [2:0]   error_code,  // cause, see ERR_*
    output logic         test_fail,   // level: the last test read a wrong bit
    output logic [5:0]   fail_bits,   // wrong bits of the last test, 0..32 (16 cells, pattern and complement)
    input  logic [3:0]   rd_row,      // row of the host read port, and the row a test writes and reads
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

  // row timing, in clock cycles
  localparam int N_ERASE     = 8;
  localparam int N_BIAS      = 6;
  localparam int N_REL       = 12;
  localparam int N_HOLD      = 10;
  localparam int RDY_TIMEOUT = 100;

  localparam logic [1:0] OP_EVAL = 2'd0, OP_ENROL = 2'd1, OP_TEST = 2'd2;

  localparam logic [2:0] ERR_NONE = 3'd0, ERR_RDY_TIMEOUT = 3'd1, ERR_RDY_STUCK = 3'd2, ERR_SELECTED = 3'd3,
                         ERR_ONES = 3'd4, ERR_BAD_OP = 3'd5, ERR_BAD_TAP = 3'd6;

  // pass kinds
  localparam logic [1:0] P_UNTILT = 2'd0, P_ONE = 2'd1, P_ZERO = 2'd2;

  // Every ERASE follows a cycle with RAMP=0 and ERASE=0 (S_REL, S_FREL, or the end of S_BIAS), including the first
  // one after idle or reset. The header must be off before the clamp and the erase start, because with RAMP falling
  // and ERASE rising on one edge every wordline rises and every bitline is pulled to VSS while the header still
  // conducts (a 330 uA crowbar, and the header gate driven to -0.37 V through the Miller capacitor).
  typedef enum logic [4:0] {
    S_IDLE, S_REL, S_ERASE, S_BIAS, S_TILT, S_RAMP, S_HOLD, S_WLOFF, S_RDA, S_RDB, S_FREL, S_FINAL,
    S_TPRE, S_TWR, S_TWREL, S_TRDA, S_TRDB
  } state_t;

  // macro outputs, one flop each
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

  // registers
  state_t       state_q;
  logic [6:0]   cnt_q;          // phase cycles; in a ramp, cycles since RAMP rose
  logic [3:0]   row_q;
  logic [3:0]   last_q;
  logic [1:0]   col_q;
  logic [1:0]   pass_q;
  logic         inv_q;          // test: writing and reading the complement
  logic [1:0]   op_q;
  logic [2:0]   code_q;
  logic [1:0]   rdy_sync;
  logic         start_q;
  logic [8:0]   sel_cnt_q;      // selected cells, 0..256
  logic [8:0]   ones_cnt_q;     // ones among the selected cells
  logic         resp_valid_q, mask_valid_q;
  logic [255:0] resp_q, mask_q;
  macro_t       out_q;
  macro_t       out_d;
  wire          ramp_now = out_q.ramp;
  wire [3:0]    row_now  = out_q.row;
  wire [2:0]    tap_now  = out_q.tap;
  wire          pol_now  = out_q.pol;

  wire rdy_s = rdy_sync[1];
  wire go    = start & ~start_q;

  // test pattern of word c; the second half of a test writes its complement
  function automatic logic [3:0] pattern(input logic [1:0] c);
    case (c)
      2'd0: pattern = 4'hA;
      2'd1: pattern = 4'h5;
      2'd2: pattern = 4'h3;
      default: pattern = 4'hC;
    endcase
  endfunction

  // next state
  state_t     state_d;
  logic [6:0] cnt_d;
  logic [3:0] row_d, last_d;
  logic [1:0] col_d, pass_d, op_d;
  logic       inv_d;
  logic [2:0] code_d;
  logic       fail_now;
  logic [2:0] fail_code;
  logic       finish_ok;

  // refusal, on the counts including the last read
  // A missing reference makes both passes read the sense amplifiers' own offsets and agree, hence the 90 % bound; the
  // ones are counted among the agreeing cells because the toward-1 pass reads 1 in every unselected cell.
  logic [8:0]  sel_cnt_d, ones_cnt_d;
  logic [11:0] ones_x10, sel_x9, sel_x10, cells_x9;
  logic [4:0]  rows_run;
  logic        refuse_sel, refuse_ones;
  assign ones_x10    = {ones_cnt_d, 3'b000} + {2'b00, ones_cnt_d, 1'b0};
  assign sel_x9      = {sel_cnt_d, 3'b000} + {3'b000, sel_cnt_d};
  assign sel_x10     = {sel_cnt_d, 3'b000} + {2'b00, sel_cnt_d, 1'b0};
  assign rows_run    = {1'b0, last_q} + 5'd1;
  assign cells_x9    = {rows_run, 7'b0} + {3'b000, rows_run, 4'b0};
  assign refuse_sel  = sel_x10 > cells_x9;                                    // > 90 % of the cells run
  assign refuse_ones = (sel_cnt_d == 9'd0) || (ones_x10 < {3'b000, sel_cnt_d}) || (ones_x10 > sel_x9);

  always_comb begin
    state_d   = state_q;
    cnt_d     = cnt_q + 7'd1;
    row_d     = row_q;
    last_d    = last_q;
    col_d     = col_q;
    pass_d    = pass_q;
    inv_d     = inv_q;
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
          row_d  = (op == OP_TEST) ? rd_row : 4'd0;
          last_d = last_row;
          col_d  = '0;
          inv_d  = 1'b0;
          pass_d = (op == OP_ENROL) ? P_ONE : P_UNTILT;
          if (op == OP_ENROL && tap_code == 3'd0) begin fail_now = 1'b1; fail_code = ERR_BAD_TAP; end
          else if (op == 2'd3)                    begin fail_now = 1'b1; fail_code = ERR_BAD_OP; end
          else state_d = S_REL;
        end
      end

      S_REL:   begin state_d = S_ERASE; cnt_d = '0; end

      S_ERASE: if (cnt_q == 7'(N_ERASE - 1)) begin state_d = S_BIAS; cnt_d = '0; end

      // A stuck-high RDY would make a ramp look ready at once, so RDY must be low here.
      S_BIAS: if (cnt_q == 7'(N_BIAS - 1)) begin
        if (rdy_s) begin fail_now = 1'b1; fail_code = ERR_RDY_STUCK; end
        else begin state_d = S_TILT; cnt_d = '0; end
      end

      // The supply cannot be ready at the release level, so an RDY seen before TILT_EN falls is taken as stuck.
      S_TILT: begin
        if (rdy_s) begin fail_now = 1'b1; fail_code = ERR_RDY_STUCK; end
        else if (cnt_q == 7'(N_REL - 1)) state_d = S_RAMP;
      end

      S_RAMP: begin
        if (rdy_s) begin state_d = S_HOLD; cnt_d = '0; end
        else if (cnt_q == 7'(RDY_TIMEOUT - 1)) begin fail_now = 1'b1; fail_code = ERR_RDY_TIMEOUT; end
      end

      S_HOLD: if (cnt_q == 7'(N_HOLD - 1)) begin
        cnt_d = '0;
        col_d = '0;
        if (op_q == OP_TEST) state_d = S_TPRE;
        else                 state_d = S_WLOFF;
      end

      // row read
      S_WLOFF: begin state_d = S_RDA; cnt_d = '0; end

      S_RDA: begin state_d = S_RDB; cnt_d = '0; end

      S_RDB: begin
        cnt_d = '0;
        if (col_q != 2'd3) begin
          col_d = col_q + 2'd1; state_d = S_RDA;
        end else begin
          col_d = '0;
          if (row_q != last_q) begin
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

      S_FREL:  begin state_d = S_FINAL; cnt_d = '0; end

      S_FINAL: if (cnt_q == 7'(N_ERASE - 1)) begin state_d = S_IDLE; cnt_d = '0; end

      // test writes and reads
      S_TPRE:  begin state_d = S_TWR; cnt_d = '0; end

      S_TWR:   if (cnt_q == 7'd1) begin state_d = S_TWREL; cnt_d = '0; end

      S_TWREL: begin
        cnt_d = '0;
        if (col_q != 2'd3) begin col_d = col_q + 2'd1; state_d = S_TPRE; end
        else begin col_d = '0; state_d = S_TRDA; end
      end

      S_TRDA:  begin state_d = S_TRDB; cnt_d = '0; end

      S_TRDB: begin
        cnt_d = '0;
        if (col_q != 2'd3) begin
          col_d = col_q + 2'd1; state_d = S_TRDA;
        end else if (!inv_q) begin
          col_d = '0; inv_d = 1'b1; state_d = S_TPRE;
        end else begin
          col_d = '0; row_d = '0; finish_ok = 1'b1; state_d = S_FINAL;
        end
      end

      default: begin state_d = S_IDLE; cnt_d = '0; end
    endcase

    // an error ends the operation with the final erase
    if (fail_now) begin
      cnt_d = '0;
      row_d = '0;
      col_d = '0;
      if (state_q != S_IDLE) state_d = S_FINAL;
    end

    // header release wherever RAMP falls
    if (ramp_now && state_d == S_ERASE) begin state_d = S_REL;  cnt_d = '0; end
    if (ramp_now && state_d == S_FINAL) begin state_d = S_FREL; cnt_d = '0; end
  end

  // pass-2 agreement of this read
  // A pass of rows 0 to last_q fills the top 16 (last_q + 1) bits of the shift registers, so the first pass's oldest
  // word sits at the bottom of that window and the second pass rotates the window alone.
  logic [3:0] p1_bits, agree, agree_ones;
  logic [2:0] n_agree, n_agree_ones;
  assign p1_bits      = resp_q[{~last_q, 4'b0} +: 4];
  assign agree        = ~(p1_bits ^ DOUT);
  assign agree_ones   = agree & DOUT;
  assign n_agree      = 3'(agree[0]) + 3'(agree[1]) + 3'(agree[2]) + 3'(agree[3]);
  assign n_agree_ones = 3'(agree_ones[0]) + 3'(agree_ones[1]) + 3'(agree_ones[2]) + 3'(agree_ones[3]);

  wire sample_pass = (state_q == S_RDB);
  wire count_pass2 = sample_pass && pass_q == P_ZERO;
  assign sel_cnt_d  = sel_cnt_q  + (count_pass2 ? 9'(n_agree)      : 9'd0);
  assign ones_cnt_d = ones_cnt_q + (count_pass2 ? 9'(n_agree_ones) : 9'd0);

  // test read-back
  // A bit counts as wrong unless it equals the written value, so an x or z on DOUT in simulation is counted too.
  logic [3:0] test_want, test_wrong;
  logic [2:0] n_test_wrong;
  assign test_want = pattern(col_q) ^ {4{inv_q}};
  always_comb
    for (int j = 0; j < 4; j++) begin
      test_wrong[j] = 1'b1;
      if (DOUT[j] == test_want[j]) test_wrong[j] = 1'b0;
    end
  assign n_test_wrong = 3'(test_wrong[0]) + 3'(test_wrong[1]) + 3'(test_wrong[2]) + 3'(test_wrong[3]);

  // macro outputs, decoded from the next state
  // idle: gated standby, precharge off
  // in field order: ramp, erase, row, wlen, pre_n, tilt_en, tap, pol, col, rd, we, din
  localparam macro_t IDLE_OUT = {1'b0, 1'b0, 4'd0, 1'b0, 1'b1, 1'b0, 3'd0, 1'b0, 2'd0, 1'b0, 1'b0, 4'd0};

  logic tilt_op;
  assign tilt_op = op_d != OP_TEST;
  always_comb begin
    out_d = IDLE_OUT;
    if (state_d != S_IDLE && state_d != S_FINAL) begin
      out_d.row = row_d;
      out_d.tap = (pass_d == P_UNTILT) ? 3'd0 : code_d;
      out_d.pol = (pass_d == P_ONE);
    end
    case (state_d)
      S_ERASE, S_FINAL: out_d.erase = 1'b1;
      S_BIAS:  begin out_d.tilt_en = tilt_op; out_d.wlen = tilt_op; end
      S_TILT:  begin out_d.ramp = 1'b1; out_d.tilt_en = tilt_op; out_d.wlen = tilt_op; end
      S_RAMP, S_HOLD: begin out_d.ramp = 1'b1; out_d.wlen = tilt_op; end
      S_WLOFF: out_d.ramp = 1'b1;
      S_RDA, S_TRDA, S_TPRE: begin out_d.ramp = 1'b1; out_d.pre_n = 1'b0; out_d.col = col_d; end
      S_RDB, S_TRDB: begin out_d.ramp = 1'b1; out_d.rd = 1'b1; out_d.col = col_d; end
      // ROW, TAP and POL held from the row that ran; the next row is addressed with its first ERASE, so its rail
      // never joins VDDA while the clamp is still pulling VDDA down
      S_REL, S_FREL: begin out_d.row = row_now; out_d.tap = tap_now; out_d.pol = pol_now; end
      S_TWR:   begin out_d.ramp = 1'b1; out_d.col = col_d; out_d.wlen = 1'b1; out_d.we = 1'b1;
                     out_d.din = pattern(col_d) ^ {4{inv_d}}; end
      S_TWREL: begin out_d.ramp = 1'b1; out_d.col = col_d; out_d.we = 1'b1;
                     out_d.din = pattern(col_d) ^ {4{inv_d}}; end
      default: ;
    endcase
  end

  // sequential
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= S_IDLE;
      cnt_q        <= '0;
      row_q        <= '0;
      last_q       <= 4'd15;
      col_q        <= '0;
      pass_q       <= P_UNTILT;
      inv_q        <= 1'b0;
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
      out_q        <= IDLE_OUT;
    end else begin
      state_q  <= state_d;
      cnt_q    <= cnt_d;
      row_q    <= row_d;
      last_q   <= last_d;
      col_q    <= col_d;
      pass_q   <= pass_d;
      inv_q    <= inv_d;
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
          resp_valid_q <= (op_q != OP_TEST);
          mask_valid_q <= (op_q == OP_ENROL);
        end
        if (state_q == S_TRDB && n_test_wrong != 3'd0) begin
          test_fail <= 1'b1;
          fail_bits <= fail_bits + 6'(n_test_wrong);
        end
        if (state_q == S_FINAL && state_d == S_IDLE) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

  // result storage, written at the end of each read cycle b of a pass
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      resp_q <= '0;
      mask_q <= '0;
    end else if (sample_pass) begin
      if (pass_q == P_ZERO) begin
        resp_q <= {p1_bits, resp_q[255:4]};
        mask_q <= {agree, mask_q[255:4]};
      end else begin
        resp_q <= {DOUT, resp_q[255:4]};
      end
    end
  end

  // host read port
  // Row r of a pass sits at slice r + 15 - last_q; rows beyond the pass read 0.
  logic [15:0] resp_row, mask_row;
  logic [15:0] resp_sr_row, mask_sr_row;   // bit 4c+j of a row's slice is column 4j+c
  logic [3:0]  slot;
  logic        beyond;
  assign slot        = rd_row + ~last_q;
  assign beyond      = rd_row > last_q;
  assign resp_sr_row = beyond ? 16'd0 : resp_q[{slot, 4'b0} +: 16];
  assign mask_sr_row = beyond ? 16'd0 : mask_q[{slot, 4'b0} +: 16];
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
