# Comparator: P-type random offset above its estimate

- Seen: P-type offset sigma 3.3 mV over 30 fixed-seed mismatch samples at tt, against a Pelgrom
  estimate of 2.2 mV (the comparator designer's offset deck).
- Cause: the StrongARM's own offset (minimum-length cross-coupled pair) divided by a preamplifier
  gain of only 3.5 to 4.8 (input pair in moderate inversion, 0.24 V drop).
- Fix: input pair W/L = 40/2 (weak inversion), 300 kOhm loads, StrongARM inputs 2/2, cross-coupled
  L = 0.3 um: 2.3 mV sigma (P), 2.1 mV (N). Still at about 2 mV, not under it.
