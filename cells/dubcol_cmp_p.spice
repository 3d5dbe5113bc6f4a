* dubcol_cmp_p: comparator for taps 1..7 (common mode 0.43-0.79 V), PMOS input.
* Q = 1 when INP > INN at CLK rising; Q held by an SR latch through the reset phase.
* Structure: static PMOS preamplifier (input isolation) -> PMOS StrongARM -> buffers -> NAND SR latch.
* The preamp keeps its input channels formed all the time, so the clocked stage never kicks the
* taps with channel charge; what reaches the inputs is a small common-mode kick through Cgd.
* Bias: a gate-at-VDD long NMOS stack sets about 0.5 uA, mirrored 1:6 into the preamp tail (about 2.8 uA).
* Each preamp output carries 30 fF: it holds the StrongARM's gates against their own Cgd kick.
* Measured (cmp bench; cmp_offset bench, 30 mismatch samples, the worse end of 0.43/0.79 V): decision 5.6 ns at tt,
* 9.6 ns at ss_cold for 0.5 mV; kick at a 72 kOhm / 0.5 pF tap <= 1.3 mV (ff); offset sigma 1.91 mV (tt), 2.00 (ss_cold), 2.27 (ss_hot);
* VDD power 6.9 uW at tt; INP input capacitance about 140 fF (CLK low).
.subckt dubcol_cmp_p VDD VSS CLK INP INN Q VB
* ---- clock complement (PMOS tail and NMOS resets)
XMCP clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter: drives one tail and four reset gates
XMCN clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ inverter pull-down
* ---- bias
XMTL cs VB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ preamp tail on the core's PMOS bias line: 3 uA
* ---- preamp: low-Vt PMOS pair, resistor loads to VSS. INP > INN: oP low, oN high
XM1 oP INP cs VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ INP device: WL = 80 um^2, Pelgrom 1.41 x 10.9 / sqrt(80) = 1.72 mV pair sigma; W/L = 20 for weak inversion (gm/I); low Vt for headroom at 0.79 V, 1.62 V
XM2 oN INN cs VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ INN device, same
XRL1 oP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300  $ load 300 kOhm: about 1.2 uA gives 0.37 V, gain 6 (the StrongARM's offset divided by it); poly matches to 0.2 %
XRL2 oN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300  $ load, same
XCP oP VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9  $ 30 fF: holds the StrongARM gates against their common-mode kick; preamp tau = 300k x 45 fF = 13 ns
XCN oN VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9  $ 30 fF, same
* ---- PMOS StrongARM (inputs at the preamp outputs, about 0.25-0.5 V). The lower gate (oP when INP > INN) wins: Z1 rises
XMT cs2 clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clocked tail, kept weak: a slower integration phase lets the input difference build before the latch engages
XMS1 d1 oP cs2 VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regular Vt (gates near 0.3 V); WL = 4: 4.1 mV pair sigma, /6 by the preamp
XMS2 d2 oN cs2 VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ other input, same
* neutralising dummies: a MOS capacitor from each input's gate to the other side's D node, half the
* input's area (S and D both on D): it copies the input's Cgd in saturation (overlaps) and in triode
* (half the channel), so the D nodes' swing reaches the preamp outputs as common mode only.
XMD1 d2 oP d2 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cancels XMS1's Cgd (oP-d1) with oP-d2
XMD2 d1 oN d1 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cancels XMS2's Cgd (oN-d2) with oN-d1
XMP3 z1 z2 d1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cross-coupled PMOS; L = 0.3 halves its Vt mismatch against minimum length, still ns regeneration
XMP4 z2 z1 d2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cross-coupled PMOS
XMN5 z1 z2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled NMOS, L = 0.3 for matching
XMN6 z2 z1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled NMOS
XMR1 z1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reset Z1 low while CLK is low
XMR2 z2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reset Z2
XMR3 d1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reset D1
XMR4 d2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reset D2
* ---- buffers: equal, state-independent loads on Z1 and Z2 (an SR latch hung on them directly loads
* the two sides differently with Q, which outweighed a 0.5 mV input and kept the old state)
XMI1P zb1 z1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ inverter on Z1, small: Z1 stays light for fast regeneration
XMI1N zb1 z1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter on Z1
XMI2P zb2 z2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ inverter on Z2, same
XMI2N zb2 z2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter on Z2
* ---- NAND SR latch: ZB1 low (Z1 rose: INP > INN) sets Q, ZB2 low resets; both high (reset phase) holds
XMLA1 Q zb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ NAND(ZB1, QB) pull-up
XMLA2 Q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ pull-up
XMLA3 Q zb1 la VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stacked pull-down
XMLA4 la qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stacked pull-down
XMLB1 qb zb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ NAND(ZB2, Q)
XMLB2 qb Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ pull-up
XMLB3 qb zb2 lb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stacked pull-down
XMLB4 lb Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stacked pull-down
.ends dubcol_cmp_p
