.subckt dubcol_cmp_p VDD VSS CLK INP INN Q VB
* ---- CLOCK COMPLEMENT
XMCP clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one tail and four reset gates
XMCN clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- PREAMPLIFIER
* INP > INN: oP low, oN high
XMTL cs VB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ 9 uA: 4.5 times the core's 2 uA BIASP diode (same L); 1.5 times the tail at two thirds of the load keeps the output level and gain and cuts the pole (D1)
XM1 oP INP cs VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ WL = 128 um^2: 1.36 mV pair sigma, most of the offset; low Vt for headroom at 0.79 V, 1.62 V; area costs INP capacitance (1.7 fF/um^2)
XM2 oN INN cs VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ same as XM1
XRL1 oP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=133  $ 133 kOhm: 0.6 V at 4.5 uA, gain 7, which divides the StrongARM's share; residue at the 10 MS/s strobe 1.5 mV at ss_hot against 6.7 at 200 kOhm and 6 uA
XRL2 oN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=133  $ same as XRL1
XCP oP VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ 40 fF: holds the StrongARM gates and the tap against the StrongARM's kick (20 fF: 3.0 mV kick at ff_hot); preamp tau about 11 ns (tt) with 133 kOhm
XCN oN VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ same as XCP
* ---- STRONGARM
* PMOS, inputs at the preamplifier outputs (0.4 to 0.7 V); the lower gate wins and Z1 rises when INP > INN
XMT cs2 clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak: a slow integration lets the input difference build before the latch engages
XMS1 d1 oP cs2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low Vt: a regular device is barely on with its gate at 0.5 V at ss_cold (26 ns decisions); 5.4 mV pair sigma, /7 by the preamplifier
XMS2 d2 oN cs2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as XMS1
* Neutralising dummies: half an input device from each gate to the other side's D node (S and D
* both on D), so the D nodes' swing reaches the preamplifier outputs as common mode only.
XMD1 d2 oP d2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cancels XMS1's Cgd (oP-d1) with oP-d2
XMD2 d1 oN d1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cancels XMS2's Cgd (oN-d2) with oN-d1
XMP3 z1 z2 d1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ L = 0.3: half the Vt mismatch of minimum length, still ns regeneration
XMP4 z2 z1 d2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XMP3
XMN5 z1 z2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L = 0.3 for matching
XMN6 z2 z1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMN5
XMR1 z1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reset, CLK low
XMR2 z2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR3 d1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR4 d2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- BUFFERS
* Equal, state-independent loads on Z1 and Z2: an SR latch hung on them directly loads the two
* sides differently with Q, which outweighs a 0.5 mV input and keeps the old state.
XMI1P zb1 z1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ small: Z1 stays light for fast regeneration
XMI1N zb1 z1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2P zb2 z2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2N zb2 z2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ---- NAND SR LATCH
* ZB1 low sets Q, ZB2 low resets it; both high (reset phase) hold
XMLA1 Q zb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLA2 Q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLA3 Q zb1 la VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stacked: twice the width
XMLA4 la qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLB1 qb zb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLB2 qb Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLB3 qb zb2 lb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLB4 lb Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dubcol_cmp_p
