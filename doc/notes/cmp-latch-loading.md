# Comparator: Q stuck at its old value

- Seen: the SR latch kept its previous state at 0.5 mV overdrive (comparator bench, tt).
- Cause: the latch hung directly on the StrongARM outputs loaded the two sides differently with its
  state, and that imbalance outweighed a 0.5 mV input.
- Fix: identical inverters between the StrongARM outputs and the latch.
