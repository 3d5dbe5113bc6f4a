# Core: reading at 10 MS/s, a mode rather than a faster core at the same power

- Seen: at 10 MS/s (column_10m, ss_hot, extracted core) 29 of 31 codes were wrong and the level
  error was 2.3 LSB. OUT settled first-order with a time constant near 35 ns after each word-line
  step: the all-rows loop crosses over at 7.5 MHz there (noise gain 5.4) and R_F C_F adds 10 ns.
  The no-row case (noise gain near 1) sets the compensation, so the all-rows case, where codes
  are read, is five times slower than the amplifier could be.
- Numbers behind the choice (settle and loop benches at ss_hot and ff_hot, schematic, what-if
  decks not kept): doubling IBIAS gave 17 MHz all-rows crossover but 51.5 dB of loop gain at
  ss_hot (devices out of saturation at 1.62 V) and still 0.42 LSB left after 85 ns; C_F alone
  (20 x 20 um) 0.78 LSB; a noise-gain floor alone made the loop slower (the floor raises every
  noise gain). A floor of R_F / 2 with Cc at a third and C_F at a third left 0.013 to 0.06 LSB
  after 85 ns at ss_hot with 61 deg of no-row margin at ff_hot. A floor in both rates would
  multiply the offset seen at OUT by 3 and take the offset_after_trim row (|V(OUT) - V(REF)|, 0.84
  mV worst) past 2 mV, so the floor is a mode.
- Fix: RATE high closes a switch to one 2.5 kOhm unit from BL to REF (noise gain +2), opens the
  switches of Cc's part B (Cc 14 x 14 to 9 x 9 um) and of C_F's part B (28 x 28 to 16 x 16 um).
  Word lines change 15 ns after the strobe at 10 MS/s (decisions at 0.5 mV take 5.4 ns at worst),
  so OUT has 85 ns. Power does not change (1.69 mW at 5 MS/s, 1.71 mW at 10 MS/s, tt).
- The first switch of Cc's part B sat on the XZ side as an NMOS alone: XZ is at Vgs5, 0.79 V at
  ss_cold, 1.62 V, where that switch had 13 kOhm, and the 5 MS/s no-row margin fell to 24 deg (loop
  bench, ss_cold). A transmission gate there did not mend it. The gate now sits on the OUT side,
  which is at 0.4 V with no row on, where the margin is least: 78 deg at ss_cold.
- Cc's part A: 8 x 8 um left 55.6 deg of 10 MS/s no-row margin at ff_hot on the schematic core
  once the mirror became 2/2.5 um (its pole is lower; "Core: the cascode bias drop followed the
  resistor sheet"); 9 x 9 um gives 62.4 deg on the extracted core. The least 10 MS/s margin of the
  column is then 0.28 LSB at ss_hot (the full-scale vector after the zero one), against 0.33 LSB
  with 8 x 8 um and the 2/2 um mirror.
