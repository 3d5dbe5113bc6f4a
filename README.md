# dubcol

dubcol is analog IP on SKY130: the self-trimming read-out of one 15-row 1T1R ReRAM
compute-in-memory column. A two-stage Miller transimpedance amplifier (TIA) holds the bitline at
0.4 V and turns the column current of a binary matrix-vector product into a voltage. Fifteen
StrongARM comparators with preamplifiers compare it with the taps of a regulated res_high_po
ladder and give a 16-level thermometer code at 5 MS/s, or at 10 MS/s with the RATE pin high. At
power-up a successive-approximation search in SystemVerilog, co-simulated in ngspice through
d_cosim, trims the TIA's input offset with the noise gain raised tenfold.

```
 WL1..WL15                               dubcol (top cell, cells/dubcol.spice)
    |
 +--v-----------+  BL  +------------- dubcol_core (drawn) -------------+  OUT   +------------------+
 | dubcol_array |----->| folded-cascode + Miller TIA, R_F 5 kOhm || C_F |------->| 15 comparators   |
 | 15 x 1T1R    |      | trim DAC: polarity, 16-8-4-2-1 units, half unit|        | preamp+StrongARM |--> D1..D15
 | (bench model)|      | CAL: 556 Ohm to REF (noise gain about 9.5)     | BIASP, | 1..7 P, 8..15 N  |
 +--------------+      | RATE: R_F/4 to REF, part of Cc and C_F out     | BIASN  | cmp 1 on CLKB,   |
    SL 0.2 V           | bias from IBIAS, lines BIASP and BIASN out     |------->| 2..15 on CLKG    |
                       +-------^--------------------^------------^------+        +--^----------^----+
                          REF 0.4 V         CAL, TRIM6..0      RATEI                Y    |          | T2..T15
 +------------------+      +------------------------+--+               +----------+--+  +----+-----------+
 | dubcol_io        |----->| dubcol_cal (SystemVerilog |  D1           | dubcol_refmux|  | dubcol_ladder  |
 | CLK, PG, RATE    |      | in Icarus, d_cosim)       |<-- from cmp 1 | T1, or REF   |  | replica of R_F |
 | buffers          |<-----| CAL, TRIM, DONE; 200 ns   |--> DONE       | while CAL    |<-| from IREF, OTA |
 | CLKG = CLK.DONE  |      | a step at either rate     |               +--------------+  | holds T15;     |
 | 0.25 pF on BIASP,|      +---------------------------+                             T1  | 18 kOhm taps,  |
 | BIASN            |                                                                    | foot on REFL   |
 +------------------+                                                                    +----------------+
```

## Results

