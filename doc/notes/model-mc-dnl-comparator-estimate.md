# Model Monte Carlo: the DNL rose with a new draw of eight comparators

- Seen: dnl_model_mc (stretch, at most 0.25 LSB over 200 model samples) was 0.184 LSB at ff_cold
  on commit 259ca36 and 0.264 LSB on commit bad380b, with no change to either comparator cell.
  Both figures from `signoff sim signoff/dubcol.toml model_mc --corner ff_cold` on this machine
  (259ca36 in a worktree of its own).
- Cause: the model draws each comparator's offset from a sigma that the bench measures on eight
  comparators of each type at the middle of its range (dubcol/model_mc.py, comparator_spread).
  The comparator deck of 259ca36 and that of bad380b differ in one line only, the core's instance
  with its new RATE port; the core's added devices shift the kit's mismatch draws, so the sixteen
  comparators drew anew. The estimates went from 1.58 (P) and 1.35 mV (N) to 2.20 and 1.88 mV.
  A sigma from eight values scatters by about 1/sqrt(2 x 7) = 27 % (one standard error), and the
  30-comparator offset benches put the true sigma near 1.9 to 2.0 mV at ff (rows cmp_offset_p
  and cmp_offset_n), so both estimates are ordinary draws of the same comparators. Everything
  else the model draws from moved little (R_F 0.48 against 0.52 %, a ladder segment 0.25
  against 0.21 %, the DAC unit 6.5 against 6.6 %).
- Why the row follows it: the worst |DNL| of 14 codes over 200 samples is about 3.8 sigma of the
  DNL, and a DNL step is the difference of two comparators' offsets over the LSB:
  3.8 x sqrt(2) x sigma_cmp / LSB. At ff_cold's 41 mV LSB that is 0.13 LSB a millivolt, so the
  row holds only while the sigma the model uses stays under about 1.9 mV. The design had no room
  there (the same cause as the offset rows' 1.91 and 1.98 mV).
- Fix: in the comparators, a sigma with room (issue "The comparators and taps finished before
  they are drawn", part 1); and in the bench, a sigma the draw does not swing by a quarter. The
  run and its figures after the fix stand in the design review (E5).
