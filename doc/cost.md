# Bench cost, side by side with commit bad380b

`make cost BASE=bad380b` (dubcol/cost.py) runs every bench once at tt in a work tree of commit
bad380b and in this tree at the same time, on this machine, and weights each bench's user CPU by
the runs that `signoff run` makes of it (from each tree's own signoff/dubcol.toml). Machines of
this kind differ in speed by up to three times, so only the ratio means anything elsewhere. The
table below was printed by that command (generated; 4 runs at once, 16.6 minutes) on commit
47087a7 with the sample fix of 4c92e82, whose benches and cells are those of 4c92e82. Single
runs scatter by about a tenth: the calibration and cmp decks, the same in both trees but for the
P comparator, read 0.90 and 0.92.

| bench | runs, base | runs, this tree | user CPU s a run at tt, base | this tree | ratio | core-minutes, base | this tree |
|---|---|---|---|---|---|---|---|
| cal | 155 | 155 | 41 | 37 | 0.90 | 105.4 | 95.3 |
| cmp | 5 | 5 | 40 | 36 | 0.92 | 3.3 | 3.0 |
| cmp_10m | 5 | 5 | 35 | 38 | 1.09 | 2.9 | 3.2 |
| cmp_offset_n | 10 | - | 171 | - | - | 28.5 | 0.0 |
| cmp_offset_n_hi | - | 10 | - | 78 | - | 0.0 | 13.0 |
| cmp_offset_n_lo | - | 10 | - | 73 | - | 0.0 | 12.1 |
| cmp_offset_p | 10 | - | 174 | - | - | 29.0 | 0.0 |
| cmp_offset_p_hi | - | 10 | - | 135 | - | 0.0 | 22.5 |
| cmp_offset_p_lo | - | 10 | - | 139 | - | 0.0 | 23.2 |
| column | 11 | 11 | 112 | 128 | 1.14 | 20.6 | 23.5 |
| column_10m | 5 | 5 | 120 | 115 | 0.96 | 10.0 | 9.6 |
| flow | 1 | 1 | 152 | 153 | 1.01 | 2.5 | 2.6 |
| headroom | 5 | 5 | 5 | 5 | 1.10 | 0.4 | 0.5 |
| ladder | 5 | 5 | 5 | 5 | 1.01 | 0.4 | 0.4 |
| loop | 5 | 5 | 25 | 24 | 0.94 | 2.1 | 2.0 |
| model | 5 | 5 | 160 | 147 | 0.91 | 13.4 | 12.2 |
| model_dac | 5 | 5 | 21 | 21 | 1.01 | 1.7 | 1.7 |
| model_mc | 5 | 5 | 301 | 350 | 1.16 | 25.1 | 29.1 |
| noise | 5 | 5 | 16 | 14 | 0.92 | 1.3 | 1.2 |
| power | 1 | 1 | 56 | 52 | 0.92 | 0.9 | 0.9 |
| power_10m | 1 | 1 | 92 | 85 | 0.92 | 1.5 | 1.4 |
| rtl | 1 | 1 | 16 | 14 | 0.90 | 0.3 | 0.2 |
| settle | 5 | 5 | 36 | 34 | 0.95 | 3.0 | 2.8 |
| trim | 5 | 5 | 14 | 14 | 0.99 | 1.2 | 1.2 |
| trim_drift | 5 | 5 | 22 | 22 | 0.98 | 1.9 | 1.8 |
| trim_supply | 5 | 5 | 58 | 57 | 0.98 | 4.8 | 4.7 |
| all | | | | | 1.030 | 260.1 | 268.0 |

Each bench once at tt in both trees at the same time (4 runs at once, 16.6 minutes); core-minutes = runs x the tt run's user CPU, so every other corner is taken to cost what tt costs.

What moved: the offset benches are one deck a type and range end (0.86 of their CPU on the same
step, design note "Comparator offset benches: one deck a range end, the same draws"), and then
the P type's decks run at half the step guide's step so that their offsets converge (design note
"Comparator offset benches: the offsets do not converge in the time step"): the P pair of
benches costs 1.6 times the old P bench, the N pair 0.88 times the old N bench. model_mc takes
its comparator spreads from 30 of each type instead of 8 (design note "Model Monte Carlo: the DNL
rose with a new draw of eight comparators"), which its cores in decks of two do not fully pay
for. The model's reference decks run on KLU. The calibration bench, 105 of 260 core-minutes, was
not cut: every faster setting tried changed a trim code in one run of 25 (design note
"Calibration bench cost: bypass, trtol, step and clock, none kept").

Not met: the issue's 0.75 of bad380b; this build costs about 1.03 of it. Not in the table: the
four planted faults (each reruns its row at every corner) and the loop bench on the core's
schematic that `make test` runs after the sign-off.
