# Column at 10 MS/s: the full-scale read after the zero one, over mismatch

- Seen: make mc-column-10m at ss_hot (30 samples, commit 3d95b62): sample 16 reads S15a, the
  full-scale vector right after S0a, with D15 low. OUT stood 10.9 mV above T15 at the strobe;
  the nominal run has 23 mV there. The other 29 samples read every code.
- Cause: three things meet at that strobe. T15 is pulled about 10 mV down by the comparators'
  inputs while OUT swings 0.87 V, and it is still recovering through the ladder when the strobe
  comes; OUT is 0.9 mV short of its final level and rising. So the difference at comparator 15
  rises at 0.65 mV/ns, and its N-type preamplifier, saturated during the step, lags it with its
  10 ns pole. In this sample OUT also sits 14 mV under the nominal run, most of it the offset left
  after trim times the noise gain of 9.4 that the floor gives with all rows on.
- Not fixed in this build. The review's fix for the preamplifier (D1: half the load with twice
  the tail at 10 MS/s) halves the lag; a tap that recovers faster, or a smaller floor noise gain,
  would each take part of the rest. The nominal column at 10 MS/s reads every code at every
  corner (row codes_10msps).
