// Code register and bubble-corrected sum of the fifteen comparators.

`timescale 1ps / 1ps

module dubcol_read (
    input  logic        clk,    // read clock: Q is held and registered at its falling edge
    input  logic        pg,     // power-good, asynchronous; low clears the register
    input  logic [14:0] d,      // comparator outputs, d[0] = comparator 1
    input  logic        live,   // 1: this code was strobed with the trim held, and stays valid
    output logic [3:0]  sum,
    output logic        valid
);

  logic [14:0] code;

  // The release of pg is not synchronised here: until done has risen, live is 0 and valid keeps
  // its reset value, so a code register left metastable by the release is never read.
  always_ff @(negedge clk or negedge pg) begin
    if (!pg) begin
      code  <= 15'b0;
      valid <= 1'b0;
    end else begin
      code  <= d;
      valid <= live;
    end
  end

  // BUBBLE CORRECTION
  // A 1 below comparator 1 and a 0 above comparator 15, then a 3-input majority at every bit.
  logic [16:0] padded;
  logic [14:0] fixed;
  assign padded = {1'b0, code, 1'b1};

  always_comb
    for (int i = 0; i < 15; i++)
      fixed[i] = (padded[i] & padded[i+1]) | (padded[i+1] & padded[i+2]) |
                 (padded[i] & padded[i+2]);

  // ENCODER
  logic [3:0] ones;
  always_comb begin
    ones = 4'd0;
    for (int i = 0; i < 15; i++) ones = ones + {3'b0, fixed[i]};
  end

  assign sum = valid ? ones : 4'd0;

endmodule
