# Comparator bench: bias lines still moving at the first measured strobes

- Seen: on the extracted core the cmp bench gave no figure at ss_hot ("v(biasn) moves 1.05 mV
  over the measured strobes"), and at the crossing ss with resistors low at 85 C the same
  (1.04 mV); the rows cmp_* were void there. BIASN read 0.10 V at 0.5 us, 732 mV at 0.9 us and
  719.3 mV from 1.5 us on (crossing run build/crossings/ss_rlow_hot).
- Cause: the core's bias starts slowly. The 10 uA into IBIAS charges the gates of every mirror
  on that node (the fold sinks, the DAC units, the bias diodes, some 9 pF at ss with the
  extraction), so BIASP and BIASN reach their values only 0.8 us after the ramp and overshoot by
  about 12 mV before they settle. The measured strobes began at 1.1 us.
- Fix: the bench's clock and input pattern start 0.4 us later (first strobe at 0.7 us) and the
  measure times decisions, kick and power from 1.5 us on. The comparators in the column strobe
  only after DONE, more than 4 us after power-up, so the later window is the one they see.
- Result: every cmp row measured at the five corners (run build/dev/me/cmp) and at the crossing
  (build/dev/me/cmpx): decision P 5.35 ns worst (ss_cold), N 3.23 ns (ss_hot), no wrong
  decision, kick 2.59 mV (ff_hot), power 183.6 uW (ff_hot).
