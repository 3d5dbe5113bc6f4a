* dubcol comparator offset bench: separate comparators of each type at both ends of its range

* SUPPLY AND BIAS SOURCE
* DC from the start: the transient begins at the operating point, bias lines settled.
* The core in unity gain, trim code zero, CAL low: its BIASP and BIASN lines bias the tails.
Vdd vdd 0 {vdd}
Ibias 0 ibias 10u
Vref ref 0 0.4
Xcore vdd 0 bl ref out out ibias 0 0 0 0 0 0 0 0 biasp biasn dubcol_core

* CLOCK
* 5 MHz, 1 ns edges, strobes at 0.1 + 0.2 k us, k = 0..7
Vck clk 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)

* COMMON MODES
Vcm_plo cm_plo 0 0.43
Vcm_phi cm_phi 0 0.79
Vcm_nlo cm_nlo 0 0.72
Vcm_nhi cm_nhi 0 1.26

* SEARCH STEPS
* 80 ns after strobe k, a 10 ns window worth 8 mV / 2^k against the decision: each comparator's
* INP walks a binary search around its own threshold (ideal bench loop, not part of the IP).
Vamp amp 0 pwl(0 0 180n 0 181n 8m 190n 8m 191n 0 380n 0 381n 4m 390n 4m 391n 0 580n 0 581n 2m 590n 2m 591n 0 780n 0 781n 1m 790n 1m 791n 0 980n 0 981n 0.5m 990n 0.5m 991n 0 1180n 0 1181n 0.25m 1190n 0.25m 1191n 0 1380n 0 1381n 0.125m 1390n 0.125m 1391n 0)

.subckt search_p vdd clk cm amp vb inp q
* smooth in Q: a hard switch at VDD/2 chattered on an undecided Q and stopped the run
Bs 0 d I = -v(amp)*1e-4*tanh((v(q) - 0.5*v(vdd))/0.05)
Cs d 0 1p
Rs d 0 1T
Es inp cm d 0 1
Xc vdd 0 clk inp cm q vb dubcol_cmp_p
* a logic gate input
Cq q 0 5f
.ends search_p

.subckt search_n vdd clk cm amp vb inp q
Bs 0 d I = -v(amp)*1e-4*tanh((v(q) - 0.5*v(vdd))/0.05)
Cs d 0 1p
Rs d 0 1T
Es inp cm d 0 1
Xc vdd 0 clk inp cm q vb dubcol_cmp_n
Cq q 0 5f
.ends search_n

