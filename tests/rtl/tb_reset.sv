// Reset test of dubcol_logic: nothing it drives or resets with may be unknown from pg low to done.

`timescale 1ns / 1ps

module tb_reset;

  localparam real LIMIT_NS = 4000.0;
  localparam integer LINES = 8;

  logic        clk = 1'b0;
  logic        pg = 1'bx;   // unknown until the supply is up
  logic        retrim = 1'bx;
  logic        rate = 1'bx;
  logic        drive_d0 = 1'b0;
  wire  [14:0] d;
  wire         column_d1;
  wire         cal, done, busy, valid;
  wire  [6:0]  trim;
  wire  [3:0]  sum;

  // Comparator 1 from the column once pg is high; every other input stays unknown.
  column_stub column (.clk(clk), .pg(pg === 1'b1), .cal(cal), .trim(trim), .d1(column_d1));
  assign d = {14'bx, drive_d0 ? column_d1 : 1'bx};

  dubcol_logic dut (
      .clk(clk), .pg(pg), .d(d), .retrim(retrim), .rate(rate), .cal(cal), .trim(trim),
      .done(done), .busy(busy), .sum(sum), .valid(valid)
  );

  // 5 MHz, 10 MHz at rate 1
  real period_ns = 200.0;
  always #(period_ns / 2.0) clk = !clk;

  // ---------------------------------------------------------------- monitor
  // Each output is checked at every clk edge and at every change while checking is on, and so
  // are the search's reset and step enable: an unknown there reads as no reset or no step.
  logic   checking = 1'b0;
  integer checks = 0;
  logic   seen[LINES];
  string  names[LINES] = '{"cal", "trim", "done", "busy", "sum", "valid", "search reset",
                           "search step"};

  task automatic check_outputs();
    logic unknown[LINES];
    if (!checking) return;
    checks++;
    unknown[0] = $isunknown(cal);
    unknown[1] = $isunknown(trim);
    unknown[2] = $isunknown(done);
    unknown[3] = $isunknown(busy);
    unknown[4] = $isunknown(sum);
    unknown[5] = $isunknown(valid);
    unknown[6] = $isunknown(dut.search_pg);
    unknown[7] = $isunknown(dut.search.step);
    for (int i = 0; i < LINES; i++)
      if (unknown[i] && !seen[i]) begin
        seen[i] = 1'b1;
        $display("FAIL: %s unknown at %0.1f ns (pg %b, rate %b)", names[i], $realtime, pg, rate);
      end
  endtask

  always @(posedge clk or negedge clk) #(0.001) check_outputs();
  always @(cal or trim or done or busy or sum or valid or dut.search_pg or dut.search.step)
    #(0.001) check_outputs();

  // ---------------------------------------------------------------- power-ups
  // pg low with the clock running and every input unknown, rate too, then high at phase_ns after
  // a falling edge, with rate known from then on and comparator 1 driven from the column; checked
  // until done. The clock runs at the rate to come.
  task automatic power_up(input logic rate_after, input real phase_ns, input real vos);
    realtime t_pg;
    drive_d0 = 1'b0;
    retrim = 1'bx;
    rate = 1'bx;
    pg = 1'b0;
    #(1.0);
    checking = 1'b1;
    #(1000.0);
    period_ns = rate_after ? 100.0 : 200.0;
    column.vos_mv = vos;
    @(negedge clk);
    #(phase_ns);
    t_pg = $realtime;
    pg = 1'b1;
    rate = rate_after;
    #(1.0);
    drive_d0 = 1'b1;
    fork : wait_done
      @(posedge done) disable wait_done;
      #(LIMIT_NS + 2.0 * period_ns) disable wait_done;
    join
    if (done !== 1'b1)
      $fatal(1, "tb_reset: no done after pg (rate %b, phase %0.1f ns); the test cannot decide",
             rate_after, phase_ns);
    #(0.01);
    check_outputs();
    checking = 1'b0;
    pg = 1'bx;  // supply down again
    #(50.0);
  endtask

  integer unknowns;

  initial begin
    #(1.0e9) $fatal(1, "tb_reset: simulated-time bound reached");
  end

  initial begin
    for (int i = 0; i < LINES; i++) seen[i] = 1'b0;
    #(3.0);
    power_up(1'b0, 0.0, 4.2);
    power_up(1'b0, 1.0, -7.7);
    power_up(1'b0, 99.0, 12.5);
    power_up(1'b0, 100.0, -0.4);
    power_up(1'b0, 101.0, 20.1);
    power_up(1'b0, 199.0, -18.3);
    power_up(1'b0, 37.5, 0.0);
    power_up(1'b1, 0.0, -4.2);
    power_up(1'b1, 1.0, 7.7);
    power_up(1'b1, 49.0, -12.5);
    power_up(1'b1, 50.0, 0.4);
    power_up(1'b1, 51.0, -20.1);
    power_up(1'b1, 99.0, 18.3);
    power_up(1'b1, 37.5, 0.0);

    if (checks < 14 * 40) $fatal(1, "tb_reset: only %0d checks ran", checks);
    unknowns = 0;
    for (int i = 0; i < LINES; i++) unknowns += seen[i];
    $display("reset checks: %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
