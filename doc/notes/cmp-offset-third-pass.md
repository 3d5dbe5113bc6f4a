# Comparators: random offset under 2 mV at both ends, third pass

- Seen: with the tails on the core's bias lines and the offset taken per end (30 comparators at
  each end, one mismatch run), the first-pass cells gave, at tt, P up to 2.3 mV at its low end and
  N 3.1 mV, against the rows' 2 mV.
- Cause, N type: the 20 um^2 low-Vt pair alone is 1.73 mV. The rest (about 2.2 mV) was the
  StrongARM's minimum-length latch (8.7 and 15 mV Vt sigma) divided by a preamplifier gain of 6.5.
- Cause, P type: a second run with the same mismatch draws and a pair four times larger separated
  the terms. The pair gave 1.2 to 1.5 mV, as Pelgrom gives for 112 um^2, and the rest 1.0 to
  1.3 mV. Larger StrongARM inputs and a longer latch took only a tenth off that rest, so the
  preamplifier gain was raised instead.
- Fix, N: pair 15/2 um (1.41 mV), 5 uA tail, 200 kOhm loads (gain 10), latch 2/0.5 um. The
  StrongARM inputs stay 1/1 um, because 2/1 doubled the tap kick at ff_cold (3.3 mV).
- Fix, P: pair 64/2 um (1.36 mV), 6 uA tail, 200 kOhm loads (0.6 V, gain 7), 40 fF on each
  preamplifier output, low-Vt StrongARM inputs (design note on the P-type decisions at ss_cold).
- Result (cmp_offset, two mismatch runs a corner): P 1.46 to 1.87 mV, N 1.49 to 1.72 mV over
  the five corners; the P low end at ff is the closest to the limit.
- Cost: the INP capacitance follows the pairs' area. CLK low at tt it is 214 to 231 fF (P) and
  105 to 109 fF (N), against 133 to 143 and 63 to 67 fF before, so OUT carries about 2.4 pF in
  place of 1.5 pF. Power of the 15 comparators is 150 uW at tt (was 85 uW with 3 uA tails).
