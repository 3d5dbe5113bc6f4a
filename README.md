# dubcol

dubcol is analog IP on SKY130: the self-trimming read-out of one 15-row 1T1R ReRAM
compute-in-memory column. A two-stage Miller transimpedance amplifier (TIA) holds the bitline at
0.4 V and turns the column current of a binary matrix-vector product into a voltage; fifteen
StrongARM comparators against a res_high_po ladder give a 16-level thermometer code at 5 MS/s;
and at power-up a successive-approximation search in SystemVerilog, co-simulated in ngspice
through d_cosim, trims the TIA's input offset with the noise gain raised tenfold.

```
 WL1..15 ─┐                          dubcol (top, cells/dubcol.spice)
          ▼
 ┌───────────────┐ BL  ┌──────────── dubcol_core ────────────────────┐ OUT ┌────────────────┐
 │ dubcol_array  ├────►│ BL ─► folded-cascode + CS Miller TIA ─► OUT ─┼──┬─►│ 15 x StrongARM  │─► D1..D15
 │ 15 x 1T1R     │     │  ▲ Rf 5k (FB─BL) ‖ C_F · Cc MIM · IBIAS      │  │  │ 1..7 P, 8..15 N │
 │ (bench model) │     │  │ trim DAC: polarity, 16-8-4-2-1, half unit │ FB │ preamp + latch  │
 └──────┬────────┘     │  │ cal: 556 Ω res_high_po + switch to REF    │◄─┘  └───────▲─────────┘
        SL = 0.2 V     └──┴──────── REF (0.4 V) ───────────────────────┘    T1..T15 │ (T1 via
                                       │                                ┌─────────┴────┐ refmux:
                                       └───── REF ─────────────────────►│ dubcol_ladder │ REF in cal)
                                                              IREF ────►│ res_high_po   │
 CLK, PG ─► dubcol_cal (SystemVerilog, d_cosim) ─► CAL, TRIM[6:0], DONE └───────────────┘
                 ▲ D1                     CLKG = CLK · DONE strobes comparators 2..15
```

## Results

