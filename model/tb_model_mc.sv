// Monte Carlo bench of the column model: SAMPLES instances, each with its own mismatch draw.

`timescale 1ps / 1ps

module tb_model_mc;

  localparam real PERIOD_NS = 200.0;
  localparam real CLK_DELAY_NS = 50.0;
  localparam real PG_NS = 1000.0;
  localparam integer SAMPLES = `DUBCOL_SAMPLES;
  localparam integer SEED_BASE = 1000;  // sample i draws from seed SEED_BASE + i

  logic        clk = 1'b0;
  logic        pg;
  logic        retrim = 1'b0;
  logic        rate = 1'b0;     // 5 MS/s
  logic [14:0] wl = '0;
  logic [14:0] w = '0;

  event        check_now, report_now;
  logic [14:0] want;             // thermometer code of the vector being read

  genvar i;
  generate
    for (i = 0; i < SAMPLES; i++) begin : sample
      wire [14:0] d;
      wire        cal, done, busy, valid;
      wire [6:0]  trim;
      wire [3:0]  sum;
      real        vout;
      dubcol_model #(`DUBCOL_PARAMS, .SEED(SEED_BASE + i)) column (
          .clk(clk), .pg(pg), .wl(wl), .w(w), .retrim(retrim), .rate(rate), .d(d), .cal(cal),
          .trim(trim), .done(done), .busy(busy), .sum(sum), .valid(valid), .vout(vout)
      );

      integer wrong = 0;
      always @(check_now) if (d !== want) wrong++;

      always @(report_now) begin
        $display("sample %0d wrong %0d trim %b lsb %0.9f", i, wrong, trim, column.lsb());
        for (int k = 0; k < 15; k++)
          $display("threshold %0d %0d %0.9f", i, k, column.threshold_level(k));
      end
    end
  endgenerate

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

  // EVENTS: as the model bench's; each code event checks every sample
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
        "L": if ($fscanf(file, "%d", k) != 1) $fatal(1, "event file: bad level");
        "C": begin
          if ($fscanf(file, "%d %d", k, s) != 2) $fatal(1, "event file: bad code");
          want = 15'h7fff >> (15 - s);
          ->check_now;
        end
        "E": break;
        default: $fatal(1, "event file: unknown event %s", kind);
      endcase
    end
    $fclose(file);
    ->report_now;
    #1 $display("end");
    $finish;
  end
endmodule
