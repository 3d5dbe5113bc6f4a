# Comparators: the offset statistic and the offset bench

- Seen: the offset rows took, in each of 30 mismatch samples, the worse end of a type's range with
  its sign, then the sigma of those 30 values. No comparator works at both ends, so the figure was
  inflated: at ss_hot the P type printed 2.27 mV while its two ends measured 1.77 and 1.72 mV.
- Fix: one mismatch run holds 30 separate comparators of each type at each end (0.43 and 0.79 V
  for P, 0.72 and 1.26 V for N), 120 in all, biased by the core's BIASP and BIASN lines. Separate
  instances draw their mismatch independently. Each closes its own binary search (8 strobes at
  5 MHz, steps of 8 mV down to 0.125 mV). The measure takes the sigma about the mean at each end
  and prints the larger end of each type. The rows ask for it in each of two mismatch runs at
  every corner.
- Cost: one run takes about 12 minutes on one core (tt; 715 s wall for the two runs in parallel).
  With two runs at five corners that is about 120 core-minutes, against 40 for the 150 short runs
  before. The time step is held to 0.1 ns by the near-threshold decisions. At 0.2 ns, single
  offsets moved by up to 1.4 mV (N type). At 0.05 ns they moved by at most 0.31 mV, which is within
  the run-to-run scatter of the last search step. KLU instead of Sparse saves about 20 %.
- The transient starts from the operating point with the supply up, so the search starts at
  0.1 us. A ramp from zero would cost another 0.9 us while the core's bias lines settle.
