# Comparator: decisions inverted at the bottom of the N range

- Seen: the N-type comparator (preamplifier and StrongARM) at 0.72 V common mode decided every
  0.5 mV case wrong (comparator bench, tt, first cut).
- Cause: the StrongARM's input gates hang on the preamplifier's 200 to 300 kOhm outputs; the falling
  internal node couples through the input device's Cgd (large once it is in triode) onto its own
  gate and overturns the amplified difference during integration.
- Fix: 30 fF MIM on each preamplifier output, half-size MOS dummies from each gate to the opposite
  internal node (neutralisation), and narrow StrongARM inputs (W = 1 to 2 um) so the overlap is small.
