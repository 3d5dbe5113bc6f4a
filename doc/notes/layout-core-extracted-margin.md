# Layout: the core's no-row margin after extraction

- Seen: the first floorplan, with every net between groups on a met3 riser in one shared channel,
  gave 53.1 deg at tt and 41.4 deg at ff_hot with no row on (extracted core, loop bench), against
  70.8 and 57.3 deg on the schematic of that day. Removing all extracted capacitors gave back 69.9
  deg at tt; removing only those on N1 gave back 10.6 deg, on F1 and F2 10 deg, on N2 3 deg.
- Cause: the first stage's high-impedance and fold nodes ran the length of the channel beside each
  other (F1-F2 29 fF, F2-N1 18 fF, N1-N2 16 fF of coupling) and reached the polarity switches and
  R_Z in the other column. The mirror pole (N1) and the fold poles (F1, F2) sit near the crossover.
- Fix: the polarity switches, the DAC's cascode and R_Z beside the NMOS cascodes; the input pair,
  the cascodes, the sinks and the PMOS load in groups stacked in that order, with F1, F2, N1, N2,
  TS, P3 and P4 on short risers inside the column; bias and quiet nets between the signal risers in
  the channel. 65.7 deg at tt, 52.8 deg at ff_hot on that schematic.
- On the schematic as it stands (MB6 replica with R_B, pair in a well at TS, W = 40 L = 0.75
  cascodes, C_C 14 x 14 um, R_Z 6.9 kOhm), `make pex` (signoff sim of the loop and settle benches
  on the extracted core) against `signoff sim signoff/dubcol_core.toml loop settle --schematic`:

| corner | no-row margin, schematic | no-row margin, extracted | all-rows margin, extracted | settling, schematic | settling, extracted |
|---|---|---|---|---|---|
| tt | 75.6 deg | 69.3 deg | 105.0 deg | 96.8 ns | 100.6 ns |
| ss_cold | 84.7 | 77.9 | 111.4 | 116.8 | 121.3 |
| ss_hot | 81.8 | 75.4 | 106.9 | 132.3 | 137.4 |
| ff_cold | 66.2 | 60.3 | 99.3 | 70.7 | 73.4 |
| ff_hot | 62.9 | 57.1 | 96.2 | 80.7 | 83.6 |

- What is left: about 6 deg goes to wiring; removing the extracted capacitors of F1 and F2 alone
  gives back 3.8 deg at ff_hot, of N1 alone 3.8 deg (much of it the devices' own strips and the
  pair's metal over its TS well). The ff_hot margin holds 2.1 deg over the 55 deg row.
- Since: the core was re-compensated for its extraction (twice the output-stage current, R_Z 34.5
  um): 60.1 deg at ff_hot extracted; see "Core: re-compensation for the extracted netlist".
