# Core: phase margin with no row on and weights 1

- Seen: with the PMOS load at W = 4, L = 2 um the no-row margin was 44 deg (mirror pole near
  50 MHz); with W = 2, L = 1 um, 52 deg; with C_F = 0.1 pF across Rf, 44 to 52 deg (loop bench, tt
  and ff_cold).
- Cause: with no row on and weights 1, BL carries about 1 pF (input pair, calibration switch, wire,
  and the access devices' drains through the 20 kOhm cells): the Rf-with-bitline pole sits near the
  crossover.
- Fix: C_F = 20 x 20 um MIM (about 0.8 pF) across Rf: 59.9 deg at tt, 55.8 deg at ff_cold (schematic).
  Thin at ff_cold: to be rechecked on the extracted core.
