# Core: loop gain lost at ss_hot to the PMOS cascode's headroom

- Seen: 61 dB with all rows on at ss_hot in the first cut (loop bench), against >= 72 dB.
- Cause: the PMOS cascode bias diode (W = 0.42 um) left 0.30 V across the output-side cascode at
  ss_hot: gm ro of 19, and only 10 MOhm on the PMOS side of the first stage's output.
- Fix: mirror at W = 6, L = 1.5 um (lower overdrive) and bias diode W = 0.6 um; with the pair at
  L = 1 um and 350 uA in the output stage: 75.1 dB at ss_hot, 74.3 dB with OUT at 1.32 V, 72.8 dB
  at trim code +-31 in the same case (second pass on the core, private benches holding OUT there).
