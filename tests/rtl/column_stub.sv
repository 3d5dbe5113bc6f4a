// Behavioural stand-in for the column, for the reset test (tb_reset.sv) only.

`timescale 1ns / 1ps

module column_stub (
    input  logic        clk,
    input  logic        pg,
    input  logic [14:0] wl,    // word line of row i+1
    input  logic [14:0] w,     // its weight, 1 = R_on
    input  logic        cal,
    input  logic [6:0]  trim,
    input  logic        done,
    output logic [14:0] d
);

  // Set by the testbench through the hierarchy.
  real    vos_mv = 0.0;   // amplifier input offset
  real    step_mv = 0.8;  // trim unit, input-referred
  integer flip = -1;      // comparator (0..14) whose read decision is inverted, -1 for none

  localparam real ON_MV = 50.0;      // R_F x 0.2 V / 20 kOhm
  localparam real OFF_MV = 1.0;      // R_F x 0.2 V / 1 MOhm
  localparam real TAP_STEP_MV = 49.5;
  localparam real TAP_LOW_MV = 17.0; // T_k = 49.5 k - 17 mV above REF
  localparam real GAIN_CAL = 9.5;    // noise gain with CAL closed

  function automatic real trim_mv(input logic [6:0] code);
    real magnitude;
    magnitude = code[5:1] + 0.5 * code[0];
    return (code[6] ? -1.0 : 1.0) * step_mv * magnitude;
  endfunction

  // OUT - REF in mV: the cells' level plus the residual offset times the noise gain.
  function automatic real out_mv();
    integer on_cells, off_cells;
    real    noise_gain;
    on_cells = 0;
    off_cells = 0;
    for (int i = 0; i < 15; i++) begin
      if (wl[i] && w[i]) on_cells++;
      if (wl[i] && !w[i]) off_cells++;
    end
    noise_gain = cal ? GAIN_CAL : 1.0 + 0.25 * on_cells + 0.005 * off_cells;
    return ON_MV * on_cells + OFF_MV * off_cells + noise_gain * (vos_mv + trim_mv(trim));
  endfunction

  // Strobe at clk rising, Q held. Comparators 2..15 strobe only once done; comparator 1 sees REF
  // while CAL is closed and T1 otherwise.
  always @(posedge clk or negedge pg) begin
    if (!pg) begin
      d <= 15'b0;
    end else begin
      real out;
      out = out_mv();
      if (cal) begin
        d[0] <= out > 0.0;
      end else begin
        for (int k = 0; k < 15; k++)
          if (k == 0 || done)
            d[k] <= (out > TAP_STEP_MV * (k + 1) - TAP_LOW_MV) ^ (done && flip == k);
      end
    end
  end

endmodule