* COMPARATORS
* 30 separate instances at each end: each draws its own mismatch.
Xplo1 vdd clk cm_plo amp biasp i_plo1 q_plo1 search_p
Xplo2 vdd clk cm_plo amp biasp i_plo2 q_plo2 search_p
Xplo3 vdd clk cm_plo amp biasp i_plo3 q_plo3 search_p
Xplo4 vdd clk cm_plo amp biasp i_plo4 q_plo4 search_p
Xplo5 vdd clk cm_plo amp biasp i_plo5 q_plo5 search_p
Xplo6 vdd clk cm_plo amp biasp i_plo6 q_plo6 search_p
Xplo7 vdd clk cm_plo amp biasp i_plo7 q_plo7 search_p
Xplo8 vdd clk cm_plo amp biasp i_plo8 q_plo8 search_p
Xplo9 vdd clk cm_plo amp biasp i_plo9 q_plo9 search_p
Xplo10 vdd clk cm_plo amp biasp i_plo10 q_plo10 search_p
Xplo11 vdd clk cm_plo amp biasp i_plo11 q_plo11 search_p
Xplo12 vdd clk cm_plo amp biasp i_plo12 q_plo12 search_p
Xplo13 vdd clk cm_plo amp biasp i_plo13 q_plo13 search_p
Xplo14 vdd clk cm_plo amp biasp i_plo14 q_plo14 search_p
Xplo15 vdd clk cm_plo amp biasp i_plo15 q_plo15 search_p
Xplo16 vdd clk cm_plo amp biasp i_plo16 q_plo16 search_p
Xplo17 vdd clk cm_plo amp biasp i_plo17 q_plo17 search_p
Xplo18 vdd clk cm_plo amp biasp i_plo18 q_plo18 search_p
Xplo19 vdd clk cm_plo amp biasp i_plo19 q_plo19 search_p
Xplo20 vdd clk cm_plo amp biasp i_plo20 q_plo20 search_p
Xplo21 vdd clk cm_plo amp biasp i_plo21 q_plo21 search_p
Xplo22 vdd clk cm_plo amp biasp i_plo22 q_plo22 search_p
Xplo23 vdd clk cm_plo amp biasp i_plo23 q_plo23 search_p
Xplo24 vdd clk cm_plo amp biasp i_plo24 q_plo24 search_p
Xplo25 vdd clk cm_plo amp biasp i_plo25 q_plo25 search_p
Xplo26 vdd clk cm_plo amp biasp i_plo26 q_plo26 search_p
Xplo27 vdd clk cm_plo amp biasp i_plo27 q_plo27 search_p
Xplo28 vdd clk cm_plo amp biasp i_plo28 q_plo28 search_p
Xplo29 vdd clk cm_plo amp biasp i_plo29 q_plo29 search_p
Xplo30 vdd clk cm_plo amp biasp i_plo30 q_plo30 search_p
Xphi1 vdd clk cm_phi amp biasp i_phi1 q_phi1 search_p
Xphi2 vdd clk cm_phi amp biasp i_phi2 q_phi2 search_p
Xphi3 vdd clk cm_phi amp biasp i_phi3 q_phi3 search_p
Xphi4 vdd clk cm_phi amp biasp i_phi4 q_phi4 search_p
Xphi5 vdd clk cm_phi amp biasp i_phi5 q_phi5 search_p
Xphi6 vdd clk cm_phi amp biasp i_phi6 q_phi6 search_p
Xphi7 vdd clk cm_phi amp biasp i_phi7 q_phi7 search_p
Xphi8 vdd clk cm_phi amp biasp i_phi8 q_phi8 search_p
Xphi9 vdd clk cm_phi amp biasp i_phi9 q_phi9 search_p
Xphi10 vdd clk cm_phi amp biasp i_phi10 q_phi10 search_p
Xphi11 vdd clk cm_phi amp biasp i_phi11 q_phi11 search_p
Xphi12 vdd clk cm_phi amp biasp i_phi12 q_phi12 search_p
Xphi13 vdd clk cm_phi amp biasp i_phi13 q_phi13 search_p
Xphi14 vdd clk cm_phi amp biasp i_phi14 q_phi14 search_p
Xphi15 vdd clk cm_phi amp biasp i_phi15 q_phi15 search_p
Xphi16 vdd clk cm_phi amp biasp i_phi16 q_phi16 search_p
Xphi17 vdd clk cm_phi amp biasp i_phi17 q_phi17 search_p
Xphi18 vdd clk cm_phi amp biasp i_phi18 q_phi18 search_p
Xphi19 vdd clk cm_phi amp biasp i_phi19 q_phi19 search_p
Xphi20 vdd clk cm_phi amp biasp i_phi20 q_phi20 search_p
Xphi21 vdd clk cm_phi amp biasp i_phi21 q_phi21 search_p
Xphi22 vdd clk cm_phi amp biasp i_phi22 q_phi22 search_p
Xphi23 vdd clk cm_phi amp biasp i_phi23 q_phi23 search_p
Xphi24 vdd clk cm_phi amp biasp i_phi24 q_phi24 search_p
Xphi25 vdd clk cm_phi amp biasp i_phi25 q_phi25 search_p
Xphi26 vdd clk cm_phi amp biasp i_phi26 q_phi26 search_p
Xphi27 vdd clk cm_phi amp biasp i_phi27 q_phi27 search_p
Xphi28 vdd clk cm_phi amp biasp i_phi28 q_phi28 search_p
Xphi29 vdd clk cm_phi amp biasp i_phi29 q_phi29 search_p
Xphi30 vdd clk cm_phi amp biasp i_phi30 q_phi30 search_p
Xnlo1 vdd clk cm_nlo amp biasn i_nlo1 q_nlo1 search_n
Xnlo2 vdd clk cm_nlo amp biasn i_nlo2 q_nlo2 search_n
Xnlo3 vdd clk cm_nlo amp biasn i_nlo3 q_nlo3 search_n
Xnlo4 vdd clk cm_nlo amp biasn i_nlo4 q_nlo4 search_n
Xnlo5 vdd clk cm_nlo amp biasn i_nlo5 q_nlo5 search_n
Xnlo6 vdd clk cm_nlo amp biasn i_nlo6 q_nlo6 search_n
Xnlo7 vdd clk cm_nlo amp biasn i_nlo7 q_nlo7 search_n
Xnlo8 vdd clk cm_nlo amp biasn i_nlo8 q_nlo8 search_n
Xnlo9 vdd clk cm_nlo amp biasn i_nlo9 q_nlo9 search_n
Xnlo10 vdd clk cm_nlo amp biasn i_nlo10 q_nlo10 search_n
Xnlo11 vdd clk cm_nlo amp biasn i_nlo11 q_nlo11 search_n
Xnlo12 vdd clk cm_nlo amp biasn i_nlo12 q_nlo12 search_n
Xnlo13 vdd clk cm_nlo amp biasn i_nlo13 q_nlo13 search_n
Xnlo14 vdd clk cm_nlo amp biasn i_nlo14 q_nlo14 search_n
Xnlo15 vdd clk cm_nlo amp biasn i_nlo15 q_nlo15 search_n
Xnlo16 vdd clk cm_nlo amp biasn i_nlo16 q_nlo16 search_n
Xnlo17 vdd clk cm_nlo amp biasn i_nlo17 q_nlo17 search_n
Xnlo18 vdd clk cm_nlo amp biasn i_nlo18 q_nlo18 search_n
Xnlo19 vdd clk cm_nlo amp biasn i_nlo19 q_nlo19 search_n
Xnlo20 vdd clk cm_nlo amp biasn i_nlo20 q_nlo20 search_n
Xnlo21 vdd clk cm_nlo amp biasn i_nlo21 q_nlo21 search_n
Xnlo22 vdd clk cm_nlo amp biasn i_nlo22 q_nlo22 search_n
Xnlo23 vdd clk cm_nlo amp biasn i_nlo23 q_nlo23 search_n
Xnlo24 vdd clk cm_nlo amp biasn i_nlo24 q_nlo24 search_n
Xnlo25 vdd clk cm_nlo amp biasn i_nlo25 q_nlo25 search_n
Xnlo26 vdd clk cm_nlo amp biasn i_nlo26 q_nlo26 search_n
Xnlo27 vdd clk cm_nlo amp biasn i_nlo27 q_nlo27 search_n
Xnlo28 vdd clk cm_nlo amp biasn i_nlo28 q_nlo28 search_n
Xnlo29 vdd clk cm_nlo amp biasn i_nlo29 q_nlo29 search_n
Xnlo30 vdd clk cm_nlo amp biasn i_nlo30 q_nlo30 search_n
Xnhi1 vdd clk cm_nhi amp biasn i_nhi1 q_nhi1 search_n
Xnhi2 vdd clk cm_nhi amp biasn i_nhi2 q_nhi2 search_n
Xnhi3 vdd clk cm_nhi amp biasn i_nhi3 q_nhi3 search_n
Xnhi4 vdd clk cm_nhi amp biasn i_nhi4 q_nhi4 search_n
Xnhi5 vdd clk cm_nhi amp biasn i_nhi5 q_nhi5 search_n
Xnhi6 vdd clk cm_nhi amp biasn i_nhi6 q_nhi6 search_n
Xnhi7 vdd clk cm_nhi amp biasn i_nhi7 q_nhi7 search_n
Xnhi8 vdd clk cm_nhi amp biasn i_nhi8 q_nhi8 search_n
Xnhi9 vdd clk cm_nhi amp biasn i_nhi9 q_nhi9 search_n
Xnhi10 vdd clk cm_nhi amp biasn i_nhi10 q_nhi10 search_n
Xnhi11 vdd clk cm_nhi amp biasn i_nhi11 q_nhi11 search_n
Xnhi12 vdd clk cm_nhi amp biasn i_nhi12 q_nhi12 search_n
Xnhi13 vdd clk cm_nhi amp biasn i_nhi13 q_nhi13 search_n
Xnhi14 vdd clk cm_nhi amp biasn i_nhi14 q_nhi14 search_n
Xnhi15 vdd clk cm_nhi amp biasn i_nhi15 q_nhi15 search_n
Xnhi16 vdd clk cm_nhi amp biasn i_nhi16 q_nhi16 search_n
Xnhi17 vdd clk cm_nhi amp biasn i_nhi17 q_nhi17 search_n
Xnhi18 vdd clk cm_nhi amp biasn i_nhi18 q_nhi18 search_n
Xnhi19 vdd clk cm_nhi amp biasn i_nhi19 q_nhi19 search_n
Xnhi20 vdd clk cm_nhi amp biasn i_nhi20 q_nhi20 search_n
Xnhi21 vdd clk cm_nhi amp biasn i_nhi21 q_nhi21 search_n
Xnhi22 vdd clk cm_nhi amp biasn i_nhi22 q_nhi22 search_n
Xnhi23 vdd clk cm_nhi amp biasn i_nhi23 q_nhi23 search_n
Xnhi24 vdd clk cm_nhi amp biasn i_nhi24 q_nhi24 search_n
Xnhi25 vdd clk cm_nhi amp biasn i_nhi25 q_nhi25 search_n
Xnhi26 vdd clk cm_nhi amp biasn i_nhi26 q_nhi26 search_n
Xnhi27 vdd clk cm_nhi amp biasn i_nhi27 q_nhi27 search_n
Xnhi28 vdd clk cm_nhi amp biasn i_nhi28 q_nhi28 search_n
Xnhi29 vdd clk cm_nhi amp biasn i_nhi29 q_nhi29 search_n
Xnhi30 vdd clk cm_nhi amp biasn i_nhi30 q_nhi30 search_n

