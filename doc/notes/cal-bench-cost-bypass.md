# Calibration bench cost: bypass, trtol, step and clock, none kept

- Asked: cut the calibration bench (155 runs of the whole top over 4.52 us, the largest item of
  CI's cost) without easing a gate and with the same figures: the same trim codes, and offsets
  within a stated tolerance.
- Measured (commit bad380b, extracted core, tt, nominal; `rusage all` after the write; one
  thread; three runs at a time on a shared 8-core machine, so seconds are loose and iterations
  are the measure): 2,763 accepted and 647 rejected time points, 13,301 Newton iterations (3.9 a
  point), 4,201 equations. The transient is nearly all of the run (47.5 of 49.3 s of CPU), and
  device evaluation nearly all of the transient (36.0 s). Netlist loading, subcircuit expansion
  and parsing took 3.1 s. About 135 points a clock period during the search: 38 within 3 ns of
  each rising edge and 41 of each falling edge, 28 at the 5 ns maximum step between them.
- Where the rejected points come from: truncation error, not convergence. itl4 = 30 (the Newton
  limit of a time point, 10 by default) gave the very same run: 647 rejected points, the same
  iterations and figures to the last digit. ngspice lowers trtol from 7 to 1 once a deck holds
  an XSPICE instance (the logic's bridges and d_cosim; run.log: "Reducing trtol to 1"), and
  trtol 7 (`set xtrtol=7`) took the rejected points from 647 to 138.
- What sets the need for accuracy: comparator 1's decisions during the search. Their input is
  OUT - REF at noise gain 9.5; a decision within a few tenths of a millivolt of that
  comparator's threshold (its own mismatch offset in a sample) is decided by the simulation's
  accuracy. Three of the 25 runs below hold such a decision (tt nominal,
  polarity at -0.21 mV; ff_hot sample 3, polarity at -1.30 mV with the comparator's threshold
  between -1.45 and -1.34 mV; ss_hot sample 4, the 2-unit bit at -1.23 mV). Tighter settings were run
  on those three as references: the trapezoidal rule at reltol 1e-4 (22,902 iterations at tt)
  and Gear at trtol 1 with a 1 ns maximum step, on all three; Gear at trtol 1 with the 5 ns step
  on ff_hot sample 3. Every reference agrees with the bench as it is on every decision the logic
  reads, in all three runs.

## Tried, with the trim codes and figures against the bench as it is

Single runs at tt, nominal (iterations against 13,301; offset before / after trim against
0.2699 / 0.3946 mV):

| change | iterations | result | verdict |
|---|---|---|---|
| `option bypass=1` | 13,396 (device time 0.56) | offset before 0.1735 mV (-0.096); with Gear and trtol 7, 0.332 mV and the polarity flipped | rejected: bypass skips devices whose terminals moved less than reltol (0.4 mV at 0.4 V), the size of the figures |
| bypass, reltol 1e-4, Gear, trtol 7 | 18,415 | figures within 0.006 mV | rejected: dearer than the bench |
| trtol 2 / 3 (trapezoidal) | 11,888 / 11,197 | polarity flipped (code -0 with the half unit against +0): offset after 0.436 / 0.438 mV | rejected |
| trtol 5 / 7 (trapezoidal) | 9,147 / 7,884 | same code; at trtol 7 OUT rings +-0.01 mV from point to point at the read | see A |
| trtol 7, `option xmu=0.45` (A) | 8,106 | same code, offsets within 0.001 mV, no ringing | tried over runs, rejected |
| trtol 7, Gear (B) | 10,525 | same code, offsets within 0.002 mV | tried over runs, rejected |
| trtol 4, Gear | 12,084 | polarity flipped | rejected |
| 10 ns maximum step | 12,698 | offset before +0.013 mV; with A, ff_hot's polarity flipped at -2.47 mV; with B, tt's polarity flipped | rejected |
| clock from a smooth source (tanh of a sine, same 50 % times, no breakpoints) | 12,470 | comparator 1's latch flipped to the other state in one step into the falling edge (4.149 us): Q reset before the logic sampled it, code +1, offset after 1.285 mV | rejected: the pulse's breakpoint holds the step short before each edge |
| B with a step guide on each rising edge, -0.5 to +6 ns, 0.1 ns steps | 12,901 | ff_hot sample 3: every decision as reltol 1e-4 and Gear at 1 ns | no gain |
| B with a step guide, -0.5 to +4 ns, 0.2 ns steps (BG2) | 11,085 | same code at tt | tried over runs, rejected |

Over runs of the same netlists and draws (nominal at the five corners; five mismatch samples
each at tt, ss_cold, ss_hot and ff_hot; 25 runs, 15 for A):

- A (trapezoidal, trtol 7, xmu 0.45): 0.59 of the iterations; the same codes in 15 runs, but
  at ff_hot nominal comparator 1 decided a still input of -2.51 mV high at 1.85 us, where the
  bench and the other strobe of the same input decide low: not read by the logic there, but a
  decision 2.5 mV off its threshold. Rejected.
- B (Gear, trtol 7): 0.80 of the iterations, 0.785 of the CPU (five nominal corners, one run of
  each variant side by side). 24 runs with the same codes, offsets within 0.006 mV (before) and
  0.012 mV (after), time within 0.04 ns. ff_hot sample 3: polarity low against high, offset
  after 0.369 mV against 0.634 mV (that row's worst of the 20 samples); the three references
  decide high as the bench does. Rejected.
- BG2 (B with the short step guide): 0.84 of the iterations, 0.86 of the CPU. 24 runs with the
  same codes; ss_hot sample 4: trim code 1 against 2, offset after 0.566 mV against 0.277 mV;
  the references give code 2 as the bench does. Rejected.
- Of the offsets where codes agree, the largest difference (0.012 mV after trim, all at
  ss_cold) is the bench's own point-to-point ringing at the read: OUT steps 0.03 mV between
  two points 5 ns apart at ss_cold with the trapezoidal rule at trtol 1, and lies smooth under
  Gear.

## Kept

Nothing: every setting that cut the iterations changed a trim code in at least one of 25 runs,
and on each such decision the tighter references agree with the bench as it is. The bench's
step control (trapezoidal, trtol 1 forced by the XSPICE instances, 5 ns largest step) is the
loosest tried that reads comparator 1 as the tight references do. A cut of the calibration bench
therefore has to come from what it simulates, not from how accurately.

## Found on the way

- dubcol/post.py writes trim_code as the signed magnitude, so a polarity that flips at magnitude
  zero (most of the nominal runs end at 0 with the half unit) prints trim_code 0 on both sides
  while the half unit moves the offset after trim by up to 0.27 mV. Comparing decks needs the
  polarity bit (trim6) printed, or the seven bits.
- tt nominal decides its polarity at -0.21 mV at comparator 1 (0.02 mV at the input): either
  answer is a correct trim (offset after 0.395 or 0.435 mV), and five of the settings above
  (trtol 2, 3, trtol 4 with Gear, B at 10 ns, B with bypass) took the other one; the references
  take the bench's.
- The model bench's transistor reference decks (dubcol/model.py, reference_deck) run the same
  kind of top-level transient with d_cosim, without `option klu`. The two decks of a model run
  at tt (HEAD, build/work-cal/model_tt), run again side by side with `option klu` added
  (exp/mref_old, exp/mref_klu): 5 MS/s 34.5 s of CPU against 42.1 s, the same trim code
  (0000001) and DONE, the 31 levels within 0.5 uV; 10 MS/s 39.1 s against 45.4 s, the same
  trim and DONE, levels within 0.035 mV (0.001 of the smallest LSB). Not changed here: the
  model is not this block's, and another change to dubcol/model.py is in progress.

Runs: build/work-cal/ (not committed): base_nom and base_mc5, base_mc5b (signoff sim of HEAD),
runs/ref, runs/A, runs/B, runs/BG2, runs/A10 (copies of those run folders with the deck
edited, tools/rerun.sh), runs/r4, runs/g1, exp/tt_r4 and exp/s3_* (references), runs/cpu_* (the side-by-side CPU),
exp/ (the single runs at tt).
