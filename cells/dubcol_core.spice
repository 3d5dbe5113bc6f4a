.subckt dubcol_core VDD VSS BL REF OUT FB IBIAS CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIASP BIASN RATE

* BIAS
* 10 uA in; long, so the sinks and DAC units that mirror it match
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 10 uA into the PMOS bias diode
XMB1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* L = 1 as the tail and M6 (ratio tracking); W = 13: Vdsat of M6 ~0.16 V
XMB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
* NMOS cascode bias: VBNC = Vgs(cascode) + ~0.3 V puts F1, F2 above the sinks' Vdsat; both
* devices are low-Vt NMOS, so the fold nodes track the sinks over the corners
* 5 uA
XMB3 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
* weak diode, W/L ~ 1/10 of the cascodes'
XMB4 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS cascode bias: the gate sits I_B*R_B below a replica of the mirror's gate. I_B is the Vsg
* of a low-Vt PMOS across R_S, a string of the same units as R_B, so the drop, 0.4 Vsg, does not
* follow the sheet (the window's split did, with I_B from IBIAS). 0.4 Vsg centres P3 at the corners
* with the least window (ff, 85 C and fs, 1.62 V, 85 C).
* replica: one mirror unit (MP3 is two) at the same current density, 5 uA of its own
XMB6 VBPR VBPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 VBPR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* R_S: fifteen units from VDD; MR1 holds its own Vsg across them, MR2 passes I_B (5-7 uA)
XRS1 VDD RS1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS4 RS3 RS4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS5 RS4 RS5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS6 RS5 RS6 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS7 RS6 RS7 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS8 RS7 RS8 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS9 RS8 RS9 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS10 RS9 RS10 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS11 RS10 RS11 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS12 RS11 RS12 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS13 RS12 RS13 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS14 RS13 RS14 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRS15 RS14 SR VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
* 5 uA at W/L = 2: in strong inversion its Vsg moves least between the corners that bound the
* drop (ff and 85 C, ss and 85 C), and it leaves MR2 and MR0 their headroom at 1.62 V, 0 C
XMR1 DR SR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* also the loop's start-up: it pulls DR low while no current flows
XMR0 DR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wide, in weak inversion, in a well of its own on SR: a small Vsg keeps DR above MR0's Vdsat
XMR2 RN DR SR SR sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMRN RN RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* I_B in and out of R_B, so the replica carries its own 5 uA alone
XMRB VBPC RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRM RP RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRP RP RP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRT VBPR RP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* R_B: six units, 0.4 R_S
XRB1 VBPR RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.75
XRB6 RB5 VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=9.75

* BIAS LINES OUT
* 2 uA diodes at 1 uA/um: a comparator or ladder tail of width k x 2 um (same L) carries k x 2 uA
XMB7 BIASP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB8 BIASP BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB9 BIASN BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB10 BIASN BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIRST STAGE (FOLDED CASCODE)
* 20 uA: 10 uA a side, pair in moderate inversion (gm1 ~ 0.13 mS); two MB2 units as drawn
* (one W = 26 device: 2.5 % less current, the model's width terms)
XMTA TS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMTB TS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
* Input pair: separate instances so each side mismatches on its own. Its own well, tied to TS:
* with the body at VDD, gm1 and so the trim step moved 4 % from 1.62 to 1.98 V.
* low Vt: headroom for the tail at 1.62 V; L = 1: 3x the fold-node resistance of L = 0.5
XM1 F1 BL TS TS sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* W*L = 40 um^2: offset sigma 2.5 mV before trim
XM2 F2 REF TS TS sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 20 uA (2 x MB0, same L); large area, gm/gm1 ~ 1.5
XMN1 F1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* as MN1
XMN2 F2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* low Vt, L = 1: gm*ro 70-100; L = 2 put the fold pole near 90 MHz
XMC1 N1 VBNC F1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* as MC1
XMC2 N2 VBNC F2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Wide-swing cascoded mirror, diode side N1. The window that the mirror and its cascode share
* is Vsg - Vdsat(mirror) - Vdsat(cascode), least at 85 C with fast PMOS or slow PMOS at 1.62 V.
* L = 2.5: Vsg - Vdsat grows with the overdrive, 22 mV more window than L = 2 at fs, 1.62 V,
* 85 C; longer lowers N1 and P4 against the NMOS cascodes and N2. Two 2/2.5 units a side as
* drawn; the replica is one.
XMP3A P3 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3B P3 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as MP3
XMP4A P4 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4B P4 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* near weak inversion: Vdsat 0.11 V at ff_hot against 0.24 V at W = 10, L = 1
XMPC3 N1 VBPC P3 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.75 ad=11.6 as=11.6 pd=80.58 ps=80.58
* L = 0.75: L = 1 gave +1.4 dB but -1.7 deg (P3, P4 poles)
XMPC4 N2 VBPC P4 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.75 ad=11.6 as=11.6 pd=80.58 ps=80.58

* SECOND STAGE
* ~730 uA at zero input, ~580 uA at full scale; L = 0.5: a quarter of the gate of W = 100, L = 1
XM5 OUT N2 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 76 x MB2, ~730 uA: twice gm5, output pole ~2x higher; OUT to 1.32 V at 1.62 V; 1.3 mW at tt
XM6 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=988 l=1 ad=286.52 as=286.52 pd=1976.58 ps=1976.58
* Miller compensation; the nulling resistor's zero sits near the output pole. Cc is 14 x 14 um
* at 5 MS/s (~0.4 pF: no-row margin at ff_hot with 50 % more comparator load); at 10 MS/s the
* noise-gain floor holds the no-row margin and part A alone gives 4x the GBW.
XCCA XZ OUT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 7^2 + 12.1^2 = 14^2; open, its lower plate floats on XZ
XCCB XZ YC sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* Transmission gate on the OUT side: OUT sits at 0.4 V with no row on, where the margin is least,
* and the NMOS conducts best; on the XZ side (Vgs5, 0.8 V at ss_cold) neither device did.
XMSC YC RATEB OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSCP YC RATE OUT VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ~8 kOhm: zero below the output pole; 40 um lost 15 deg at ss_cold (Rz C_N2 pole)
XRZ N2 XZ VSS sky130_fd_pr__res_high_po w=1.41 l=34.5

* FEEDBACK
* Rf = 5 kOhm: two project units (2.5 kOhm each) in series
XRF1 FB RFM VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRF2 RFM BL VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
* C_F ~1.6 pF at 5 MS/s: closes up the Rf-with-bitline pole with no row on; adds R_F*C_F ~ 8-10 ns
* to settling. At 10 MS/s part A alone (R_F*C_F ~3 ns): the floor moves that pole up fivefold.
XCFA FB BL sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 16^2 + 23^2 = 28^2
XCFB FB YF sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* ~0.12 kOhm at ss_hot: its pole with C_FB above 1 GHz
XMSF YF RATEB BL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NOISE-GAIN FLOOR (10 MS/s)
* two project units in parallel, R_F / 4: noise gain 5 with no row on, so the loop keeps its margin
* at 4x the GBW (R_F / 2 with 2.4x: 0.1 LSB left at the read at ss_hot)
XRFLA BL XFL VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRFLB BL XFL VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
* REF side, as the calibration switch; ~50 Ohm at ss_hot, two units as drawn
XMFLA XFL RATE REF VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFLB XFL RATE REF VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CALIBRATION RESISTOR
* Rf / 9 = 556 Ohm: nine parallel pairs of the project unit (tracks Rf); noise gain ~ 9.5
XRC1A BL RC1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC1B RC1 XC VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC2A BL RC2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC2B RC2 XC VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC3A BL RC3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC3B RC3 XC VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC4A BL RC4 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC4B RC4 XC VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC5A BL RC5 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC5B RC5 XC VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC6A BL RC6 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC6B RC6 XC VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC7A BL RC7 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC7B RC7 XC VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC8A BL RC8 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC8B RC8 XC VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC9A BL RC9 VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRC9B RC9 XC VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
* on the REF side, its junctions behind the resistor; R_sw <= 30 Ohm at ss_hot, 1.62 V
XMCAL XC CAL REF VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* TRIM DAC
* complements of the digital inputs
XIRN RATEB RATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIRP RATEB RATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI6N TRIM6B TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI6P TRIM6B TRIM6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI5N TRIM5B TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI5P TRIM5B TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI4N TRIM4B TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI4P TRIM4B TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI3N TRIM3B TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3P TRIM3B TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2N TRIM2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P TRIM2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1N TRIM1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1P TRIM1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI0N TRIM0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI0P TRIM0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Unit sinks: identical units, one instance each, so every unit mismatches on its own and the
* binary ratios hold (a wide device carries more per um than the narrow unit). The unit current is
* a fixed fraction of the tail, so the step (I_unit / gm1) follows gm1.
* ~0.12 uA; L = 14.8 (not 16): reach >= 21 mV at ss_cold
XD5_0 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_1 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_2 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_3 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_4 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_5 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_6 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_7 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_8 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_9 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_10 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_11 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_12 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_13 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_14 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_15 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_0 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_1 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_2 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_3 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_4 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_5 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_6 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_7 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD3_0 D3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD3_1 D3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD3_2 D3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD3_3 D3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD2_0 D2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD2_1 D2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD1_0 D1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
* half unit: two units in series
XD0A D0 IBIAS D0M VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD0B D0M IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
* steering: bit = 1 -> SUM, bit = 0 -> VDD, so the sink never turns off
XS5A SUM TRIM5 D5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS5B VDD TRIM5B D5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4A SUM TRIM4 D4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4B VDD TRIM4B D4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3A SUM TRIM3 D3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3B VDD TRIM3B D3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2A SUM TRIM2 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2B VDD TRIM2B D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1A SUM TRIM1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1B VDD TRIM1B D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS0A SUM TRIM0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS0B VDD TRIM0B D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* common cascode: keeps the units' ro off N1, N2; W = 4 lifts SUM, units >= 110 mV over Vdsat
XDC SUMC VBNC SUM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* polarity: TRIM6 = 1 pulls SUMC from the diode side N1 (OUT lower), TRIM6 = 0 from N2 (higher)
XSPN N1 TRIM6 SUMC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSPP N2 TRIM6B SUMC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dubcol_core