.control
set num_threads=1
option klu
save v(clk) v(vdd) v(biasp) v(biasn) v(cm_plo) v(cm_phi) v(cm_nlo) v(cm_nhi) v(i_plo1) v(i_plo2) v(i_plo3) v(i_plo4)
save v(i_plo5) v(i_plo6) v(i_plo7) v(i_plo8) v(i_plo9) v(i_plo10) v(i_plo11) v(i_plo12) v(i_plo13) v(i_plo14) v(i_plo15) v(i_plo16)
save v(i_plo17) v(i_plo18) v(i_plo19) v(i_plo20) v(i_plo21) v(i_plo22) v(i_plo23) v(i_plo24) v(i_plo25) v(i_plo26) v(i_plo27) v(i_plo28)
save v(i_plo29) v(i_plo30) v(q_plo1) v(q_plo2) v(q_plo3) v(q_plo4) v(q_plo5) v(q_plo6) v(q_plo7) v(q_plo8) v(q_plo9) v(q_plo10)
save v(q_plo11) v(q_plo12) v(q_plo13) v(q_plo14) v(q_plo15) v(q_plo16) v(q_plo17) v(q_plo18) v(q_plo19) v(q_plo20) v(q_plo21) v(q_plo22)
save v(q_plo23) v(q_plo24) v(q_plo25) v(q_plo26) v(q_plo27) v(q_plo28) v(q_plo29) v(q_plo30) v(i_phi1) v(i_phi2) v(i_phi3) v(i_phi4)
save v(i_phi5) v(i_phi6) v(i_phi7) v(i_phi8) v(i_phi9) v(i_phi10) v(i_phi11) v(i_phi12) v(i_phi13) v(i_phi14) v(i_phi15) v(i_phi16)
save v(i_phi17) v(i_phi18) v(i_phi19) v(i_phi20) v(i_phi21) v(i_phi22) v(i_phi23) v(i_phi24) v(i_phi25) v(i_phi26) v(i_phi27) v(i_phi28)
save v(i_phi29) v(i_phi30) v(q_phi1) v(q_phi2) v(q_phi3) v(q_phi4) v(q_phi5) v(q_phi6) v(q_phi7) v(q_phi8) v(q_phi9) v(q_phi10)
save v(q_phi11) v(q_phi12) v(q_phi13) v(q_phi14) v(q_phi15) v(q_phi16) v(q_phi17) v(q_phi18) v(q_phi19) v(q_phi20) v(q_phi21) v(q_phi22)
save v(q_phi23) v(q_phi24) v(q_phi25) v(q_phi26) v(q_phi27) v(q_phi28) v(q_phi29) v(q_phi30) v(i_nlo1) v(i_nlo2) v(i_nlo3) v(i_nlo4)
save v(i_nlo5) v(i_nlo6) v(i_nlo7) v(i_nlo8) v(i_nlo9) v(i_nlo10) v(i_nlo11) v(i_nlo12) v(i_nlo13) v(i_nlo14) v(i_nlo15) v(i_nlo16)
save v(i_nlo17) v(i_nlo18) v(i_nlo19) v(i_nlo20) v(i_nlo21) v(i_nlo22) v(i_nlo23) v(i_nlo24) v(i_nlo25) v(i_nlo26) v(i_nlo27) v(i_nlo28)
save v(i_nlo29) v(i_nlo30) v(q_nlo1) v(q_nlo2) v(q_nlo3) v(q_nlo4) v(q_nlo5) v(q_nlo6) v(q_nlo7) v(q_nlo8) v(q_nlo9) v(q_nlo10)
save v(q_nlo11) v(q_nlo12) v(q_nlo13) v(q_nlo14) v(q_nlo15) v(q_nlo16) v(q_nlo17) v(q_nlo18) v(q_nlo19) v(q_nlo20) v(q_nlo21) v(q_nlo22)
save v(q_nlo23) v(q_nlo24) v(q_nlo25) v(q_nlo26) v(q_nlo27) v(q_nlo28) v(q_nlo29) v(q_nlo30) v(i_nhi1) v(i_nhi2) v(i_nhi3) v(i_nhi4)
save v(i_nhi5) v(i_nhi6) v(i_nhi7) v(i_nhi8) v(i_nhi9) v(i_nhi10) v(i_nhi11) v(i_nhi12) v(i_nhi13) v(i_nhi14) v(i_nhi15) v(i_nhi16)
save v(i_nhi17) v(i_nhi18) v(i_nhi19) v(i_nhi20) v(i_nhi21) v(i_nhi22) v(i_nhi23) v(i_nhi24) v(i_nhi25) v(i_nhi26) v(i_nhi27) v(i_nhi28)
save v(i_nhi29) v(i_nhi30) v(q_nhi1) v(q_nhi2) v(q_nhi3) v(q_nhi4) v(q_nhi5) v(q_nhi6) v(q_nhi7) v(q_nhi8) v(q_nhi9) v(q_nhi10)
save v(q_nhi11) v(q_nhi12) v(q_nhi13) v(q_nhi14) v(q_nhi15) v(q_nhi16) v(q_nhi17) v(q_nhi18) v(q_nhi19) v(q_nhi20) v(q_nhi21) v(q_nhi22)
save v(q_nhi23) v(q_nhi24) v(q_nhi25) v(q_nhi26) v(q_nhi27) v(q_nhi28) v(q_nhi29) v(q_nhi30)
* Gear: trapezoidal steps ring undamped in the latches (stack nodes, body networks), then stop on a step too small
option method=gear
* maximum step 0.1 ns: coarser steps get near-threshold decisions wrong
* last read at 1.57 us
tran 0.05n 1.59u 0 0.1n
write cmp_offset.raw
.endc
.end