Figures of the full sign-off run of `.ci/run` on a clean clone with an empty HOME (commit
4c92e82, 38.7 minutes on 8 cores with nothing else running): `signoff run
signoff/dubcol_core.toml` (DRC, LVS and extraction of the drawn core: SIGNOFF PASS), then
`signoff run signoff/dubcol.toml`, which ends **SIGNOFF OPEN**: every row is met but one, the
taps' distance from settled at the read strobes (tap_at_strobe, 2.80 mV at ss_hot against 2 mV),
which stands in signoff/pending. The table stands below as signoff printed it. Every bench of
signoff/dubcol.toml simulates the extracted core; the comparators, ladder, interface block and
the bench's array are on their schematics with the wire loads of doc/wire-loads.md, so signoff
writes "met on the schematic" for the rows that include them.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vectors (31, all 16 sums) whose thermometer code is not exact, after trim | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Output against the level set by the cell resistances, ideal access switches | at most 0.35 | 0.16792 | LSB | ss_hot | 0.0056124 | 0.16792 | met on the schematic |
| Calibration done, from power-good, transistors with the logic | at most 4 | 3.1507 | us | ss_cold | 3.1504 | 3.1507 | met on the schematic |
| Input-referred offset after trim, mismatch run | at most 2 | 1.0974 | mV | ff_hot sample 10 | 0.00024469 | 1.0974 | met on the schematic |
| Input-referred offset before trim, mismatch run (printed) | no limit | 0.36262 | mV | tt sample 1 | 0.017885 | 4.4109 | measured on the schematic (stretch) |
| Trim reach from code zero, the smaller polarity | at least 20 | 22.014 | mV | ss_cold | 22.014 | 35.771 | met |
| Largest trim step between adjacent codes | at most 1.3 | 1.1786 | mV | ff_hot | 0.72333 | 1.1786 | met |
| Output within 0.25 LSB after a full-scale word-line step, worse edge | at most 150 | 140.92 | ns | ss_hot | 73.694 | 140.92 | met on the schematic |
| Phase margin, all 15 rows on | at least 55 | 74.545 | deg | ff_hot | 74.545 | 86.806 | met on the schematic |
| Phase margin, no row on | at least 55 | 57.954 | deg | ff_hot | 57.954 | 78.091 | met on the schematic |
| Supply power at 5 MS/s, full scale | at most 2.5 | 1.712 | mW | tt | 1.712 | 1.712 | met on the schematic |
| Model output against the transistors, 31 vectors of the 16 sums | at most 6 | 0.8308 | mV | ss_cold | 0.31693 | 0.8308 | met |
| DNL over 200 model Monte Carlo samples | at most 0.25 | 0.27908 | LSB | ff_hot | 0.16425 | 0.27908 | missed (stretch) |
| Vectors whose code is not exact when reading at 10 MS/s | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic (stretch) |
| Vectors (31, all 16 sums) whose code is not exact after trim, typical corner | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Failed cases of the logic's self-checking testbench | at most 0 | 0 | cases | tt | 0 | 0 | met |
| Outputs of the logic that are unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Routing and DRC violations of the logic through the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 19.989 | ns | tt | 19.989 | 19.989 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.1065 | ns | tt | 0.1065 | 0.1065 | met |
| Random offset of the P type, sigma over 30 comparators at 0.43 V, the low end of 0.43-0.79 V, each mismatch run (review C2, C7) | at most 2 | 1.9391 | mV | ff_hot sample 1 | 1.3403 | 1.9391 | met on the schematic |
| Random offset of the P type, sigma over 30 comparators at 0.79 V, the high end of 0.43-0.79 V, each mismatch run (review C2, C7) | at most 2 | 1.8017 | mV | ff_hot sample 1 | 1.308 | 1.8017 | met on the schematic |
| Random offset of the N type, sigma over 30 comparators at 0.72 V, the low end of 0.72-1.26 V, each mismatch run (review C2, C7) | at most 2 | 1.9717 | mV | ff_hot sample 2 | 1.5227 | 1.9717 | met on the schematic |
| Random offset of the N type, sigma over 30 comparators at 1.26 V, the high end of 0.72-1.26 V, each mismatch run (review C2, C7) | at most 2 | 1.7787 | mV | ff_hot sample 2 | 1.4403 | 1.7787 | met on the schematic |
| Outputs of comparators 2..15 that move while CAL is closed (review R8) | at most 0 | 0 | toggles | tt | 0 | 0 | met on the schematic |
| Largest move of a ladder tap over the last four periods before DONE (review R7) | at most 0.3 | 0.0038553 | mV | ff_hot | 0.00040981 | 0.0038553 | met on the schematic |
| Least margin of OUT to a comparator threshold over the 31 vectors, nominal (review R3; three sigma of comparator offset and the trim residual come on top) | at least 0.25 | 0.34206 | LSB | ss_hot | 0.34206 | 0.357 | met on the schematic |
| Vectors (31) whose code is not exact after trim, in every mismatch sample | at most 0 | 0 | codes | tt sample 1 | 0 | 0 | met on the schematic |
| Loop gain at low frequency with all 15 rows on (budget: amplifier, review R2) | at least 72 | 74.903 | dB | ss_hot | 74.903 | 82.239 | met on the schematic |
| Worst clock count from PG to DONE in the RTL bench (calibration within 4 us) | at most 16 | 16 | cycles | tt | 16 | 16 | met |
| Worst time from a retrim request (the RETRIM pin, or a change of RATE while the code is held) to done in the logic's RTL bench (review C1, D4) | at most 4 | 3.999 | us | tt | 3.999 | 3.999 | met |
| Largest step between adjacent trim codes against the mean step, less one, from the trim sweep the model takes its DAC cells from (trim DAC budget: 3 sigma step error at most 0.3 step) | at most 0.3 | 0.020312 | steps | ff_hot | 0.015773 | 0.020312 | met |
| Share of the 200 model Monte Carlo samples with any wrong code (printed beside the transistor mismatch run) | no limit | 0 | share | tt | 0 | 0 | measured (stretch) |
| Change from 0 C to 85 C of a trim code that cancels 12 mV at 0 C (review C1) | no limit | 2.5527 | mV | tt | 2.4723 | 2.6005 | measured (stretch) |
| Temperature step after which that drift uses the 0.57 mV left after calibration: a retrim is due | no limit | 18.98 | K | tt | 18.631 | 19.597 | measured (stretch) |
| Change of the trimmed offset when the code set at one end of 1.62-1.98 V is read at the other, both directions, +-12 mV at the pair (review C9) | no limit | 0.43441 | mV | tt | 0.43146 | 0.4575 | measured (stretch) |
| rms noise at OUT with all 15 rows on, 1 kHz to 10 GHz, comparators idle as load: an estimate from .noise | no limit | 0.014517 | LSB | tt | 0.012353 | 0.017096 | measured on the schematic (stretch) |
| rms noise of the P type's preamplifier referred to its input, 1 kHz to 10 GHz, at 0.61 V: an estimate from .noise, the latch not in it | no limit | 406.45 | uV | tt | 403.92 | 416.07 | measured on the schematic (stretch) |
| rms noise of the N type's preamplifier referred to its input, 1 kHz to 10 GHz, at 0.99 V: an estimate from .noise, the latch not in it | no limit | 518.31 | uV | tt | 477.93 | 597.87 | measured on the schematic (stretch) |
| Least Vds over Vdsat of the core's devices meant to be saturated (switches, inverters and the stacked half unit excluded), no row and full scale, trim codes 0 and +-31 (review C9) | at least 50 | 71.551 | mV | ss_hot | 71.551 | 132.16 | met on the schematic |
| P-type decision through the latch at 0.5 mV overdrive, both ends of 0.43-0.79 V (review R4, R5) | at most 20 | 5.3944 | ns | ss_cold | 2.2721 | 5.3944 | met on the schematic |
| N-type decision through the latch at 0.5 mV overdrive, both ends of 0.72-1.26 V (review R4, R5) | at most 20 | 3.2395 | ns | ss_hot | 1.0044 | 3.2395 | met on the schematic |
| Decisions at 0.5 mV overdrive that come out wrong once the bias has settled, both types | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic |
| Disturbance at a tap fed from 72 kOhm during the strobes (comparator line of the threshold budget) | at most 3 | 2.5293 | mV | ff_hot | 0.70507 | 2.5293 | met on the schematic |
| The 15 comparators and latches at 5 MHz with their clock load (budget: power) | at most 200 | 173.73 | uW | tt | 173.73 | 173.73 | met on the schematic |
| Largest ladder tap error against T_S at that corner's R_F (ladder line of the threshold budget) | at most 1 | 0.12483 | mV | ff_hot | 0.017408 | 0.12483 | met on the schematic |
| Phase margin of the ladder's tap regulator, which holds T15 at the replica string | at least 55 | 65.744 | deg | ff_cold | 65.744 | 70.356 | met on the schematic |
| Ladder taps' distance from final 3.4 us after the references ramp from zero (review R7) | at most 0.3 | 2.6636e-05 | mV | ff_hot | 1.4241e-06 | 2.6636e-05 | met on the schematic |
| Supply power at 10 MS/s, full scale | no limit | 1.7306 | mW | tt | 1.7306 | 1.7306 | measured on the schematic (stretch) |
| Model output against the transistors at 10 MS/s, 31 vectors of the 16 sums (printed beside model_agreement) | no limit | 0.67619 | mV | tt | 0.46124 | 2.614 | measured (stretch) |
| Comparator preamplifier residue at the strobe, referred to its input, after a full-scale step onto a level 0.357 LSB from the tap at the 10 MS/s timing, both types at both ends (review D1) | no limit | 0.41561 | mV | tt | 0.077658 | 1.4786 | measured on the schematic (stretch) |
| Largest shift of a ladder tap once all 15 comparators strobe (ladder line of the threshold budget, 1 mV) | at most 1 | 0.23845 | mV | ff_hot | 0.067559 | 0.23845 | met on the schematic |
| Largest distance of a ladder tap from its settled value at a read strobe over the 31 vectors, OUT's full-scale swings included (threshold budget, review E1) | at most 2 | 2.7957 | mV | ss_hot | 1.4303 | 2.7957 | missed on the schematic |
| The same at 10 MS/s (printed beside tap_at_strobe, stretch as the 10 MS/s read is) | at most 2 | 9.3006 | mV | ss_hot | 1.887 | 9.3006 | missed on the schematic (stretch) |

