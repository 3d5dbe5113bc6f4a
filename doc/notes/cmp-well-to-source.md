# Comparator: P-pair well tied to its common source, not kept

- Tried: the P preamplifier pair's n-well tied to its common source instead of VDD. The body
  effect goes, and the gate-to-well capacitance is bootstrapped by the source.
- Seen: INP capacitance fell by 30 % (140 to 99 fF for the 40/2 pair, CLK low, AC at 1 MHz). But
  the kick at the 72 kOhm tap rose from 0.4 mV to 6 mV (tt), and to 28 to 42 mV with the later
  StrongARM (tt and ff_cold, comparator bench).
- Cause: the pair's drain-to-well junctions now couple the preamplifier outputs, which the
  StrongARM kicks in common mode at each edge, onto the common source. The tap-side device's
  gate-to-channel and gate-to-well capacitance carry that onto the tap.
- Kept: the well stays on VDD, so the INP capacitance follows the pair's area (about 1.7 fF/um^2
  for the low-Vt PMOS pair). A wider, shorter pair of the same area (128/1 against 64/2 um) saved
  only 4 % and slowed the preamplifier.
