// Behavioural stand-in for comparator 1 of the column, for the reset test (tb_reset.sv) only.

`timescale 1ns / 1ps

module column_stub (
    input  logic       clk,
    input  logic       pg,
    input  logic       cal,
    input  logic [6:0] trim,
    output logic       d1     // comparator 1 Q
);

  // Set by the testbench through the hierarchy.
  real vos_mv = 0.0;  // amplifier input offset

  localparam real STEP_MV = 0.8;    // trim unit, input-referred
  localparam real T1_MV = 32.5;     // tap 1 above REF
  localparam real GAIN_CAL = 9.5;   // noise gain with CAL closed

  function automatic real trim_mv(input logic [6:0] code);
    real magnitude;
    magnitude = code[5:1] + 0.5 * code[0];
    return (code[6] ? -1.0 : 1.0) * STEP_MV * magnitude;
  endfunction

  // OUT - REF in mV, no row on: the residual offset times the noise gain.
  function automatic real out_mv();
    return (cal ? GAIN_CAL : 1.0) * (vos_mv + trim_mv(trim));
  endfunction

  // Strobe at clk rising, Q held; REF while CAL is closed, T1 otherwise.
  always @(posedge clk or negedge pg) begin
    if (!pg) d1 <= 1'b0;
    else     d1 <= out_mv() > (cal ? 0.0 : T1_MV);
  end

endmodule
