# dubcol: the project's review table

The findings of the plan's review (dubcol design review of the plan, R1 to R9) and of its second
review (cases 1 to 3), each with the test or run that shows it, its result at the typical corner,
and what is still open. Unless a row names another, every figure is from the full
`signoff run signoff/dubcol.toml` of `.ci/run` on a clean clone whose table stands in the README
(schematic, all five corners); "the second pass" is the core designer's and the comparator
designer's own runs, recorded in doc/notes.

## Plan review, R1 to R9

| id | finding | what shows it | result (tt, and the worst corner) | still open |
|---|---|---|---|---|
| R1 | the SAR search truncates: up to a whole step left | rtl bench (tests/rtl/tb_dubcol_cal.sv): offsets -25 to +25 mV in 0.05 mV steps at steps 0.65, 0.8, 1.0 mV and comparator offsets 0 and ±6 mV, every PG phase; checks the half-unit rounding and residual <= step/2 + comparator offset / 9.5 (row rtl_failures); the mismatch row offset_after_trim on transistors | rtl bench: 0 failures of 9533 cases, worst 16 cycles (3.2 us); offset after trim at most 0.90 mV over 150 mismatch samples at five corners (ss_hot sample 27) | the transistor-level sweep of offsets injected at the input, at each corner, is not built: the 150 mismatch samples (offsets before trim up to 5.9 mV) and the RTL sweep stand for it |
| R2 | R_F's spread: full scale 1.28 V at ss_hot, noise gain 5.4 | column bench at ss_hot (codes, level error); loop bench prints the loop gain with all rows on (row loop_gain, >= 72 dB) | column at ss_hot: 31 codes exact, level error 0.057 LSB (R_F 5.82 kOhm); loop gain with all rows on 75.1 dB at ss_hot, 78.6 dB at tt; with OUT held at 1.32 V at ss_hot 74.3 dB, and 72.8 dB at trim code ±31 (the second pass's own bench holding OUT there; not a project bench, not rerun here) | the rows on the extracted core (not drawn yet) |
| R3 | threshold budget overfull at small LSB | column bench prints the least margin of OUT to a threshold over the 31 vectors, in LSB (row threshold_margin, printed) | least margin 0.205 LSB at tt; 0.119 LSB at ff_hot (S = 15 read after S = 0: the tap disturbance, design note "Ladder taps disturbed by the comparators' preamplifiers after a large step") | |
| R4 | word lines changing while a comparator still decides | comparator bench: decision time at 0.5 mV overdrive at both ends of each type's range, every corner (tdec_p_ns, tdec_n_ns); word lines change 30 ns after the strobe in every top-cell deck (dubcol/schedule.py) | decision at 0.5 mV: P 5.6 ns at tt, 9.6 ns at ss_cold (worst); N 0.85 ns at tt, 1.33 ns at ss_hot (worst); no wrong decision at any corner | |
| R5 | PMOS comparators near the split without headroom at ss_cold | the comparator bench of R4 at the range ends, ss_cold; tail headroom printed | both range ends decide within 9.6 ns at ss_cold; preamplifier tail headroom 0.21 V (N, 0.72 V) and 0.22 V (P, 0.79 V) at ss_cold, against 0.2 V | |
| R6 | no-row phase margin without the access devices' drains, at the wrong corner | loop bench, no rows with weights all 1 and all 0, every corner (rows pm_all_rows, pm_no_rows, on the schematic) | no-row margin 70.8 deg at tt, worst 56.9 deg at ff_hot (weights 1), all-rows worst 100.1 deg; the 15 comparators load OUT in the bench | extracted core not drawn yet |
| R7 | a heavily decoupled ladder does not settle by DONE | column bench prints each tap's largest distance from its final value at DONE (row ladder_at_done, <= 0.3 mV); taps carry 0.5 pF | tap distance at DONE 0.020 mV at tt, worst 0.028 mV at ss_hot; ladder bench 0.028 mV at 3.4 us; tap shift once all comparators strobe 0.28 mV at tt, 0.62 mV at ss_hot (row ladder_kick_shift, 1 mV) | |
| R8 | comparators 2..15 strobing during calibration kick OUT | cal bench counts moves of Q2..Q15 while CAL is closed (row cal_strobes_idle, 0); the strobe CLKG runs only once DONE is high | 0 moves of Q2..Q15 during calibration at each of the five corners (nominal runs) | |
| R9 | the simulation-cost budget | each bench's run time and the whole CI time, in the README beside the results | see the README's simulation-cost table: the whole sign-off run took 24 minutes on 8 cores | |

## Second review of the plan, cases 1 to 3

| case | what it says | held for the plan? | what shows it, and the result | state |
|---|---|---|---|---|
| 1 | the trim is held for good, but its value in mV moves with temperature (I_trim / gm1) | yes: the plan held the code for good and no bench changed temperature | trim_drift bench (the 63 codes at 0 C and at 85 C, the same codes): at tt a code that cancels 12 mV at 0 C is worth 2.49 mV more at 85 C (worth ratio 1.21), so with 0.57 mV left after calibration a retrim is due every 19 K | not built yet: the logic has no retrim request (signoff/pending, key retrim); the trim_drift bench states the drift and the interval |
| 2 | random offset of the N-type comparators has no limit and no row | yes: the budget had no random term for comparators 2..15 | cmp_offset bench (30 mismatch samples at each corner, the worse end of each range; rows cmp_offset_p and cmp_offset_n, sigma <= 2 mV): N 3.19 mV at tt, 3.75 at ss_cold, 3.88 at ss_hot; P 1.91 at tt, 2.00 at ss_cold, 2.27 at ss_hot | cmp_offset bench (30 mismatch samples at each corner, the worse end of each range; rows cmp_offset_p and cmp_offset_n, sigma <= 2 mV): N 3.19 mV at tt, 3.75 at ss_cold, 3.88 at ss_hot; P 1.91 at tt, 2.00 at ss_cold, 2.27 at ss_hot_STATE |
| 3 | the column bench may read the sums in order, so no code is checked after a large step | yes: the order was open | the read order (dubcol/vectors.py) puts every vector at least 7 sums after the one before it, holds 0 -> 15 (no other line on) and 15 -> 0 (all lines on); the column bench reads all 31 that way | fixed |
