# Crossings

The five sign-off corners pair slow devices with low supply and fast devices with high supply.
We ran each block's shortest bench once, nominal (no mismatch), at the nine crossings of the
specification's ranges that those corners miss:

| crossing | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ff_lv_hot | ff | 1.62 V | 85 C | low |
| ss_hv_cold | ss | 1.98 V | 0 C | high |
| sf_lv_hot | sf | 1.62 V | 85 C | typical |
| fs_lv_hot | fs | 1.62 V | 85 C | typical |
| ss_rlow_hot | ss | 1.62 V | 85 C | low |
| ss_rlow_cold | ss | 1.62 V | 0 C | low |
| ff_rhigh_cold | ff | 1.98 V | 0 C | high |
| ff_rhigh_hot | ff | 1.98 V | 85 C | high |
| fs_lv_hot_rhigh | fs | 1.62 V | 85 C | high |

The runs are `make crossings` (benches/crossings.toml; signoff's tables in
build/crossings/table.md, one run folder a crossing under build/crossings/) with the core
extracted, at commit 3d95b62 (the circuits of this build). The figures below were printed from
the runs' values.csv; a missed figure is marked.

| row | bench | limit | ff_lv_hot | ss_hv_cold | sf_lv_hot | fs_lv_hot | ss_rlow_hot | ss_rlow_cold | ff_rhigh_cold | ff_rhigh_hot | fs_lv_hot_rhigh |
|---|---|---|---|---|---|---|---|---|---|---|---|
| codes_exact | column | ≤ 0 codes | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| level_error | column | ≤ 0.35 LSB | 0.0214 | 0.0558 | 0.0907 | 0.0275 | 0.0753 | 0.0603 | 0.0557 | 0.132 | 0.136 |
| threshold_margin | column | ≥ 0.25 LSB | 0.353 | 0.356 | 0.338 | 0.355 | 0.339 | 0.341 | 0.357 | 0.354 | 0.352 |
| ladder_at_done | column | ≤ 0.3 mV | 0.00358 | 0.000864 | 0.00112 | 0.00361 | 0.00179 | 0.000653 | 0.00143 | 0.00537 | 0.00793 |
| cal_time | cal | ≤ 4 us | 3.15 | 3.15 | 3.15 | 3.15 | 3.15 | 3.15 | 3.15 | 3.15 | 3.15 |
| cal_strobes_idle | cal | ≤ 0 toggles | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| settling | settle | ≤ 150 ns | 85.2 | 123 | 111 | 115 | 83.6 | 83.1 | 126 | 143 | 146 |
| pm_no_rows | loop | ≥ 55 deg | 57.5 | 77.5 | 68.2 | 66.8 | 59.4 | 63 | 76.8 | 74.1 | 74.5 |
| pm_all_rows | loop | ≥ 55 deg | 73.8 | 88.4 | 79.7 | 78.8 | 74.3 | 75.9 | 87.6 | 85.2 | 83.2 |
| loop_gain | loop | ≥ 72 dB | 75.2 | 83.4 | 77.2 | **71.8 missed** | 76.4 | 80.7 | 81.6 | 78.4 | **70.9 missed** |
| trim_range | trim | ≥ 20 mV | 36.3 | 21.6 | 33.9 | 29.2 | 26.7 | 22 | 29.9 | 35.8 | 29.2 |
| trim_step | trim | ≤ 1.3 mV | 1.2 | 0.706 | 1.12 | 0.955 | 0.88 | 0.723 | 0.982 | 1.18 | 0.955 |
| core_headroom | headroom | ≥ 50 mV | 79 | 155 | 93.1 | 51.8 | 71.5 | 64.6 | 110 | 74.2 | 51.7 |
| cmp_decision_p | cmp | ≤ 20 ns | 3.96 | 2.67 | 4.5 | 4.34 | 5.01 | 5.64 | 2.23 | 2.23 | 4.3 |
| cmp_decision_n | cmp | ≤ 20 ns | 2.12 | 1.35 | 2.12 | 2.86 | 2.92 | 2.64 | 1.01 | 1.13 | 3.14 |
| cmp_wrong | cmp | ≤ 0 decisions | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp_kick | cmp | ≤ 3 mV | 1.65 | 1.26 | 1.04 | 1.95 | 1.15 | 0.973 | 1.71 | **4.81 missed** | 2.73 |
| cmp_power | cmp | ≤ 200 uW | 139 | 165 | 134 | 136 | 134 | 128 | 169 | 181 | 135 |
| ladder_tap_error | ladder | ≤ 1 mV | 0.107 | 0.0165 | 0.0533 | 0.113 | 0.0435 | 0.0156 | 0.0481 | 0.121 | 0.103 |
| ladder_regulator_pm | ladder | ≥ 55 deg | 67.8 | 68.8 | 69.5 | 68.4 | 69.1 | 67.6 | 67.1 | 68.8 | 69.2 |
| ladder_settle | ladder | ≤ 0.3 mV | 1.21e-05 | 1.18e-05 | 1.45e-05 | 1.31e-05 | 1.8e-05 | 4.48e-05 | 2.8e-06 | 1.16e-05 | 7.96e-06 |
| ladder_kick_shift | column | ≤ 1 mV | 0.217 | 0.139 | 0.152 | 0.274 | 0.118 | 0.0913 | 0.202 | 0.51 | 0.319 |

The core's headroom now holds at every crossing: 51.8 mV at fs, 1.62 V, 85 C and 51.7 mV there
with resistors high, where the window that the PMOS mirror and its cascode share is least
(design note "Core: the cascode bias drop followed the resistor sheet"). The cascode drop no
longer follows the sheet, so the two resistor corners at fs agree within 0.1 mV, and ff, 1.98 V,
85 C with resistors high gives 74.2 mV (8.5 mV before).

Two rows miss, at three crossings, and stand in signoff/pending:

- loop_gain at fs, 1.62 V, 85 C: 71.8 dB, and 70.9 dB with resistors high, against 72 dB (72.5
  dB at fs before the mirror went to L = 2.5 um and the cascode bias changed). At the same
  crossings every code is exact, the level error is at most 0.136 LSB and the margin at least
  0.352 LSB: the row is a budget line (0.02 LSB of the level error), and 70.9 dB instead of 72 dB
  adds 0.03 mV at full scale, under 0.001 LSB.
- cmp_kick at ff, 1.98 V, 85 C with resistors and capacitors high: 4.81 mV against 3 mV (a
  crossing new to this run). The column's own figure there, ladder_kick_shift, is 0.51 mV
  against 1 mV, and every code is exact with 0.354 LSB of margin.
