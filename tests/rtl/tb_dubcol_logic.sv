// Self-checking testbench of dubcol_logic inside the real-number model of the column.

`timescale 1ns / 1ps

module tb_dubcol_logic;

  localparam real PERIOD_NS = 200.0;    // 5 MHz read clock
  localparam real WL_DELAY_NS = 30.0;   // word lines change this long after a strobe
  localparam real LIMIT_NS = 4000.0;    // done within 4 us of pg or of a retrim request
  localparam integer MAX_REPORTS = 20;  // failure lines printed
  localparam real OUT_OF_ORDER_V = 2.0; // comparator offset that inverts any decision

  logic        clk = 1'b0;
  logic        pg = 1'b0;
  logic        retrim = 1'b0;
  logic [14:0] wl = 15'b0;
  logic [14:0] w = 15'b0;
  wire  [14:0] d;
  wire         cal, done, busy, valid;
  wire  [6:0]  trim;
  wire  [3:0]  sum;
  real         vout;

  dubcol_model #(`DUBCOL_PARAMS) column (
      .clk(clk), .pg(pg), .wl(wl), .w(w), .retrim(retrim), .d(d), .cal(cal), .trim(trim),
      .done(done), .busy(busy), .sum(sum), .valid(valid), .vout(vout)
  );

  always #(PERIOD_NS / 2.0) clk = !clk;  // rises at 100 ns, falls at 200 ns, ...

  // ---------------------------------------------------------------- the column's draw
  // Written through the hierarchy: the amplifier offset (V), the trim cells' worth relative to
  // the draw, and one comparator out of order.
  real    cell_pos_drawn[6], cell_neg_drawn[6];  // V
  real    cmp_os_drawn[15];                      // V
  real    worth = 1.0;
  integer flip = -1;  // comparator (0..14) out of order for the vector on the lines, -1 for none

  task automatic keep_draw();
    wait (column.drawn === 1'b1);
    for (int k = 0; k < 6; k++) begin
      cell_pos_drawn[k] = column.cell_pos[k];
      cell_neg_drawn[k] = column.cell_neg[k];
    end
    for (int k = 0; k < 15; k++) cmp_os_drawn[k] = column.cmp_os[k];
  endtask

  task automatic set_worth(input real factor);
    worth = factor;
    for (int k = 0; k < 6; k++) begin
      column.cell_pos[k] = factor * cell_pos_drawn[k];
      column.cell_neg[k] = factor * cell_neg_drawn[k];
    end
  endtask

  // Amplifier offset in mV; it must be within the trim's reach, the sum of the cells.
  task automatic set_vos(input real vos_mv);
    real reach_pos, reach_neg;
    reach_pos = 0.0;
    reach_neg = 0.0;
    for (int k = 0; k < 6; k++) begin
      reach_pos += column.cell_pos[k];
      reach_neg += column.cell_neg[k];
    end
    if (-vos_mv * 1.0e-3 > reach_pos || -vos_mv * 1.0e-3 < reach_neg)
      $fatal(1, "tb_dubcol_logic: offset %0.3f mV beyond the trim's reach", vos_mv);
    column.vos = vos_mv * 1.0e-3;
  endtask

  // Comparator k out of order: a gross offset of the sign that inverts its decision for s weights
  // of 1 on the lines; the one before gets its drawn offset back.
  task automatic set_flip(input integer flipped, input integer s);
    if (flip >= 0) column.cmp_os[flip] = cmp_os_drawn[flip];
    flip = flipped;
    if (flip >= 0) column.cmp_os[flip] = (flip < s) ? OUT_OF_ORDER_V : -OUT_OF_ORDER_V;
  endtask

  // ---------------------------------------------------------------- failures
  integer failures = 0;
  integer reports = 0;

  task automatic fail(input string what);
    failures++;
    if (reports < MAX_REPORTS)
      $display("FAIL: %s (vos %0.3f mV, trim worth x%0.3f, t %0.1f ns)", what, column.vos * 1e3,
               worth, $realtime);
    else if (reports == MAX_REPORTS)
      $display("FAIL: further failures not printed");
    reports++;
  endtask

  // ---------------------------------------------------------------- expected sum
  function automatic integer ones(input logic [14:0] bits);
    ones = 0;
    for (int i = 0; i < 15; i++) ones += bits[i];
  endfunction

  // A flipped comparator inside the ones or the zeros is corrected, and one at the top of the
  // ones or the bottom of the zeros gives the neighbouring code, which is read as such. A flip two
  // places from the top of the ones leaves two bits out of order (comparators 1 to 7 at
  // 1110100 are sum 3 with comparator 5 flipped, or sum 5 with comparator 4 flipped): the sum
  // must then be the one between, off by one for either cause.
  function automatic integer expected_sum(input logic [14:0] lines, input logic [14:0] weights,
                                          input integer flipped);
    integer s;
    s = ones(lines & weights);
    if (flipped < 0) return s;
    if (flipped == s - 1 || flipped == s - 2) return s - 1;
    if (flipped == s || flipped == s + 1) return s + 1;
    return s;
  endfunction

  // ---------------------------------------------------------------- scoreboard
  // The sum registered at a falling edge belongs to the vector strobed at the rising edge before
  // it. It must be valid exactly when done was high at that strobe and still is.
  integer want_now = 0;       // expected sum of the vector on the word lines
  integer want_strobed = 0;
  logic   done_strobed = 1'b0;
  integer valid_reads = 0, refused_reads = 0;

  always @(posedge clk) begin
    want_strobed = want_now;
    done_strobed = done;
  end

  always @(negedge clk) begin
    #(10.0);
    if (busy !== !done) fail($sformatf("busy %b with done %b", busy, done));
    if (!pg && busy !== 1'b1) fail("busy low with pg low");
    if (pg && done_strobed && done) begin
      valid_reads++;
      if (valid !== 1'b1) fail("valid low for a code strobed after done");
      else if (sum !== want_strobed[3:0])
        fail($sformatf("sum %0d, want %0d (wl %b, w %b, flip %0d)", sum, want_strobed, wl, w,
                       flip));
    end else begin
      refused_reads++;
      if (valid !== 1'b0 || sum !== 4'd0)
        fail($sformatf("valid %b, sum %0d while a read must be refused", valid, sum));
    end
  end

  // Outputs move only at clk falling edges while pg is high.
  realtime t_fall = -1.0;
  always @(negedge clk) t_fall = $realtime;
  always @(cal or trim or done or busy or sum or valid)
    if (pg && $realtime != t_fall) fail("an output moved away from a clk falling edge");

  // CAL closures, counted by the cases.
  integer cal_rises = 0;
  always @(posedge cal) cal_rises++;

  // ---------------------------------------------------------------- requester
  // One vector a period, on the word lines 30 ns after a strobe; all lines off while busy.
  task automatic apply(input logic [14:0] lines, input logic [14:0] weights, input integer flipped);
    if (busy) begin
      lines = 15'b0;
      flipped = -1;
    end
    wl = lines;
    w = weights;
    set_flip(flipped, ones(lines & weights));
    want_now = expected_sum(lines, weights, flipped);
  endtask

  task automatic read(input logic [14:0] lines, input logic [14:0] weights, input integer flipped);
    @(posedge clk);
    #(WL_DELAY_NS);
    apply(lines, weights, flipped);
  endtask

  task automatic idle(input integer periods);
    repeat (periods) read(15'b0, 15'b0, -1);
  endtask

  integer seed = 20251223;  // fixed

  // S weights of 1 on distinct rows, chosen at random.
  function automatic logic [14:0] random_rows(input integer s);
    logic [14:0] rows;
    integer      row;
    rows = 15'b0;
    while (ones(rows) < s) begin
      row = ($random(seed) & 32'h7fffffff) % 15;
      rows[row] = 1'b1;
    end
    return rows;
  endfunction

  // ---------------------------------------------------------------- calibration checks
  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // Largest step between adjacent codes the search can end on (half unit on), -31.5 to +31.5 units.
  function automatic real largest_step();
    real largest, step;
    largest = column.trim_worth(7'b0000001, column.temp_c) -
              column.trim_worth(7'b1000001, column.temp_c);
    for (int p = 0; p < 2; p++)
      for (int m = 0; m < 31; m++) begin
        step = magnitude(column.trim_worth({p[0], 5'(m + 1), 1'b1}, column.temp_c) -
                         column.trim_worth({p[0], 5'(m), 1'b1}, column.temp_c));
        if (step > largest) largest = step;
      end
    return largest;
  endfunction

  // The search truncates and the half unit re-centres: the residual is within half the largest
  // step, plus the half unit's departure from half that step. Comparator 1's own offset in
  // calibration moves the zero it finds by that offset over the noise gain with CAL closed.
  task automatic check_trim();
    real resid, half_step, half_unit, off_centre, limit;
    resid = column.vos + column.trim_worth(trim, column.temp_c);
    half_step = largest_step() / 2.0;
    off_centre = 0.0;
    for (int p = 0; p < 2; p++) begin
      half_unit = magnitude(column.trim_worth({p[0], 6'b000001}, column.temp_c));
      if (magnitude(half_unit - half_step) > off_centre)
        off_centre = magnitude(half_unit - half_step);
    end
    limit = half_step + off_centre + magnitude(column.cmp1_cal_os) / column.NG_CAL;
    if (magnitude(resid) > limit)
      fail($sformatf("residual %0.4f mV after the search, limit %0.4f mV (trim %b)", resid * 1e3,
                     limit * 1e3, trim));
  endtask

  // Waits for done and checks that it came within LIMIT_NS of t_start and that CAL closed once.
  realtime t_done = 0.0;
  realtime worst_retrim_ns = 0.0;

  task automatic wait_done(input realtime t_start, input string after);
    fork : wait_for_done
      @(posedge done) disable wait_for_done;
      #(LIMIT_NS + 2.0 * PERIOD_NS) disable wait_for_done;
    join
    t_done = $realtime;
    if (done !== 1'b1) begin
      fail($sformatf("done never rose after %s", after));
    end else begin
      if (t_done - t_start >= LIMIT_NS)
        fail($sformatf("done %0.1f ns after %s", t_done - t_start, after));
      if (cal_rises != 1) fail($sformatf("CAL closed %0d times after %s", cal_rises, after));
      #(1.0);
      if (cal !== 1'b0) fail("CAL still closed at done");
      check_trim();
    end
  endtask

  // pg low for 1 us, then high phase_ns after a clk falling edge; waits for done. The offset in
  // mV, the trim cells' worth relative to the draw.
  task automatic power_up(input real vos_mv, input real worth_factor, input real phase_ns);
    realtime t_pg;
    pg = 1'b0;
    apply(15'b0, 15'b0, -1);
    #(1000.0);
    set_worth(worth_factor);
    set_vos(vos_mv);
    @(negedge clk);
    #(phase_ns);
    if (cal !== 1'b0 || trim !== 7'b0 || done !== 1'b0 || busy !== 1'b1 || valid !== 1'b0 ||
        sum !== 4'd0)
      fail("outputs not in reset before pg");
    cal_rises = 0;
    t_pg = $realtime;
    pg = 1'b1;
    wait_done(t_pg, "pg");
  endtask

  // A retrim request asserted delay_ns after a strobe (before the falling edge that takes it),
  // held one period; the offset drifts to vos_after_mv at the request. Reads go on throughout, and
  // the first vector after the search is on the word lines 30 ns after done.
  task automatic retrim_during_reads(input real vos_after_mv, input real delay_ns,
                                     input integer reads_before);
    realtime t_request;
    integer  valid_before, refused_before;
    logic [14:0] rows;

    for (int i = 0; i < reads_before; i++) begin
      rows = random_rows(($random(seed) & 32'h7fffffff) % 16);
      read(15'h7fff, rows, -1);
    end
    valid_before = valid_reads;
    refused_before = refused_reads;

    // request
    @(posedge clk);
    if (delay_ns > WL_DELAY_NS) begin
      #(WL_DELAY_NS);
      apply(15'h7fff, random_rows(7), -1);
      #(delay_ns - WL_DELAY_NS);
    end else begin
      #(delay_ns);
    end
    cal_rises = 0;
    t_request = $realtime;
    retrim = 1'b1;
    set_vos(vos_after_mv);
    if (delay_ns <= WL_DELAY_NS) begin
      #(WL_DELAY_NS - delay_ns);
      apply(15'h7fff, random_rows(7), -1);
    end
    @(negedge clk);
    #(1.0);
    if (done !== 1'b0 || busy !== 1'b1 || valid !== 1'b0 || sum !== 4'd0)
      fail($sformatf("request not taken at once (done %b, busy %b, valid %b)", done, busy,
                     valid));
    @(posedge clk);
    #(delay_ns);
    retrim = 1'b0;

    // search, reads refused
    fork
      wait_done(t_request, "a retrim request");
      forever begin
        @(posedge clk or posedge done);
        if (done) break;
        #(WL_DELAY_NS);
        apply(15'h7fff, random_rows(($random(seed) & 32'h7fffffff) % 16), -1);
      end
    join
    if (t_done - t_request > worst_retrim_ns) worst_retrim_ns = t_done - t_request;

    // reads right after done
    #(WL_DELAY_NS - 1.0);
    apply(15'h7fff, random_rows(15), -1);
    for (int i = 0; i < 6; i++) read(15'h7fff, random_rows(i * 2), -1);
    idle(2);

    if (valid_reads - valid_before < 7) fail("too few valid reads after a retrim");
    if (refused_reads - refused_before < 15) fail("too few reads refused during a retrim");
  endtask

  // ---------------------------------------------------------------- the cases
  // Offsets within the reach of each worth.
  real    vos_cases[5] = '{-20.0, -6.1, 0.3, 9.7, 24.4};
  real    worth_cases[5] = '{0.8, 1.0, 1.25, 1.0, 1.0};
  logic [14:0] rows;
  integer checked;

  initial begin
    #(1.0e9) $fatal(1, "tb_dubcol_logic: simulated-time bound reached");
  end

  initial begin
    keep_draw();

    // Every sum, both forms, with every single comparator out of order, after each power-up.
    for (int c = 0; c < 5; c++) begin
      power_up(vos_cases[c], worth_cases[c], 37.0 * c);
      for (int s = 0; s < 16; s++)
        for (int flipped = -1; flipped < 15; flipped++) begin
          rows = random_rows(s);
          read(rows, rows, flipped);               // no other word line on
          read(15'h7fff, rows, flipped);           // all 15 word lines on
        end
      idle(2);
    end
    checked = valid_reads;
    if (checked < 5 * 16 * 16 * 2) $fatal(1, "tb_dubcol_logic: only %0d valid reads", checked);

    // Retrim between reads: offset drift of either sign, the request 1 to 90 ns after a strobe
    // (90 ns is 10 ns before the falling edge that takes it), after none to ten reads.
    power_up(3.1, 1.0, 50.0);
    retrim_during_reads(9.6, 30.0, 10);
    retrim_during_reads(-4.4, 90.0, 5);
    retrim_during_reads(-14.9, 30.0, 0);
    retrim_during_reads(20.2, 1.0, 3);
    for (int i = 0; i < 12; i++) retrim_during_reads(-12.0 + 2.1 * i, 10.0 + 7.0 * i, i % 4);

    // A request during the power-up search is dropped: that search ends as usual.
    pg = 1'b0;
    #(1000.0);
    set_vos(-8.8);
    @(negedge clk);
    #(20.0);
    cal_rises = 0;
    pg = 1'b1;
    fork
      wait_done($realtime, "pg, with a request during the search");
      begin
        repeat (6) @(posedge clk);
        #(WL_DELAY_NS);
        retrim = 1'b1;
        @(posedge clk);
        #(WL_DELAY_NS);
        retrim = 1'b0;
      end
    join
    for (int s = 0; s < 16; s++) read(15'h7fff, random_rows(s), -1);
    idle(2);

    // pg dropping in the middle of a search clears everything at once; the next power-up is
    // whole.
    for (int i = 0; i < 16; i++) begin
      pg = 1'b0;
      #(1000.0);
      @(negedge clk);
      #(37.0);
      pg = 1'b1;
      #(200.0 * i + 11.0);
      pg = 1'b0;
      #(1.0);
      if (cal !== 1'b0 || trim !== 7'b0 || done !== 1'b0 || busy !== 1'b1 || valid !== 1'b0 ||
          sum !== 4'd0)
        fail("pg low did not clear the outputs in a search");
      power_up(-19.9 + 2.5 * i, 1.0, 50.0);
      for (int s = 0; s < 16; s++) read(15'h7fff, random_rows(s), -1);
    end

    // pg dropping during reads, and during a retrim search.
    for (int i = 0; i < 4; i++) begin
      power_up(5.0 - 3.0 * i, 1.0, 120.0);
      for (int s = 0; s < 5; s++) read(15'h7fff, random_rows(s + 3 * i), -1);
      if (i >= 2) begin
        @(posedge clk);
        #(WL_DELAY_NS);
        retrim = 1'b1;
        @(posedge clk);
        #(WL_DELAY_NS);
        retrim = 1'b0;
        repeat (3 * i) @(negedge clk);
      end
      #(43.0 * i + 5.0);
      pg = 1'b0;
      #(1.0);
      if (cal !== 1'b0 || trim !== 7'b0 || done !== 1'b0 || busy !== 1'b1 || valid !== 1'b0 ||
          sum !== 4'd0)
        fail("pg low did not clear the outputs");
    end

    // Every pg phase against clk, 1 ns apart, then the first read right at done.
    for (int i = 0; i < 200; i++) begin
      power_up(($random(seed) % 20000) / 1000.0, 1.0, i);
      #(WL_DELAY_NS - 1.0);
      rows = random_rows(($random(seed) & 32'h7fffffff) % 16);
      apply(15'h7fff, rows, -1);
      read(rows, rows, -1);
      idle(2);
    end
    for (int i = 0; i < 8; i++) begin
      power_up(-11.1, 1.0, 199.5 + 0.0625 * i);
      for (int s = 0; s < 3; s++) read(15'h7fff, random_rows(5 * s), -1);
      idle(2);
    end

    if (valid_reads < 3000 || refused_reads < 3000)
      $fatal(1, "tb_dubcol_logic: only %0d valid and %0d refused reads", valid_reads,
             refused_reads);
    $display("reads checked: %0d valid, %0d refused", valid_reads, refused_reads);
    $display("logic_failures = %0d", failures);
    $display("retrim_time_us = %0.3f", worst_retrim_ns / 1000.0);
    $finish(0);
  end

endmodule
