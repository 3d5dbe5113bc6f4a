# dubcol

dubcol is analog IP on SKY130: the self-trimming read-out of one 15-row 1T1R ReRAM
compute-in-memory column. A two-stage Miller transimpedance amplifier (TIA) holds the bitline at
0.4 V and turns the column current of a binary matrix-vector product into a voltage. Fifteen
StrongARM comparators with preamplifiers compare it with the taps of a regulated res_high_po
ladder and give a 16-level thermometer code at 5 MS/s. At power-up a successive-approximation
search in SystemVerilog, co-simulated in ngspice through d_cosim, trims the TIA's input offset
with the noise gain raised tenfold.

```
 WL1..WL15                               dubcol (top cell, cells/dubcol.spice)
    |
 +--v-----------+  BL  +------------- dubcol_core (drawn) -------------+  OUT   +------------------+
 | dubcol_array |----->| folded-cascode + Miller TIA, R_F 5 kOhm || C_F |------->| 15 comparators   |
 | 15 x 1T1R    |      | trim DAC: polarity, 16-8-4-2-1 units, half unit|        | preamp+StrongARM |--> D1..D15
 | (bench model)|      | CAL: 556 Ohm to REF (noise gain about 9.5)     | BIASP, | 1..7 P, 8..15 N  |
 +--------------+      | bias from IBIAS, lines BIASP and BIASN out     | BIASN  | cmp 1 on CLKB,   |
    SL 0.2 V           +-------^--------------------^-------------------+------->| 2..15 on CLKG    |
                          REF 0.4 V         CAL, TRIM6..0                        +--^----------^----+
                                                    |                          Y    |          | T2..T15
 +------------------+      +------------------------+--+               +----------+--+  +----+-----------+
 | dubcol_io        |----->| dubcol_cal (SystemVerilog |  D1           | dubcol_refmux|  | dubcol_ladder  |
 | CLK, PG buffers  |      | in Icarus, d_cosim)       |<-- from cmp 1 | T1, or REF   |  | replica of R_F |
 | CLKG = CLK.DONE  |<-----| CAL, TRIM, DONE           |--> DONE       | while CAL    |<-| from IREF, OTA |
 | 1 pF on the bias |      +---------------------------+               +--------------+  | holds T15;     |
 +------------------+                                                                T1  | 18 kOhm taps,  |
                                                                                         | foot on REFL   |
                                                                                         +----------------+
```

## Results

@@RESULTS@@

## Layout of the core

![layout of dubcol_core](doc/img/layout.png)

dubcol_core (TIA, trim DAC, calibration resistor and bias) is drawn by layout/dubcol_core.py
(`make layout`): @@AREA@@. It passes the kit's DRC and LVS in `signoff run
signoff/dubcol_core.toml`, and every bench of signoff/dubcol.toml simulates its extracted
netlist. The other blocks are simulated on their schematics with the wire loads of
doc/wire-loads.md.

## Set-up and use

Two commands on a fresh machine of this kind (ngspice 45 with d_cosim, Icarus, Yosys, Magic,
Netgen, the SKY130 kit in $PDK_ROOT and `signoff` on the PATH; Python packages from
requirements.txt):

```
python3 -m pip install -r requirements.txt && make typ    # the whole column at tt: 31 codes and levels
make test                                                 # pytest, then the sign-off runs of both configurations
```

`make typ` builds the logic (`make rtl`), runs the column bench at tt under `signoff sim` and
prints the 31 vectors' codes, levels and errors. Other targets: `make corners` (the column at all
five corners), `make mc` (the calibration bench, 30 fixed-seed mismatch samples at each corner),
`make decks` (writes the generated top-cell decks again), `make rtl-test` and `make rtl-synth`
(the logic's testbench and synthesis check), `make layout` (the drawn core and its picture),
`make pex` (extraction and LVS of the core, then the loop and settle benches on the extracted
core and on the schematic), and, outside CI, `make mc-column` (the column over 30 mismatch
samples at each corner) and `make crossings`. `make model` and `make datasheet` are not built
yet and say so (signoff/pending).

**signoff** is a tool this project needs: it supplies the kit's models at each corner, runs every
bench and judges every row of the specification (`signoff run signoff/dubcol.toml`). Only a last
line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the open list,
signoff/pending, which CI prints.

## Interface (top cell `dubcol`)

| port | direction | what it is |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, the read-out's supply (the power row draws on it alone) |
| BL | analog | the column's bitline, held at REF |
| REF | analog in | bitline reference, 0.4 V (bench) |
| IBIAS | current in | amplifier bias, 10 uA pushed in (bench) |
| IREF | current in | ladder reference, 9.9 uA pushed into the ladder's replica of R_F (bench) |
| CLK | in | read clock, 5 MHz: comparators strobe at the rising edge, outputs read at the falling edge |
| PG | in | power-good; low resets the logic (trim code zero); calibration starts 2 falling edges after it rises |
| D1..D15 | out | thermometer code: D1..DS high for sum S |
| DONE | out | calibration over, code held; comparators 2..15 strobe only while it is high |

Blocks, one a file under cells/: dubcol_core (TIA, trim DAC, calibration resistor, bias),
dubcol_ladder, dubcol_cmp_p, dubcol_cmp_n, dubcol_refmux, dubcol_io (input buffers, strobe gate,
the logic's output stages) and dubcol_array (the bench model of the column, not IP). The logic
is rtl/dubcol_cal.sv; doc/calibration.md gives its sequence.

## Layout of the repository

```
cells/      one block a file (hand-written SPICE)     benches/   ngspice decks
rtl/        SystemVerilog logic and its make rules    dubcol/    Python: raw reading, measures
tests/      pytest, the logic's testbench, faults     doc/       design review, notes, docs
layout/     the core's layout script                  signoff/   configuration, limits, pending
                                                      .ci/run    CI
```
