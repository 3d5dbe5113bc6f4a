* dubcol_cmp_n: comparator for taps 8..15 (common mode 0.72-1.26 V), NMOS input.
* Q = 1 when INP > INN at CLK rising; Q held by an SR latch through the reset phase.
* Structure: static NMOS preamplifier (input isolation) -> StrongARM -> buffers -> NOR SR latch.
* The preamp keeps its input channels formed all the time, so the clocked stage never kicks the
* taps with channel charge: only a small common-mode kick reaches the inputs through the preamp
* input devices' Cgd, and since both preamp outputs see the same impedance it stays common mode.
* The preamp gain (I x R_L / (n Ut), 6.5 measured at tt) divides the StrongARM's own offset.
* Measured (cmp bench; cmp_offset bench, 30 mismatch samples, the worse end of 0.72/1.26 V): decision 0.85 ns at tt,
* 1.26 ns at ss_cold for 0.5 mV; kick at a 72 kOhm / 0.5 pF tap <= 1.3 mV (ff); offset sigma 3.19 mV (tt), 3.75 (ss_cold), 3.88 (ss_hot);
* VDD power 8.4 uW at tt; INP input capacitance about 60 fF (CLK low).
* Bias: a gate-grounded long PMOS sets about 0.8 uA, mirrored 1:4 into the preamp tail (about 3 uA).
* Each preamp output carries 30 fF: it holds the StrongARM's gates against their own Cgd kick
* (without it the falling D node drags its gate down and inverts the decision at 0.5 mV).
.subckt dubcol_cmp_n VDD VSS CLK INP INN Q VB
* ---- bias
XMTL cs VB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ preamp tail on the core's NMOS bias line: 3 uA
* ---- preamp: low-Vt pair (0.2 V over Vt at CM 0.72 V, ss_cold), resistor loads
XM1 oP INP cs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ INP device: WL = 20 um^2, Pelgrom 1.41 x 5.46 / sqrt(20) = 1.73 mV pair sigma; weak inversion for gm/I
XM2 oN INN cs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ INN device, same
XRL1 VDD oP VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ load 200 kOhm: about 1.7 uA gives 0.35 V, gain 6.5; poly matches to 0.2 %, far better than a PMOS load
XRL2 VDD oN VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ load, same
XCP oP VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9  $ 30 fF: holds the StrongARM gates against their common-mode kick; preamp tau = 200k x 45 fF = 9 ns
XCN oN VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9  $ 30 fF, same
* ---- StrongARM (inputs at the preamp outputs, about 1.3-1.5 V). INP > INN: oN high, oP low -> X1 falls
XMT cs2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clocked tail, kept weak: a slower integration phase lets the input difference build before the latch engages
XMS1 d1 oN cs2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regular Vt (gates at 1.3 V); WL = 1: 4.7 mV pair sigma, /6.5 by the preamp; W = 1 halves Cgd
XMS2 d2 oP cs2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ other input, same
* neutralising dummies: a MOS capacitor from each input's gate to the other side's D node, half the
* input's area (S and D both on D): it copies the input's Cgd in saturation (overlaps) and in triode
* (half the channel), so the D nodes' swing reaches the preamp outputs as common mode only.
XMD1 d2 oN d2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ cancels XMS1's Cgd (oN-d1) with oN-d2
XMD2 d1 oP d1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ cancels XMS2's Cgd (oP-d2) with oP-d1
XMN3 x1 x2 d1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled NMOS, minimum length for fast regeneration
XMN4 x2 x1 d2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled NMOS
XMP5 x1 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled PMOS
XMP6 x2 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled PMOS
XMR1 x1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reset X1 high while CLK is low
XMR2 x2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reset X2
XMR3 d1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reset D1 (no memory between strobes)
XMR4 d2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reset D2
* ---- buffers: equal, state-independent loads on X1 and X2 (an SR latch hung on them directly loads
* the two sides differently with Q, which outweighed a 0.5 mV input and kept the old state)
XMI1P xb1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ inverter on X1, small: X1 stays light for fast regeneration
XMI1N xb1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter on X1
XMI2P xb2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ inverter on X2, same
XMI2N xb2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter on X2
* ---- NOR SR latch: XB1 high (X1 fell: INP > INN) sets Q, XB2 high resets; both low (reset phase) holds
XMLA1 Q xb2 la VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ NOR(XB2, QB) stacked pull-up, twice the NMOS width
XMLA2 la qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ stacked pull-up
XMLA3 Q xb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pull-down
XMLA4 Q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pull-down
XMLB1 qb xb1 lb VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ NOR(XB1, Q)
XMLB2 lb Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ stacked pull-up
XMLB3 qb xb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pull-down
XMLB4 qb Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pull-down
.ends dubcol_cmp_n
