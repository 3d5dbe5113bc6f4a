# Model: the first-order settling constant, and the level it leaves at the read

- Seen: at tt the model's full-scale vector (S15 after S0) read 0.8 mV under the transistors
  (build/dev/model/w1). The model's time constant was then the one that settles the 0 to 15 row
  step to 0.25 LSB in the transistors' settling time (24.8 ns at noise gain 4.74).
- Cause: the transistors slew first and then settle faster than one exponential, so a time
  constant fitted to the whole settling time leaves too much at the read, 169 ns after the word
  lines move. A constant fitted to the tail alone (20 mV down to 1 mV, 19.2 ns at tt) fixed tt
  but is too fast at ss_hot. There the transistors still sit 3.4 mV from final at the read, and
  the 200 ns window did not even hold the settled level ("the output still moves").
- Fix: the load deck steps for 400 ns, and the time constant is the one whose exponential
  leaves the transistors' own error at the read instant, read_after / ln(step / error), on the
  rising edge (full scale, the largest noise gain). The model scales it with the noise gain of
  each vector. The row's settling time is printed beside it (settle_ns).
