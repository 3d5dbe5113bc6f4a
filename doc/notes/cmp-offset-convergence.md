# Comparator offset benches: the P type's offsets do not converge in the time step (review D3)

- Run: `make offset-convergence` (benches/offset_convergence.toml, dubcol/convergence.py; outside
  CI). It runs the offset decks of one range end (benches/cmp_offset_p_lo.sp, _p_hi, _n_lo,
  _n_hi) as they are, and their twins at half the step (the step guide's wiggle 0.4 ns against
  0.8 ns, so about 0.05 ns at the CLK edges; the largest step 0.5 ns against 1 ns), at ff_cold and
  ff_hot, mismatch samples 1 and 2, and compares each comparator's offset. Gate: every offset
  within one search bracket (0.125 mV) and each end's sigma within 0.02 mV.
- Recorded run, on the cells and core of commit bad380b with this work's decks (25 Dec 2026):
  P rows build/offset-convergence/run, N rows build/work-os/clean/build/offset-convergence/run
  (a clean clone: in the shared working tree the N runs had picked up a comparator cell under
  redesign), table in build/offset-convergence/table.md. 32 runs, 2 at a time; the N half took
  30 core-minutes.

## How the draws were kept

- signoff writes `.option seed=N` (N = the sample) in the header. The kit's mismatch models take
  their AGAUSS values while ngspice expands the device instances, in the order of the instance
  lines, from that one sequence. Nothing else in a deck draws: sources, the step guide, comments
  and .control text leave every draw as it was.
- Shown on the P deck of both ends (tt, sample 1; the operating point alone, 60 preamplifier
  outputs at zero input, runs build/work-os/draws/f_a, f_b, f_c): with the guide's wiggle
  halved, all 60 outputs are equal to 10 digits (they spread over +-21 mV, about 3 mV of input
  offset each); with two instance lines swapped, their two values swap and the other 58 stay.
  So a draw follows an instance's place in the sequence, not the deck's text. The earlier notes
  (step guide, bench split) saw new offsets after text changes: what changed there were the P
  type's search results, which move with the numerics as below.
- The twins are written by `python3 -m dubcol.convergence decks`, which stops unless the decks
  in benches/ are what benches/gen_decks.py writes now and each twin differs only in the six lines
  that set the step (two comments, the two guide sources, the step comment and the tran line).

## Result

Missed in the 8 P rows, met in the 8 N rows (`make offset-convergence` prints a last column with
each comparator beyond one bracket, present / half offset):

| type | end | corner | sample | offsets beyond one bracket (of 30) | largest difference (mV) | sigma, present step (mV) | sigma, half step (mV) | sigma difference (mV) | correlation | gate |
| P | lo | ff_cold | 1 | 14 | 1 | 1.8600 | 1.8071 | 0.0529 | 0.979 | missed |
| P | lo | ff_cold | 2 | 17 | 0.75 | 1.5207 | 1.4479 | 0.0729 | 0.980 | missed |
| P | lo | ff_hot | 1 | 12 | 0.875 | 1.9121 | 1.8845 | 0.0276 | 0.991 | missed |
| P | lo | ff_hot | 2 | 12 | 0.625 | 1.3915 | 1.4656 | 0.0741 | 0.987 | missed |
| P | hi | ff_cold | 1 | 13 | 0.625 | 1.7319 | 1.7338 | 0.0019 | 0.989 | missed |
| P | hi | ff_cold | 2 | 17 | 0.625 | 1.5121 | 1.5190 | 0.0069 | 0.983 | missed |
| P | hi | ff_hot | 1 | 10 | 0.75 | 1.6549 | 1.6965 | 0.0416 | 0.991 | missed |
| P | hi | ff_hot | 2 | 12 | 1 | 1.6056 | 1.5060 | 0.0996 | 0.987 | missed |
| N | lo | ff_cold | 1 | 0 | 0.125 | 1.6577 | 1.6470 | 0.0107 | 1.000 | met |
| N | lo | ff_cold | 2 | 0 | 0.125 | 1.9144 | 1.9192 | 0.0048 | 1.000 | met |
| N | lo | ff_hot | 1 | 0 | 0.125 | 1.7930 | 1.7810 | 0.0120 | 1.000 | met |
| N | lo | ff_hot | 2 | 0 | 0.125 | 1.9717 | 1.9622 | 0.0095 | 1.000 | met |
| N | hi | ff_cold | 1 | 0 | 0.125 | 1.5255 | 1.5220 | 0.0035 | 1.000 | met |
| N | hi | ff_cold | 2 | 0 | 0.1254 | 1.6098 | 1.5917 | 0.0181 | 1.000 | met |
| N | hi | ff_hot | 1 | 0 | 0.125 | 1.6663 | 1.6688 | 0.0025 | 1.000 | met |
| N | hi | ff_hot | 2 | 0 | 0.125 | 1.7787 | 1.7622 | 0.0165 | 1.000 | met |