Figures of the last `signoff run signoff/dubcol.toml` (the run of `.ci/run` on a clean clone, 24 minutes on 8 cores; signoff's own table, spec/table.md of that run, as printed). Every row is on the schematic: nothing is drawn or extracted yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vectors (31, all 16 sums) whose thermometer code is not exact, after trim | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Output against the level set by the cell resistances, ideal access switches | at most 0.35 | 0.056879 | LSB | ss_hot | 0.0074524 | 0.056879 | met on the schematic |
| Calibration done, from power-good, transistors with the logic | at most 4 | 3.1503 | us | ss_cold | 3.1502 | 3.1503 | met on the schematic |
| Input-referred offset after trim, mismatch run | at most 2 | 0.89731 | mV | ss_hot sample 27 | 0.0065857 | 0.89731 | met on the schematic |
| Input-referred offset before trim, mismatch run (printed) | no limit | 1.537 | mV | tt sample 1 | 0.016167 | 5.9435 | measured on the schematic (stretch) |
| Trim reach from code zero, the smaller polarity | at least 20 | 21.288 | mV | ss_cold | 21.288 | 33.153 | met on the schematic |
| Largest trim step between adjacent codes | at most 1.3 | 1.085 | mV | ff_hot | 0.69849 | 1.085 | met on the schematic |
| Output within 0.25 LSB after a full-scale word-line step, worse edge | at most 150 | 116.27 | ns | ss_hot | 60.06 | 116.27 | met on the schematic |
| Phase margin, all 15 rows on | at least 55 | 100.05 | deg | ff_hot | 100.05 | 115.81 | met on the schematic |
| Phase margin, no row on | at least 55 | 56.865 | deg | ff_hot | 56.865 | 78.038 | met on the schematic |
| Supply power at 5 MS/s, full scale | at most 2.5 | 0.86794 | mW | tt | 0.86794 | 0.86794 | met on the schematic |
| Model output against the transistors, 31 vectors of the 16 sums | at most 6 |  | mV |  |  |  | not measured |
| DNL over 200 model Monte Carlo samples | at most 0.25 |  | LSB |  |  |  | not measured (stretch) |
| Vectors whose code is not exact when reading at 10 MS/s | at most 0 | 27 | codes | ss_hot | 1 | 27 | missed on the schematic (stretch) |
| Vectors (31) whose code is not exact after trim, typical corner | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Output against the ideal level, typical corner | at most 0.35 | 0.011903 | LSB | tt | 0.011903 | 0.011903 | met on the schematic |
| Calibration time from power-good, typical corner, transistors with the logic | at most 4 | 3.1502 | us | tt | 3.1502 | 3.1502 | met on the schematic |
| Input-referred offset after trim, one run at the typical corner | at most 2 | 0.27243 | mV | tt | 0.27243 | 0.27243 | met on the schematic |
| Outputs of comparators 2..15 that move while CAL is closed (review R8) | at most 0 | 0 | toggles | tt | 0 | 0 | met on the schematic |
| Largest ladder tap distance at DONE from its settled value, extrapolated from its last changes (review R7) | at most 0.3 | 0.027773 | mV | ss_hot | 0.009958 | 0.027773 | met on the schematic |
| Least margin of OUT to a comparator threshold over the 31 vectors, printed (review R3) | no limit | 0.20513 | LSB | tt | 0.11866 | 0.24704 | measured on the schematic (stretch) |
| Loop gain at low frequency with all 15 rows on (budget: amplifier, review R2) | at least 72 | 75.08 | dB | ss_hot | 75.08 | 79.249 | met on the schematic |
| Cases of the SAR sequencer's testbench that fail (offset sweep -25..+25 mV, every PG phase; review R1) | at most 0 | 0 | cases | tt | 0 | 0 | met |
| Worst clock count from PG to DONE in the RTL bench (calibration within 4 us) | at most 16 | 16 | cycles | tt | 16 | 16 | met |
| Change from 0 C to 85 C of a trim code that cancels 12 mV at 0 C (second review, case 1) | no limit | 2.4876 | mV | tt | 2.4876 | 2.665 | measured on the schematic (stretch) |
| Temperature step after which that drift uses the 0.57 mV left after calibration: a retrim is due | no limit | 19.477 | K | tt | 18.18 | 19.477 | measured on the schematic (stretch) |
| P-type decision through the latch at 0.5 mV overdrive, both ends of 0.43-0.79 V (review R4, R5) | at most 20 | 9.5677 | ns | ss_cold | 3.1554 | 9.5677 | met on the schematic |
| N-type decision through the latch at 0.5 mV overdrive, both ends of 0.72-1.26 V (review R4, R5) | at most 20 | 1.3261 | ns | ss_hot | 0.55333 | 1.3261 | met on the schematic |
| Decisions at 0.5 mV overdrive that come out wrong, both types | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic |
| Disturbance at a tap fed from 72 kOhm during the strobes (comparator line of the threshold budget) | at most 3 | 1.3086 | mV | ff_hot | 0.73003 | 1.3086 | met on the schematic |
| The 15 comparators and latches at 5 MHz (budget: power) | at most 200 | 115.8 | uW | tt | 115.8 | 115.8 | met on the schematic |
| Random offset of the P type, the worse end of its range, sigma of 30 samples (second review, case 2) | at most 2 | 2.2685 | mV | ss_hot, sigma of 30 samples | 1.6976 | 2.2685 | missed on the schematic |
| Random offset of the N type, the worse end of its range, sigma of 30 samples (second review, case 2) | at most 2 | 3.8826 | mV | ss_hot, sigma of 30 samples | 3.0314 | 3.8826 | missed on the schematic |
| Largest ladder tap error against T_S at that corner's R_F (ladder line of the threshold budget) | at most 1 | 0.018093 | mV | ss_hot | 0.013268 | 0.018093 | met on the schematic |
| Ladder taps' distance from final 3.4 us after the references ramp from zero (review R7) | at most 0.3 | 0.027606 | mV | ss_hot | 7.1982e-06 | 0.027606 | met on the schematic |
| Largest shift of a ladder tap once all 15 comparators strobe (ladder line of the threshold budget, 1 mV) | at most 1 | 0.61543 | mV | ss_hot | 0.042099 | 0.61543 | met on the schematic |

What this first cut is: every block in transistors on the schematic (nothing drawn or extracted
yet), the calibration logic in Icarus through d_cosim, and a bench for every transistor row of the
specification. The rows that must hold on the extracted core (codes, level error, settling, phase
margin) hold on the schematic only; the model, the layout, the extraction and the datasheet are not
built. Everything not met or not built stands in signoff/pending, which CI prints:

- `dubcol:spec:model_agreement`: not built yet: no real-number model and no model bench; the row has no figure
- `codes_10msps`: stretch row, missed: 1 to 27 of 31 codes wrong at 10 MS/s over the corners (27 at ss_hot; the full run of .ci/run); calibration and reads were sized for 5 MS/s
- `dubcol:spec:cmp_offset_n`: missed: N-type offset sigma 3.19 mV (tt), 3.75 (ss_cold), 3.88 (ss_hot) against 2 mV; attempt 1 (larger pair, more preamp gain) reached 1.88 to 2.00 mV but cost the no-row phase margin at ff_hot (51.8 deg): design note "Comparators: random offset against the 2 mV rows, second pass not kept"
- `dubcol:spec:cmp_offset_p`: missed: P-type offset sigma 1.91 mV (tt) but 2.00 (ss_cold) and 2.27 (ss_hot) against 2 mV; the same attempt as the N type
- `model`: not built yet: the real-number SystemVerilog model with parameters from the block benches (make model fails and says so)
- `model_mc`: not built yet: the model's 200-sample Monte Carlo bench for the DNL stretch row
- `layout-dubcol_core`: not drawn yet: no klayout.db script, no common-centroid pair; every row holds on the schematic only (make layout fails and says so)
- `pex-dubcol_core`: not built yet: no extraction, LVS or re-simulation (make pex fails and says so); codes, level error, settling and phase margin are to hold on the extracted core
- `datasheet`: not built yet (make datasheet fails and says so); the README's table and doc/img stand for it
- `logic-flow`: not built yet: the OpenROAD flow of the logic and its slack and violation rows; the encoder and output register
- `retrim`: not built yet: no request that reruns the search between reads (second review, case 1); the trim_drift bench shows the need: a code that cancels 12 mV at 0 C is worth 2.5 mV more at 85 C (tt), so a retrim is due about every 19 K
- `tap-disturbance`: open: ladder taps move up to 15 mV after a 0 -> 15 step at ff_hot (least threshold margin 0.119 LSB); design note "Ladder taps disturbed by the comparators' preamplifiers after a large step"

Power: the power row counts the read-out's supply (TIA, trim DAC, bias, reference switch,
comparators and their clocking); the calibration logic runs in Icarus and draws nothing in the
simulation, so its share (a 21-flip-flop sequencer that is idle after DONE) is not in the figure.

