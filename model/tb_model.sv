// Bench of the column model: power-up, calibration, then the vectors of an event file.
// Plusargs: +period_ns=P (default 200), +rate=R (default 0), +events=FILE (default DUBCOL_EVENTS).

`timescale 1ps / 1ps

module tb_model;

  localparam real CLK_DELAY_NS = 50.0;  // first rising edge
  localparam real PG_NS = 1000.0;       // power-good rises

  real         period_ns = 200.0;      // 5 MHz read clock
  string       events = `DUBCOL_EVENTS;
  integer      rate_arg;

  logic        clk = 1'b0;
  logic        pg;
  logic        retrim = 1'b0;
  logic        rate = 1'b0;     // 5 MS/s unless +rate=1
  logic [14:0] wl = '0;
  logic [14:0] w = '0;
  wire  [14:0] d;
  wire         cal, done, busy, valid;
  wire  [6:0]  trim;
  wire  [3:0]  sum;
  real         vout;

  dubcol_model #(`DUBCOL_PARAMS) column (
      .clk(clk), .pg(pg), .wl(wl), .w(w), .retrim(retrim), .rate(rate), .d(d), .cal(cal),
      .trim(trim), .done(done), .busy(busy), .sum(sum), .valid(valid), .vout(vout)
  );

  initial begin
    #(CLK_DELAY_NS * 1000.0);
    forever begin
      clk = 1'b1;
      #(period_ns * 500.0);
      clk = 1'b0;
      #(period_ns * 500.0);
    end
  end

  initial begin
    pg = 1'b0;
    #(PG_NS * 1000.0) pg = 1'b1;
  end

  always @(posedge done) $display("done_ns = %0.3f", $realtime / 1000.0);

  // EVENTS: time in ps, then V (word lines, weights in hex), L (level of vector k), C (code of
  // vector k with sum s) or E (end); in time order
  integer     file, got, k, s;
  longint     t_ps;
  logic [7:0] kind;
  logic [14:0] lines, weights;

  initial begin
    if ($value$plusargs("period_ns=%f", period_ns) && !(period_ns > 0.0))
      $fatal(1, "period_ns must be positive");
    if ($value$plusargs("rate=%d", rate_arg)) begin
      if (rate_arg != 0 && rate_arg != 1) $fatal(1, "rate must be 0 or 1");
      rate = rate_arg[0];
    end
    void'($value$plusargs("events=%s", events));
    file = $fopen(events, "r");
    if (file == 0) $fatal(1, "no event file %s", events);
    forever begin
      got = $fscanf(file, "%d %s", t_ps, kind);
      if (got != 2) $fatal(1, "event file: unreadable line or no end event");
      if (t_ps < $time) $fatal(1, "event file: %0d ps is out of order", t_ps);
      #(t_ps - $time);
      case (kind)
        "V": begin
          if ($fscanf(file, "%h %h", lines, weights) != 2) $fatal(1, "event file: bad vector");
          wl = lines;
          w = weights;
        end
        "L": begin
          if ($fscanf(file, "%d", k) != 1) $fatal(1, "event file: bad level");
          $display("level %0d %0.9f", k, vout);
        end
        "C": begin
          if ($fscanf(file, "%d %d", k, s) != 2) $fatal(1, "event file: bad code");
          $display("code %0d %b %0d %0d", k, d, sum, valid);
        end
        "E": break;
        default: $fatal(1, "event file: unknown event %s", kind);
      endcase
    end
    $fclose(file);
    $display("trim = %b", trim);
    $display("end");
    $finish;
  end

endmodule
