* dubcol_core: the drawn core of the dubcol read-out.
*   Two-stage Miller transimpedance amplifier. First stage: low-Vt PMOS input pair (M1 gate at
*   BL, M2 at REF) folded into NMOS sinks and NMOS cascodes, loaded by a cascoded low-Vt PMOS
*   mirror. DEVIATION from the plan's simple NMOS mirror load: a plain 5T stage gave only
*   ~24 dB (the short input devices' gds at 10 uA), and the loop gain with all rows on needs
*   ~60 dB from the first stage (the output is loaded by Rf and the column, noise gain 5.4).
*   The fold keeps the pair's drains at ~0.3 V so every device keeps headroom at 1.62 V.
*   Second stage: NMOS common source with a PMOS current-source load; Miller Cc (cap_mim_m3_1)
*   with a res_high_po nulling resistor.
*   Rf = 5 kOhm (two project units, FB to BL) with C_F across it; bias mirrored from IBIAS.
*   Trim DAC: TRIM5..TRIM1 binary cells of 16, 8, 4, 2, 1 unit sinks, TRIM0 a half unit; the
*   unit is a fixed fraction of the first-stage tail, from the same IBIAS mirror, so the
*   step (I_unit / gm1) follows gm1. Each cell steers its current either to the summing node
*   SUM (bit = 1) or to VDD (bit = 0), so its sink never turns off. TRIM6 steers SUM to the
*   diode side N1 of the PMOS load (TRIM6 = 1: OUT lower) or to the output side N2 (TRIM6 = 0:
*   OUT higher). Magnitude zero puts no current on SUM whatever TRIM6 is.
*   Calibration: 556 Ohm (Rf / 9: nine parallel pairs of the project unit) from BL to REF
*   through an NMOS switch driven by CAL.
* Units: sky130 scale 1e-6 (w, l in um). Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt dubcol_core VDD VSS BL REF OUT FB IBIAS CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ---------------------------------------------------------------- bias
* IBIAS: the bench pushes 10 uA into the pin; long diode (Vov ~ 0.2 V, strong inversion) so the
* fold sinks and the DAC units mirror it with little mismatch
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 10 uA sink (1:1 with MB0) feeding the PMOS bias diode
XMB1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* PMOS bias diode, 10 uA; L = 0.5 as the tail and the output load it feeds (ratio tracking)
XMB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS cascode bias: 5 uA (half of MB2) into a weak low-Vt diode (W/L ~ 1/10 of the cascodes'):
* VBNC = Vgs(cascode) + ~0.3 V puts the fold nodes F1, F2 at ~0.3 V, above the sinks' Vdsat
XMB3 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB4 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS cascode bias: 5 uA sink (half of MB0) out of a weak low-Vt PMOS diode: VBPC sits
* Vsg(cascode) + ~0.3 V below VDD, so the top mirror devices stay saturated
XMB5 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB6 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- first stage (folded cascode)
* tail 20 uA (2 x MB2): 10 uA a side puts the pair in moderate inversion (gm1 ~ 0.15 mS)
XMT TS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input pair, low-Vt (the 0.4 V common mode leaves headroom for the tail at 1.62 V);
* W*L = 20 um^2 a side for offset sigma ~ 2 mV; separate instances (independent mismatch)
XM1 F1 BL TS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 F2 REF TS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* fold sinks, 20 uA each (2 x MB0, same L): large area, their gm/gm1 ~ 1.5 adds ~0.6 mV sigma
XMN1 F1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN2 F2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* NMOS cascodes, 10 uA, low Vt, L = 1 for gm*ro ~ 150: isolate the fold nodes (A1 ~ 60 dB)
XMC1 N1 VBNC F1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2 N2 VBNC F2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* first-stage load: wide-swing cascoded PMOS mirror, diode side N1. Low-Vt keeps N1 high
* enough above F1 at 1.62 V. L = 1, Vov ~ 0.35 V: gm3/gm1 ~ 0.35 for offset, mirror pole ~ 200 MHz
XMP3 P3 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 P4 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC3 N1 VBPC P3 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC4 N2 VBPC P4 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------- second stage
* common source: ~265 uA at zero input, ~115 uA left at full scale; gm2 ~ 3.5 mS; L = 1 for ro
XM5 OUT N2 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
* current-source load, 30 x MB2: sources the 150 uA full-scale cell current plus the slewing
* current (>= 200 uA); Vov ~ 0.15 V so OUT reaches 1.32 V at 1.62 V
XM6 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.5 ad=43.5 as=43.5 pd=300.58 ps=300.58
* Miller compensation: Cc sets GBW = gm1 / (2 pi Cc) ~ 50 MHz
XCC XZ OUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* nulling resistor ~ 1/gm2: moves the right-half-plane zero out
XRZ N2 XZ VSS sky130_fd_pr__res_high_po w=1.41 l=1.5

* ---------------------------------------------------------------- feedback
* Rf = 5 kOhm: two project units (w = 1.41, l = 9.65, 2.5 kOhm each) in series
XRF1 FB RFM VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRF2 RFM BL VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
* C_F ~ 0.8 pF across Rf: cancels the Rf-with-bitline pole in the no-row loop with weights 1
* (bitline ~ 1 pF incl. the access drains; ff_cold margin 55.8 deg); R_F*C_F = 4 ns for settling
XCF FB BL sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------- calibration resistor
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
* switch on the REF side (its junctions sit behind the resistor, not on BL): R_sw <= 30 Ohm
* at ss_hot, 1.62 V, Vgs = 1.22 V
XMCAL XC CAL REF VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---------------------------------------------------------------- trim DAC
* complements of the digital inputs: minimum inverters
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
* unit sinks: identical unit devices (W = 0.6, L = 16, gate on the IBIAS diode: ~0.12 uA, a fixed
* fraction of the tail), one instance each so every unit mismatches independently (cell sigma
* grows as sqrt(units): 3 sigma MSB error ~ 0.2 step) and the binary ratios hold exactly (a wide
* device would carry more per unit width than the narrow unit: measured 0.91 against 0.68).
* TRIM5: 16 units, TRIM4: 8, TRIM3: 4, TRIM2: 2, TRIM1: 1; TRIM0: two units in series (half).
XD5_0 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_1 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_2 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_3 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_4 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_5 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_6 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_7 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_8 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_9 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_10 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_11 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_12 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_13 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_14 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD5_15 D5 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_0 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_1 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_2 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_3 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_4 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_5 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_6 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4_7 D4 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD3_0 D3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD3_1 D3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD3_2 D3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD3_3 D3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD2_0 D2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD2_1 D2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD1_0 D1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD0A D0 IBIAS D0M VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD0B D0M IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
* steering switches: minimum NMOS; bit = 1 -> SUM, bit = 0 -> VDD (the sink keeps flowing)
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
* polarity: TRIM6 = 1 pulls SUM from the diode side N1 (OUT lower), TRIM6 = 0 from N2 (higher)
XSPN N1 TRIM6 SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSPP N2 TRIM6B SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dubcol_core
