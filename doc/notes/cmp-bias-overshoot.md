# Comparator: bias two to three times the estimate, and overshoot at power-up

- Seen: bias currents 2 to 3 times the hand estimate, and the P bias node above VDD during the
  supply ramp, settling in about 0.3 us (comparator bench).
- Cause: long gate-tied devices, and the stack's gate coupling during the ramp.
- Fix: mirror ratios set from simulation and a small diode and tail gate area; the comparator bench
  counts strobes from 0.5 us on (PG comes at 1 us).
