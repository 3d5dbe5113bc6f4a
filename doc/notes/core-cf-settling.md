# Core: the larger C_F slowed the settling

- Seen: 137 ns at ss_hot with C_F = 28 x 28 um and Cc = 15 x 15 um (settle bench; limit 150 ns).
- Cause: the all-rows settling time constant is noise gain / (2 pi GBW) plus R_F C_F.
- Fix: Cc = 13 x 13 um (GBW up by 1.3, affordable once the 6 kOhm nulling resistor gave the margin):
  117 ns at ss_hot.
