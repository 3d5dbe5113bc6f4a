# Core: binary trim cells drawn as single devices missed their ratio

- Seen: trim cells made as one device each, W = 0.5 to 8 um at L = 16 um: a 2.6 mV step at the
  15 -> 16 transition (trim bench, tt), against steps under 1.3 mV.
- Cause: the narrow-width effect: 0.68 mV a unit at W = 0.5 um, 0.91 mV at W = 8 um.
- Fix: 31 identical unit instances (W = 0.6 um, L = 16 um) wired as 16, 8, 4, 2, 1, and a series pair
  for the half unit: largest step 0.82 mV at tt.
