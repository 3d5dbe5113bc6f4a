# Bubble correction: a flip two places from the top of the ones

- Seen: the logic's testbench failed 280 reads in its first run, each off by one. They were
  all a single comparator flipped two places from the top of the ones (comparator S + 2 set,
  or comparator S - 1 cleared, for sum S).
- Cause: such a flip leaves two bits out of order, not one. Comparators 1 to 7 at 1110100 are
  sum 3 with comparator 5 flipped, and equally sum 5 with comparator 4 flipped, so no encoder
  can tell the two apart. The 3-input majority gives 4, which is off by one for either cause.
  The testbench had expected the sum without the flip.
- Fix: the testbench expects the sum between the two causes there. Every flip that leaves a
  single bit out of order is corrected to the exact sum, and a flip at the top of the ones or
  the bottom of the zeros reads as the neighbouring code.
