// Bench of the column model: power-up, calibration, then the vectors of an event file.

`timescale 1ps / 1ps

module tb_model;

  localparam real PERIOD_NS = 200.0;    // 5 MHz read clock
  localparam real CLK_DELAY_NS = 50.0;  // first rising edge
  localparam real PG_NS = 1000.0;       // power-good rises

  logic        clk = 1'b0;
  logic        pg;
  logic        retrim = 1'b0;
  logic        rate = 1'b0;     // 5 MS/s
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
      #(PERIOD_NS * 500.0);
      clk = 1'b0;
      #(PERIOD_NS * 500.0);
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
    file = $fopen(`DUBCOL_EVENTS, "r");
    if (file == 0) $fatal(1, "no event file %s", `DUBCOL_EVENTS);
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
