* dubcol comparator offset bench: input-referred offset of each comparator type at both ends of its
* common-mode range, one transient. Instances (four separate comparators, so a mismatch run draws
* each one independently, as comparators 1, 7, 8 and 15 of the column are different devices):
*   X1 dubcol_cmp_p at 0.43 V (T1's end), X2 dubcol_cmp_p at 0.79 V (T7's end),
*   X3 dubcol_cmp_n at 0.72 V (T8's end), X4 dubcol_cmp_n at 1.26 V (T15's end).
* INN sits on the stiff common mode; INP = CM + D_i. Each D_i is a binary search (successive
* approximation) closed around its own comparator: D starts at 0, and after each strobe k
* (k = 0..7) it moves by 8 mV / 2^k, down if Q = 1 and up if Q = 0. Nine strobes at 5 MHz (the
* read-out's rate) from 0.5 us (the bias has settled), so the search reaches +-16 mV and its last
* bracket is 0.0625 mV wide. D moves 80-91 ns after CLK rises (the decision latched long before),
* leaving 110 ns (about 7 preamp time constants) for the preamp to settle before the next strobe.
* `python3 -m dubcol.blocks cmp_offset` (the post) reads cmp_offset.raw: at each strobe, INP - INN
* at CLK rising and Q 70 ns later; the offset is the middle of the bracket between the largest
* INP - INN that gave 0 and the smallest that gave 1 (positive: INP must exceed INN by it).
* The search's loop (Vamp, B and C elements) is ideal bench circuitry, not part of the IP.
Vdd vdd 0 pwl(0 0 100n {vdd})
* 5 MHz clock, 1 ns edges, strobes at 0.5 + 0.2 k us, k = 0..8
Vck clk 0 pulse(0 {vdd} 500n 1n 1n 99n 200n)
Vc1 cm1 0 pwl(0 0 100n 0.43)
Vc2 cm2 0 pwl(0 0 100n 0.79)
Vc3 cm3 0 pwl(0 0 100n 0.72)
Vc4 cm4 0 pwl(0 0 100n 1.26)
* search step after strobe k: a 10 ns current window into 1 pF worth 8 mV / 2^k (I = C dV / 10 ns)
Vamp amp 0 pwl(0 0 580n 0 581n 8m 590n 8m 591n 0 780n 0 781n 4m 790n 4m 791n 0 980n 0 981n 2m 990n 2m 991n 0 1180n 0 1181n 1m 1190n 1m 1191n 0 1380n 0 1381n 0.5m 1390n 0.5m 1391n 0 1580n 0 1581n 0.25m 1590n 0.25m 1591n 0 1780n 0 1781n 0.125m 1790n 0.125m 1791n 0 1980n 0 1981n 0.0625m 1990n 0.0625m 1991n 0)
B1 0 d1 I = v(amp)*1e-4*(v(q1) > 0.5*v(vdd) ? -1 : 1)
B2 0 d2 I = v(amp)*1e-4*(v(q2) > 0.5*v(vdd) ? -1 : 1)
B3 0 d3 I = v(amp)*1e-4*(v(q3) > 0.5*v(vdd) ? -1 : 1)
B4 0 d4 I = v(amp)*1e-4*(v(q4) > 0.5*v(vdd) ? -1 : 1)
Cd1 d1 0 1p
Cd2 d2 0 1p
Cd3 d3 0 1p
Cd4 d4 0 1p
Rd1 d1 0 1T
Rd2 d2 0 1T
Rd3 d3 0 1T
Rd4 d4 0 1T
Ep1 inp1 cm1 d1 0 1
Ep2 inp2 cm2 d2 0 1
Ep3 inp3 cm3 d3 0 1
Ep4 inp4 cm4 d4 0 1
X1 vdd 0 clk inp1 cm1 q1 dubcol_cmp_p
X2 vdd 0 clk inp2 cm2 q2 dubcol_cmp_p
X3 vdd 0 clk inp3 cm3 q3 dubcol_cmp_n
X4 vdd 0 clk inp4 cm4 q4 dubcol_cmp_n
* Q loads: a logic gate input
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
.control
set num_threads=1
save v(clk) v(vdd) v(inp1) v(inp2) v(inp3) v(inp4) v(cm1) v(cm2) v(cm3) v(cm4) v(q1) v(q2) v(q3) v(q4)
* maximum step 0.1 ns: coarser steps get near-threshold decisions wrong (build/dev/cmp/notes.md, 7)
tran 0.05n 2.2u 0 0.1n uic
write cmp_offset.raw v(clk) v(vdd) v(inp1) v(inp2) v(inp3) v(inp4) v(cm1) v(cm2) v(cm3) v(cm4) v(q1) v(q2) v(q3) v(q4)
.endc
.end