- P type: 10 to 17 of 30 searches end 0.25 to 1 mV apart (two to eight brackets) at both ends and
  both corners; an end's sigma moves by up to 0.10 mV. The correlation stays 0.98 to 0.99: the
  same comparators, each read with an error of a few brackets.
- N type: every offset within one bracket, sigmas within 0.018 mV, correlation 1.000.
- A version of dubcol_cmp_n under redesign in the shared tree (a local PMOS bias with bleed loads
  on the preamplifier outputs) was caught by the first run of the N rows: it missed like the P
  type, 6 to 16 of 30 beyond, sigmas up to 0.10 mV apart (build/offset-convergence/run, N rows).

## Cause: the P type's decision near balance follows the integration, not its memory

- A search that moves changes a decision at the same input after the same history: P low end,
  tt, sample 1, comparator 3 decided 1, 0, 0 at 0, -8 and -4 mV in the deck of both ends and in
  the deck of one end (same draws), then 1 at -2 mV in one and 0 in the other, and closed at
  -2.06 and -1.31 mV. Its inputs are ideal sources; only the step sequence differs.
- One comparator alone with its own draw (the split decks' placeholders in front of it),
  deciding test levels 0.1 mV apart, each after a history strobe of +5 mV or -5 mV (runs
  build/work-os/diag, script hyst.py there):
  - P low end, tt, sample 1, comparator 3. Present step: over -2.3 to -1.1 mV (0.05 mV apart)
    not monotone after either history (0000000001001000000000001 and
    0001000000010000001000001): stray 1s up to 0.6 mV below where the decisions turn. Half step:
    monotone after both histories, turning between -1.8 and -1.7 mV. Present step with reltol
    1e-4: monotone, turning between -1.8 and -1.7 mV after a 1 and -1.9 and -1.8 mV after a 0.
  - P low end, ff_cold, sample 1, comparator 5 (the search read +0.5625 mV at the present step,
    -0.4375 mV at half of it). Present step: the decisions turn between +0.26 and +0.56 mV, not
    monotone (0010001 and 0011001 there). Half step: monotone, turning between -0.34 and -0.24 mV
    after a 1 and -0.44 and -0.34 mV after a 0, where the half-step search closed.
  So the comparator's memory between strobes (hysteresis) is at most about 0.1 mV, below the
  bracket. The rest is the integration of the P type's decision at the present step: a band
  about 0.3 to 1 mV wide in which the outcome follows the step sequence rather than the input,
  and which can sit off the comparator's threshold (0.7 mV for comparator 5).
- The half step is close to converged: P low end at ff_cold, half against a quarter step (wiggle
  0.2 ns, largest step 0.25 ns; run build/work-os/quarter, 344 s a run): sample 1 none beyond one
  bracket, sigma 1.807 / 1.791 mV; sample 2 one offset 0.25 mV apart, sigma 1.448 / 1.427 mV. The
  present step against the quarter: 16 of 30 beyond in each sample, sigma 1.860 / 1.791 and
  1.521 / 1.427 mV. The numerics add a random error of about 0.5 mV to each P offset
  (1.521^2 - 1.427^2 = 0.53^2), which moves a sigma of 30 by up to 0.1 mV either way.

## What it needs

- The bench, to measure the present P cell: the P decks at half today's step would meet the gate
  against a quarter step at its worst corner (one offset 0.25 mV apart, sigmas within 0.021 mV),
  at about 1.8 times today's cost for the P decks (223 against 120 s user in the diagnostic); a
  reltol of 1e-4 at today's step also makes the decisions monotone, at about twice the cost. The N
  decks need neither.
- The P cell, for its designer: the N type converges at today's step and the P type does not,
  with the same search, step guide and corners. What differs in the decision is the P type's:
  preamplifier gain 7 against 10 (0.125 mV of input is 0.9 mV at the latch inputs against 1.25),
  PMOS StrongARM inputs on a weak tail switched by a local CLK inverter (the N type's tail takes
  CLK itself), and D and Z nodes reset to ground. A P cell a search can resolve to one bracket at
  today's step needs its latch to decide cleanly from that imbalance: more preamplifier gain, or a
  regeneration that starts from a sharper edge (the tail on CLK's own edge rather than the
  inverter's). Neither was tried here; each is weighed with the offset budget and the tap kick,
  and checked with `make offset-convergence`.

## Run on the present cells, the P decks at half the step

`make offset-convergence` on commit 47087a7 (the P type's preamplifier at 9 uA into 133 kOhm; the P decks
at half the guide's step, their twins at a quarter; the N decks at the guide's step and half),
ff_cold and ff_hot, samples 1 and 2, 4 runs at a time (build/offset-convergence/table.md):

| type | end | corner | sample | offsets beyond one bracket (of 30) | largest difference (mV) | sigma, present step (mV) | sigma, half step (mV) | sigma difference (mV) | correlation | gate |
|---|---|---|---|---|---|---|---|---|---|--- |
| P | lo | ff_cold | 1 | 2 | 0.25 | 1.8687 | 1.8502 | 0.0185 | 0.998 | missed |
| P | lo | ff_cold | 2 | 4 | 0.25 | 1.5544 | 1.5346 | 0.0199 | 0.997 | missed |
| P | lo | ff_hot | 1 | 0 | 0.125 | 1.9391 | 1.9582 | 0.0190 | 0.999 | met |
| P | lo | ff_hot | 2 | 0 | 0.125 | 1.5928 | 1.5891 | 0.0037 | 0.999 | met |
| P | hi | ff_cold | 1 | 1 | 0.25 | 1.7909 | 1.7747 | 0.0162 | 0.998 | missed |
| P | hi | ff_cold | 2 | 3 | 0.5 | 1.5860 | 1.5634 | 0.0226 | 0.996 | missed |
| P | hi | ff_hot | 1 | 1 | 0.25 | 1.8017 | 1.7828 | 0.0189 | 0.999 | missed |
| P | hi | ff_hot | 2 | 1 | 0.25 | 1.5409 | 1.5526 | 0.0117 | 0.999 | missed |
| N | lo | ff_cold | 1 | 0 | 0.125 | 1.6577 | 1.6470 | 0.0107 | 1.000 | met |
| N | lo | ff_cold | 2 | 0 | 0.125 | 1.9144 | 1.9192 | 0.0048 | 1.000 | met |
| N | lo | ff_hot | 1 | 0 | 0.125 | 1.7930 | 1.7810 | 0.0120 | 1.000 | met |
| N | lo | ff_hot | 2 | 0 | 0.125 | 1.9717 | 1.9622 | 0.0095 | 1.000 | met |
| N | hi | ff_cold | 1 | 0 | 0.125 | 1.5255 | 1.5220 | 0.0035 | 1.000 | met |
| N | hi | ff_cold | 2 | 0 | 0.1254 | 1.6098 | 1.5917 | 0.0181 | 1.000 | met |
| N | hi | ff_hot | 1 | 0 | 0.125 | 1.6663 | 1.6688 | 0.0025 | 1.000 | met |
| N | hi | ff_hot | 2 | 0 | 0.125 | 1.7787 | 1.7622 | 0.0165 | 1.000 | met |

- N meets the gate in all 8. P comes within it on the sigmas (at most 0.0226 mV apart, 0.02 mV
  the gate) and on all but 0 to 4 of 30 comparators a run, which move two to four brackets
  (0.25 to 0.5 mV); correlation 0.996 to 0.999 against 0.979 to 0.991 before. The gate is missed
  in 6 of 8 P rows by those comparators: the P type's decisions near balance still follow the
  integration a little at half the step. A cell with more gain ahead of the latch is the fix
  that the step cannot give.
