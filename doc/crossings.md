# Crossings

The five sign-off corners pair slow devices with low supply and fast devices with high supply.
We ran each block's shortest bench once, nominal (no mismatch), at the seven crossings of the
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

The runs are `make crossings` (benches/crossings.toml; signoff's tables in
build/crossings/table.md, one run folder a crossing under build/crossings/) with the core
extracted. The comparator bench was run again at all seven crossings after its measured window
moved past the bias start-up (design note "Comparator bench: bias lines still moving at the
first measured strobes"), in build/crossings/cmp-rerun; its rows below are from that run. The
figures were copied from the runs' values.csv.

| row | bench | limit | ff_lv_hot | ss_hv_cold | sf_lv_hot | fs_lv_hot | ss_rlow_hot | ss_rlow_cold | ff_rhigh_cold |
|---|---|---|---|---|---|---|---|---|---|
| codes_exact | column | ≤ 0 codes | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| level_error | column | ≤ 0.35 LSB | 0.0154 | 0.05 | 0.0914 | 0.0362 | 0.0769 | 0.0568 | 0.0523 |
| threshold_margin | column | ≥ 0.25 LSB | 0.355 | 0.354 | 0.337 | 0.354 | 0.338 | 0.342 | 0.355 |
| ladder_at_done | column | ≤ 0.3 mV | 0.00437 | 0.00611 | 0.0293 | 0.00491 | 0.00107 | 0.00585 | 0.00495 |
| cal_time | cal | ≤ 4 us | 3.15 | 3.15 | 3.15 | 3.15 | 3.15 | 3.15 | 3.15 |
| cal_strobes_idle | cal | ≤ 0 toggles | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| settling | settle | ≤ 150 ns | 85.5 | 121 | 110 | 114 | 82.6 | 73 | 125 |
| pm_no_rows | loop | ≥ 55 deg | 59.5 | 73.6 | 69.6 | 68.6 | 61.3 | 64.8 | 74.6 |
| pm_all_rows | loop | ≥ 55 deg | 98.5 | 117 | 106 | 103 | 99.6 | 103 | 115 |
| loop_gain | loop | ≥ 72 dB | 74.9 | 81.6 | 76.2 | 72.5 | 75.4 | 77.9 | 81 |
| trim_range | trim | ≥ 20 mV | 36.3 | 21.6 | 33.9 | 29.2 | 26.7 | 22 | 29.9 |
| trim_step | trim | ≤ 1.3 mV | 1.2 | 0.706 | 1.12 | 0.955 | 0.88 | 0.724 | 0.982 |
| core_headroom | headroom | ≥ 50 mV | 68.8 | 155 | 107 | **1.66 missed** | 67.2 | 80.7 | 110 |
| cmp_decision_p | cmp | ≤ 20 ns | 3.96 | 2.67 | 4.5 | 4.34 | 5.01 | 5.64 | 2.23 |
| cmp_decision_n | cmp | ≤ 20 ns | 2.12 | 1.35 | 2.12 | 2.86 | 2.92 | 2.64 | 1.01 |
| cmp_wrong | cmp | ≤ 0 decisions | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cmp_kick | cmp | ≤ 3 mV | 1.65 | 1.26 | 1.04 | 1.95 | 1.15 | 0.973 | 1.71 |
| cmp_power | cmp | ≤ 200 uW | 139 | 165 | 134 | 136 | 134 | 128 | 169 |
| ladder_tap_error | ladder | ≤ 1 mV | 0.109 | 0.0169 | 0.0516 | 0.113 | 0.0407 | 0.0131 | 0.0481 |
| ladder_regulator_pm | ladder | ≥ 55 deg | 67.8 | 68.8 | 69.5 | 68.4 | 69.1 | 67.6 | 67.1 |
| ladder_settle | ladder | ≤ 0.3 mV | 1.59e-05 | 5.89e-06 | 2.1e-05 | 8.84e-06 | 4.11e-06 | 5.68e-05 | 3.34e-05 |
| ladder_kick_shift | column | ≤ 1 mV | 0.214 | 0.138 | 0.156 | 0.268 | 0.117 | 0.0912 | 0.199 |

Every row holds at every crossing except the core's headroom at fs_lv_hot. There, the PMOS
cascode MPC3 on the mirror's diode side has 1.7 mV of Vds over Vdsat. The cascodes and the
mirror share a window of about Vsg(mirror) - Vdsat(mirror) - Vdsat(cascode). With slow PMOS at
1.62 V and 85 C the low-Vt mirror (two 2/2 um units at 10 uA) runs at a large Vdsat, so the
window is only about 93 mV, and the replica bias puts 91 mV of it on the mirror (MP3) and
2 mV on the cascode. Centring P3 there would leave about 46 mV each side, still under the
50 mV row, so a bias shift alone does not mend it. The amplifier still works at that crossing:
loop gain 72.5 dB with all rows on, no-row phase margin 68.6 deg, settling 114 ns, every code
exact. The case stays open in signoff/pending (key crossing-fs_lv_hot-headroom). The mend needs
a window that is wide at fs as well as at ff. A wider mirror lowers its Vdsat at fs but costs
40 mV of the window at ff_hot (the mirror's size comment), so the mirror and its replica have to
be chosen again, and the core drawn and extracted again with them.
