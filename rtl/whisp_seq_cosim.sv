`timescale 1ns / 1ps

// Simulation only. d_cosim maps its nodes onto the top's ports in order and its Icarus shim gives a vector's first
// node to the most significant bit, so both vectors are ascending and node k of each list in the benches is bit k.
module whisp_seq_cosim (
    input  wire [0:12] ins,
    output wire [0:24] outs
);

  wire       clk  = ins[0];
  wire [3:0] dout = {ins[12], ins[11], ins[10], ins[9]};

  wire busy, done, error, test_fail;
  wire [2:0] error_code;
  wire [5:0] fail_bits;
  wire [15:0] rd_data;
  wire rd_valid;
  wire RAMP, ERASE, WLEN, PRE_N, TILT_EN, POL, RD, WE;
  wire [3:0] ROW, DIN;
  wire [2:0] TAP;
  wire [1:0] COL;

  whisp_seq u (
      .clk(clk), .rst_n(ins[1]), .start(ins[2]), .op({ins[4], ins[3]}), .tap_code({ins[7], ins[6], ins[5]}),
      .busy(busy), .done(done), .error(error), .error_code(error_code), .test_fail(test_fail),
      .fail_bits(fail_bits), .rd_row(4'd0), .rd_sel(2'd0), .rd_data(rd_data), .rd_valid(rd_valid),
      .RAMP(RAMP), .ERASE(ERASE), .ROW(ROW), .WLEN(WLEN), .PRE_N(PRE_N), .TILT_EN(TILT_EN), .TAP(TAP), .POL(POL),
      .COL(COL), .RD(RD), .WE(WE), .DIN(DIN), .RDY(ins[8]), .DOUT(dout));

  assign outs = {RAMP, ERASE, ROW[0], ROW[1], ROW[2], ROW[3], WLEN, PRE_N, TILT_EN, TAP[0], TAP[1], TAP[2], POL,
                 COL[0], COL[1], RD, WE, DIN[0], DIN[1], DIN[2], DIN[3], busy, done, error, test_fail};

  // log lines for the benches
  function automatic string op_name(input logic [1:0] o);
    case (o) 2'd0: return "evaluate"; 2'd1: return "enrol"; 2'd2: return "test"; default: return "unknown"; endcase
  endfunction

  function automatic string cause(input logic [2:0] c);
    case (c)
      3'd1: return "rdy_timeout";
      3'd2: return "rdy_stuck_high";
      3'd3: return "refused_selected_above_90pct";
      3'd4: return "refused_ones_outside_10_90pct";
      3'd5: return "bad_op";
      3'd6: return "bad_tap_code";
      default: return "none";
    endcase
  endfunction

  // bit 16r + 4c + j of a storage register holds column 4j + c
  function automatic logic [15:0] row_of(input logic [255:0] sr, input int r);
    for (int c = 0; c < 4; c++)
      for (int j = 0; j < 4; j++) row_of[4 * j + c] = sr[16 * r + 4 * c + j];
  endfunction

  logic [15:0] rowbuf = '0;
  logic busy_p = 1'b0, done_p = 1'b0, error_p = 1'b0, resp_p = 1'b0, mask_p = 1'b0;
  logic [1:0] op_run = 2'd0;

  // the sequencer's own DOUT sample, at the end of a read cycle b
  always @(posedge clk) begin
    if (RD) begin
      for (int j = 0; j < 4; j++) rowbuf[4 * j + COL] = dout[j];
      if (u.op_q == 2'd2) begin
        $display("WHISP_TEST_READ row=%0d word=%0d bits=%h want=%h t=%0.3f", ROW, COL, dout, u.test_want,
                 $realtime);
      end else if (COL == 2'd3) begin
        $display("WHISP_PASS pass=%s row=%0d bits=%h t=%0.3f",
                 TAP == 3'd0 ? "untilted" : (POL ? "toward1" : "toward0"), ROW, rowbuf, $realtime);
      end
      $fflush();
    end
  end

  // status edges, mid-cycle
  always @(negedge clk) begin
    if (busy && !busy_p) begin
      op_run = u.op_q;
      $display("WHISP_START op=%s t=%0.3f", op_name(op_run), $realtime);
    end
    if (error && !error_p)
      $display("WHISP_ERROR code=%0d cause=%s t=%0.3f", error_code, cause(error_code), $realtime);
    if (u.resp_valid_q && !resp_p)
      for (int r = 0; r < 16; r++) $display("WHISP_RESPONSE row=%0d bits=%h", r, row_of(u.resp_q, r));
    if (u.mask_valid_q && !mask_p) begin
      for (int r = 0; r < 16; r++) $display("WHISP_MASK row=%0d bits=%h", r, row_of(u.mask_q, r));
      for (int r = 0; r < 16; r++)
        $display("WHISP_ENROLLED row=%0d bits=%h", r, row_of(u.resp_q, r) & row_of(u.mask_q, r));
      $display("WHISP_SELECTED n=%0d ones=%0d", u.sel_cnt_q, u.ones_cnt_q);
    end
    if (done && !done_p) begin
      if (u.op_q == 2'd2 && !error) begin
        if (test_fail) $display("WHISP_TEST_FAIL n=%0d", fail_bits);
        else           $display("WHISP_TEST_PASS");
      end
      $display("WHISP_DONE op=%s error=%0d t=%0.3f", op_name(u.op_q), error, $realtime);
    end
    busy_p = busy; done_p = done; error_p = error; resp_p = u.resp_valid_q; mask_p = u.mask_valid_q;
    $fflush();
  end

endmodule
