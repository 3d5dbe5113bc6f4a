// Digital top of the read-out: trim search at power-up and on request, and the read path.

`timescale 1ps / 1ps

module dubcol_logic (
    input  logic        clk,
    input  logic        pg,
    input  logic [14:0] d,
    input  logic        retrim,
    input  logic        rate,    // 0: 5 MS/s, 1: 10 MS/s; static, asynchronous to clk
    output logic        cal,
    output logic [6:0]  trim,
    output logic        done,
    output logic        busy,
    output logic [3:0]  sum,
    output logic        valid
);

  // RATE
  // Two-flop synchroniser, cleared by pg. At 10 MS/s the search sees 5 MS/s for the first two
  // edges after pg, while it waits for its own pg synchroniser: no step is taken at the old rate.
  logic [1:0] rate_sync;
  logic       rate_s;     // the present rate
  logic       rate_last;  // rate_s one edge before
  logic       moved;      // rate_s changed at the last falling edge

  always_ff @(negedge clk or negedge pg) begin
    if (!pg) begin
      rate_sync <= 2'b00;
      rate_last <= 1'b0;
    end else begin
      rate_sync <= {rate_sync[0], rate};
      rate_last <= rate_s;
    end
  end

  assign rate_s = rate_sync[1];
  assign moved  = rate_s ^ rate_last;

  // STALE CODE
  // A change seen once CAL has closed leaves a code partly found at the old rate, stale until the
  // next search starts. One seen while the search is idle needs nothing: it steps at the new rate.
  logic search_done;
  logic search_idle;
  logic pending;
  logic stale;

  assign search_idle = !cal & !search_done;

  always_ff @(negedge clk or negedge pg) begin
    if (!pg) pending <= 1'b0;
    else     pending <= (pending | moved) & !search_idle;
  end

  assign stale = pending | moved;

  // RETRIM
  // A request is taken at a falling edge while the code is held; one taken during a search is
  // dropped, since that search ends with a fresh code anyway. A stale code is retrimmed at the
  // first falling edge it is held, and never shown as held. run is a register (set by pg low),
  // so the search's own power-good falls for exactly one period and never glitches.
  logic run;
  logic restart;
  logic search_pg;

  assign restart = search_done & (retrim | stale);

  always_ff @(negedge clk or negedge pg) begin
    if (!pg) run <= 1'b1;
    else     run <= !restart;
  end

  assign search_pg = pg & run;

  // SEARCH
  dubcol_cal search (
      .clk (clk),
      .pg  (search_pg),
      .cmp (d[0]),
      .rate(rate_s),
      .cal (cal),
      .trim(trim),
      .done(search_done)
  );

  // done falls at the edge that takes a request, as search_pg clears the search.
  assign done = search_done & !stale;
  assign busy = !done;

  // READ PATH
  // A code strobed with done high is refused all the same if the rate moved at the edge that
  // registers it.
  logic [3:0] read_sum;
  logic       read_valid;

  dubcol_read read (
      .clk  (clk),
      .pg   (pg),
      .d    (d),
      .live (done & !restart),
      .sum  (read_sum),
      .valid(read_valid)
  );

  assign valid = read_valid & !stale;
  assign sum   = valid ? read_sum : 4'd0;

endmodule
