# Core: long cascodes cost the phase margin

- Seen: cascodes at W = 20, L = 2 um added 4 dB of loop gain at ss_hot, but the no-row margin fell
  from 57 to 47 deg at tt and from 52.8 to 33 deg at ff_hot (loop bench, second pass on the core).
- Cause: their gate capacitance (about 0.23 pF each) put the fold-node and mirror poles near 65 to
  95 MHz, close to the no-row crossover.
- Fix: cascodes back to L = 1 um; the gain came from the input pair's length (1 um), the mirror's
  (1.5 um) and the output stage instead.
