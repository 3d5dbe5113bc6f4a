// dubcol_cal: power-up SAR calibration sequencer of the dubcol read-out.
//
// At power-good it closes the calibration resistor (CAL), which raises the TIA's noise gain to
// about 9.5, and searches the trim code TRIM[6:0] of the amplifier's input-offset DAC with
// comparator 1, whose Q (cmp) is 1 when the amplifier output OUT is above REF:
//   trim[6]    polarity: 1 = a larger magnitude lowers OUT, 0 = it raises OUT
//   trim[5:1]  magnitude, binary-weighted 16, 8, 4, 2, 1 units
//   trim[0]    half-unit rounding cell, turned on in the chosen polarity when the search ends
// The search truncates (the largest magnitude that does not overshoot); the half unit then
// centres the residual in +-step/2.
//
// Timing (clk is the 5 MHz read clock; comparator 1 strobes on clk rising, its Q is held and
// read here at clk falling). Every output changes at a clk falling edge only, so the top can gate
// the strobes of comparators 2..15 with done while clk is low without a glitch. Counting the
// falling edges F1, F2, ... after pg rises (pg's phase to F1 is 0 to 200 ns):
//   F1, F2   pg through a two-flop synchroniser
//   F3       CAL closes, trim = 0
//   F4       (one period more for OUT to settle after the switch closes)
//   F6       polarity decision (strobe at F4 + 300 ns) read: trim[6] = cmp, trim[5] set
//   F8..F16  each magnitude bit is read 400 ns after it was set (its strobe 300 ns after it
//            moved): kept if cmp still equals the polarity, else cleared; the next bit is set
//   F16      the last bit read, trim[0] on, CAL opens, the code is held, done rises
// So done rises 16 falling edges after pg: 3.0 to 3.2 us, under the 4 us of the specification.
// pg low is the only reset: it clears everything asynchronously (trim code zero, CAL open).
//
// Not built yet (signoff/pending, key retrim): a request that reruns the search between reads.
// The code is held for good, but a trim unit is worth I_unit / gm1, and gm1 of the input pair
// falls as it warms: the trim bench at tt gives a reach of 24.2 mV at 0 C and 29.4 mV at 85 C, so
// a code that cancels 12 mV at 0 C is worth about 14.6 mV at 85 C. The rule for the part: a
// retrim is due once the temperature has moved far enough that the code's change in worth
// (code x step change) passes the offset budget left after calibration.
//
// In ngspice (XSPICE d_cosim, Icarus): inputs [clk pg cmp], outputs [cal trim6 .. trim0 done], in
// port order, a vector MSB first.

// Time unit 1 ps: the d_cosim shim advances Icarus in whole units of the module's time unit, so
// inputs from SPICE keep their order to the picosecond.
`timescale 1ps / 1ps

module dubcol_cal (
    input  logic       clk,   // read clock, 5 MHz
    input  logic       pg,    // power-good, asynchronous to clk; low resets everything
    input  logic       cmp,   // comparator 1 Q: 1 when OUT is above REF
    output logic       cal,   // 1: calibration resistor closed (noise gain ~9.5)
    output logic [6:0] trim,  // trim code: polarity, five magnitude bits, half unit
    output logic       done   // 1: calibration over, code held, strobes of comparators 2..15 on
);

  // Two-flop synchroniser of pg. pg low clears it at once (asynchronous assert); its release is
  // seen two falling edges later (synchronous deassert).
  logic [1:0] pg_sync;
  always_ff @(negedge clk or negedge pg) begin
    if (!pg) pg_sync <= 2'b00;
    else     pg_sync <= {pg_sync[0], 1'b1};
  end

  typedef enum logic [2:0] {
    IDLE,    // before power-good: CAL open, code zero
    SETTLE,  // CAL closed, trim zero: one period for OUT to settle
    POL,     // polarity decision, trim zero
    MAG,     // magnitude bits, MSB first
    HOLD     // done: code held for good
  } state_t;

  state_t     state;
  logic       second;  // 1 in the second period of a decision: cmp is read at its end
  logic [4:0] bit_on;  // one-hot: the magnitude bit under test, trim[5] (10000) to trim[1] (00001)

  wire keep = (cmp == trim[6]);  // not overshot: OUT still on the polarity's side of REF

  always_ff @(negedge clk or negedge pg) begin
    if (!pg) begin
      state  <= IDLE;
      second <= 1'b0;
      bit_on <= 5'b0;
      cal    <= 1'b0;
      trim   <= 7'b0;
      done   <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (pg_sync[1]) begin
            cal   <= 1'b1;
            trim  <= 7'b0;
            state <= SETTLE;
          end
        end
        SETTLE: begin
          second <= 1'b0;
          state  <= POL;
        end
        POL: begin
          second <= !second;
          if (second) begin
            trim[6] <= cmp;     // OUT above REF: trim towards lower OUT
            trim[5] <= 1'b1;    // first magnitude bit under test: 16 units
            bit_on  <= 5'b10000;
            state   <= MAG;
          end
        end
        MAG: begin
          second <= !second;
          if (second) begin
            // Keep or clear the bit under test, and set the next one (none after trim[1]).
            trim[5:1] <= (keep ? trim[5:1] : (trim[5:1] & ~bit_on)) | (bit_on >> 1);
            bit_on    <= bit_on >> 1;
            if (bit_on[0]) begin
              trim[0] <= 1'b1;  // half unit in the chosen polarity (trim[6] stays)
              cal     <= 1'b0;
              done    <= 1'b1;
              state   <= HOLD;
            end
          end
        end
        HOLD: ;  // the code is held until pg falls
        default: state <= IDLE;
      endcase
    end
  end

endmodule
