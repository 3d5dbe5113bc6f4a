.subckt dubcol_array VSS BL SL WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
* The bench's column, not product IP: a weight-1 cell is 1 MOhm || 20.41 kOhm = 20.0 kOhm.
* Access devices W = 20 um (5 x 4 um): R_on 67 Ohm at ss_hot, 1.62 V, against 80 Ohm (84 Ohm at 16 um).
* row 1
Roff1 BL d1 1e6
Ron1 BL s1 20.41e3
Bsw1 s1 d1 I = V(s1,d1) * dubcol_g(V(W1,VSS))
XMA1 d1 WL1 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 2
Roff2 BL d2 1e6
Ron2 BL s2 20.41e3
Bsw2 s2 d2 I = V(s2,d2) * dubcol_g(V(W2,VSS))
XMA2 d2 WL2 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 3
Roff3 BL d3 1e6
Ron3 BL s3 20.41e3
Bsw3 s3 d3 I = V(s3,d3) * dubcol_g(V(W3,VSS))
XMA3 d3 WL3 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 4
Roff4 BL d4 1e6
Ron4 BL s4 20.41e3
Bsw4 s4 d4 I = V(s4,d4) * dubcol_g(V(W4,VSS))
XMA4 d4 WL4 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 5
Roff5 BL d5 1e6
Ron5 BL s5 20.41e3
Bsw5 s5 d5 I = V(s5,d5) * dubcol_g(V(W5,VSS))
XMA5 d5 WL5 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 6
Roff6 BL d6 1e6
Ron6 BL s6 20.41e3
Bsw6 s6 d6 I = V(s6,d6) * dubcol_g(V(W6,VSS))
XMA6 d6 WL6 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 7
Roff7 BL d7 1e6
Ron7 BL s7 20.41e3
Bsw7 s7 d7 I = V(s7,d7) * dubcol_g(V(W7,VSS))
XMA7 d7 WL7 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 8
Roff8 BL d8 1e6
Ron8 BL s8 20.41e3
Bsw8 s8 d8 I = V(s8,d8) * dubcol_g(V(W8,VSS))
XMA8 d8 WL8 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 9
Roff9 BL d9 1e6
Ron9 BL s9 20.41e3
Bsw9 s9 d9 I = V(s9,d9) * dubcol_g(V(W9,VSS))
XMA9 d9 WL9 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 10
Roff10 BL d10 1e6
Ron10 BL s10 20.41e3
Bsw10 s10 d10 I = V(s10,d10) * dubcol_g(V(W10,VSS))
XMA10 d10 WL10 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 11
Roff11 BL d11 1e6
Ron11 BL s11 20.41e3
Bsw11 s11 d11 I = V(s11,d11) * dubcol_g(V(W11,VSS))
XMA11 d11 WL11 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 12
Roff12 BL d12 1e6
Ron12 BL s12 20.41e3
Bsw12 s12 d12 I = V(s12,d12) * dubcol_g(V(W12,VSS))
XMA12 d12 WL12 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 13
Roff13 BL d13 1e6
Ron13 BL s13 20.41e3
Bsw13 s13 d13 I = V(s13,d13) * dubcol_g(V(W13,VSS))
XMA13 d13 WL13 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 14
Roff14 BL d14 1e6
Ron14 BL s14 20.41e3
Bsw14 s14 d14 I = V(s14,d14) * dubcol_g(V(W14,VSS))
XMA14 d14 WL14 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row 15
Roff15 BL d15 1e6
Ron15 BL s15 20.41e3
Bsw15 s15 d15 I = V(s15,d15) * dubcol_g(V(W15,VSS))
XMA15 d15 WL15 SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cbl BL VSS 30f  $ bitline wire
* Weight switch as a conductance of W (100 S at VDD, 1e-13 S at 0 V): a behavioural source,
* because ngspice's sw element stays open in .ac whatever its control.
.func dubcol_g(vw) {1e-13 + 100/(1 + exp(-(vw - 0.6)*100))}
.ends dubcol_array
