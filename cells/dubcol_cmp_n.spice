.subckt dubcol_cmp_n VDD VSS CLK INP INN Q VB
* ---- PREAMPLIFIER
* INP > INN: oP low, oN high
XMTL cs VB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 5 uA: 2.5 times the core's 2 uA BIASN diode (same L)
XM1 oP INP cs VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ WL = 30 um^2: 1.41 mV pair sigma, most of the offset; low Vt for headroom at 0.72 V, ss_cold
XM2 oN INN cs VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ same as XM1
XRL1 VDD oP VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ 200 kOhm: 0.5 V at 2.5 uA, gain 10, which divides the StrongARM's offset
XRL2 VDD oN VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ same as XRL1
XCP oP VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9  $ 30 fF: holds the StrongARM gates against their own kick; preamp tau 9 ns (tt), 11 ns (ss_cold)
XCN oN VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9  $ same as XCP
* ---- STRONGARM
* NMOS, inputs at the preamplifier outputs (1.1 to 1.5 V); INP > INN: oN high, X1 falls
XMT cs2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak: a slow integration lets the input difference build before the latch engages
XMS1 d1 oN cs2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4.7 mV pair sigma, /10 by the preamplifier; W = 2 doubled the tap kick at ff_cold (3.3 mV)
XMS2 d2 oP cs2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMS1
* Neutralising dummies: half an input device from each gate to the other side's D node (S and D
* both on D), so the D nodes' swing reaches the preamplifier outputs as common mode only.
XMD1 d2 oN d2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ cancels XMS1's Cgd (oN-d1) with oN-d2
XMD2 d1 oP d1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ cancels XMS2's Cgd (oP-d2) with oP-d1
XMN3 x1 x2 d1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ L = 0.5: 3.4 mV Vt sigma against 8.7 at minimum size; decisions still within 3 ns
XMN4 x2 x1 d2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XMN3
XMP5 x1 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ L = 0.5: 5.9 mV Vt sigma against 15 at minimum size
XMP6 x2 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XMP5
XMR1 x1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reset, CLK low
XMR2 x2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 d1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ no memory between strobes
XMR4 d2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- BUFFERS
* Equal, state-independent loads on X1 and X2: an SR latch hung on them directly loads the two
* sides differently with Q, which outweighs a 0.5 mV input and keeps the old state.
XMI1P xb1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ small: X1 stays light for fast regeneration
XMI1N xb1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2P xb2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2N xb2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- NOR SR LATCH
* XB1 high sets Q, XB2 high resets it; both low (reset phase) hold
XMLA1 Q xb2 la VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ stacked: twice the NMOS width twice over
XMLA2 la qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMLA3 Q xb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLA4 Q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLB1 qb xb1 lb VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMLB2 lb Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMLB3 qb xb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLB4 qb Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dubcol_cmp_n
