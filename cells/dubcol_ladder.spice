.subckt dubcol_ladder VDD VSS REF IREF VB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 SNS

* REPLICA STRING
* IREF through 29.3125 R_F units (1 + 3 || 5 + 28) from REF: V(IREF) - V(REF) tracks R_F
XQB0 REF q0 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65  $ the R_F unit, 2.50 kOhm at tt
XQP0 q0 q1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQP1 q0 q1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQP2 q0 q1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQS0 q0 qs1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQS1 qs1 qs2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQS2 qs2 qs3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQS3 qs3 qs4 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQS4 qs4 q1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ1a q1 qm1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ1b qm1 q2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ2a q2 qm2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ2b qm2 q3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ3a q3 qm3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ3b qm3 q4 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ4a q4 qm4 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ4b qm4 q5 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ5a q5 qm5 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ5b qm5 q6 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ6a q6 qm6 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ6b qm6 q7 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ7a q7 qm7 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ7b qm7 q8 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ8a q8 qm8 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ8b qm8 q9 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ9a q9 qm9 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ9b qm9 q10 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ10a q10 qm10 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ10b qm10 q11 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ11a q11 qm11 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ11b qm11 q12 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ12a q12 qm12 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ12b qm12 q13 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ13a q13 qm13 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ13b qm13 q14 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ14a q14 qm14 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XQ14b qm14 IREF VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XCQ IREF VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF: filters the bench current

* TAP LADDER
* the same topology in 5.73 um units, about a quarter of the resistance: about 40 uA and a
* quarter of the source impedance at every tap; only its ratios set the taps
XRB0 REF b0 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XRP0 b0 T1 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XRP1 b0 T1 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XRP2 b0 T1 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XRS0 b0 bs1 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XRS1 bs1 bs2 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XRS2 bs2 bs3 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XRS3 bs3 bs4 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XRS4 bs4 T1 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR1a T1 m1 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR1b m1 T2 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR2a T2 m2 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR2b m2 T3 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR3a T3 m3 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR3b m3 T4 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR4a T4 m4 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR4b m4 T5 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR5a T5 m5 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR5b m5 T6 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR6a T6 m6 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR6b m6 T7 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR7a T7 m7 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR7b m7 T8 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR8a T8 m8 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR8b m8 T9 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR9a T9 m9 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR9b m9 T10 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR10a T10 m10 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR10b m10 T11 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR11a T11 m11 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR11b m11 T12 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR12a T12 m12 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR12b m12 T13 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR13a T13 m13 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR13b m13 T14 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR14a T14 m14 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65
XR14b m14 T15 VSS sky130_fd_pr__res_high_po w=5.73 l=9.65

* TAP DECOUPLING
XC1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF a tap, as comparator 1's reference
XC2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC4 T4 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC5 T5 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC6 T6 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC7 T7 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC8 T8 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC9 T9 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC10 T10 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC11 T11 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC12 T12 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC13 T13 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC14 T14 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC15 T15 VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* REGULATOR: T15 held at V(IREF)
* SNS is the regulator's sense input, joined to T15 in the top cell, so a loop probe can sit between
XMT tl VB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 uA on the core's NMOS line
XMA da SNS tl VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ WL = 160 um^2: the pair's offset lands on T15 whole
XMB G IREF tl VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XLA da da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ low Vt keeps the pair's Vds at 1.62 V; 36 um^2: the load's mismatch dominated the offset at 2/2 (2.4 mV sigma)
XLB G da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP T15 G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=88 l=2 ad=25.52 as=25.52 pd=176.58 ps=176.58  $ about 40 uA at the loads' current density, so G sits at the diode's level
XCC G T15 sky130_fd_pr__cap_mim_m3_1 w=38 l=38  $ Miller, about 3 pF: 66 to 70 deg at 1.0 to 1.3 MHz over the corners
.ends dubcol_ladder
