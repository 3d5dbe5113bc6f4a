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

## At 10 MS/s

RATE = 1 runs CLK at 10 MHz. The PG synchroniser takes two 10 MHz edges; from then on the
search steps only on every other falling edge, so each step is still 200 ns and each decision
is read from comparator 1's Q of the last strobe before the stepping edge (350 ns after the move
it judges, against 300 ns at 5 MHz). Counting the 10 MHz falling edges f1, f2, ... after PG
(PG's phase to f1 is 0 to 100 ns): f1, f2 synchronise PG, CAL closes at f4, and DONE rises at
f30, 2.9 to 3.0 µs after PG, the table above on every other edge from f4 on. The search takes
its rate as given (rtl/dubcol_cal.sv expects it static or synchronous to CLK falling), and if
it changes in a search, the pace follows it.

In the digital top (rtl/dubcol_logic.sv) RATE is asynchronous and goes through a two-flop
synchroniser, cleared by PG; the logic sees a move of RATE at the second falling edge at or
after it. Since the amplifier's compensation, and with it the offset at OUT, follows RATE, a code
found at one rate is not kept at the other:

| a move of RATE seen | action |
|---|---|
| before CAL closes | nothing: the search steps at the new rate from its first step |
| while CAL is closed | a retrim is left pending; the search in progress ends, its code is not shown (DONE stays low, reads are refused) and the retrim starts at the next falling edge |
| while the code is held | DONE falls at once and the retrim starts at the next falling edge, as at a RETRIM request |

So every code held with DONE high was found wholly at the rate the logic sees. A read strobed
in the period before the logic sees a move is still taken with the code found at the old rate;
a read registered at the edge where it sees the move is refused. At 5 MS/s a move just after a
falling edge is seen two edges later, and the retrim's DONE comes 20 periods after that edge,
just under 4 µs after the move. A RETRIM request made during a search is still dropped.

## Co-simulation

In ngspice the logic runs in Icarus through XSPICE d_cosim with inputs [clk pg cmp rate] and
outputs [cal trim6 .. trim0 done] in port order. A deck that connects only [clk pg cmp] draws a
warning of mismatched input counts, and the search then sees RATE = 0. The bridges stand for
the registers' internal nodes; the transistor output stages of cells/dubcol_io.spice drive the
analog blocks.

## Retrim

The code is held until PG falls. A trim unit is worth I_unit / gm1, and gm1 of the input pair
falls as it warms, so a code found cold is worth more hot: a retrim is due once the temperature
has moved far enough that the code's change in worth uses the offset left after calibration
(the trim_drift bench gives the interval; the RETRIM input of rtl/dubcol_logic.sv requests it).
