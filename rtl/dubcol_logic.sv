// Digital top of the read-out: trim search at power-up and on request, and the read path.

`timescale 1ps / 1ps

module dubcol_logic (
    input  logic        clk,
    input  logic        pg,
    input  logic [14:0] d,
    input  logic        retrim,
    output logic        cal,
    output logic [6:0]  trim,
    output logic        done,
    output logic        busy,
    output logic [3:0]  sum,
    output logic        valid
);

  // RETRIM
  // A request is taken at a falling edge while the code is held; one taken during a search is
  // dropped, since that search ends with a fresh code anyway. run is a register (set by pg low),
  // so the search's own power-good falls for exactly one period and never glitches.
  logic run;
  logic restart;
  logic search_pg;

  assign restart = retrim & done;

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
      .rate(1'b0),
      .cal (cal),
      .trim(trim),
      .done(done)
  );

  // done falls in the same edge that takes a request, as search_pg clears the search.
  assign busy = !done;

  // READ PATH
  dubcol_read read (
      .clk  (clk),
      .pg   (pg),
      .d    (d),
      .live (done & !restart),
      .sum  (sum),
      .valid(valid)
  );

endmodule