What this build changed and what it left open (design review, doc/design_review.rst):

- The P comparator's preamplifier runs 9 uA into 133 kOhm (6 uA into 200 kOhm before): the same
  output level and gain, and its residue at the 10 MS/s strobe falls from 6.70 to 1.48 mV at
  ss_hot (D1). The 15 comparators draw 173.7 uW at tt (row at most 200).
- The offset benches run one deck a type and range end, rows per end at 2 mV (the row of both
  ends took the larger end: the same gate). The P type's decks run at half the step guide's step,
  where its searches converge; `make offset-convergence` (D3) shows the N type converged at its
  step and the P type's sigmas within 0.023 mV of a quarter step, with 0 to 4 of 30 offsets two
  to four brackets apart, so that gate is missed narrowly. The offsets are met with little room:
  P 1.94 mV, N 1.97 mV at ff_hot.
- The kick of OUT's full-scale swing on the taps is measured (rows tap_at_strobe and, stretch,
  tap_at_strobe_10msps: 9.30 mV at ss_hot) and not cut: the N type's input pairs put 31 to 64 fC
  on a tap a step, and each cut tried broke codes, offset or power (design note "Comparators: the
  kick of OUT's full swing on the taps, and the preamplifier pole at 10 MS/s"). Every code is
  still exact at both rates at every corner, nominal.
- dnl_model_mc (stretch) is missed: 0.279 LSB at ff_hot. Its rise from 0.190 LSB came from a new
  draw of the eight comparators a type that the model took its spread from (design note "Model
  Monte Carlo: the DNL rose with a new draw of eight comparators"); it now takes 30 a type. What
  is left is the comparators' sigma, which has no room. With the model's P decks also at the
  P type's converged step (after this run; `signoff sim ... model_mc` at ff_hot, ff_cold and tt:
  0.271, 0.272 and 0.220 LSB), the model's 30 P comparators at 0.6 V read 2.17 to 2.38 mV: the
  middle of the P range is over the 2 mV that the offset rows hold at its two ends.

The no-row phase margin on the core's schematic, the second view the specification asks for, is
62.6 deg at ff_hot and at least 65.9 deg elsewhere (`signoff sim signoff/dubcol.toml loop
--schematic`, the last step of `make test`; doc/datasheet.md has both views side by side).

Everything not met stands in signoff/pending, which CI prints: tap_at_strobe, the model's DNL
(stretch) and two rows at crossings outside CI (below). The model (model/dubcol.sv), the read-out
logic with its self-checking bench and reset test, its OpenROAD flow and the noise estimate are
built as before. doc/datasheet.md (`make datasheet`) has every row with its view, the curves, the
energy of a read at both rates and the core's area.

Mismatch and crossings, outside CI (doc/mismatch.md, doc/crossings.md):

- `make mc-column` (30 samples at every corner) was last run on commit 4787f38 and `make
  mc-column-10m` (now at every corner, 30 samples each) at ss_hot alone on commit 3d95b62, both
  before this build's comparators; neither has been run on the present circuit. In CI the
  present circuit meets offset_after_trim over 30 samples a corner and codes_exact_mc over three
  samples of the whole column at tt and ss_hot.
- `make crossings` was last run on commit 3d95b62: loop_gain at fs, 1.62 V, 85 C (71.8 dB, 70.9
  dB with resistors high, against 72 dB) stands in signoff/pending; cmp_kick at ff, 1.98 V,
  85 C with resistors and capacitors high reads 3.33 mV on the present P cell (4.81 before)
  against 3 mV, also pending.

Power: the power row counts the read-out's supply (TIA, trim DAC, bias, reference switch, ladder
regulator, comparators and their clocking). The calibration logic runs in Icarus and draws
nothing in the simulation, so its share (a 21-flip-flop sequencer that is idle after DONE) is not
in the figure.

