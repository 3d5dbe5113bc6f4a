* dubcol comparator bench: both types at each end of their common-mode range
.param od=0.5m

* SUPPLIES
* Ramped from zero in 100 ns; one source per measured instance for its power.
Vdd1 vdd1 0 pwl(0 0 100n {vdd})
Vdd2 vdd2 0 pwl(0 0 100n {vdd})
Vdd3 vdd3 0 pwl(0 0 100n {vdd})
Vdd4 vdd4 0 pwl(0 0 100n {vdd})
Vddk vddk 0 pwl(0 0 100n {vdd})
Vddc vddc 0 pwl(0 0 100n {vdd})

* BIAS SOURCE
* The core in unity gain, trim code zero, CAL low: its BIASP and BIASN lines bias the tails.
Ibias 0 ibias pwl(0 0 100n 10u)
Vref ref 0 pwl(0 0 100n 0.4)
Xcore vddc 0 bl ref out out ibias 0 0 0 0 0 0 0 0 biasp biasn 0 dubcol_core

* CLOCKS
* 5 MHz, 1 ns edges, first rising edge at 700 ns; one source per measured instance.
Vck1 clk1 0 pulse(0 {vdd} 700n 1n 1n 99n 200n)
Vck2 clk2 0 pulse(0 {vdd} 700n 1n 1n 99n 200n)
Vck3 clk3 0 pulse(0 {vdd} 700n 1n 1n 99n 200n)
Vck4 clk4 0 pulse(0 {vdd} 700n 1n 1n 99n 200n)
Vckk clkk 0 pulse(0 {vdd} 700n 1n 1n 99n 200n)

* INPUTS
* INP - INN = +od on the strobes at 0.7, 1.1, 1.5 ... us and -od on those at 0.9, 1.3 ... us,
* changed 10 ns after each CLK falling edge, so Q toggles at every strobe.
Vod d 0 pulse({od} {-od} 810n 1n 1n 199n 400n)
Vc1 cm1 0 pwl(0 0 100n 0.43)
Vc2 cm2 0 pwl(0 0 100n 0.79)
Vc3 cm3 0 pwl(0 0 100n 0.72)
Vc4 cm4 0 pwl(0 0 100n 1.26)
Ep1 inp1 cm1 d 0 1
Ep2 inp2 cm2 d 0 1
Ep3 inp3 cm3 d 0 1
Ep4 inp4 cm4 d 0 1
Ep5 inp5 cm1 d 0 1
Ep6 inp6 cm2 d 0 1
Ep7 inp7 cm3 d 0 1
Ep8 inp8 cm4 d 0 1

* STIFF CASES
X1 vdd1 0 clk1 inp1 cm1 q1 biasp dubcol_cmp_p
X2 vdd2 0 clk2 inp2 cm2 q2 biasp dubcol_cmp_p
X3 vdd3 0 clk3 inp3 cm3 q3 biasn dubcol_cmp_n
X4 vdd4 0 clk4 inp4 cm4 q4 biasn dubcol_cmp_n

* KICK CASES
* INN fed from 72 kOhm (T15's source resistance) with the tap's 0.5 pF.
R5 cm1 inn5 72k
C5 inn5 0 0.5p
R6 cm2 inn6 72k
C6 inn6 0 0.5p
R7 cm3 inn7 72k
C7 inn7 0 0.5p
R8 cm4 inn8 72k
C8 inn8 0 0.5p
X5 vddk 0 clkk inp5 inn5 q5 biasp dubcol_cmp_p
X6 vddk 0 clkk inp6 inn6 q6 biasp dubcol_cmp_p
X7 vddk 0 clkk inp7 inn7 q7 biasn dubcol_cmp_n
X8 vddk 0 clkk inp8 inn8 q8 biasn dubcol_cmp_n

* Q LOADS
* a logic gate input
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cq8 q8 0 5f

* STEP GUIDE
* searchdeck.step_guide(700.5, 200) of dubcol/searchdeck.py, this deck's clock (first rise through
* VDD/2 at 700.5 ns, 200 ns; a pytest case holds the two equal): two capacitors on sources that
* wiggle only from 2 ns before each CLK edge to 30 ns after a rising and 14.5 ns after a falling
* one hold the step near 0.1 ns there, where the latches decide and reset and the kick peaks;
* elsewhere it may grow to 1 ns. No node of the circuit touches them. Against 0.1 ns everywhere,
* at tt, ss_hot and ff_hot: decision times within 0.03 ns, kick within 0.01 mV, power within 0.3
* uW, a third of the steps (design note "Bench cost: steps where nothing moves").
Bwr wr 0 V = 0.5*(1+tanh(60*(cos(2*pi*(time-714.5n)/200n)-cos(2*pi*16n/200n))))
Bwf wf 0 V = 0.5*(1+tanh(60*(cos(2*pi*(time-806.75n)/200n)-cos(2*pi*8.25n/200n))))
Bgs gs 0 V = 1 + 0.5*(v(wr)+v(wf))*sin(2*pi*time/0.8n)
Cgs gs 0 1p
Bgc gc 0 V = 1 + 0.5*(v(wr)+v(wf))*cos(2*pi*time/0.8n)
Cgc gc 0 1p

.control
set num_threads=1
save v(clk1) v(vdd1) v(inp1) v(inp2) v(inp3) v(inp4) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(inn5) v(inn6) v(inn7) v(inn8) v(cm1) v(cm2) v(cm3) v(cm4) v(d) i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vck1) i(vck2) i(vck3) i(vck4) v(x1.op) v(x1.on) v(x3.op) v(x3.on) v(x3.cs) v(x2.cs) v(biasp) v(biasn) v(out)
* Gear: trapezoidal steps ring undamped in the latches (stack nodes, body networks), then stop on a step too small
option method=gear
tran 0.05n 2.4u 0 1n uic
meas tran vddv find v(vdd1) at=2.35u

* tail headroom at the range ends (N at 0.72 V, P at 0.79 V)
meas tran vcsn find v(x3.cs) at=1.69u
meas tran vcsp find v(x2.cs) at=1.69u
let tailp = vddv - vcsp
echo "tail_n_v = $&vcsn"
echo "tail_p_v = $&tailp"

write cmp.raw v(clk1) v(vdd1) v(inp1) v(inp2) v(inp3) v(inp4) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(inn5) v(inn6) v(inn7) v(inn8) v(cm1) v(cm2) v(cm3) v(cm4) i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vck1) i(vck2) i(vck3) i(vck4) v(biasp) v(biasn)
.endc
.end
