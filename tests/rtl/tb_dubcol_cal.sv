// Testbench of rtl/dubcol_cal.sv with a behavioural analog of the calibration loop.
//
// The analog: an amplifier input offset vos (mV); the trim DAC worth step (mV) a unit, in the
// convention of the core (trim[6] = 1: a larger magnitude lowers OUT, 0: raises it; trim[5:1]
// 16..1 units, trim[0] half a unit); with CAL closed, comparator 1 sees
//     OUT - REF = 9.5 x (vos + trim effect) + its own offset voff,
// strobed at clk rising and held. OUT settles for SETTLE_NS after a move of trim or CAL: a
// strobe inside that window gives the wrong answer on purpose, so a sequencer that reads the
// strobe 100 ns after a move (instead of 300 ns) fails here.
//
// rate is driven as the logic's synchroniser gives it, 1 ns after a falling edge; the clock runs
// at 5 MHz with rate 0 and at 10 MHz with rate 1, and changes at that falling edge.
//
// Cases, at 5 MHz: vos from -25 to +25 mV in 0.05 mV steps at steps of 0.65, 0.8 and 1.0 mV and
// comparator offsets of 0 and +-6 mV (3 sigma); every pg phase against clk in 1 ns steps; seeded
// random cases; pg dropping in the middle of a calibration. The same at 10 MHz with vos in
// 0.25 mV steps. rate toggled after each falling edge of a search, both ways. Each case checks
// the final code against the truncating search plus the half unit, the residual (within
// step/2 + |voff|/9.5 where the offset is within reach, +-32 steps), CAL (closed once, after pg,
// opened at the edge done rises), that done comes within 4 us of pg, that every output moves only
// at a clk falling edge and 400 ns or more after the one before (two 200 ns periods a decision,
// at either rate), and that all is zero before pg and held after done.
//
// Prints "failures = N", "cal_cycles = N" (worst count of clk falling edges from pg to done at
// 5 MHz) and "cal_time_us = X" (worst, at either rate, with or without a change of rate). It
// stops with $fatal (non-zero exit) only when it cannot run.