Curves of the same run at tt (made by `make plots`, dubcol/plots.py, from that run's raw files;
each names its run in its bottom line):

| | |
|---|---|
| ![column at 5 MS/s](doc/img/column_tt.png) | ![column at 10 MS/s](doc/img/column_10m_tt.png) |
| ![loop gain](doc/img/loop_tt.png) | ![settling](doc/img/settle_tt.png) |
| ![trim](doc/img/trim_tt.png) | ![trim drift](doc/img/trim_drift_tt.png) |
| ![calibration](doc/img/cal_tt.png) | |

### Simulation cost

Machines of this kind differ in speed by up to three times (the same calibration deck took 27 s
a run on one and 83 s on another), so a time from one run is no measure of a change. The bench
cost is compared side by side: `make cost BASE=bad380b` ran every bench once at tt in a work tree
of commit bad380b and in this tree at the same time, on one machine, weighted by each bench's runs
in the sign-off (doc/cost.md): this build costs 1.03 times bad380b's (268 against 260
core-minutes by that estimate). The issue's aim of 0.75 is not met: the offset benches' split
paid 0.86 of their cost, but the P type's converged step costs 1.6 times, model_mc's 30
comparators a type cost more than its cores in decks of two save, and the calibration bench, 40 %
of the whole, could not be cut without changing a trim code (design note "Calibration bench cost:
bypass, trtol, step and clock, none kept").

The clean-clone run above took 38.7 minutes on 8 cores on this machine (288 CPU-minutes of user
time); the benches' own times, from dubcol/runtimes.py (wall-clock seconds from each run's deck,
or a command bench's command line, to its last output, with the run's parallel jobs, so an upper
bound of each bench's cost):

| bench | runs | mean s a run | longest s | core-minutes |
|---|---|---|---|---|
| cal | 155 | 38 | 53 | 97.4 |
| cmp | 5 | 32 | 36 | 2.7 |
| cmp_10m | 5 | 40 | 44 | 3.4 |
| cmp_offset_n_hi | 10 | 105 | 192 | 17.4 |
| cmp_offset_n_lo | 10 | 85 | 93 | 14.1 |
| cmp_offset_p_hi | 10 | 171 | 180 | 28.5 |
| cmp_offset_p_lo | 10 | 154 | 165 | 25.7 |
| column | 11 | 121 | 150 | 22.2 |
| column_10m | 5 | 123 | 140 | 10.3 |
| flow | 1 | 157 | 157 | 2.6 |
| headroom | 5 | 2 | 2 | 0.2 |
| ladder | 5 | 2 | 3 | 0.2 |
| loop | 5 | 32 | 39 | 2.7 |
| model | 5 | 181 | 187 | 15.1 |
| model_dac | 5 | 24 | 31 | 2.0 |
| model_mc | 5 | 323 | 335 | 26.9 |
| noise | 5 | 11 | 13 | 0.9 |
| power | 1 | 67 | 67 | 1.1 |
| power_10m | 1 | 69 | 69 | 1.1 |
| rtl | 1 | 14 | 14 | 0.2 |
| settle | 5 | 28 | 34 | 2.4 |
| trim | 5 | 15 | 22 | 1.3 |
| trim_drift | 5 | 23 | 30 | 1.9 |
| trim_supply | 5 | 41 | 49 | 3.4 |
| all | | | | 283.8 |

Documents: doc/datasheet.md, doc/design_review.rst (the review findings, each with its run and result), doc/cost.md,
doc/calibration.md (the power-up search), doc/wire-loads.md, doc/mismatch.md, doc/crossings.md
and the design notes in doc/notes/, one a failure with its cause and fix.

## Layout of the core

![layout of dubcol_core](doc/img/layout.png)

dubcol_core (TIA, trim DAC, calibration resistor and bias) is drawn by layout/dubcol_core.py
(`make layout`): 154.0 x 256.6 um, 39,500 um^2, with the RATE switches and the cascode bias
replica. It passes the kit's DRC and LVS in `signoff run signoff/dubcol_core.toml`, and every
bench of signoff/dubcol.toml simulates its extracted netlist. The other blocks are simulated on their schematics with the wire loads of
doc/wire-loads.md.

## Set-up and use

Two commands on a fresh machine of this kind (ngspice 45 with d_cosim, Icarus, Yosys, Magic,
Netgen, OpenROAD with its flow scripts in $FLOW_HOME, KLayout, the SKY130 kit in $PDK_ROOT and
`signoff` on the PATH; Python packages from requirements.txt):

```
python3 -m pip install -r requirements.txt && make typ    # the whole column at tt: 31 codes and levels
make test                                                 # pytest, then the sign-off runs of both configurations
```

`make typ` builds the logic (`make rtl`) and the drawn core's GDS, runs the column bench at tt,
nominal, under `signoff sim` (signoff extracts the core first) and prints the 31 vectors' codes,
levels and errors (4 min 08 s with the pip install on a fresh clone of commit fa25f3d, empty
HOME). Other targets: `make corners` (the column at all five corners), `make mc` (the calibration bench, 30 fixed-seed mismatch samples at each corner),
`make decks` (writes the generated decks again), `make rtl-test` and `make rtl-synth` (the
logic's testbenches, reset test and synthesis check), `make flow` and `make flow-figures` (the
logic through the stock OpenROAD flow on sky130hd, build/flow), `make model` and `make model-mc`
(the real-number model bench and its 200-sample Monte Carlo bench at tt), `make layout` (the drawn
core, build/gds/dubcol_core.gds, which every target that simulates the core builds first),
`make layout-png` (its picture for the docs), `make pex` (extraction and LVS of the core, then the loop and settle
benches on the extracted core and on the schematic), `make plots` and `make datasheet`
(doc/datasheet.md from the last sign-off run), and, outside CI, `make mc-column` (the column over
30 mismatch samples at each corner), `make mc-column-10m` (the column at 10 MS/s over 30 samples at
each corner), `make crossings`, `make offset-convergence` (each comparator offset deck against
its twin at half its step, the same draws, at ff_cold and ff_hot: design review D3) and
`make cost BASE=REV` (every bench once at tt in a work tree of commit REV and in this tree at the
same time, weighted by its runs in the sign-off: the bench cost side by side, doc/cost.md).

**signoff** is a tool this project needs: it supplies the kit's models at each corner, runs every
bench and judges every row of the specification (`signoff run signoff/dubcol.toml`). Only a last
line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the open list,
signoff/pending, which CI prints.

## Interface (top cell `dubcol`)

| port | direction | what it is |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, the read-out's supply (the power row draws on it alone) |
| BL | analog | the column's bitline, held at REF |
| REF | analog in | bitline reference, 0.4 V (bench). It sinks the ladder's return of about 50 uA, and V_REF - V_SL must hold 0.2 V within about 2 % (4 mV) |
| IBIAS | current in | amplifier bias, 10 uA pushed in (bench) |
| IREF | current in | ladder reference, 9.9 uA pushed into the ladder's replica of R_F (bench, at most 10 uA). The thresholds follow IREF and the levels follow the cells' read current (V_REF - V_SL)/R_on, so the two must agree within about 2 %: an IREF 5 % low misreads codes |
| CLK | in | read clock, 5 MHz (RATE low) or 10 MHz (RATE high): comparators strobe at the rising edge, outputs read at the falling edge |
| PG | in | power-good; low resets the logic (trim code zero); calibration starts 2 falling edges after it rises |
| RATE | in | static: low 5 MS/s, high 10 MS/s; a change starts a retrim (pending until a running search ends) |
| D1..D15 | out | thermometer code: D1..DS high for sum S |
| DONE | out | calibration over, code held; comparators 2..15 strobe only while it is high |

Blocks, one a file under cells/: dubcol_core (TIA, trim DAC, calibration resistor, bias),
dubcol_ladder, dubcol_cmp_p, dubcol_cmp_n, dubcol_refmux, dubcol_io (input buffers, strobe gate,
the logic's output stages) and dubcol_array (the bench model of the column, not IP). The
calibration search is rtl/dubcol_cal.sv (doc/calibration.md gives its sequence); it is what the
transistor benches co-simulate. The digital top for integration is rtl/dubcol_logic.sv: the same
search, a retrim request (RETRIM, a one-period pulse between reads with the word lines off; BUSY
high until DONE again), and the read path of rtl/dubcol_read.sv, which registers D1..D15 at the
CLK falling edge and gives a 4-bit SUM with bubble correction (a three-input majority) and VALID,
low while calibrating, so a read is refused rather than wrong. A change of RATE leaves a retrim
pending, which starts at once while the code is held and when the search in progress ends
otherwise, so every held code was found wholly at the present rate; the search keeps its 200 ns
pace on the 10 MHz clock. The real-number model model/dubcol.sv instantiates dubcol_logic.

Reading at 10 MS/s: RATE high closes a switch to two feedback-resistor units from BL to REF
(R_F / 4, a noise-gain floor of 5 with no row on) and opens the switches of part of the Miller
capacitor (14 x 14 to 7 x 7 um) and of C_F (28 x 28 to 16 x 16 um), so the loop is about four times
faster with all rows on at the same power. The word lines change 15 ns after a strobe at
10 MS/s (30 ns at 5 MS/s). Design note "Core: reading at 10 MS/s, a mode rather than a faster core
at the same power" has the numbers behind the choice.

## Layout of the repository

```
cells/      one block a file (hand-written SPICE)     benches/   ngspice decks
rtl/        SystemVerilog logic and its make rules    dubcol/    Python: raw reading, measures
tests/      pytest, the logic's testbenches, faults   doc/       datasheet, design review, notes
layout/     the core's layout script                  signoff/   configuration, limits, pending
model/      real-number model and its testbenches     flow/      OpenROAD flow of the logic
                                                      .ci/run    CI
```
