# The column over mismatch

**Status.** Neither table below is of the present circuit. The core changed for 10 MS/s after
the 5 MS/s run (commit 4787f38), and the P comparator's preamplifier changed at commit 97b872e
after both; `make mc-column` and `make mc-column-10m` (now 30 samples at every corner) have not
been run since, so the read-out's mismatch behaviour on this build rests on the calibration
bench's 150 samples and the three column samples at tt and ss_hot of each CI run. From the next
run the summary (`python3 -m dubcol.mcsummary`) also gives, a corner, the least margin of the
read-out alone (each level's move by the bench array's own mismatch, read from the array's
current, taken out), that largest move, and the largest tap distance from settled at a strobe.

`make mc-column` runs the whole column (calibration by the logic, then the 31 read vectors at
5 MS/s) at each of the five corners over 30 fixed-seed mismatch samples, with the core
extracted. The table is from its run on a clean clone at commit 4787f38 (build/mc-column,
31 minutes on 8 cores), printed by `python3 -m dubcol.mcsummary build/mc-column/spec/column`.

| corner | samples | samples with a wrong code | wrong vectors | least margin (LSB) | largest level error (LSB) |
|---|---|---|---|---|---|
| tt | 30 | 0 | 0 | 0.314 | 0.098 |
| ss_cold | 30 | 0 | 0 | 0.333 | 0.136 |
| ss_hot | 30 | 0 | 0 | 0.252 | 0.199 |
| ff_cold | 30 | 0 | 0 | 0.315 | 0.105 |
| ff_hot | 30 | 0 | 0 | 0.328 | 0.092 |

Every one of the 150 samples gives all 31 codes exact. The margin is the least distance of OUT
to a comparator threshold over the 31 vectors, taken against the ideal thresholds, so the
comparators' own offsets come on top of it (design review, threshold budget). The least margin
sits at ss_hot, where R_F is largest and so is the noise gain on the offset left after trim.

The same run judged the column's other rows at the nominal point of each corner, and all were
met: ladder_at_done 0.0032 mV worst (ss_cold), threshold_margin 0.341 LSB (ss_hot),
ladder_kick_shift 0.29 mV (ff_hot). The earlier run of `make mc-column`, made with 1 pF on the
bias lines, missed ladder_at_done at ss_cold (5.05 mV; design note "Bias lines: start-up slowed
by their decoupling"); with the 0.25 pF of the present design its samples give the same codes
and margins to within 0.001 LSB.

## Reading at 10 MS/s

`make mc-column-10m` runs the column at 10 MS/s (RATE high, 100 ns clock, word lines 15 ns after
each strobe) over 30 fixed-seed mismatch samples at ss_hot, the corner with the largest
preamplifier residue (comparator bench at 10 MS/s) and, with tt, the least nominal margin at that
rate (0.325 LSB). The run was made at commit 3d95b62 (build/mc-column-10m, 25 minutes on 7
cores), printed by `python3 -m dubcol.mcsummary build/mc-column-10m/spec/column_10m`:

| corner | samples | samples with a wrong code | wrong vectors | least margin (LSB) | largest level error (LSB) |
|---|---|---|---|---|---|
| ss_hot | 30 | 1 | 1 | 0.168 | 0.274 |

Sample 16 misreads one vector: S15a, the full-scale vector read right after the zero one, gives
D15 low. At that strobe OUT stands 10.9 mV above T15, but the difference is still rising at
0.65 mV/ns: OUT is 0.9 mV short of its final level, and T15 was pulled 10 mV down by the
comparators' inputs during the step and is still recovering through the ladder. The N-type
preamplifier (10 ns pole), saturated by the step, lags that difference by several mV, and the
comparator's own offset takes the rest. OUT sits 14 mV lower in this sample than at the nominal
point, mostly the offset left after trim times the noise gain of 9.4 that the floor gives with
all rows on. The other 29 samples read every code. The margin above is OUT against the taps as
they stand, so the comparators' offsets and the preamplifiers' lag come on top of it. Halving
the preamplifiers' pole at 10 MS/s (design review, D1) is the next step for this case.

## The model's Monte Carlo beside it

The model_mc bench of the full run of .ci/run (clean clone, commit 4787f38) draws 200 model
samples a corner, each block's spread from its own short mismatch run:

| corner | model samples with a wrong code | model DNL, worst (LSB) | comparator sigma used, P / N (mV) |
|---|---|---|---|
| tt | 0 of 200 | 0.140 | 1.38 / 1.33 |
| ss_cold | 0 of 200 | 0.125 | 1.18 / 1.34 |
| ss_hot | 0 of 200 | 0.122 | 1.28 / 1.38 |
| ff_cold | 0 of 200 | 0.184 | 1.58 / 1.35 |
| ff_hot | 0 of 200 | 0.190 | 1.69 / 1.39 |

Both agree that no sample reads a wrong code. They differ in the comparator spread: the model
takes it from 8 comparators of each type at one common mode, below the offset benches' 1.43 to
2.06 mV from 30 at each end (same run), so its DNL and its share of wrong codes are somewhat
optimistic.
