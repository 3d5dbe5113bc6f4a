# Wire loads between blocks

The schematic of the top cell carries an estimated capacitance on every net that runs between
blocks. The estimates come from the floorplan below and a minimum-width metal line at about
0.1 fF/µm (area plus fringe to its neighbours on met2 and met3). Wire resistance is left out except on REFL, which carries the ladder's 50 µA and
would shift the taps by 0.25 mV: the longest signal line, OUT, is about 170 Ω at 0.3 µm width, which with its 40 fF gives 7 ps. The
drawn core carries its own extracted parasitics; these estimates cover only the nets outside it.

## Floorplan

The fifteen comparators sit in one row at a 25 µm pitch (about 375 µm), comparator 1 nearest
the core. The ladder runs under the row, each tap dropping about 30 µm to its comparator, with the
reference multiplexer at comparator 1. The amplifier core sits at the row's left end, the
digital interface and the calibration logic at its right end, and the bitline enters the core
from the array above.

| net | route | length (µm) | estimate |
|---|---|---|---|
| OUT | core to the 15 comparator inputs, along the row | 400 | 40 fF |
| CLKG | strobe gate to comparators 2..15, along the row | 400 | 40 fF |
| CLKB | clock buffer to comparator 1, the strobe gate and the logic | 100 | 10 fF |
| REF | pin to the core and the multiplexer | 400 | 40 fF |
| REFL | pin to the ladder's foot, a line of its own 3 µm wide on met3 (its 50 µA return) | 400 | 40 fF, 6 Ω |
| CAL | interface to the core's switch and the multiplexer | 200 | 20 fF |
| TRIM6..TRIM0 | interface to the core, each | 100 | 10 fF |
| BIASP, BIASN | core to the comparator tails and the ladder regulator, along the row | 400 | 40 fF |
| IREF | pin to the ladder's replica string | 100 | 10 fF |
| T1..T15 | ladder tap to its comparator, each | 100 | 10 fF |
| Y | multiplexer to comparator 1 | 20 | 2 fF |
| D1..D15 | comparator output to the logic and the pins, each | 200 | 20 fF |
| DONE | interface to the strobe gate and the pin | 50 | 5 fF |
| BL | array to the core (in the test column) | 300 | 30 fF |
