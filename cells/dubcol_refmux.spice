.subckt dubcol_refmux VDD VSS CAL T1 REF Y
* CAL COMPLEMENT
XMIP calb CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum-length inverter, drives only two switch gates
XMIN calb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ inverter pull-down
* REF TO Y IN CALIBRATION
* At 0.4 V the NMOS does the work; the PMOS half is kept so the charge split stays symmetric.
XMRN Y CAL REF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1 kOhm at 0.4 V, negligible next to the 0.5 pF (0.5 ns)
XMRP Y calb REF VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low-Vt PMOS half of the gate (conducts a little at 0.4 V), balances the NMOS charge injection
* T1 TO Y WHILE READING
XMTN Y calb T1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1 kOhm in series with the 3.3 kOhm below T1
XMTP Y CAL T1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS half, as above
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF, the same decoupling as a ladder tap
.ends dubcol_refmux
