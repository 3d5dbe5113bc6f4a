# Ladder taps disturbed by the comparators' preamplifiers after a large step

- Seen: in the column bench at ff_hot (the full sign-off runs), the least margin of OUT to a threshold fell to
  0.119 LSB (S = 15 read right after S = 0), against about 0.3 LSB for the other vectors. T15 stood
  15 mV above its settled 643.8 mV 290 ns after the step (4.44 us), and 6.5 mV below it 5 us later;
  before DONE it sat within 0.03 mV of the ladder bench's value. All 31 codes were still exact.
- Cause: each comparator's static preamplifier has its input pair between OUT and its tap. When OUT
  steps by 0.66 V the pair's common source follows OUT, and the tap-side device's gate capacitance
  injects charge into the tap, which the ladder (tens of kOhm, 0.5 pF a tap) takes microseconds to
  remove. The ladder's own settling and its error against T_S are small (ladder bench).
- State: open. The 1 mV ladder line of the threshold budget is exceeded at the read, which the
  project's row on the tap shift (taken at the end of the run) does not see. Ways out for the next
  pass: input isolation ahead of the preamplifier's pair (a sampled input, or a cascode that holds
  the common source), more tap capacitance within the settling limit, or a lower ladder impedance.
