# Core: a held trim code moved with the supply

- Seen: a code that cancels 12 mV at one end of 1.62 to 1.98 V was off by 0.62 to 0.82 mV at
  the other end (trim_supply bench, all corners), against the 0.57 mV left after calibration.
  The cascode bias was not the cause: the old core moved as much (0.56 to 0.75 mV).
- Cause: the code's worth, I_unit / gm1, fell 4 % from 1.62 to 1.98 V. The input pair's body was
  at VDD, so its slope factor, and with it gm1, followed the supply. The tail current adds 2.3 %
  (channel-length modulation of MT), and the output-side cascode sees N1 move with VDD while N2
  stays put (0.13 to 0.2 mV at code zero).
- Fix: the pair in its own well, tied to TS: 0.40 to 0.46 mV over the corners. The step grows
  with the lower gm1, to 1.205 mV at ff_hot (limit 1.3 mV); the reach is 22.4 mV at ss_cold.
- Tried, not kept: a longer tail (L = 2 and 3 um) left the shift as it was and raised the step
  to 1.39 and 1.48 mV at ff_hot.
