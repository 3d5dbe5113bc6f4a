# Core: re-compensation for the extracted netlist

- Seen: on the extracted core the no-row margin was 53.6 deg at ff_hot and 56.8 deg at ff_cold
  (59.0 and 62.4 deg on the schematic), with settling 136.5 ns at ss_hot (loop and settle benches,
  build/dev/core/x0all and build/dev/core/s0all). The target was 57 deg on both views, settling 145 ns.
- Cause: the no-row crossover (36 MHz at ff_hot) sits close to the output pole. With 214 uA in
  M5 at full scale, gm5 is 3.0 mS at ff_hot: p2 ~ gm5 Cc / (C_N2 C_L + Cc (C_N2 + C_L)) ~ 110 MHz
  with C_L ~ 2.6 pF, Cc ~ 0.4 pF, C_N2 ~ 0.25 pF, and R_Z (5.9 kOhm at res low) puts its zero near 70
  MHz and its R_Z C_N2 pole near 100 MHz. The extraction costs 5.4 deg at ff_hot on top. Zeroing
  the extracted capacitors on a net's set gave back: F1, F2 3.7 deg, N1 3.6, TS 2.2, P3, P4 1.2, N2
  1.1, all of them 6.6; those on OUT and XZ help (OUT-XZ adds 22 fF to Cc). What-if runs on the
  edited extracted netlist, build/dev/core/explore.
- The other levers, same runs: Cc 16 x 16 um gave 63.9 deg but 162 ns; R_Z alone has an optimum
  near 45 um (57.7 deg, 140.6 ns), but with 40 um and more current the ss_cold margin fell to 56.7
  deg (R_Z high and cold: the zero lifts the gain until the R_Z C_N2 pole crosses); a wider M5 adds
  C_N2 and loses phase; C_F 32 x 32 um gave 1.6 deg more for 147 ns. Second-stage current leaves the
  settling alone (it is set by gm1/Cc and R_F C_F with all rows on): 1.6 x gave +3.6 deg, 2 x +4.9.
- Fix: M6 76 x MB2 (W = 988 um, 38 fingers of 26 um; ~730 uA, gm5 5.9 mS at ff_hot), M5 as it
  was; R_Z 30 to 34.5 um (about 8 kOhm; three 11.5 um strips in the layout); Cc, C_F and the first
  stage unchanged. With R_Z 34 um, 0.85 x R_Z at ff_hot keeps 57.9 deg and 1.15 x at ss_cold 65.1
  deg (what-if).
- Result (build/dev/core/final_x extracted, build/dev/core/final_s schematic; SIGNOFF PASS of
  signoff/dubcol_core.toml in build/dev/core/signoff):

| corner | no-row margin, extracted | schematic | all-rows margin, extracted | settling, extracted | loop gain, extracted | headroom, extracted |
|---|---|---|---|---|---|---|
| tt | 71.6 deg | 78.0 deg | 108.5 deg | 101.7 ns | 80.1 dB | 132.2 mV |
| ss_cold | 74.7 | 80.5 | 115.0 | 122.8 | 79.0 | 143.9 |
| ss_hot | 76.8 | 82.4 | 109.6 | 138.9 | 75.2 | 88.4 |
| ff_cold | 63.1 | 69.1 | 102.8 | 74.3 | 80.7 | 110.5 |
| ff_hot | 60.1 | 65.8 | 99.2 | 84.3 | 78.4 | 51.5 |

- Trim reach 22.0 mV at ss_cold, largest step 1.18 mV at ff_hot, trim_supply shift 0.42 to 0.48
  mV (0.40 to 0.46 mV before, schematic what-if) (build/dev/core/final_x). Cost: the power row is
  1.65 mW at tt against 0.87 mW (build/dev/core/x1b, limit 2.5 mW). MPC4's headroom at ss_hot fell
  from 155 to 88 mV (N2 rises with Vgs5); the least headroom is still MPC3's 51.5 mV at ff_hot,
  which this change does not touch.
