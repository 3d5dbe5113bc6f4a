# Bias lines: start-up slowed by their decoupling

- Seen: in the mismatch run of the column (make mc-column, build/mc-column) every ss_cold run
  missed ladder_at_done: the taps still moved 5.0 to 9.5 mV over the last four periods before
  DONE (nominal run 5.05 mV, against 0.3 mV). All codes were exact; T15 was within 0.5 mV of its
  final value at the first read.
- Cause: BIASP and BIASN each carry 2 uA, and that current alone charges them at power-up. The
  1 pF MIM on each line (interface block) plus the tail gates on them took BIASP until 1.3 us
  and BIASN until 2.1 us to reach their values at ss_cold. The ladder's regulator has its tail on
  BIASN, so T15 sat at 0.82 V until 2.1 us, then slewed at 0.43 V/us (its tail current into the
  3 pF Miller capacitor) and settled only by about 3.8 us (copy of the ss_cold deck with the
  bias lines saved).
- Fix: 0.25 pF on each line (MIM 11 x 11 um). The comparator bench, which has no decoupling on
  the lines, meets every comparator row, so the smaller capacitor leaves margin on the kick.
- Result: in the same copy of the deck BIASN is up at 1.5 us and T15 within 0.1 mV of its final
  value from 3.0 us on (without any decoupling, 2.5 us). Column at ss_cold and tt (run build/dev/me/col_dec): every code exact, ladder_at_done 0.0032 mV
  (ss_cold) and 0.0009 mV (tt), margin 0.343 and 0.357 LSB.
