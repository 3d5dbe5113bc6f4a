* dubcol_ladder: reference ladder for the 15 comparators.
* Built of the project's resistor unit (res_high_po w=1.41 l=9.65, about 2.50 kOhm at tt), the same
* unit as the feedback resistor R_F (two units), so every tap tracks R_F over corners and temperature.
* REF (0.4 V) at the bottom; the bench reference current IREF (9.9 uA) is pushed into T15 and flows
* down to REF. Two units a step: 9.9 uA x 2 units = 49.5 mV x R_F/5 kOhm between adjacent taps.
* REF to T1 must be 32.5 mV = 1.3131 units: 1 unit + (3 units || a string of 5) = 1 + 1/3.2
* = 1.3125 units (32.48 mV, 0.02 mV low at tt, and it scales with R_F like the rest).
* Taps T1..T15: T_S = REF + (49.5 S - 17) mV x R_F/5 kOhm. Total 29.3 units, about 73 kOhm seen at T15.
* Each tap carries 0.5 pF of MIM decoupling to VSS (<= 1 pF: with 1 pF the slowest ladder mode,
* tau ~ 0.4 x 73 kOhm x 15 pF, leaves about 0.7 mV at DONE at ss_hot; 0.5 pF halves tau, see the
* ladder bench); kickback is cut inside the comparators, not here.
.subckt dubcol_ladder REF VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
* bottom section REF -> T1: 1 unit in series with (3 units in parallel with a 5-unit string)
XRB0 REF nb1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ the whole unit of the 1.3125-unit bottom section
XRBP0 nb1 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ one of three parallel units (conductance 3 of 3.2)
XRBP1 nb1 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ one of three parallel units (conductance 3 of 3.2)
XRBP2 nb1 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ one of three parallel units (conductance 3 of 3.2)
XRBS0 nb1 nb5a VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ 5-unit string (conductance 0.2 of 3.2)
XRBS1 nb5a nb5b VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ 5-unit string (conductance 0.2 of 3.2)
XRBS2 nb5b nb5c VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ 5-unit string (conductance 0.2 of 3.2)
XRBS3 nb5c nb5d VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ 5-unit string (conductance 0.2 of 3.2)
XRBS4 nb5d T1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ 5-unit string (conductance 0.2 of 3.2)
* two units between adjacent taps (49.5 mV at 9.9 uA and R_F = 5 kOhm)
XR1a T1 m1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T1->T2
XR1b m1 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T1->T2
XR2a T2 m2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T2->T3
XR2b m2 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T2->T3
XR3a T3 m3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T3->T4
XR3b m3 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T3->T4
XR4a T4 m4 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T4->T5
XR4b m4 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T4->T5
XR5a T5 m5 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T5->T6
XR5b m5 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T5->T6
XR6a T6 m6 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T6->T7
XR6b m6 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T6->T7
XR7a T7 m7 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T7->T8
XR7b m7 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T7->T8
XR8a T8 m8 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T8->T9
XR8b m8 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T8->T9
XR9a T9 m9 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T9->T10
XR9b m9 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T9->T10
XR10a T10 m10 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T10->T11
XR10b m10 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T10->T11
XR11a T11 m11 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T11->T12
XR11b m11 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T11->T12
XR12a T12 m12 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T12->T13
XR12b m12 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T12->T13
XR13a T13 m13 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T13->T14
XR13b m13 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T13->T14
XR14a T14 m14 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 1 of step T14->T15
XR14b m14 T15 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ unit 2 of step T14->T15
* tap decoupling: MIM 15.8 x 15.8 um, about 0.5 pF (<= 1 pF a tap so the ladder settles by DONE)
XC1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T1
XC2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T2
XC3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T3
XC4 T4 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T4
XC5 T5 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T5
XC6 T6 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T6
XC7 T7 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T7
XC8 T8 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T8
XC9 T9 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T9
XC10 T10 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T10
XC11 T11 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T11
XC12 T12 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T12
XC13 T13 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T13
XC14 T14 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T14
XC15 T15 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on T15
.ends dubcol_ladder
