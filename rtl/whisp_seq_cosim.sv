// Simulation wrapper of the WHISP sequencer for ngspice's d_cosim (Icarus, simulation="ivlng"). Not synthesised.
//
// d_cosim maps its input and output nodes onto the top module's ports in order; one input vector and one output
// vector keep that order fixed. The Icarus shim gives a vector's first node to its most significant bit, so both are
// declared ascending ([0:N]): node k of each list in benches/whisp_seq.inc is bit k here.
//   ins:  0 CLK, 1 RST_N, 2 START, 3-4 OP0-1, 5-7 ECODE0-2 (enrolment tap code), 8 RDY, 9-12 DOUT0-3
//   outs: 0 RAMP, 1 ERASE, 2-5 ROW0-3, 6 WLEN, 7 PRE_N, 8 TILT_EN, 9-11 TAP0-2, 12 POL, 13-14 COL0-1, 15 RD, 16 WE,
//         17-20 DIN0-3, 21 BUSY, 22 DONE, 23 ERROR, 24 TEST_FAIL
//
// It prints one line for each result at the moment it is known, for the benches to read from the ngspice log
// (bits = 16-bit hex, bit k = column k; t = simulated time in ns):
//   WHISP_START op=evaluate|enrol|test t=...
//   WHISP_PASS pass=untilted|toward1|toward0 row=R bits=XXXX t=...   raw row of a pass, when its last read ends
//   WHISP_RESPONSE row=R bits=XXXX                                    16 lines, when an operation ends valid
//   WHISP_MASK row=R bits=XXXX, WHISP_ENROLLED row=R bits=XXXX         16 each, when an enrolment is accepted
//   WHISP_SELECTED n=N ones=N                                         with the mask
//   WHISP_TEST_READ word=W bits=X want=X t=...                         each test read-back
//   WHISP_TEST_PASS / WHISP_TEST_FAIL n=N                             at the end of a test (N wrong bits of 16)
//   WHISP_ERROR code=N cause=... t=...                                when error rises (then no response, no mask)
//   WHISP_DONE op=... error=0|1 t=...
// A WHISP_PASS line is the raw read of a row, printed even if the operation later ends in error; only RESPONSE,
// MASK and ENROLLED lines are the operation's results.

`timescale 1ns / 1ps

module whisp_seq_cosim (
    input  wire [0:12] ins,
    output wire [0:24] outs
);

  wire       clk  = ins[0];
  wire [3:0] dout = {ins[12], ins[11], ins[10], ins[9]};

  wire busy, done, error, test_fail;
  wire [2:0] error_code;
  wire [4:0] fail_bits;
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

  // ---- text lines ----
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

  // A row of a storage register in column order (bit 16r + 4c + j holds column 4j + c).
  function automatic logic [15:0] row_of(input logic [255:0] sr, input int r);
    for (int c = 0; c < 4; c++)
      for (int j = 0; j < 4; j++) row_of[4 * j + c] = sr[16 * r + 4 * c + j];
  endfunction

  function automatic logic [3:0] pattern(input logic [1:0] w);
    case (w) 2'd0: return 4'hA; 2'd1: return 4'h5; 2'd2: return 4'h3; default: return 4'hC; endcase
  endfunction

  logic [15:0] rowbuf = '0;
  logic busy_p = 1'b0, done_p = 1'b0, error_p = 1'b0, resp_p = 1'b0, mask_p = 1'b0;
  logic [1:0] op_run = 2'd0;

  // DOUT is sampled by the sequencer at the end of each read cycle b (RD high): take the same sample here.
  always @(posedge clk) begin
    if (RD) begin
      for (int j = 0; j < 4; j++) rowbuf[4 * j + COL] = dout[j];
      if (u.op_q == 2'd2) begin
        $display("WHISP_TEST_READ word=%0d bits=%h want=%h t=%0.3f", ROW[1:0], dout, pattern(ROW[1:0]),
                 $realtime);
      end else if (COL == 2'd3) begin
        $display("WHISP_PASS pass=%s row=%0d bits=%h t=%0.3f",
                 TAP == 3'd0 ? "untilted" : (POL ? "toward1" : "toward0"), ROW, rowbuf, $realtime);
      end
      $fflush();
    end
  end

  // Status edges, seen in the middle of the cycle after the flops changed.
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
