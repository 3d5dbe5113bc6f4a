# Calibration sequence

At power-good the logic (rtl/dubcol_cal.sv) closes the calibration resistor, which raises the
amplifier's noise gain to about 9.5, and searches the trim code with comparator 1, whose
reference is switched to REF for the search. Comparator 1 strobes at CLK rising; its Q is held
and read by the logic at CLK falling.

| bits | meaning |
|---|---|
| TRIM6 | polarity: 1 = a larger magnitude lowers OUT, 0 = it raises OUT |
| TRIM5..TRIM1 | magnitude, binary-weighted 16, 8, 4, 2, 1 units |
| TRIM0 | half-unit rounding cell, turned on in the chosen polarity when the search ends |

The search truncates (it keeps the largest magnitude that does not overshoot), and the half
unit then centres the residual in about ±step/2. The half cell is worth its drawn half unit, not
half of each step: at tt (model bench parameters, tests/cases/model_params_tt.svh) it is
0.420 mV against a largest step of 0.915 mV, so a residual reaches -0.482 mV, and the logic's
bench allows half the largest step plus the half cell's distance from it.

Every output changes at a falling edge of CLK only, so the strobe of comparators 2..15 can be
gated with DONE while CLK is low without a glitch. Counting the falling edges F1, F2, ... after
PG rises (PG's phase to F1 is 0 to 200 ns):

| edge | action |
|---|---|
| F1, F2 | PG through a two-flop synchroniser |
| F3 | CAL closes, trim code zero |
| F4 | one period more for OUT to settle after the switch closes |
| F6 | polarity decision read (strobe 300 ns after F4), TRIM6 set, TRIM5 under test |
| F8 to F16 | each magnitude bit read 400 ns after it was set: kept if Q still equals the polarity, else cleared; the next bit set |
| F16 | last bit read, TRIM0 on, CAL opens, the code is held, DONE rises |

DONE therefore rises 16 falling edges after PG, 3.0 to 3.2 µs at 5 MHz. PG low is the only
reset: it clears everything at once (trim code zero, CAL open).

In ngspice the logic runs in Icarus through XSPICE d_cosim with inputs [clk pg cmp] and outputs
[cal trim6 .. trim0 done] in port order. The bridges stand for the registers' internal nodes;
the transistor output stages of cells/dubcol_io.spice drive the analog blocks.

The code is held until PG falls. A trim unit is worth I_unit / gm1, and gm1 of the input pair
falls as it warms, so a code found cold is worth more hot: a retrim is due once the temperature
has moved far enough that the code's change in worth uses the offset left after calibration
(the trim_drift bench gives the interval; the retrim request is not built yet).
