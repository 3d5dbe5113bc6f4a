// Power-up SAR search of the read-out's trim code.

// Time unit 1 ps: the d_cosim shim advances Icarus in whole units of the module's time unit, so
// inputs from SPICE keep their order to the picosecond.
`timescale 1ps / 1ps

module dubcol_cal (
    input  logic       clk,   // read clock, 5 MHz (rate 0) or 10 MHz (rate 1)
    input  logic       pg,    // power-good, asynchronous to clk; low resets everything
    input  logic       cmp,   // comparator 1 Q: 1 when OUT is above REF
    input  logic       rate,  // read rate, static or synchronous to clk falling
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

  // PACE
  // The state machine steps once every 200 ns: at every falling edge at 5 MHz, at every other
  // one at 10 MHz (those with phase high). phase stays low at 5 MHz.
  logic phase;
  logic step;

  always_ff @(negedge clk or negedge pg) begin
    if (!pg) phase <= 1'b0;
    else     phase <= rate & !phase;
  end

  assign step = !rate | phase;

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
    end else if (step) begin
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
