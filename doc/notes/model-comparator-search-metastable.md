# Model bench: a nominal comparator's offset search stays undecided

- Seen: the model bench at ff_cold stopped with "comparator cal: a search decision is between
  logic levels" (build/dev/model/sim_ffc). Its comparator offset deck searches each of the 15
  comparators at its tap, and comparator 1 at REF, without mismatch. At the first strobe,
  comparator 1 (P type, 0.4 V) still read 0.89 V on Q 70 ns after CLK rose.
- Cause: two things. The search started at exactly zero input, and a nominal comparator has
  almost no offset. Also, the first strobe after the operating point finds the SR latches at
  their balanced point. A later run showed that this comparator's offset at ff_cold is
  +0.9 to +1.0 mV, so the second cause decided it. The mismatch benches never met either,
  because each sample's offset is well away from zero.
- Fix: the deck strobes once before the search, so every latch starts decided. The search
  starts half its last step (62.5 uV) off zero, so with no offset no decision is taken at zero
  input. The search still ends on a 0.125 mV bracket.
- Result: ff_cold ran to the end (error_mv 0.45, build/dev/model/sim_ff_cold). Comparator 1 reads
  +1.125 mV at T1 and against REF in calibration.
