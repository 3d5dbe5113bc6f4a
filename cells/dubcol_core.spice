* dubcol_core: the drawn core of the dubcol read-out.
*   Two-stage Miller transimpedance amplifier. First stage: low-Vt PMOS input pair (M1 gate at
*   BL, M2 at REF) folded into NMOS sinks and NMOS cascodes, loaded by a cascoded low-Vt PMOS
*   mirror. DEVIATION from the plan's simple NMOS mirror load: a plain 5T stage gave only
*   ~24 dB (the short input devices' gds at 10 uA), and the loop gain with all rows on needs
*   ~64 dB from the first stage (the output is loaded by Rf and the column, noise gain 5.4;
*   the second stage gives only gm5 * (Rf + R_column) ~ 24 dB there).
*   The fold keeps the pair's drains at ~0.3 V so every device keeps headroom at 1.62 V.
*   Second stage: NMOS common source with a PMOS current-source load; Miller Cc (cap_mim_m3_1)
*   with a res_high_po nulling resistor.
*   Rf = 5 kOhm (two project units, FB to BL) with C_F across it; bias mirrored from IBIAS.
*   Trim DAC: TRIM5..TRIM1 binary cells of 16, 8, 4, 2, 1 unit sinks, TRIM0 a half unit; the
*   unit is a fixed fraction of the first-stage tail, from the same IBIAS mirror, so the
*   step (I_unit / gm1) follows gm1. Each cell steers its current either to the summing node
*   SUM (bit = 1) or to VDD (bit = 0), so its sink never turns off. A common NMOS cascode (SUM to
*   SUMC) keeps the units' output resistance off the high-impedance node, and TRIM6 steers SUMC
*   to the diode side N1 of the PMOS load (TRIM6 = 1: OUT lower) or to the output side N2
*   (TRIM6 = 0: OUT higher). Magnitude zero puts no current on SUM whatever TRIM6 is.
*   Calibration: 556 Ohm (Rf / 9: nine parallel pairs of the project unit) from BL to REF
*   through an NMOS switch driven by CAL.
* Units: sky130 scale 1e-6 (w, l in um). Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt dubcol_core VDD VSS BL REF OUT FB IBIAS CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIASP BIASN

* ---------------------------------------------------------------- bias
* IBIAS: the bench pushes 10 uA into the pin; long diode (Vov ~ 0.2 V, strong inversion) so the
* fold sinks and the DAC units mirror it with little mismatch
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 10 uA sink (1:1 with MB0) feeding the PMOS bias diode
XMB1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* PMOS bias diode, 10 uA; L = 1 as the tail and the output load it feeds (ratio tracking);
* W = 13 (with MT, MB3, M6 scaled alike): Vdsat of M6 ~0.16 V, M6 keeps 0.19 V over it with
* OUT at 1.27 V at ss_hot (+0.5 dB against W = 10)
XMB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
* NMOS cascode bias: 5 uA (half of MB2) into a weak low-Vt diode (W/L ~ 1/10 of the cascodes'):
* VBNC = Vgs(cascode) + ~0.3 V puts the fold nodes F1, F2 at ~0.3 V, above the sinks' Vdsat
XMB3 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMB4 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS cascode bias: 5 uA sink (half of MB0) out of a weak low-Vt PMOS diode: VBPC sits
* Vsg(cascode) + ~0.5 V below VDD, so the top mirror devices keep >= 0.15 V over Vdsat at every
* corner and the output-side cascode MPC4 >= 0.22 V (W = 0.6: W = 0.42 starved MPC4 at ss_hot,
* gm*ro 19; W = 0.9 pushed the mirror devices to the triode edge; 0.6 against 0.7 gave the
* mirror 0.06 V more, +0.5 dB at ss_hot with OUT at 1.32 V)
XMB5 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB6 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ---------------------------------------------------------------- bias lines out
* 2 uA diodes at 1 uA/um: a comparator or ladder tail of width k x 2 um (same L) carries k x 2 uA
XMB7 BIASP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB8 BIASP BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB9 BIASN BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB10 BIASN BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- first stage (folded cascode)
* tail 20 uA (2 x MB2): 10 uA a side puts the pair in moderate inversion (gm1 ~ 0.14 mS);
* L = 1 (with MB2, MB3, M6) for the output current source's ro
XMT TS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
* input pair, low-Vt (the 0.4 V common mode leaves headroom for the tail at 1.62 V);
* L = 1: gds 2.1 uS against 7 uS at L = 0.5 triples the fold-node resistance (+8 dB of A1);
* W*L = 40 um^2 a side: offset sigma 2.5 mV before trim (30 mismatch samples at tt);
* separate instances (independent mismatch). L = 1.5 was tried: +0.9 dB, -3 deg, slower GBW
XM1 F1 BL TS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 F2 REF TS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* fold sinks, 20 uA each (2 x MB0, same L): large area, their gm/gm1 ~ 1.5 adds ~0.6 mV sigma
XMN1 F1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN2 F2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* NMOS cascodes, 10 uA, low Vt, L = 1: gm*ro 70-100 over corners. L = 2 (W = 20) gave +2 dB
* but its Cgs put the fold pole near 90 MHz (-9 deg no-row margin): kept short
XMC1 N1 VBNC F1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2 N2 VBNC F2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* first-stage load: wide-swing cascoded PMOS mirror, diode side N1. Low-Vt keeps N1 high
* enough above F1 at 1.62 V. W = 6, L = 1.5: Vdsat ~ 0.3 V (was 0.42 at W = 2, L = 1), which
* frees headroom for the output-side cascode, and ro x 1.5 (+2 dB of A1 at ss_hot, -5 deg).
* The diode-side cascode MPC3 sits at the triode edge at ff_hot (low-Vt Vsg leaves no room for
* two Vdsat): only a systematic offset (-0.6 mV at ff_hot), which the trim removes.
* PMOS cascodes: L = 1 (L = 1.5, W = 15 gave +1.7 dB but -4 deg: the P3/P4 pole)
XMP3 P3 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP4 P4 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC3 N1 VBPC P3 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC4 N2 VBPC P4 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------- second stage
* common source: ~350 uA at zero input, ~200 uA left at full scale (gm5 ~ 2.9 mS at ss_hot: the
* second-stage gain gm5 * (Rf + R_column) is what the 72 dB needs beside A1). L = 0.5, W = 80:
* a quarter of the gate capacitance of the first cut's W = 100, L = 1 at the same gm/Id, which
* moves the output pole up (+3 deg); its ro is irrelevant beside the Rf load
XM5 OUT N2 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* current-source load, 38 x MB2 (W = 494, ~350 uA): sources the 150 uA full-scale cell current and leaves
* ~200 uA in M5 at full scale (>= 200 uA of source), Vov ~ 0.16-0.18 V so OUT reaches 1.32 V at
* 1.62 V (0.17 V over Vdsat at ss_hot); L = 1 halves its gds against L = 0.5 (it is ~20 % of
* the output conductance at ss_hot). Sets most of the TIA power: 0.75 mW at tt
XM6 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=494 l=1 ad=143.26 as=143.26 pd=988.58 ps=988.58
* Miller compensation: 13 x 13 um (~0.34 pF): GBW ~ 45-60 MHz; the all-rows settling time
* constant is NG / (2 pi GBW) + R_F * C_F (15 x 15 gave 137 ns at ss_hot, 13 x 13 118 ns;
* 12 x 12 gives 107 ns but only 60 deg no-row margin at ff_hot)
XCC XZ OUT sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* nulling resistor ~ 6 kOhm >> 1/gm5 (~350 Ohm): a left-half-plane zero near 80 MHz that
* cancels the output pole: +5 deg a step from 0.35 k to 0.9, 1.8, 4 and 6 kOhm (no-row margin at
* ff_hot 52 -> 66 deg); its pole with the N2 capacitance stays above 130 MHz
XRZ N2 XZ VSS sky130_fd_pr__res_high_po w=1.41 l=26

* ---------------------------------------------------------------- feedback
* Rf = 5 kOhm: two project units (w = 1.41, l = 9.65, 2.5 kOhm each) in series
XRF1 FB RFM VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
XRF2 RFM BL VSS sky130_fd_pr__res_high_po w=1.41 l=9.65
* C_F ~ 1.6 pF (28 x 28 um) across Rf: the Rf-with-bitline pole and the Rf*C_F zero of the
* no-row loop with weights 1 close up (lag at crossover (C_F + C_BL) / C_F); 20 x 20 gave
* 5 deg less. It adds R_F * C_F ~ 8-10 ns to the all-rows settling time constant
XCF FB BL sky130_fd_pr__cap_mim_m3_1 w=28 l=28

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
* unit sinks: identical unit devices (W = 0.6, L = 14.8, gate on the IBIAS diode: ~0.12 uA, a fixed
* fraction of the tail), one instance each so every unit mismatches independently (cell sigma
* grows as sqrt(units): 3 sigma MSB error ~ 0.2 step) and the binary ratios hold exactly (a wide
* device would carry more per unit width than the narrow unit: measured 0.91 against 0.68).
* L = 14.8 (was 16): 8 % more unit current, so the reach keeps >= 1 mV over 20 mV at ss_cold
* (19.97 mV with L = 16 and the L = 1 pair); the step is then 0.70 mV (ss_cold) to 1.09 mV
* (ff_hot): the step follows gm1, which falls with temperature (weak inversion).
* TRIM5: 16 units, TRIM4: 8, TRIM3: 4, TRIM2: 2, TRIM1: 1; TRIM0: two units in series (half).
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
XD0A D0 IBIAS D0M VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD0B D0M IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=14.8 ad=0.174 as=0.174 pd=1.78 ps=1.78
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
* common cascode of the DAC (0 to 3.8 uA), gate on the fold cascodes' bias: the steering switches
* are in triode, so without it the on units' own ro loaded N2 directly (15 units cost 2 dB of
* loop gain at ss_hot, 1.32 V). Low Vt, W = 2, L = 1: SUM sits ~0.4 V (units saturated), SUMC
* follows N1 / N2 (>= 0.25 V over SUM)
XDC SUMC VBNC SUM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* polarity: TRIM6 = 1 pulls SUMC from the diode side N1 (OUT lower), TRIM6 = 0 from N2 (higher)
XSPN N1 TRIM6 SUMC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSPP N2 TRIM6B SUMC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dubcol_core
