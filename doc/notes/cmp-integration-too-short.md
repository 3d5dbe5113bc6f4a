# Comparator: decisions set by disturbances

- Seen: decisions followed switching disturbances rather than the input (comparator bench, tt).
- Cause: a strong clocked tail pulled the internal nodes down in 0.3 ns, too short an integration.
- Fix: weak tails (N W = 0.5 um, P W = 1 um, both L = 0.3 um).
