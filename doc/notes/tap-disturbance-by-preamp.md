# Ladder taps disturbed by the comparators' preamplifiers after a large step

- Seen: in the column bench at ff_hot (the full sign-off runs), the least margin of OUT to a threshold fell to
  0.119 LSB (S = 15 read right after S = 0), against about 0.3 LSB for the other vectors. T15 stood
  15 mV above its settled 643.8 mV 290 ns after the step (4.44 us), and 6.5 mV below it 5 us later;
  before DONE it sat within 0.03 mV of the ladder bench's value. All 31 codes were still exact.
- Cause: each comparator's static preamplifier has its input pair between OUT and its tap. When OUT
  steps by 0.66 V the pair's common source follows OUT, and the tap-side device's gate capacitance
  injects charge into the tap, which the ladder (tens of kOhm, 0.5 pF a tap) takes microseconds to
  remove. The ladder's own settling and its error against T_S are small (ladder bench).
- Fix: the ladder was made regulated and four times lower in impedance. The bench current now
  flows through a replica string of R_F units, and an OTA holds the top tap of a ladder of 5.73 um
  units (about 40 uA, 18 kOhm in all) at the replica's top, so every tap sees a low impedance at
  both ends. A 100 fC kick into T8 leaves 0.4 mV after 150 ns (tt), and the nominal least margin
  over the 31 vectors went from 0.12-0.25 LSB to 0.35 LSB at tt, ss_hot and ff_hot (column bench,
  build/dev runs of the ladder's first pass; the final figures are in the README's table).
