# The column over mismatch

`make mc-column` runs the whole column (calibration by the logic, then the 31 read vectors at
5 MS/s) at each of the five corners over 30 fixed-seed mismatch samples, with the core
extracted. Its run folder is build/mc-column; the table is printed by `python3 -m
dubcol.mcsummary build/mc-column/spec/column`.

| corner | samples | samples with a wrong code | wrong vectors | least margin (LSB) | largest level error (LSB) |
|---|---|---|---|---|---|
| tt | 30 | 0 | 0 | 0.314 | 0.098 |
| ss_cold | 30 | 0 | 0 | 0.332 | 0.136 |
| ss_hot | 30 | 0 | 0 | 0.252 | 0.199 |
| ff_cold | 30 | 0 | 0 | 0.315 | 0.105 |
| ff_hot | 30 | 0 | 0 | 0.328 | 0.092 |

Every one of the 150 samples gives all 31 codes exact. The margin is the least distance of OUT
to a comparator threshold over the 31 vectors, taken against the ideal thresholds, so the
comparators' own offsets come on top of it (design review, threshold budget). The least margin
sits at ss_hot, where R_F is largest and so is the noise gain on the offset left after trim.

The run also judged the column's other rows at the nominal point of each corner. It missed
ladder_at_done at ss_cold (the taps still moved 5.05 mV over the last four periods before
DONE, 5.0 to 9.5 mV in the samples). The cause was the bias lines' slow start-up behind their
1 pF decoupling (design note "Bias lines: start-up slowed by their decoupling"). The decoupling
is now 0.25 pF, and the column at ss_cold and tt gives 0.0032 and 0.0009 mV (run
build/dev/me/col_dec). The mismatch run was made with the 1 pF decoupling and has not been run
again since. The change moves only the bias lines' start-up, which at ss_cold, its slowest
corner, now ends 2.6 us before DONE. The CI run holds three samples at tt and at ss_hot on the present design
(row codes_exact_mc).

## The model's Monte Carlo beside it

The model_mc bench of the full run of .ci/run (clean clone, commit fc344b2) draws 200 model
samples a corner, each block's spread from its own short mismatch run:

| corner | model samples with a wrong code | model DNL, worst (LSB) | comparator sigma used, P / N (mV) |
|---|---|---|---|
| tt | 0 of 200 | 0.140 | 1.42 / 1.33 |
| ss_cold | 0 of 200 | 0.125 | 1.21 / 1.34 |
| ss_hot | 0 of 200 | 0.122 | 1.29 / 1.38 |
| ff_cold | 0 of 200 | 0.163 | 1.40 / 1.36 |
| ff_hot | 0 of 200 | 0.187 | 1.66 / 1.42 |

Both agree that no sample reads a wrong code. They differ in the comparator spread: the model
takes it from 8 comparators of each type at one common mode, below the offset benches' 1.40 to
2.03 mV from 30 at each end, so its DNL and its share of wrong codes are somewhat optimistic.
