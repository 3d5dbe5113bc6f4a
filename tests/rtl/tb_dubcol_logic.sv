// Self-checking testbench of dubcol_logic inside the real-number model of the column.

`timescale 1ns / 1ps

module tb_dubcol_logic;

  localparam real PERIOD_NS = 200.0;    // 5 MHz read clock; 100 ns at 10 MS/s
  localparam real WL_DELAY_NS = 30.0;   // lines move this long after a strobe; 15 ns at 10 MS/s
  localparam real LIMIT_NS = 4000.0;    // done within 4 us of pg or of a retrim request
  localparam integer MAX_REPORTS = 20;  // failure lines printed
  localparam real OUT_OF_ORDER_V = 2.0; // comparator offset that inverts any decision

  logic        clk = 1'b0;
  logic        pg = 1'b0;
  logic        retrim = 1'b0;
  logic        rate = 1'b0;
  logic [14:0] wl = 15'b0;
  logic [14:0] w = 15'b0;
  wire  [14:0] d;
  wire         cal, done, busy, valid;
  wire  [6:0]  trim;
  wire  [3:0]  sum;
  real         vout;

  dubcol_model #(`DUBCOL_PARAMS) column (
      .clk(clk), .pg(pg), .wl(wl), .w(w), .retrim(retrim), .rate(rate), .d(d), .cal(cal),
      .trim(trim), .done(done), .busy(busy), .sum(sum), .valid(valid), .vout(vout)
  );

  // ---------------------------------------------------------------- clock and rate
  // The clock follows the rate on the pin: at 5 MHz it rises at 100 ns, falls at 200 ns, ... A
  // toggle asked for falling edge toggle_at (counted by falls from the bench's last clear) moves
  // the pin 1 ns before that edge (toggle_early) or 1 ns after it, and the clock takes the new
  // period from that edge either way.
  logic    rate_clk = 1'b0;
  integer  falls = 0;
  integer  toggle_at = 0;          // 0: none
  logic    toggle_early = 1'b0;
  realtime t_rate = -1.0;          // last move of the pin
  integer  falls_since_rate = 0;   // falling edges at or after it

  function automatic real period_ns();
    return rate_clk ? PERIOD_NS / 2.0 : PERIOD_NS;
  endfunction

  function automatic real wl_delay_ns();
    return rate ? WL_DELAY_NS / 2.0 : WL_DELAY_NS;
  endfunction

  task automatic move_rate(input logic value);
    rate = value;
    t_rate = $realtime;
    falls_since_rate = 0;
  endtask

  // At once, clock and pin (while pg is low or before a case).
  task automatic set_rate(input logic value);
    rate_clk = value;
    if (rate !== value) move_rate(value);
  endtask

  always begin
    #(period_ns() / 2.0) clk = 1'b1;
    if (toggle_early && falls + 1 == toggle_at) begin
      #(period_ns() / 2.0 - 1.0) move_rate(!rate);
      #(1.0) clk = 1'b0;
    end else begin
      #(period_ns() / 2.0) clk = 1'b0;
    end
    falls++;
    falls_since_rate++;
    if (falls == toggle_at) begin
      rate_clk = !rate_clk;
      if (!toggle_early) fork #(1.0) move_rate(!rate); join_none
    end
  end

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
      $display("FAIL: %s (vos %0.3f mV, trim worth x%0.3f, rate %b, t %0.1f ns)", what,
               column.vos * 1e3, worth, rate, $realtime);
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
  logic [14:0] wl_strobed = 15'b0, w_strobed = 15'b0;
  integer flip_strobed = -1;
  integer valid_reads = 0, refused_reads = 0;

  always @(posedge clk) begin
    want_strobed = want_now;
    done_strobed = done;
    wl_strobed = wl;
    w_strobed = w;
    flip_strobed = flip;
  end

  always @(negedge clk) begin
    #(10.0);
    if (busy !== !done) fail($sformatf("busy %b with done %b", busy, done));
    if (!pg && busy !== 1'b1) fail("busy low with pg low");
    if (pg && done_strobed && done) begin
      valid_reads++;
      if (valid !== 1'b1) fail("valid low for a code strobed after done");
      else if (sum !== want_strobed[3:0])
        fail($sformatf("sum %0d, want %0d (wl %b, w %b, flip %0d)", sum, want_strobed,
                       wl_strobed, w_strobed, flip_strobed));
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

  // CAL closures, counted by the cases, and the falling edges since the pin's last move at each.
  integer  cal_rises = 0;
  realtime t_cal_rise = -1.0, t_cal_fall = -1.0;
  integer  falls_rate_at_cal = 0, falls_rate_at_cal_first = 0;
  realtime t_cal_first = -1.0, t_cal_fall_first = -1.0;
  always @(posedge cal) begin
    cal_rises++;
    t_cal_rise = $realtime;
    falls_rate_at_cal = falls_since_rate;
    if (cal_rises == 1) begin
      t_cal_first = $realtime;
      falls_rate_at_cal_first = falls_since_rate;
    end
  end
  always @(negedge cal) begin
    t_cal_fall = $realtime;
    if (cal_rises == 1) t_cal_fall_first = $realtime;
  end

  // A code is held (done high) only if it was found wholly at the rate on the pin. The logic sees
  // a move of the pin at the second falling edge at or after it (two-flop synchroniser) and drops
  // done there: a code found before the move may be held until then, never after.
  always @(negedge clk) begin
    #(10.0);
    if (pg && done === 1'b1 && t_rate > t_cal_rise && falls_since_rate >= 2)
      fail($sformatf("done held %0d falling edges after a move of rate, the code found before",
                     falls_since_rate));
  end

  // ---------------------------------------------------------------- requester
  // One vector a period, on the word lines 30 ns (15 ns at 10 MS/s) after a strobe; all lines off
  // while busy.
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
    #(wl_delay_ns());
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
  // calibration moves the zero it finds by that offset over the noise gain with CAL closed, at
  // the rate the code was found at.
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
    limit = half_step + off_centre +
            magnitude(column.cmp1_cal_os) / column.noise_gain(0.0, 1'b1, rate);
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
  // mV, the trim cells' worth relative to the draw, the rate from pg low on.
  task automatic power_up(input real vos_mv, input real worth_factor, input real phase_ns,
                          input logic rate_pg = 1'b0);
    realtime t_pg;
    pg = 1'b0;
    toggle_at = 0;
    apply(15'b0, 15'b0, -1);
    set_rate(rate_pg);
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
  // the first vector after the search is on the word lines 30 ns (15 ns) after done.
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
    if (delay_ns > wl_delay_ns()) begin
      #(wl_delay_ns());
      apply(15'h7fff, random_rows(7), -1);
      #(delay_ns - wl_delay_ns());
    end else begin
      #(delay_ns);
    end
    cal_rises = 0;
    t_request = $realtime;
    retrim = 1'b1;
    set_vos(vos_after_mv);
    if (delay_ns <= wl_delay_ns()) begin
      #(wl_delay_ns() - delay_ns);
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
        #(wl_delay_ns());
        apply(15'h7fff, random_rows(($random(seed) & 32'h7fffffff) % 16), -1);
      end
    join
    if (t_done - t_request > worst_retrim_ns) worst_retrim_ns = t_done - t_request;

    // reads right after done
    #(wl_delay_ns() - 1.0);
    apply(15'h7fff, random_rows(15), -1);
    for (int i = 0; i < 6; i++) read(15'h7fff, random_rows(i * 2), -1);
    idle(2);

    if (valid_reads - valid_before < 7) fail("too few valid reads after a retrim");
    if (refused_reads - refused_before < 15) fail("too few reads refused during a retrim");
  endtask

  // ---------------------------------------------------------------- a change of rate
  // Random vectors on the lines every period while case_reads is set.
  logic case_reads = 1'b0;
  always @(posedge clk)
    if (case_reads) begin
      #(wl_delay_ns());
      if (case_reads) apply(15'h7fff, random_rows(($random(seed) & 32'h7fffffff) % 16), -1);
    end

  realtime t_done_rise = -1.0;
  always @(posedge done) t_done_rise = $realtime;

  // Waits until done rises and is still high two falling edges later (a code found before a move
  // of the pin may be held until the logic sees the move), or gives up after 3 limits.
  task automatic wait_held();
    fork : wait_for_held
      forever begin
        @(posedge done);
        repeat (2) @(negedge clk);
        #(20.0);
        if (done === 1'b1) disable wait_for_held;
      end
      #(3.0 * LIMIT_NS) disable wait_for_held;
    join
  endtask

  realtime worst_rate_search_ns = 0.0, worst_rate_held_ns = 0.0;
  integer  rate_cases = 0, rate_retrims = 0;

  // The rate toggled at falling edge k of a search, counted from pg (power-up) or from the
  // request (a retrim: edge 1 takes it), 1 ns before the edge or 1 ns after it, with reads
  // throughout. A search whose CAL closed before the logic saw the move (two falling edges at or
  // after it) must be followed by a retrim, and done must come within the limit of the later of
  // that search's end and the move; one whose CAL closed later is the final one, within the
  // limit of its start. The code held at the end was found after the move and is right at the
  // final rate.
  task automatic rate_in_search(input logic by_retrim, input logic rate_from, input integer k,
                                input logic early, input real vos_mv);
    realtime t_start, t_limit_from;
    integer  valid_before, refused_before, due;
    string   what;

    what = $sformatf("rate %b to %b at edge %0d (%s) of a %s", rate_from, !rate_from, k,
                     early ? "1 ns before" : "1 ns after", by_retrim ? "retrim" : "power-up");
    if (by_retrim) begin
      power_up(-vos_mv / 2.0, 1.0, 70.0, rate_from);
      for (int i = 0; i < 3; i++) read(15'h7fff, random_rows(4 * i), -1);
      @(negedge clk);
      falls = 0;
      toggle_early = early;
      toggle_at = k;
      @(posedge clk);
      #(wl_delay_ns() / 2.0);
      cal_rises = 0;
      t_cal_first = -1.0;
      t_cal_fall_first = -1.0;
      t_start = $realtime;
      retrim = 1'b1;
      set_vos(vos_mv);
      case_reads = 1'b1;
      @(negedge clk);
      @(posedge clk);
      #(wl_delay_ns() / 2.0);
      retrim = 1'b0;
    end else begin
      pg = 1'b0;
      toggle_at = 0;
      apply(15'b0, 15'b0, -1);
      set_rate(rate_from);
      #(1000.0);
      set_vos(vos_mv);
      @(negedge clk);
      #(23.0);
      cal_rises = 0;
      t_cal_first = -1.0;
      t_cal_fall_first = -1.0;
      falls = 0;
      toggle_early = early;
      toggle_at = k;
      t_start = $realtime;
      pg = 1'b1;
      case_reads = 1'b1;
    end
    valid_before = valid_reads;
    refused_before = refused_reads;

    wait_held();
    case_reads = 1'b0;
    toggle_at = 0;
    rate_cases++;
    if (rate !== !rate_from) $fatal(1, "tb_dubcol_logic: no toggle in %s", what);
    if (done !== 1'b1) begin
      fail($sformatf("done never held after %s", what));
    end else begin
      due = (t_cal_first < t_rate || falls_rate_at_cal_first <= 2) ? 2 : 1;
      rate_retrims += due - 1;
      if (cal_rises != due)
        fail($sformatf("CAL closed %0d times, want %0d, after %s", cal_rises, due, what));
      if (t_cal_rise <= t_rate) fail($sformatf("code held was found before the move, %s", what));
      t_limit_from = (due == 1) ? t_start : (t_cal_fall_first > t_rate) ? t_cal_fall_first : t_rate;
      if (t_done_rise - t_limit_from >= LIMIT_NS)
        fail($sformatf("done %0.1f ns after %s, %s", t_done_rise - t_limit_from,
                       due == 2 ? "the search it followed or the move" : "the start", what));
      if (due == 2 && t_done_rise - t_limit_from > worst_rate_search_ns)
        worst_rate_search_ns = t_done_rise - t_limit_from;
      check_trim();
    end

    for (int i = 0; i < 8; i++) read(15'h7fff, random_rows(2 * i), -1);
    idle(2);
    if (valid_reads - valid_before < 8) fail($sformatf("too few valid reads after %s", what));
    if (refused_reads - refused_before < 15)
      fail($sformatf("too few reads refused during %s", what));
  endtask

  // The rate toggled while a code is held, 1 ns before or after falling edge k after a read, the
  // offset unchanged: the logic drops done at the second falling edge at or after the move and
  // starts a retrim at the next, as at a request. Reads go on throughout.
  task automatic rate_while_held(input logic rate_from, input integer k, input logic early,
                                 input real vos_mv);
    realtime t_move;
    integer  valid_before;
    string   what;

    what = $sformatf("rate %b to %b at edge %0d (%s) while the code is held", rate_from,
                     !rate_from, k, early ? "1 ns before" : "1 ns after");
    power_up(vos_mv, 1.0, 130.0, rate_from);
    for (int i = 0; i < 4; i++) read(15'h7fff, random_rows(3 * i), -1);
    @(negedge clk);
    cal_rises = 0;
    falls = 0;
    toggle_early = early;
    toggle_at = k;
    case_reads = 1'b1;
    wait (rate === !rate_from);
    t_move = $realtime;
    valid_before = valid_reads;
    wait_held();
    case_reads = 1'b0;
    toggle_at = 0;
    rate_cases++;
    if (done !== 1'b1) begin
      fail($sformatf("done never held after %s", what));
    end else begin
      if (cal_rises != 1) fail($sformatf("CAL closed %0d times after %s", cal_rises, what));
      if (t_done_rise - t_move > worst_rate_held_ns) worst_rate_held_ns = t_done_rise - t_move;
      check_trim();
    end
    for (int i = 0; i < 8; i++) read(15'h7fff, random_rows(2 * i + 1), -1);
    idle(2);
    if (valid_reads - valid_before < 8) fail($sformatf("too few valid reads after %s", what));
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

    // Every sum, both forms, with every single comparator out of order, after each power-up; at
    // 5 MS/s, then at 10 MS/s.
    for (int r = 0; r < 2; r++)
      for (int c = 0; c < 5; c++) begin
        power_up(vos_cases[c], worth_cases[c], 37.0 * c / (r + 1), r[0]);
        for (int s = 0; s < 16; s++)
          for (int flipped = -1; flipped < 15; flipped++) begin
            rows = random_rows(s);
            read(rows, rows, flipped);               // no other word line on
            read(15'h7fff, rows, flipped);           // all 15 word lines on
          end
        idle(2);
      end
    checked = valid_reads;
    if (checked < 2 * 5 * 16 * 16 * 2) $fatal(1, "tb_dubcol_logic: only %0d valid reads", checked);

    // Retrim between reads: offset drift of either sign, the request 1 to 90 ns after a strobe
    // (90 ns is 10 ns before the falling edge that takes it), after none to ten reads.
    power_up(3.1, 1.0, 50.0);
    retrim_during_reads(9.6, 30.0, 10);
    retrim_during_reads(-4.4, 90.0, 5);
    retrim_during_reads(-14.9, 30.0, 0);
    retrim_during_reads(20.2, 1.0, 3);
    for (int i = 0; i < 12; i++) retrim_during_reads(-12.0 + 2.1 * i, 10.0 + 7.0 * i, i % 4);

    // The same at 10 MS/s, the request 1 to 40 ns after a strobe.
    power_up(-3.1, 1.0, 25.0, 1'b1);
    retrim_during_reads(-9.6, 15.0, 10);
    retrim_during_reads(4.4, 40.0, 5);
    retrim_during_reads(14.9, 15.0, 0);
    retrim_during_reads(-20.2, 1.0, 3);
    for (int i = 0; i < 12; i++) retrim_during_reads(12.0 - 2.1 * i, 5.0 + 3.0 * i, i % 4);

    // A request during the power-up search is dropped: that search ends as usual.
    for (int r = 0; r < 2; r++) begin
      pg = 1'b0;
      set_rate(r[0]);
      #(1000.0);
      set_vos(-8.8 + 3.0 * r);
      @(negedge clk);
      #(20.0);
      cal_rises = 0;
      pg = 1'b1;
      fork
        wait_done($realtime, "pg, with a request during the search");
        begin
          repeat (6 * (r + 1)) @(posedge clk);
          #(wl_delay_ns());
          retrim = 1'b1;
          @(posedge clk);
          #(wl_delay_ns());
          retrim = 1'b0;
        end
      join
      for (int s = 0; s < 16; s++) read(15'h7fff, random_rows(s), -1);
      idle(2);
    end

    // pg dropping in the middle of a search clears everything at once; the next power-up is
    // whole.
    for (int r = 0; r < 2; r++)
      for (int i = 0; i < 16; i++) begin
        pg = 1'b0;
        set_rate(r[0]);
        #(1000.0);
        @(negedge clk);
        #(37.0 / (r + 1));
        pg = 1'b1;
        #(200.0 * i + 11.0);
        pg = 1'b0;
        #(1.0);
        if (cal !== 1'b0 || trim !== 7'b0 || done !== 1'b0 || busy !== 1'b1 || valid !== 1'b0 ||
            sum !== 4'd0)
          fail("pg low did not clear the outputs in a search");
        power_up(-19.9 + 2.5 * i, 1.0, 50.0 / (r + 1), r[0]);
        for (int s = 0; s < 16; s++) read(15'h7fff, random_rows(s), -1);
      end

    // pg dropping during reads, and during a retrim search.
    for (int r = 0; r < 2; r++)
      for (int i = 0; i < 4; i++) begin
        power_up(5.0 - 3.0 * i, 1.0, 120.0 / (r + 1), r[0]);
        for (int s = 0; s < 5; s++) read(15'h7fff, random_rows(s + 3 * i), -1);
        if (i >= 2) begin
          @(posedge clk);
          #(wl_delay_ns());
          retrim = 1'b1;
          @(posedge clk);
          #(wl_delay_ns());
          retrim = 1'b0;
          repeat (3 * i * (r + 1)) @(negedge clk);
        end
        #((43.0 * i + 5.0) / (r + 1));
        pg = 1'b0;
        #(1.0);
        if (cal !== 1'b0 || trim !== 7'b0 || done !== 1'b0 || busy !== 1'b1 || valid !== 1'b0 ||
            sum !== 4'd0)
          fail("pg low did not clear the outputs");
      end

    // Every pg phase against clk, 1 ns apart, then the first read right at done; at 5 MS/s,
    // then at 10 MS/s.
    for (int r = 0; r < 2; r++) begin
      for (int i = 0; i < 200 / (r + 1); i++) begin
        power_up(($random(seed) % 20000) / 1000.0, 1.0, i, r[0]);
        #(wl_delay_ns() - 1.0);
        rows = random_rows(($random(seed) & 32'h7fffffff) % 16);
        apply(15'h7fff, rows, -1);
        read(rows, rows, -1);
        idle(2);
      end
      for (int i = 0; i < 8; i++) begin
        power_up(-11.1, 1.0, (200.0 / (r + 1)) - 0.5 + 0.0625 * i, r[0]);
        for (int s = 0; s < 3; s++) read(15'h7fff, random_rows(5 * s), -1);
        idle(2);
      end
    end

    // RATE toggled at each falling edge of a search, 1 ns before it and 1 ns after it, both
    // ways: a power-up search (done at edge 16 at 5 MS/s, 30 at 10 MS/s) and a retrim (edge 1
    // takes the request; done at edge 18, 32).
    for (int early = 0; early < 2; early++) begin
      for (int k = 1; k <= 16; k++) rate_in_search(1'b0, 1'b0, k, early[0], -17.0 + 2.1 * k);
      for (int k = 1; k <= 30; k++) rate_in_search(1'b0, 1'b1, k, early[0], 18.0 - 1.2 * k);
      for (int k = 1; k <= 18; k++) rate_in_search(1'b1, 1'b0, k, early[0], 16.0 - 1.9 * k);
      for (int k = 1; k <= 32; k++) rate_in_search(1'b1, 1'b1, k, early[0], -19.0 + 1.1 * k);
    end
    if (rate_retrims < 100) $fatal(1, "tb_dubcol_logic: only %0d retrims after a change of rate",
                                   rate_retrims);

    // RATE toggled while a code is held, both ways.
    for (int early = 0; early < 2; early++)
      for (int k = 1; k <= 3; k++) begin
        rate_while_held(1'b0, k, early[0], -9.0 + 4.0 * k);
        rate_while_held(1'b1, k, early[0], 9.0 - 4.0 * k);
      end

    if (valid_reads < 3000 || refused_reads < 3000)
      $fatal(1, "tb_dubcol_logic: only %0d valid and %0d refused reads", valid_reads,
             refused_reads);
    $display("reads checked: %0d valid, %0d refused", valid_reads, refused_reads);
    $display("changes of rate: %0d cases, %0d retrims after the search in progress", rate_cases,
             rate_retrims);
    $display("done after a change of rate: %0.3f us after the search it interrupted, %0.3f us %s",
             worst_rate_search_ns / 1000.0, worst_rate_held_ns / 1000.0,
             "after a change while the code is held (worst)");
    $display("logic_failures = %0d", failures);
    // a change of rate leaves a retrim pending (review D4): it is a retrim request too
    $display("retrim_time_us = %0.3f",
             (worst_retrim_ns > worst_rate_held_ns ? worst_retrim_ns : worst_rate_held_ns) / 1000.0);
    $finish(0);
  end

endmodule
