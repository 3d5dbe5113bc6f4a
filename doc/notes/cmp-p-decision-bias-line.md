# Comparator: P-type decisions too slow at ss_cold once the tail sits on the bias line

- Seen: with the preamplifier tails moved onto the core's BIASP line (3 uA at every corner), the
  P type took 26 ns to decide 0.5 mV at ss_cold, against 20 ns allowed (comparator bench). A larger
  pair with a 4 uA tail took 35 ns.
- Cause: the StrongARM's regular-Vt PMOS inputs hang on the preamplifier outputs. The old rail-gated
  tail gave about 1.3 uA at ss, so the outputs sat near 0.3 V; a tail that holds its current at
  ss_cold, through the high-corner load resistors, lifts them to 0.5 V. That leaves a
  pfet_01v8 (about 1.07 V Vsg at 1.5 uA, W/L = 20, ss_cold) barely on during integration.
- Fix: low-Vt StrongARM inputs (pfet_01v8_lvt 4/2, dummies 2/2). The decision takes 5.5 ns at
  ss_cold, and the preamplifier can now drop 0.6 V for a gain of 7. The low-Vt inputs mismatch more
  (5.4 mV pair sigma), but the gain divides it.
