# Core: first-stage gain too low with a plain mirror load

- Seen: PMOS pair with a plain NMOS mirror load (then a cascoded NMOS mirror): loop gain with all
  rows on 33 dB at tt (loop bench, first cut of the core), against >= 72 dB in the budget.
- Cause: the input devices' output conductance (7 to 10 uS at L = 0.5 um and 10 uA) dominates the
  first stage's output resistance; gm/gds of about 15.
- Fix: folded-cascode first stage (NMOS sinks and cascodes, cascoded low-Vt PMOS mirror), cascodes
  at L = 1 um: 66 dB at tt with all rows on. Still short of 72 dB: recorded as the first attempt
  on that budget line (signoff/pending, the loop-gain row).