`timescale 1ns / 1ps

module tb_dubcol_cal;

  localparam real PERIOD_NS = 200.0;   // 5 MHz read clock; 100 ns at rate 1
  localparam real SETTLE_NS = 250.0;   // OUT settled this long after trim or CAL moves
  localparam real GAIN = 9.5;          // noise gain with CAL closed
  localparam real LIMIT_NS = 4000.0;   // done within 4 us of pg
  localparam real STEP_NS = 200.0;     // one step of the search at either rate
  localparam integer MAX_REPORTS = 20; // failure lines printed

  logic clk = 1'b0;
  logic pg = 1'b0;
  logic cmp = 1'b0;
  logic rate = 1'b0;
  wire cal, done;
  wire [6:0] trim;

  dubcol_cal dut (.clk(clk), .pg(pg), .cmp(cmp), .rate(rate), .cal(cal), .trim(trim), .done(done));

  // At 5 MHz: rises at 100 ns, falls at 200 ns, ... A toggle of the rate asked for falling edge
  // toggle_at after pg (0: none) changes the clock at that edge and rate 1 ns later.
  logic   rate_clk = 1'b0;
  integer toggle_at = 0, falls = 0;
  always begin
    #((rate_clk ? PERIOD_NS / 2.0 : PERIOD_NS) / 2.0) clk = 1'b1;
    #((rate_clk ? PERIOD_NS / 2.0 : PERIOD_NS) / 2.0) clk = 1'b0;
    if (pg) falls++;
    if (pg && falls == toggle_at) begin
      rate_clk = !rate_clk;
      rate <= #(1.0) rate_clk;
    end
  end

  // ---------------------------------------------------------------- behavioural analog
  real vos_mv = 0.0, step_mv = 0.8, voff_mv = 0.0;

  // Input-referred effect of a trim code, mV.
  function automatic real trim_mv(input logic [6:0] code, input real step);
    real mag;
    mag = code[5:1] + 0.5 * code[0];
    return (code[6] ? -1.0 : 1.0) * step * mag;
  endfunction

  // Comparator 1 with CAL closed, OUT settled: 1 when OUT is above REF.
  function automatic logic cmp_ideal(input real vos, input real step, input real voff,
                                     input logic [6:0] code);
    return (GAIN * (vos + trim_mv(code, step)) + voff) > 0.0;
  endfunction

  realtime t_move = -1.0e9;  // last move of trim or CAL
  always @(trim or cal) t_move = $realtime;

  always @(posedge clk) begin
    if (!cal) cmp <= 1'b0;  // CAL open: comparator 1 sees T1 in the read-out, not this loop
    else if ($realtime - t_move < SETTLE_NS) cmp <= !cmp_ideal(vos_mv, step_mv, voff_mv, trim);
    else cmp <= cmp_ideal(vos_mv, step_mv, voff_mv, trim);
  end

  // ---------------------------------------------------------------- monitors
  integer failures = 0, reports = 0, cases = 0, out_of_reach = 0;
  integer worst_cycles = 0;
  real worst_time_ns = 0.0, worst_resid_margin = 1.0e9;

  task automatic fail(input string what);
    failures = failures + 1;
    if (reports < MAX_REPORTS)
      $display("FAIL: %s (vos %0.3f mV, step %0.3f mV, voff %0.2f mV, rate %b, t %0.1f ns)", what,
               vos_mv, step_mv, voff_mv, rate, $realtime);
    else if (reports == MAX_REPORTS) $display("FAIL: further failures not printed");
    reports = reports + 1;
  endtask

  // Outputs move only at clk falling edges while pg is high, two steps or more apart.
  realtime t_fall = -1.0, t_move_out = -1.0;
  always @(negedge clk) t_fall = $realtime;
  always @(cal or trim or done)
    if (pg) begin
      if ($realtime != t_fall) fail("an output moved away from a clk falling edge");
      if (t_move_out >= 0.0 && $realtime != t_move_out && $realtime - t_move_out < 2.0 * STEP_NS)
        fail($sformatf("an output moved %0.1f ns after the move before", $realtime - t_move_out));
      t_move_out = $realtime;
    end

  // Edges and CAL history of the running case.
  realtime t_pg = 0.0, t_cal_rise = -1.0, t_cal_fall = -1.0, t_done = -1.0;
  integer cal_rises = 0, edges = 0;
  always @(negedge clk) if (pg && $realtime > t_pg && t_done < 0.0) edges = edges + 1;
  always @(posedge cal) if (pg) begin
    cal_rises = cal_rises + 1;
    t_cal_rise = $realtime;
  end
  always @(negedge cal) if (pg) t_cal_fall = $realtime;
  always @(posedge done) if (pg) t_done = $realtime;

  // ---------------------------------------------------------------- one calibration
  // pg low for 1 us at rate rate_pg, then high phase_ns after a clk falling edge; rate toggled
  // 1 ns after falling edge toggle_edge from pg (0: never); calibrate; hold 1 us.
  integer worst_cycles_10m = 0;
  real    worst_time_10m_ns = 0.0;

  task automatic run_case(input real vos, input real step, input real voff, input real phase_ns,
                          input logic rate_pg = 1'b0, input integer toggle_edge = 0);
    logic        pol;
    logic [4:0]  m;
    logic [6:0]  want, code;
    real         resid, bound, cycles_time;
    integer      k;

    pg = 1'b0;
    toggle_at = 0;
    @(negedge clk);
    rate_clk = rate_pg;
    #(1.0);
    rate = rate_pg;
    #(1000.0);
    vos_mv = vos;
    step_mv = step;
    voff_mv = voff;
    @(negedge clk);
    #(phase_ns);
    if (cal !== 1'b0 || trim !== 7'b0 || done !== 1'b0) fail("outputs not zero before pg");

    // What the truncating search must give: the polarity of the zero code, then the largest
    // magnitude whose comparison still equals it (the comparison is monotonic in the magnitude).
    pol = cmp_ideal(vos, step, voff, 7'b0);
    m = 5'd0;
    for (k = 1; k <= 31; k = k + 1)
      if (cmp_ideal(vos, step, voff, {pol, k[4:0], 1'b0}) == pol) m = k[4:0];
    want = {pol, m, 1'b1};

    t_cal_rise = -1.0;
    t_cal_fall = -1.0;
    t_done = -1.0;
    cal_rises = 0;
    edges = 0;
    t_move_out = -1.0;
    falls = 0;
    toggle_at = toggle_edge;
    t_pg = $realtime;
    pg = 1'b1;
    cases = cases + 1;

    fork : wait_done
      @(posedge done) disable wait_done;
      #(6000.0) disable wait_done;
    join
    if (t_done < 0.0) begin
      fail("done never rose");
    end else begin
      cycles_time = t_done - t_pg;
      if (cycles_time >= LIMIT_NS) fail($sformatf("done %0.1f ns after pg", cycles_time));
      if (cycles_time > worst_time_ns) worst_time_ns = cycles_time;
      if (toggle_edge == 0 && !rate_pg && edges > worst_cycles) worst_cycles = edges;
      if (toggle_edge == 0 && rate_pg && edges > worst_cycles_10m) worst_cycles_10m = edges;
      if (toggle_edge == 0 && rate_pg && cycles_time > worst_time_10m_ns)
        worst_time_10m_ns = cycles_time;
      if (cal_rises != 1) fail($sformatf("CAL closed %0d times", cal_rises));
      if (t_cal_rise < t_pg) fail("CAL closed before pg");
      if (t_cal_fall != t_done) fail("CAL did not open at the edge done rose");
    end

    #(1000.0);  // the code is held
    if (toggle_edge > 0 && rate !== !rate_pg) fail("rate did not toggle in the search");
    code = trim;
    if (done !== 1'b1 || cal !== 1'b0) fail("done or CAL not held after calibration");
    if (code !== want) fail($sformatf("code %b, want %b", code, want));
    resid = vos + trim_mv(code, step);
    bound = step / 2.0 + (voff < 0.0 ? -voff : voff) / GAIN + 1.0e-9;
    if ((vos + voff / GAIN <= 32.0 * step) && (vos + voff / GAIN >= -32.0 * step)) begin
      if (resid > bound || resid < -bound) fail($sformatf("residual %0.4f mV", resid));
      if (bound - (resid < 0.0 ? -resid : resid) < worst_resid_margin)
        worst_resid_margin = bound - (resid < 0.0 ? -resid : resid);
    end else begin
      out_of_reach = out_of_reach + 1;
    end
  endtask

  // ---------------------------------------------------------------- the cases
  real steps[3] = '{0.65, 0.8, 1.0};
  real voffs[3] = '{0.0, 6.0, -6.0};
  integer seed = 20251222;  // fixed
  integer i, j, n;
  real vos, phase;

  initial begin
    #(1.0e9) $fatal(1, "tb_dubcol_cal: simulated-time bound reached");
  end

  initial begin
    // Offset sweep, -25 to +25 mV in 0.05 mV steps, pg phase moving 37 ns a case.
    n = 0;
    for (i = 0; i < 3; i = i + 1)
      for (j = 0; j < 3; j = j + 1)
        for (vos = -25.0; vos <= 25.0001; vos = vos + 0.05) begin
          run_case(vos, steps[i], voffs[j], (n * 37) % 200);
          n = n + 1;
        end

    // Every pg phase against clk, 1 ns apart (phase 0: pg with a falling edge).
    for (i = 0; i < 200; i = i + 1) run_case(7.3, 0.8, 0.0, i);
    for (i = 0; i < 8; i = i + 1) run_case(-11.1, 0.8, 0.0, 199.5 + 0.0625 * i);

    // Seeded random cases: offset +-25 mV, step 0.65 to 1.0 mV, comparator offset +-6 mV.
    for (i = 0; i < 300; i = i + 1)
      run_case(($random(seed) % 25000) / 1000.0,
               0.65 + (($random(seed) & 32'h7fffffff) % 3501) / 10000.0,
               ($random(seed) % 6000) / 1000.0,
               (($random(seed) & 32'h7fffffff) % 2000) / 10.0);

    // pg dropping in the middle of a calibration clears everything at once, and the next
    // calibration is whole.
    for (i = 0; i < 16; i = i + 1) begin
      pg = 1'b0;
      #(1000.0);
      @(negedge clk);
      #(37.0);
      pg = 1'b1;
      #(200.0 * i + 11.0);
      pg = 1'b0;
      #(1.0);
      if (cal !== 1'b0 || trim !== 7'b0 || done !== 1'b0) fail("pg low did not clear the outputs");
      run_case(-19.9 + 2.5 * i, 0.8, 0.0, 50.0);
    end

    // 10 MHz: offset sweep, pg phase moving 37 ns a case.
    n = 0;
    for (i = 0; i < 3; i = i + 1)
      for (j = 0; j < 3; j = j + 1)
        for (vos = -25.0; vos <= 25.0001; vos = vos + 0.25) begin
          run_case(vos, steps[i], voffs[j], (n * 37) % 100, 1'b1);
          n = n + 1;
        end

    // 10 MHz: every pg phase against clk, 1 ns apart; seeded random cases.
    for (i = 0; i < 100; i = i + 1) run_case(-7.3, 0.8, 0.0, i, 1'b1);
    for (i = 0; i < 8; i = i + 1) run_case(11.1, 0.8, 0.0, 99.5 + 0.0625 * i, 1'b1);
    for (i = 0; i < 300; i = i + 1)
      run_case(($random(seed) % 25000) / 1000.0,
               0.65 + (($random(seed) & 32'h7fffffff) % 3501) / 10000.0,
               ($random(seed) % 6000) / 1000.0,
               (($random(seed) & 32'h7fffffff) % 1000) / 10.0, 1'b1);

    // 10 MHz: pg dropping in the middle of a calibration.
    for (i = 0; i < 32; i = i + 1) begin
      pg = 1'b0;
      #(1000.0);
      @(negedge clk);
      #(37.0);
      pg = 1'b1;
      #(100.0 * i + 11.0);
      pg = 1'b0;
      #(1.0);
      if (cal !== 1'b0 || trim !== 7'b0 || done !== 1'b0) fail("pg low did not clear the outputs");
      run_case(19.9 - 1.25 * i, 0.8, 0.0, 50.0, 1'b1);
    end

    // rate toggled after each falling edge of a search: 5 to 10 MHz, and 10 to 5 MHz.
    for (i = 1; i <= 16; i = i + 1)
      for (j = 0; j < 3; j = j + 1)
        run_case(-21.7 + 21.0 * j + 0.3 * i, 0.8, voffs[j], 61.0, 1'b0, i);
    for (i = 1; i <= 30; i = i + 1)
      for (j = 0; j < 3; j = j + 1)
        run_case(21.7 - 21.0 * j - 0.3 * i, 0.8, voffs[j], 61.0, 1'b1, i);
    pg = 1'b0;
    toggle_at = 0;

    if (cases < 11900) $fatal(1, "tb_dubcol_cal: only %0d cases ran", cases);
    $display("cases: %0d, out of reach (code saturated, residual not judged): %0d", cases,
             out_of_reach);
    $display("least residual margin to step/2 + |voff|/9.5: %0.4f mV", worst_resid_margin);
    $display("at 10 MHz: worst %0d falling edges from pg to done, %0.3f us", worst_cycles_10m,
             worst_time_10m_ns / 1000.0);
    $display("failures = %0d", failures);
    $display("cal_cycles = %0d", worst_cycles);
    $display("cal_time_us = %0.3f", worst_time_ns / 1000.0);
    $finish(0);
  end

endmodule
