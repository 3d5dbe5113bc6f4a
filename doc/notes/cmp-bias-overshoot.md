# Comparator: bias settling at power-up

- Seen: the old rail-gated bias ran 2 to 3 times the hand estimate, and the P bias node rose above
  VDD during the supply ramp, settling in about 0.3 us (comparator bench). With the tails on the
  core's bias lines, BIASP stays near VDD until about 0.4 us and both lines settle by 0.85 us
  (ss_cold), as the 10 uA into IBIAS charges the core's mirror gates.
- Cause: long gate-tied devices, and the gate coupling of the stack during the ramp. Now the core's
  IBIAS mirror, whose gates carry several pF.
- Fix: the comparator bench judges decisions, kick and power from the strobe at 1.1 us on, and
  checks that both bias lines stay within 1 mV over those strobes. The offset bench starts from
  the operating point with the supply already up (PG comes at 1 us in the column).