Curves of the same run at tt (made by `make plots`, dubcol/plots.py, from that run's raw files):

| | |
|---|---|
| ![column](doc/img/column_tt.png) | ![loop gain](doc/img/loop_tt.png) |
| ![trim](doc/img/trim_tt.png) | ![settling](doc/img/settle_tt.png) |

Simulation cost of that run (dubcol/runtimes.py; wall-clock seconds from each run's deck to its
last output, on 8 cores running the run's parallel jobs, so an upper bound of each bench's cost):

| bench | runs | mean s a run | longest s | core-minutes |
|---|---|---|---|---|
| cal | 155 | 46 | 71 | 118.1 |
| cmp | 5 | 25 | 29 | 2.1 |
| cmp_offset | 150 | 16 | 30 | 40.5 |
| column | 5 | 123 | 132 | 10.3 |
| column_10m | 5 | 181 | 205 | 15.1 |
| ladder | 5 | 0 | 0 | 0.0 |
| loop | 5 | 15 | 19 | 1.3 |
| power | 1 | 92 | 92 | 1.5 |
| settle | 5 | 51 | 56 | 4.3 |
| trim | 5 | 5 | 6 | 0.4 |
| trim_drift | 5 | 10 | 13 | 0.8 |
| all | | | | 194.4 |

## Set-up and use

Two commands on a fresh machine of this kind (ngspice 45 with d_cosim, Icarus, Yosys, the SKY130
kit in $PDK_ROOT and `signoff` on the PATH; Python packages from requirements.txt):

```
python3 -m pip install -r requirements.txt && make typ    # the whole column at tt: 31 codes and levels
make test                                                 # pytest, then signoff run signoff/dubcol.toml
```

`make typ` builds the logic (`make rtl`), runs the column bench at tt under `signoff sim` and
prints the 31 vectors' codes, levels and errors. Other targets: `make corners` (the column at all
five corners), `make mc` (the calibration bench, 30 fixed-seed mismatch samples at each corner),
`make decks` (writes the generated top-cell decks again), `make rtl-test` and `make rtl-synth`
(the logic's testbench and synthesis check). `make layout`, `pex`, `model` and `datasheet` are not
built yet and say so (signoff/pending).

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
| IREF | current in | ladder reference, 9.9 uA pushed into the top tap T15 (bench) |
| CLK | in | read clock, 5 MHz: comparators strobe at the rising edge, outputs read at the falling edge |
| PG | in | power-good; low resets the logic (trim code zero); calibration starts 2 falling edges after it rises |
| D1..D15 | out | thermometer code: D1..DS high for sum S |
| DONE | out | calibration over, code held; comparators 2..15 strobe only while it is high |

Blocks, one a file under cells/: dubcol_core (TIA, trim DAC, calibration resistor), dubcol_ladder,
dubcol_cmp_p, dubcol_cmp_n, dubcol_refmux, dubcol_array (the bench model of the column, not IP);
the logic is rtl/dubcol_cal.sv.

## Layout of the repository

```
cells/      one block a file (hand-written SPICE)     benches/   ngspice decks
rtl/        SystemVerilog logic and its make rules    dubcol/    Python: raw reading, measures
tests/      pytest, the logic's testbench, faults     doc/       review table, design notes
signoff/    configuration, locked limits, pending     .ci/run    CI
```
