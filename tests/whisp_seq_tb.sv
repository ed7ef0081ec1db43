`timescale 1ns / 1ps

module whisp_seq_tb;

  localparam int N_ERASE = 8, N_BIAS = 6, N_REL = 12, N_HOLD = 10, RDY_TIMEOUT = 100;
  localparam logic [1:0] OP_EVAL = 2'd0, OP_ENROL = 2'd1, OP_TEST = 2'd2;
  localparam logic [2:0] ERR_NONE = 3'd0, ERR_RDY_TIMEOUT = 3'd1, ERR_RDY_STUCK = 3'd2, ERR_SELECTED = 3'd3,
                         ERR_ONES = 3'd4, ERR_BAD_OP = 3'd5, ERR_BAD_TAP = 3'd6;
  localparam int MAX_OP_CYCLES = 4000;

  logic clk = 1'b0, rst_n = 1'b0;
  always #10 clk = ~clk;   // 20 ns bench clock

  // host
  logic        start = 1'b0;
  logic [1:0]  op = 2'd0;
  logic [2:0]  tap_code = 3'd0;
  logic [3:0]  last_row = 4'd15;
  logic [3:0]  pass_last = 4'd15;          // last_row as latched by the last start
  logic        busy, done, error, test_fail;
  logic [2:0]  error_code;
  logic [5:0]  fail_bits;
  logic [3:0]  rd_row = 4'd0;
  logic [1:0]  rd_sel = 2'd0;
  logic [15:0] rd_data;
  logic        rd_valid;
  // macro
  logic        RAMP, ERASE, WLEN, PRE_N, TILT_EN, POL, RD, WE;
  logic [3:0]  ROW, DIN;
  logic [2:0]  TAP;
  logic [1:0]  COL;
  logic        RDY = 1'b0;
  logic [3:0]  DOUT = 4'd0;

  whisp_seq dut (
      .clk, .rst_n, .start, .op, .tap_code, .last_row, .busy, .done, .error, .error_code, .test_fail, .fail_bits,
      .rd_row, .rd_sel, .rd_data, .rd_valid,
      .RAMP, .ERASE, .ROW, .WLEN, .PRE_N, .TILT_EN, .TAP, .POL, .COL, .RD, .WE, .DIN, .RDY, .DOUT);

  // macro stand-in
  logic [255:0] d_untilt, d_one, d_zero;  // cell row*16+col: its power-up value in each kind of pass
  logic [255:0] mem;
  logic [255:0] stuck_en = '0, stuck_val = '0;
  logic [255:0] wrote0 = '0, wrote1 = '0;
  int           rdy_delay = 20;            // RDY rises this many sampled RAMP-high edges after RAMP rose
  int           rdy_fail_row = -1;         // RDY never comes for a ramp of this row (-2: never, any ramp)
  bit           rdy_stuck = 1'b0;
  logic [2:0]   bias_tap = '0;
  logic         bias_pol = 1'b0;
  bit           tilted = 1'b0;
  int           ramp_row = 0;
  int           cyc = 0, rdy_seen_cyc = -1, ramp_count = 0;
  logic         rdy_prev = 1'b0;
  int           powerups = 0, tilted_powerups = 0;
  int           rd_seen = 0, drop_rd = -1, x_rd = -1;

  always @(negedge clk) begin
    if (ERASE) tilted = 1'b0;
    if (TILT_EN) begin tilted = 1'b1; bias_tap = TAP; bias_pol = POL; end
  end

  // Only the addressed row's rail follows VDDA; every other row, and every row during ERASE, loses its data.
  always @(negedge clk)
    for (int r = 0; r < 16; r++)
      if (!RAMP || ERASE || ROW != r) mem[r * 16 +: 16] = $urandom;

  // The addressed row powers up with RAMP: from the data set of the tilt still held, or any state untilted.
  always @(posedge RAMP) begin
    #0.1;
    ramp_row = ERASE ? -1 : int'(ROW);
    if (!ERASE) begin
      powerups++;
      if (tilted && TILT_EN && WLEN) begin
        tilted_powerups++;
        if (bias_tap == 3'd0)  mem[ROW * 16 +: 16] = d_untilt[ROW * 16 +: 16];
        else if (bias_pol)     mem[ROW * 16 +: 16] = d_one[ROW * 16 +: 16];
        else                   mem[ROW * 16 +: 16] = d_zero[ROW * 16 +: 16];
      end else begin
        mem[ROW * 16 +: 16] = $urandom;
      end
    end
  end

  // DOUT 3 ns after RD, held until the next RD; one read can be dropped (DOUT held) or made x
  always @(posedge RD) begin
    #3;
    rd_seen++;
    if (rd_seen == x_rd) DOUT = 4'bxxxx;
    else if (rd_seen != drop_rd)
      for (int j = 0; j < 4; j++)
        DOUT[j] = stuck_en[ROW * 16 + 4 * j + COL] ? stuck_val[ROW * 16 + 4 * j + COL] : mem[ROW * 16 + 4 * j + COL];
  end

  always @(negedge clk)
    if (WE && WLEN && RAMP && !ERASE)
      for (int j = 0; j < 4; j++) begin
        mem[ROW * 16 + 4 * j + COL] = DIN[j];
        if (DIN[j]) wrote1[ROW * 16 + 4 * j + COL] = 1'b1;
        else        wrote0[ROW * 16 + 4 * j + COL] = 1'b1;
      end

  always @(posedge clk) begin
    bit never;
    cyc = cyc + 1;
    if (RDY && !rdy_prev) rdy_seen_cyc = cyc;       // first edge that samples RDY high
    rdy_prev = RDY;
    if (RAMP) ramp_count = ramp_count + 1; else ramp_count = 0;
    never = (rdy_fail_row == -2) || (rdy_fail_row >= 0 && ramp_row == rdy_fail_row);
    RDY <= #1 rdy_stuck || (!never && RAMP && ramp_count >= rdy_delay);
  end

  // bookkeeping
  int passed = 0, failed = 0, perr = 0, xz_errs = 0;
  bit xz_watch = 1'b0;

  task automatic chk(input bit cond, input string what);
    if (cond) passed++;
    else begin failed++; $display("FAIL t=%0t: %s", $time, what); end
  endtask

  task automatic pcheck(input bit cond, input string what);
    if (!cond) begin
      perr++;
      if (perr <= 8)
        $display("  phase error t=%0t cyc=%0d %s: RAMP=%b ERASE=%b ROW=%0d WLEN=%b PRE_N=%b TILT_EN=%b TAP=%0d POL=%b COL=%0d RD=%b WE=%b DIN=%h",
                 $time, cyc, what, RAMP, ERASE, ROW, WLEN, PRE_N, TILT_EN, TAP, POL, COL, RD, WE, DIN);
    end
  endtask

  // All outputs go on one wire because Icarus 13's $isunknown reports a false x for some wide concatenations of
  // mixed widths written in its argument.
  wire [50:0] all_outputs = {busy, done, error, error_code, test_fail, fail_bits, rd_data, rd_valid, RAMP, ERASE,
                             ROW, WLEN, PRE_N, TILT_EN, TAP, POL, COL, RD, WE, DIN};
  always @(negedge clk)
    if (xz_watch && $isunknown(all_outputs)) begin
      xz_errs++;
      if (xz_errs < 5) $display("  x/z on an output at t=%0t: %b", $time, all_outputs);
    end

  // header release, every cycle from reset on
  // The cycle in reset does not count as the quiet cycle before an ERASE, only cycles after an edge out of reset.
  int  rel_errs = 0, ramp_falls = 0, releases = 0, erase_runs = 0, erase_len_errs = 0, erase_run = 0;
  int  erase_starts = 0, edges_since_reset = 0;
  bit  prev_ramp = 1'b0, prev_rel = 1'b0, prev_pol = 1'b0, prev_quiet = 1'b0, prev_erase = 1'b0;
  logic [2:0] prev_tap = '0;
  logic [3:0] prev_row = '0;

  task automatic rel_error(input string what);
    rel_errs++;
    if (rel_errs <= 8)
      $display("  release error t=%0t cyc=%0d %s: RAMP=%b ERASE=%b ROW=%0d WLEN=%b PRE_N=%b TILT_EN=%b TAP=%0d POL=%b RD=%b WE=%b",
               $time, cyc, what, RAMP, ERASE, ROW, WLEN, PRE_N, TILT_EN, TAP, POL, RD, WE);
  endtask

  // the reset is asynchronous, so it clears the history at once
  always @(negedge rst_n) begin
    prev_ramp = 1'b0; prev_rel = 1'b0; erase_run = 0; prev_quiet = 1'b0; prev_erase = 1'b0; edges_since_reset = 0;
  end

  always @(posedge clk) if (rst_n) edges_since_reset++;

  always @(negedge clk) begin
    if (!rst_n || edges_since_reset == 0) begin
      prev_ramp = 1'b0; prev_rel = 1'b0; erase_run = 0; prev_quiet = 1'b0; prev_erase = 1'b0; prev_row = ROW;
    end else begin
      if (RAMP && ERASE) rel_error("ERASE high while RAMP is high");
      if (ROW != prev_row && !ERASE) rel_error("ROW changed outside an erase");
      if (ERASE && !prev_erase) begin
        erase_starts++;
        if (!prev_quiet) rel_error("ERASE without a cycle of RAMP=0 ERASE=0 before it");
      end
      if (prev_ramp && !RAMP) begin
        ramp_falls++;
        if (ERASE) rel_error("ERASE rose on the edge where RAMP fell");
        else if (PRE_N && !TILT_EN && !WLEN && !RD && !WE && TAP == prev_tap && POL == prev_pol) releases++;
        else rel_error("release cycle not as idle with TAP/POL held");
      end
      if (prev_rel && !ERASE) rel_error("no ERASE in the cycle after the release");
      if (ERASE) erase_run++;
      else if (erase_run != 0) begin
        erase_runs++;
        if (erase_run != N_ERASE) begin
          erase_len_errs++;
          $display("  release error t=%0t cyc=%0d: ERASE lasted %0d cycles", $time, cyc, erase_run);
        end
        erase_run = 0;
      end
      prev_rel   = prev_ramp && !RAMP;
      prev_ramp  = RAMP;
      prev_quiet = !RAMP && !ERASE;
      prev_erase = ERASE;
      prev_tap  = TAP;
      prev_pol  = POL;
      prev_row  = ROW;
    end
  end

  // cycle checker, each task entered at the falling edge in the first cycle of its phase

  function automatic logic [3:0] pattern(input int c);
    case (c) 0: return 4'hA; 1: return 4'h5; 2: return 4'h3; default: return 4'hC; endcase
  endfunction

  int last_ramp_cycles;

  // the release cycle, then ERASE; returns in the first ERASE cycle
  task automatic watch_release(input logic [2:0] tap, input logic pol, input string what);
    pcheck(!RAMP && !ERASE && PRE_N && !TILT_EN && !WLEN && !RD && !WE && TAP == tap && POL == pol,
           {what, ": release, RAMP low and ERASE not yet high"});
    @(negedge clk);
    pcheck(ERASE && !RAMP, {what, ": ERASE rises one cycle after RAMP fell"});
  endtask

  // the quiet cycle between start and the first ERASE
  task automatic watch_start(input string what);
    pcheck(!RAMP && !ERASE && PRE_N && !TILT_EN && !WLEN && !RD && !WE, {what, ": a cycle of RAMP=0 ERASE=0 first"});
    @(negedge clk);
  endtask

  // One row. ended = 1 if RAMP fell without reads.
  task automatic watch_row(input int r, input logic [2:0] tap, input logic pol, output bit ended);
    int n, c_erase, c_ramp;
    ended = 1'b0;
    c_erase = cyc;
    n = 0;
    while (ERASE) begin
      pcheck(!RAMP && PRE_N && !TILT_EN && !RD && !WE && !WLEN, "erase");
      n++; @(negedge clk);
    end
    pcheck(n == N_ERASE, $sformatf("erase lasted %0d cycles", n));
    n = 0;
    while (TILT_EN && !RAMP) begin
      pcheck(!ERASE && WLEN && ROW == r && TAP == tap && POL == pol && PRE_N && !RD && !WE, "bias");
      n++; @(negedge clk);
    end
    pcheck(n == N_BIAS, $sformatf("bias lasted %0d cycles", n));
    c_ramp = cyc;
    n = 0;
    while (RAMP && TILT_EN) begin
      pcheck(!ERASE && WLEN && ROW == r && TAP == tap && POL == pol && PRE_N && !RD && !WE, "ramp, tilt held");
      n++; @(negedge clk);
    end
    if (!RAMP) begin last_ramp_cycles = n; ended = 1'b1; return; end
    pcheck(n == N_REL, $sformatf("TILT_EN fell %0d cycles after RAMP rose", n));
    while (RAMP && WLEN) begin
      pcheck(!ERASE && !TILT_EN && ROW == r && PRE_N && !RD && !WE, "ramp");
      n++; @(negedge clk);
    end
    last_ramp_cycles = n;
    if (ERASE || !RAMP) begin ended = 1'b1; return; end
    pcheck(cyc - rdy_seen_cyc == N_HOLD + 2, $sformatf("WLEN fell %0d edges after RDY was sampled", cyc - rdy_seen_cyc));
    pcheck(RAMP && !WLEN && PRE_N && !RD && !WE && !ERASE && !TILT_EN && ROW == r, "wordline off on its own edge");
    @(negedge clk);
    for (int c = 0; c < 4; c++) begin
      pcheck(RAMP && !WLEN && !PRE_N && !RD && !WE && !ERASE && ROW == r && COL == c, "read cycle a");
      @(negedge clk);
      pcheck(RAMP && !WLEN && PRE_N && RD && !WE && !ERASE && ROW == r && COL == c, "read cycle b");
      @(negedge clk);
    end
    pcheck(ROW == r, "release: ROW held until the erase");
    // a = edges from RAMP's rise to the first that samples RDY high
    pcheck(cyc - c_erase + 1 == N_ERASE + N_BIAS + N_HOLD + (rdy_seen_cyc - c_ramp) + 12,
           $sformatf("row %0d lasted %0d cycles with a = %0d", r, cyc - c_erase + 1, rdy_seen_cyc - c_ramp));
    watch_release(tap, pol, "end of a row");
  endtask

  task automatic watch_final();
    int n;
    n = 0;
    while (ERASE && n < 50) begin
      pcheck(!RAMP && PRE_N && !TILT_EN && !RD && !WE && !WLEN, "final erase");
      n++; @(negedge clk);
    end
    pcheck(n == N_ERASE, $sformatf("final erase lasted %0d cycles", n));
    pcheck(!RAMP && !ERASE && PRE_N && !WLEN && !TILT_EN && !RD && !WE && ROW == 0 && TAP == 0 && !POL,
           "idle: gated standby");
    pcheck(done && !busy, "done and not busy when idle");
  endtask

  // After a ramp that ended early (end_row >= 0, in the first pass): RAMP high end_ramp cycles, then error end_code.
  task automatic watch_passes(input int npass, input logic [2:0] tap0, input logic pol0, input logic [2:0] tap1,
                              input logic pol1, input int end_row, input int end_ramp, input logic [2:0] end_code);
    bit ended;
    watch_start("start of a pass operation");
    for (int p = 0; p < npass; p++)
      for (int r = 0; r <= int'(pass_last); r++) begin
        watch_row(r, p ? tap1 : tap0, p ? pol1 : pol0, ended);
        if (ended) begin
          pcheck(p == 0 && r == end_row, $sformatf("a ramp of row %0d ended early", r));
          pcheck(last_ramp_cycles == end_ramp, $sformatf("RAMP high %0d cycles before the error", last_ramp_cycles));
          pcheck(error && error_code == end_code, $sformatf("error %0d raised as RAMP fell", end_code));
          watch_release(p ? tap1 : tap0, p ? pol1 : pol0, "ramp ended in error");
          watch_final();
          return;
        end
      end
    pcheck(end_row < 0, "an early end of a ramp was expected");
    watch_final();
  endtask

  // A test of row r; end_ramp > 0: RAMP is expected to fall in error after end_ramp cycles.
  task automatic watch_test(input int r, input int end_ramp);
    int n, c_start, c_ramp;
    logic [3:0] want;
    c_start = cyc;
    watch_start("start of a test");
    n = 0;
    while (ERASE) begin
      pcheck(!RAMP && PRE_N && !TILT_EN && !RD && !WE && !WLEN, "test erase");
      n++; @(negedge clk);
    end
    pcheck(n == N_ERASE, $sformatf("test erase lasted %0d cycles", n));
    n = 0;
    while (!RAMP && !ERASE && n < 50) begin
      pcheck(ROW == r && PRE_N && !TILT_EN && !WLEN && !RD && !WE && TAP == 0 && !POL, "test bias, untilted");
      n++; @(negedge clk);
    end
    pcheck(n == N_BIAS, $sformatf("test bias lasted %0d cycles", n));
    c_ramp = cyc;
    n = 0;
    while (RAMP && PRE_N && !WLEN && !WE && !RD) begin
      pcheck(!ERASE && !TILT_EN && ROW == r && TAP == 0 && !POL, "test ramp and hold, untilted");
      n++; @(negedge clk);
    end
    if (!RAMP) begin
      pcheck(end_ramp == n, $sformatf("test ramp ended after %0d cycles", n));
      watch_release(3'd0, 1'b0, "test ended in error");
      watch_final();
      return;
    end
    pcheck(end_ramp == 0, "the test ramp was expected to end in error");
    pcheck(cyc - rdy_seen_cyc == N_HOLD + 2, $sformatf("writes began %0d edges after RDY was sampled", cyc - rdy_seen_cyc));
    for (int inv = 0; inv < 2; inv++) begin
      for (int c = 0; c < 4; c++) begin
        want = pattern(c) ^ {4{inv[0]}};
        pcheck(RAMP && !WLEN && !WE && !PRE_N && !RD && !ERASE && ROW == r && COL == c, "write: precharge");
        @(negedge clk);
        for (int k = 0; k < 2; k++) begin
          pcheck(RAMP && WLEN && WE && PRE_N && !RD && !ERASE && !TILT_EN && ROW == r && COL == c && DIN == want,
                 "write");
          @(negedge clk);
        end
        pcheck(RAMP && !WLEN && WE && PRE_N && !RD && ROW == r && COL == c && DIN == want, "write: wordline off");
        @(negedge clk);
      end
      for (int c = 0; c < 4; c++) begin
        pcheck(RAMP && !WLEN && !WE && !PRE_N && !RD && !ERASE && ROW == r && COL == c, "test read a");
        @(negedge clk);
        pcheck(RAMP && !WLEN && !WE && PRE_N && RD && !ERASE && ROW == r && COL == c, "test read b");
        @(negedge clk);
      end
    end
    pcheck(cyc - c_start == 1 + N_ERASE + N_BIAS + (rdy_seen_cyc - c_ramp) + 2 + N_HOLD + 48,
           $sformatf("test lasted %0d cycles to its release with a = %0d", cyc - c_start, rdy_seen_cyc - c_ramp));
    watch_release(3'd0, 1'b0, "end of the test");
    watch_final();
  endtask

  // operations

  // start an operation; returns at the falling edge in its first cycle
  task automatic start_op(input logic [1:0] o, input logic [2:0] code);
    @(negedge clk);
    op = o; tap_code = code; start = 1'b1; pass_last = last_row;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_idle();
    int n;
    n = 0;
    while (!(done && !busy) && n < MAX_OP_CYCLES) begin @(negedge clk); n++; end
    chk(done && !busy, "operation ended");
  endtask

  // every row through the host port
  task automatic check_port(input logic [1:0] sel, input bit valid, input logic [255:0] want, input string what);
    int bad;
    bad = 0;
    for (int r = 0; r < 16; r++) begin
      @(negedge clk);
      rd_sel = sel; rd_row = r[3:0];
      #1;
      if (rd_valid !== valid) bad++;
      else if (valid && rd_data !== want[r * 16 +: 16]) begin
        bad++;
        if (bad < 3) $display("  %s row %0d: got %h want %h", what, r, rd_data, want[r * 16 +: 16]);
      end else if (!valid && rd_data !== 16'd0) bad++;
    end
    chk(bad == 0, $sformatf("%s read through the port (%0d rows wrong)", what, bad));
  endtask

  // the cells of rows 0 to last
  function automatic logic [255:0] rows_upto(input logic [3:0] last);
    rows_upto = '0;
    for (int r = 0; r <= int'(last); r++) rows_upto[r * 16 +: 16] = 16'hffff;
  endfunction

  function automatic int popcount(input logic [255:0] v);
    int n = 0;
    for (int i = 0; i < 256; i++) n += v[i];
    return n;
  endfunction

  // evaluate, expect success
  task automatic do_evaluate(input string what);
    perr = 0;
    start_op(OP_EVAL, 3'd5);   // the tap code is ignored by an evaluation
    chk(busy && !done && !error, {what, ": busy after start"});
    watch_passes(1, 3'd0, 1'b0, 3'd0, 1'b0, -1, 0, ERR_NONE);
    chk(perr == 0, {what, ": phase order and counts of an untilted pass"});
    chk(!error && error_code == ERR_NONE, {what, ": no error"});
    check_port(2'd0, 1'b1, d_untilt & rows_upto(pass_last), {what, ": response"});
    check_port(2'd1, 1'b0, '0, {what, ": no mask after an evaluation"});
  endtask

  // enrol, expect acceptance (ERR_NONE) or a refusal
  task automatic do_enrol(input logic [2:0] code, input logic [2:0] want_err, input string what);
    logic [255:0] mask;
    perr = 0;
    start_op(OP_ENROL, code);
    watch_passes(2, code, 1'b1, code, 1'b0, -1, 0, ERR_NONE);
    chk(perr == 0, {what, ": phase order and counts of two tilted passes (toward 1, then toward 0)"});
    mask = ~(d_one ^ d_zero) & rows_upto(pass_last);
    if (want_err == ERR_NONE) begin
      chk(!error && error_code == ERR_NONE, {what, ": accepted"});
      check_port(2'd1, 1'b1, mask, {what, ": mask"});
      check_port(2'd2, 1'b1, d_one & mask, {what, ": enrolled values"});
      check_port(2'd0, 1'b1, d_one & rows_upto(pass_last), {what, ": response (tilt-toward-1 pass)"});
    end else begin
      chk(error && error_code == want_err, $sformatf("%s: refused with code %0d (got error=%b code=%0d)", what, want_err,
                                                     error, error_code));
      check_port(2'd1, 1'b0, '0, {what, ": no mask"});
      check_port(2'd2, 1'b0, '0, {what, ": no enrolled values"});
      check_port(2'd0, 1'b0, '0, {what, ": no response"});
    end
  endtask

  // data sets

  // seeded cell offsets of -100..100 against a tilt of 30
  task automatic make_offsets(input int seed);
    int s, off;
    s = seed;
    for (int i = 0; i < 256; i++) begin
      s = (s * 1103515245 + 12345) & 32'h7fffffff;
      off = (s >>> 8) % 201 - 100;
      d_untilt[i] = off > 0;
      d_one[i]    = off > -30;
      d_zero[i]   = off > 30;
    end
  endtask

  // nsel agreeing cells, nones of them ones
  task automatic make_counts(input int nsel, input int nones);
    int k;
    for (int i = 0; i < 256; i++) begin
      k = (i * 97) % 256;   // spread the agreeing cells over the array
      if (i < nsel) begin d_one[k] = (i < nones); d_zero[k] = (i < nones); end
      else          begin d_one[k] = 1'b1;        d_zero[k] = 1'b0; end
      d_untilt[k] = d_one[k];
    end
  endtask

  // nsel agreeing cells in rows 0 to last, nones of them ones; every cell beyond agrees at beyond_value, or none does
  task automatic make_row_counts(input logic [3:0] last, input int nsel, input int nones, input bit beyond_agree,
                                 input bit beyond_value);
    int ncells, k;
    ncells = 16 * (int'(last) + 1);
    for (int i = 0; i < 256; i++) begin
      if (i < ncells) begin
        k = (i * 97) % ncells;
        if (i < nsel) begin d_one[k] = (i < nones); d_zero[k] = (i < nones); end
        else          begin d_one[k] = 1'b1;        d_zero[k] = 1'b0; end
      end else if (beyond_agree) begin
        d_one[i] = beyond_value; d_zero[i] = beyond_value;
      end else begin
        d_one[i] = 1'b1; d_zero[i] = 1'b0;
      end
    end
    d_untilt = d_one;
  endtask

  // no reference: every read returns its sense amplifier's own offset
  task automatic make_sa_offsets();
    logic [3:0] sa = 4'b1101;
    for (int i = 0; i < 256; i++) begin
      d_one[i] = sa[(i % 16) / 4]; d_zero[i] = d_one[i]; d_untilt[i] = d_one[i];
    end
  endtask

  initial begin
    int n, m;
    bit quiet;
    if ($test$plusargs("vcd")) begin $dumpfile("whisp_seq_tb.vcd"); $dumpvars(0, whisp_seq_tb); end

    // reset from time 0, outputs watched from the first edge on
    rst_n = 1'b0;
    xz_watch = 1'b1;
    repeat (3) @(negedge clk);
    chk(!$isunknown(all_outputs), "all outputs defined during reset");
    chk(!RAMP && !ERASE && PRE_N && !WLEN && !TILT_EN && !RD && !WE && !busy && !done && !error,
        "reset state is gated standby, idle");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    chk(!RAMP && !ERASE && PRE_N && !busy && !done, "idle after reset");
    check_port(2'd0, 1'b0, '0, "no response after reset");

    // 1. evaluation
    make_offsets(11);
    do_evaluate("evaluate");

    // 2. enrolment, accepted
    n = popcount(~(d_one ^ d_zero));
    chk(n > 26 && n < 231, $sformatf("data set: %0d selected cells", n));
    do_enrol(3'd3, ERR_NONE, "enrol tap 3");

    // 3. an evaluation after an enrolment clears the mask's valid flag
    do_evaluate("evaluate after enrol");

    // 4. no reference: both passes agree everywhere, refused above 90 % selected
    make_sa_offsets();
    do_enrol(3'd2, ERR_SELECTED, "enrol, sense-amplifier offsets only");

    // 5. refusal bounds, 230 of 256 selected accepted, 231 refused
    make_counts(230, 115); do_enrol(3'd1, ERR_NONE,     "enrol, 230 selected");
    make_counts(231, 115); do_enrol(3'd1, ERR_SELECTED, "enrol, 231 selected");
    // ones among 100 agreeing cells
    make_counts(100, 10); do_enrol(3'd7, ERR_NONE, "enrol, 10 % ones");
    make_counts(100, 9);  do_enrol(3'd7, ERR_ONES, "enrol, 9 % ones");
    make_counts(100, 90); do_enrol(3'd7, ERR_NONE, "enrol, 90 % ones");
    make_counts(100, 91); do_enrol(3'd7, ERR_ONES, "enrol, 91 % ones");
    make_counts(0, 0);    do_enrol(3'd7, ERR_ONES, "enrol, no cell selected");

    // 6. RDY timeout: never for row 5 of an evaluation, nor for row 0 of an enrolment
    make_offsets(23);
    rdy_fail_row = 5;
    perr = 0;
    start_op(OP_EVAL, 3'd0);
    watch_passes(1, 3'd0, 1'b0, 3'd0, 1'b0, 5, RDY_TIMEOUT, ERR_RDY_TIMEOUT);
    chk(perr == 0, "RDY timeout in an evaluation: RAMP high RDY_TIMEOUT cycles, then final erase and idle");
    chk(error && error_code == ERR_RDY_TIMEOUT, "RDY timeout raises error");
    check_port(2'd0, 1'b0, '0, "RDY timeout: no response");
    rdy_fail_row = 0;
    perr = 0;
    start_op(OP_ENROL, 3'd3);
    watch_passes(2, 3'd3, 1'b1, 3'd3, 1'b0, 0, RDY_TIMEOUT, ERR_RDY_TIMEOUT);
    chk(perr == 0 && error && error_code == ERR_RDY_TIMEOUT, "RDY timeout in an enrolment");
    check_port(2'd1, 1'b0, '0, "RDY timeout: no mask");
    check_port(2'd2, 1'b0, '0, "RDY timeout: no enrolled values");
    rdy_fail_row = -1;

    // 7. timeout bound: RDY sampled 98 edges after RAMP rose passes (2 edges of synchroniser), 99 does not
    rdy_delay = 97;
    do_evaluate("evaluate, RDY after 97 cycles");
    rdy_delay = 98;
    perr = 0;
    start_op(OP_EVAL, 3'd0);
    watch_passes(1, 3'd0, 1'b0, 3'd0, 1'b0, 0, RDY_TIMEOUT, ERR_RDY_TIMEOUT);
    chk(perr == 0 && error && error_code == ERR_RDY_TIMEOUT, "RDY after 98 cycles times out");

    // 7b. RDY before the release: sampled N_REL - 1 edges after RAMP rose passes, one edge earlier is refused as
    // stuck while the tilt is still held
    rdy_delay = N_REL - 2;
    do_evaluate("evaluate, RDY sampled on the edge before TILT_EN falls");
    rdy_delay = N_REL - 3;
    perr = 0;
    start_op(OP_ENROL, 3'd4);
    watch_passes(2, 3'd4, 1'b1, 3'd4, 1'b0, 0, N_REL, ERR_RDY_STUCK);
    chk(perr == 0 && error && error_code == ERR_RDY_STUCK, "RDY before the release raises the stuck error");
    check_port(2'd1, 1'b0, '0, "RDY before the release: no mask");
    rdy_delay = 20;

    // 8. RDY stuck high: refused at the end of the bias, RAMP never rises
    rdy_stuck = 1'b1;
    repeat (3) @(negedge clk);
    perr = 0;
    start_op(OP_EVAL, 3'd0);
    n = 0;
    while (!RAMP && !done && n < 100) begin @(negedge clk); n++; end
    chk(!RAMP, "RDY stuck high: RAMP never rises");
    wait_idle();
    chk(error && error_code == ERR_RDY_STUCK, "RDY stuck high raises error");
    check_port(2'd0, 1'b0, '0, "RDY stuck high: no response");
    start_op(OP_TEST, 3'd0);
    n = 0;
    while (!RAMP && !done && n < 100) begin @(negedge clk); n++; end
    wait_idle();
    chk(!RAMP && error && error_code == ERR_RDY_STUCK && !test_fail, "RDY stuck high: the test never ramps");
    rdy_stuck = 1'b0;
    repeat (3) @(negedge clk);

    // 9. bad requests
    start_op(OP_ENROL, 3'd0);
    chk(!busy && done && error && error_code == ERR_BAD_TAP && !RAMP && !ERASE, "enrol with tap code 0 refused at once");
    start_op(2'd3, 3'd1);
    chk(!busy && done && error && error_code == ERR_BAD_OP && !RAMP && !ERASE, "unknown op refused at once");

    // 10. test mode by rows
    perr = 0;
    n = powerups;
    m = tilted_powerups;
    wrote0 = '0; wrote1 = '0;
    rd_row = 4'd9;
    start_op(OP_TEST, 3'd0);
    rd_row = 4'd0;   // latched at start
    watch_test(9, 0);
    chk(perr == 0, "test mode: phase order and counts");
    chk(!error && !test_fail && fail_bits == 0, $sformatf("test mode: row 9 read back (fail_bits=%0d)", fail_bits));
    chk(powerups == n + 1 && tilted_powerups == m, "test mode: one untilted row power-up");
    chk(wrote0 == (256'hffff << (9 * 16)) && wrote1 == (256'hffff << (9 * 16)),
        "test mode: 0 and 1 written into every cell of row 9 and of no other row");
    check_port(2'd0, 1'b0, '0, "test mode: no response");

    // one cell stuck at 0 (column 6 gets 1 from the pattern) and one at 1 (column 13 gets 0)
    stuck_en[9 * 16 + 6] = 1'b1; stuck_val[9 * 16 + 6] = 1'b0;
    stuck_en[9 * 16 + 13] = 1'b1; stuck_val[9 * 16 + 13] = 1'b1;
    perr = 0;
    rd_row = 4'd9;
    start_op(OP_TEST, 3'd0);
    watch_test(9, 0);
    chk(perr == 0 && !error && test_fail && fail_bits == 6'd2, $sformatf("test mode: two stuck bits found (fail_bits=%0d)", fail_bits));
    stuck_en = '0;

    // a read that returns nothing (DOUT held: word 1 of the pattern reads word 0's A for 5), and an x read
    drop_rd = rd_seen + 2;
    rd_row = 4'd0;
    perr = 0;
    start_op(OP_TEST, 3'd0);
    watch_test(0, 0);
    chk(perr == 0 && !error && test_fail && fail_bits == 6'd4, $sformatf("test mode: a missing read counted (fail_bits=%0d)", fail_bits));
    x_rd = rd_seen + 5;
    perr = 0;
    start_op(OP_TEST, 3'd0);
    watch_test(0, 0);
    chk(perr == 0 && !error && test_fail && fail_bits == 6'd4, $sformatf("test mode: an x read counted (fail_bits=%0d)", fail_bits));
    chk(!$isunknown(fail_bits) && !$isunknown(test_fail), "test mode: an x read leaves the counts defined");
    drop_rd = -1; x_rd = -1;

    // the last row, then a timeout
    rd_row = 4'd15;
    perr = 0;
    start_op(OP_TEST, 3'd0);
    watch_test(15, 0);
    chk(perr == 0 && !error && !test_fail, "test mode: row 15 read back");

    rdy_fail_row = -2;
    perr = 0;
    start_op(OP_TEST, 3'd0);
    watch_test(15, RDY_TIMEOUT);
    chk(perr == 0 && error && error_code == ERR_RDY_TIMEOUT && !test_fail, "test mode: RDY timeout");
    rdy_fail_row = -1;
    rd_row = 4'd0;

    // 11. a start held high runs once; a reset mid-operation returns to gated standby
    make_offsets(5);
    @(negedge clk); op = OP_EVAL; start = 1'b1;
    @(negedge clk);
    chk(busy, "a start held high starts");
    wait_idle();
    repeat (5) @(negedge clk);
    chk(!busy && !RAMP && !ERASE, "a start held high runs one operation");
    start = 1'b0;
    start_op(OP_ENROL, 3'd2);
    repeat (200) @(negedge clk);
    rst_n = 1'b0;
    #1;
    chk(!RAMP && !ERASE && PRE_N && !WLEN && !TILT_EN && !RD && !WE && !busy && !error, "reset mid-operation: standby");
    @(negedge clk); rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check_port(2'd1, 1'b0, '0, "reset mid-operation: no mask");

    // 12. reset mid-ramp with START high, asserted and released between two edges: ERASE must wait for an edge with
    // RAMP=0 ERASE=0 after RAMP fell
    @(negedge clk); op = OP_EVAL; start = 1'b1;
    n = 0;
    while (!RAMP && n < 100) begin @(negedge clk); n++; end
    repeat (30) @(negedge clk);
    chk(RAMP && WLEN && busy, "mid-ramp before the reset");
    @(posedge clk);
    #2 rst_n = 1'b0;
    #1 chk(!RAMP && !ERASE, "reset drops RAMP at once");
    #4 rst_n = 1'b1;
    n = 0;
    m = 0;
    while (!ERASE && m < 10) begin
      @(posedge clk);
      quiet = !RAMP && !ERASE;
      #1;
      if (quiet && !ERASE) n++;
      m++;
    end
    chk(ERASE && n >= 1, $sformatf("reset mid-ramp, START high: %0d edges with RAMP=0 ERASE=0 before ERASE rose", n));
    wait_idle();
    chk(!error, "the evaluation started from reset ran to its end");
    check_port(2'd0, 1'b1, d_untilt, "the evaluation started from reset: response");
    start = 1'b0;
    repeat (3) @(negedge clk);

    // 13. passes of fewer rows
    make_offsets(31);
    last_row = 4'd0;
    n = powerups;
    do_evaluate("evaluate, last row 0");
    chk(powerups == n + 1, $sformatf("evaluate, last row 0: one ramp (%0d)", powerups - n));
    n = popcount(~(d_one ^ d_zero) & rows_upto(4'd0));
    chk(n > 1 && n < 15, $sformatf("data set: %0d selected cells in row 0", n));
    n = powerups;
    do_enrol(3'd3, ERR_NONE, "enrol, last row 0");
    chk(powerups == n + 2, $sformatf("enrol, last row 0: two ramps (%0d)", powerups - n));

    last_row = 4'd1;
    n = popcount(~(d_one ^ d_zero) & rows_upto(4'd1));
    chk(n > 3 && n < 29, $sformatf("data set: %0d selected cells in rows 0 and 1", n));
    n = powerups;
    do_enrol(3'd3, ERR_NONE, "enrol, last row 1");
    chk(powerups == n + 4, $sformatf("enrol, last row 1: four ramps (%0d)", powerups - n));
    n = powerups;
    do_evaluate("evaluate, last row 1");
    chk(powerups == n + 2, $sformatf("evaluate, last row 1: two ramps (%0d)", powerups - n));

    // latched at start: a change during the pass moves neither the pass nor the port
    perr = 0;
    n = powerups;
    start_op(OP_ENROL, 3'd3);
    last_row = 4'd9;
    watch_passes(2, 3'd3, 1'b1, 3'd3, 1'b0, -1, 0, ERR_NONE);
    chk(perr == 0 && powerups == n + 4 && !error, "last row latched at start: four ramps");
    check_port(2'd1, 1'b1, ~(d_one ^ d_zero) & rows_upto(4'd1), "last row latched at start: mask");

    // refusal on the rows run: 32 cells, 28 selected accepted and 29 refused; 224 agreeing cells beyond do not count
    last_row = 4'd1;
    make_row_counts(4'd1, 28, 14, 1'b1, 1'b0); do_enrol(3'd2, ERR_NONE,     "enrol rows 0 and 1, 28 of 32 selected");
    make_row_counts(4'd1, 29, 14, 1'b0, 1'b0); do_enrol(3'd2, ERR_SELECTED, "enrol rows 0 and 1, 29 of 32 selected");
    make_row_counts(4'd1, 20, 2,  1'b1, 1'b1); do_enrol(3'd2, ERR_NONE,     "enrol rows 0 and 1, 10 % ones");
    make_row_counts(4'd1, 20, 1,  1'b0, 1'b0); do_enrol(3'd2, ERR_ONES,     "enrol rows 0 and 1, 5 % ones");
    make_row_counts(4'd1, 20, 19, 1'b0, 1'b0); do_enrol(3'd2, ERR_ONES,     "enrol rows 0 and 1, 95 % ones");
    make_row_counts(4'd0, 14, 7,  1'b1, 1'b1); last_row = 4'd0;
    do_enrol(3'd2, ERR_NONE, "enrol row 0, 14 of 16 selected");
    make_row_counts(4'd0, 15, 7,  1'b0, 1'b0);
    do_enrol(3'd2, ERR_SELECTED, "enrol row 0, 15 of 16 selected");

    // the whole array again after a pass of one row
    make_offsets(37);
    last_row = 4'd15;
    n = powerups;
    do_enrol(3'd3, ERR_NONE, "enrol, last row 15 after a pass of one row");
    chk(powerups == n + 32, $sformatf("enrol, last row 15: 32 ramps (%0d)", powerups - n));
    last_row = 4'd0;
    do_evaluate("evaluate, last row 0 after a whole enrolment");
    last_row = 4'd15;
    do_evaluate("evaluate, last row 15");

    chk(xz_errs == 0, $sformatf("no output x or z after reset (%0d cycles with one)", xz_errs));
    chk(rel_errs == 0, $sformatf("header release over the whole run: ERASE never with RAMP nor on its falling edge, ERASE right after the release, every ERASE after a cycle of RAMP=0 ERASE=0, ROW moving only under ERASE (%0d errors)", rel_errs));
    chk(ramp_falls > 0 && releases == ramp_falls, $sformatf("a release cycle after every ramp (%0d ramps ended, %0d releases)", ramp_falls, releases));
    chk(erase_runs > 0 && erase_len_errs == 0, $sformatf("every ERASE lasted N_ERASE cycles (%0d erases, %0d wrong)", erase_runs, erase_len_errs));
    chk(erase_starts >= erase_runs, $sformatf("every ERASE start seen by the quiet-cycle check (%0d starts)", erase_starts));

    // the summary is the last line; $finish_and_return sets the exit status without a line of its own
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

  // a hung bench fails
  initial begin
    #5ms;
    $display("FAIL: the bench ran out of time");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule
