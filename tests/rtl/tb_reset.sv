// Reset test of dubcol_logic: no output may be unknown from pg low until done.

`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD_NS = 200.0;
  localparam real LIMIT_NS = 4000.0;

  logic        clk = 1'b0;
  logic        pg = 1'bx;   // unknown until the supply is up
  logic        retrim = 1'bx;
  logic        drive_d0 = 1'b0;
  wire  [14:0] d;
  wire  [14:0] column_d;
  wire         cal, done, busy, valid;
  wire  [6:0]  trim;
  wire  [3:0]  sum;

  // Comparator 1 from the column once pg is high; every other input stays unknown.
  column_stub column (
      .clk(clk), .pg(pg === 1'b1), .wl(15'b0), .w(15'b0), .cal(cal), .trim(trim), .done(done),
      .d(column_d)
  );
  assign d = {14'bx, drive_d0 ? column_d[0] : 1'bx};

  dubcol_logic dut (
      .clk(clk), .pg(pg), .d(d), .retrim(retrim), .cal(cal), .trim(trim), .done(done),
      .busy(busy), .sum(sum), .valid(valid)
  );

  always #(PERIOD_NS / 2.0) clk = !clk;

  // ---------------------------------------------------------------- monitor
  // Each output is checked at every clk edge and at every change while checking is on.
  logic   checking = 1'b0;
  integer checks = 0;
  logic   seen[6];  // cal, trim, done, busy, sum, valid
  string  names[6] = '{"cal", "trim", "done", "busy", "sum", "valid"};

  task automatic check_outputs();
    logic unknown[6];
    if (!checking) return;
    checks++;
    unknown[0] = $isunknown(cal);
    unknown[1] = $isunknown(trim);
    unknown[2] = $isunknown(done);
    unknown[3] = $isunknown(busy);
    unknown[4] = $isunknown(sum);
    unknown[5] = $isunknown(valid);
    for (int i = 0; i < 6; i++)
      if (unknown[i] && !seen[i]) begin
        seen[i] = 1'b1;
        $display("FAIL: %s unknown at %0.1f ns (pg %b)", names[i], $realtime, pg);
      end
  endtask

  always @(posedge clk or negedge clk) #(0.001) check_outputs();
  always @(cal or trim or done or busy or sum or valid) #(0.001) check_outputs();

  // ---------------------------------------------------------------- power-ups
  // pg low with the clock running and every input unknown, then high at phase_ns after a
  // falling edge, with comparator 1 driven from the column; checked until done.
  task automatic power_up(input real phase_ns, input real vos);
    realtime t_pg;
    drive_d0 = 1'b0;
    retrim = 1'bx;
    pg = 1'b0;
    #(1.0);
    checking = 1'b1;
    #(1000.0);
    column.vos_mv = vos;
    @(negedge clk);
    #(phase_ns);
    t_pg = $realtime;
    pg = 1'b1;
    #(1.0);
    drive_d0 = 1'b1;
    fork : wait_done
      @(posedge done) disable wait_done;
      #(LIMIT_NS + 2.0 * PERIOD_NS) disable wait_done;
    join
    if (done !== 1'b1)
      $fatal(1, "tb_reset: done never rose after pg (phase %0.1f ns); the test cannot decide",
             phase_ns);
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
    for (int i = 0; i < 6; i++) seen[i] = 1'b0;
    #(3.0);
    power_up(0.0, 4.2);
    power_up(1.0, -7.7);
    power_up(99.0, 12.5);
    power_up(100.0, -0.4);
    power_up(101.0, 20.1);
    power_up(199.0, -18.3);
    power_up(37.5, 0.0);

    if (checks < 7 * 40) $fatal(1, "tb_reset: only %0d checks ran", checks);
    unknowns = 0;
    for (int i = 0; i < 6; i++) unknowns += seen[i];
    $display("reset checks: %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
