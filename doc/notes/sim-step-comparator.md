# Simulation: a coarse time step decides small inputs wrong

- Seen: with a maximum step of 0.3 to 1 ns, ngspice decided 8 to 10 of 20 comparisons at 0.5 mV
  wrong; 0.1 ns and 0.04 ns agree (decision time within 1 %). The comparator bench runs at 0.1 ns.
- The top-cell decks run with a 2 ns maximum step (the solver takes smaller steps around the
  edges). The cal bench at tt was run with 2 ns and with 0.2 ns: the same trim code, and an offset
  after trim of 0.272 and 0.274 mV; 0.2 ns took 4 min 37 s against 36 s. In calibration,
  comparator 1 sees the input residual times 9.5, so a decision error at 0.5 mV at the comparator
  is about 0.05 mV at the input; in the column every vector has more than 0.2 LSB (10 mV) of margin.
- Kept: 2 ns in the top-cell decks, with this check on record.
- Since: the top-cell decks run with a 5 ns maximum step, which takes a fifth off a calibration
  run (41 s against 52 s at tt, one run alone). Checked against 2 ns on the same design: the cal
  bench at tt over its 30 mismatch samples and the nominal run gave the same 31 trim codes and
  offsets after trim within 2.5 uV (run build/dev/me/cal against run cal5 of a copy with the 5 ns decks), and the column
  bench at ff_hot over 7 runs gave the same codes, margins within 2e-5 LSB, level errors within
  4e-4 LSB and tap kicks within 7 uV (runs build/dev/me/col2 and col5 of that copy).
