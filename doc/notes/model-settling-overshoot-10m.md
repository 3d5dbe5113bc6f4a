# Model: a step past its final value at the 10 MS/s read

- Seen: at tt, 10 MS/s, the model's full-scale vector (S15a after S0a) read 1.11 mV under the
  transistors, the worst of the 31 (error_10m_mv 1.11, build/dev/model-tt-a). The settling
  constant was 12.8 ns at noise gain 6.66, fitted the 5 MS/s way on the load deck's rising edge
  at RATE high.
- Cause: at RATE high that edge is past its final value at the read instant, 84 ns after the
  word lines: +1.07 mV, then a slow tail (about 40 ns) back down. read_tau took the magnitude of
  the error, so its exponential was 1.07 mV short at the read: the model's error was the
  transistors' with the sign turned over, and their difference twice the overshoot. At 5 MS/s
  (169 ns) the edge is still 0.08 mV short at tt, so the magnitude was also the signed error.
- Fix: read_tau keeps the sign. Short of final, as before: read_after / ln(step / error). Past
  final, the constant leaves that error where the output first came as close from the start's
  side (68 ns after the edge at tt), so the model is settled at the read: 10.5 ns at tt, and
  error_10m_mv 0.57 mV (S9a; the rest is the transistors' own overshoot, which a first-order
  model cannot follow). The 5 MS/s figures are unchanged (tau_ns 18.54 ns at tt).
- At ss_hot the edge is still 5.9 mV short at the 10 MS/s read, so the constant is fitted as
  before (16.8 ns); there the mid-scale rising vectors overshoot by about 1.5 mV at the read,
  and error_10m_mv is 2.0 mV (S8a, build/dev/model).
