# Core: the first cut missed the no-row margin at ff_hot

- Seen: 52.8 deg with no row on and weights 1 at ff_hot (the first cut was checked at ff_cold only).
- Cause: the output pole (the pull-down's 0.57 pF of gate) and the Rf-with-bitline pole near a
  37 MHz crossover.
- Fix: pull-down at W = 80, L = 0.5 um (a quarter of the gate capacitance), nulling resistor 0.35 to
  6 kOhm, C_F 20 x 20 to 28 x 28 um: 64.5 deg at ff_hot, 68.3 deg at ff_cold (loop bench).
