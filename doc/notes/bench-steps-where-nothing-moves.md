# Bench cost: steps where nothing moves

- Seen: the 10 MS/s work added runs to every corner (a second settling transient, a second loop
  sweep, the comparator step bench at 10 MS/s, the model's ladder load and transistor reference at
  RATE high, power at 10 MS/s), and the core grew by the RATE switches and the cascode bias
  replica (247 devices and 675 capacitors extracted, from 207 and 452). Run side by side at tt,
  nominal, four runs at a time each, every bench of the configuration took 67.4 CPU minutes
  against 52.5 for the design before the 10 MS/s work (commit 259ca36): 28 % more at each corner,
  before the calibration bench's 155 runs, which cost the same per run on both designs (55 to 66 s
  alone on this machine). The CI of the last landing (commit 930cef2) took 82 minutes, and on
  this machine the old commit's decks took several times their earlier times (the calibration
  deck of 259ca36: 66 s alone, against 14 s of transient alone in the design note "Calibration
  bench: a fifth of its time before power-good"): absolute minutes here are not comparable with
  the earlier runs, CPU time side by side is.
- Cause: four transients held a largest step far below what their waveforms need outside the
  comparator edges:
  - settle: 0.1 ns over two 510 ns runs (10,250 accepted steps), where the output settles with
    time constants of 9 to 33 ns;
  - cmp: 0.1 ns over 2.4 us (24,230 steps), although decisions, resets and kick happen only in
    the first 30 ns after a rising CLK edge and 14.5 ns after a falling one;
  - cmp_10m: 0.2 ns over 2.4 us (12,440 steps) for a preamplifier residue that settles smoothly;
  - the model's ladder-load transients (in model and model_mc): 0.2 ns, for a time constant
    fitted from a settled output.
- Fix, each checked against the old step on the same run folders (schematic comparators,
  extracted core, nominal):
  - settle: 0.5 ns. tt and ss_hot: settling 102.70 / 102.71 ns and 140.99 / 140.96 ns, the
    10 MS/s residue 0.03736 / 0.03739 LSB and 0.00678 / 0.00679 LSB; 45 to 50 s of CPU against
    119 to 123 s. (1 ns also held within 0.04 ns and was not taken.)
  - cmp: the comparator search decks' step guide (0.1 ns from 2 ns before each CLK edge to 30 ns
    after a rising and 14.5 ns after a falling one, 1 ns elsewhere). tt, ss_hot, ff_hot: decision
    times within 0.03 ns (P 3.271 / 3.299, 4.920 / 4.923, 2.283 / 2.280 ns; N 1.680 / 1.693,
    3.230 / 3.227, 1.095 / 1.121 ns), kick within 0.01 mV, power within 0.3 uW, no wrong decision;
    8,360 steps, 71 s of CPU against 150 s at tt. A plain 0.5 ns step moved the N decision time
    by 0.08 ns and was not taken.
  - cmp_10m: 0.5 ns. Residue 2.949 / 2.937 mV at tt and 6.706 / 6.698 mV at ss_hot; 65 s of
    CPU against 126 s at ss_hot. (1 ns moved it 0.04 mV and was not taken.)
  - model ladder load: 0.5 ns (model.LOAD_TMAX). At 1 ns, tt and ss_hot: tau 18.919 / 18.921 ns
    and 33.205 / 33.198 ns, tau at RATE high 8.928 / 8.923 ns and 9.884 / 9.913 ns, settling
    within 0.03 ns; 0.5 ns lies between.
- Looked at and left: the loop bench at 20 points a decade (6 % less time; the 12 AC sweeps
  cost little beside their operating points); the calibration deck with a 2 ns print step or
  Gear (no gain, Gear 17 % slower); the trim-code DC sweeps (trim, trim_supply, model core
  decks), where every code ends in dynamic gmin stepping, about 375 Newton iterations a point
  (94,451 for the 252 points of trim_supply): neither more iterations (itl2 up to 500), nor a
  shunt to ground at every node, nor a larger gmin factor let the direct solve converge or made
  the sweep cheaper. This was an open lever for the 30-minute CI (taken since: design note "Trim sweeps: each point
  from scratch").
