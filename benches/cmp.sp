* dubcol comparator bench: both types (P for taps 1..7, N for taps 8..15) at each end of their
* common-mode range. Instances 1-4 (P 0.43 V, P 0.79 V, N 0.72 V, N 1.26 V): both inputs stiff,
* INP - INN = +0.5, -0.5, +0.5, -0.5, +0.5 mV on the strobes at 0.3, 0.5, 0.7, 0.9, 1.1 us (Q
* toggles each time). Instances 5-8 (same cases): INN fed from a 72 kOhm source with 0.5 pF (the
* tap's decoupling), INP stiff.
* The row figures are measured from cmp.raw by `python3 -m dubcol.blocks cmp` (the bench's post):
* tdec_p_ns, tdec_n_ns (CLK rising at VDD/2 to Q crossing VDD/2, worst over strobes 2-5), wrong
* (decisions read 10 ns before CLK falls that differ from the sign of INP - INN at the strobe),
* kick_mv (largest |V(INN) - V_tap| of instances 5-8 over three periods from strobe 2) and power_uw
* (VDD power of all 15, 7 x the worse P + 8 x the worse N, mean over those three periods).
* This deck still prints: kick_dec_mv, the largest kick between CLK rising and the decision;
* clk_uw, what the 15 draw from CLK; tail_n_v, tail_p_v: voltage across the preamp tail at the low
* end (N, 0.72 V) and high end (P, 0.79 V).
.param od=0.5m
* supplies ramp from zero in 100 ns; one source per measured instance for its power
Vdd1 vdd1 0 pwl(0 0 100n {vdd})
Vdd2 vdd2 0 pwl(0 0 100n {vdd})
Vdd3 vdd3 0 pwl(0 0 100n {vdd})
Vdd4 vdd4 0 pwl(0 0 100n {vdd})
Vddk vddk 0 pwl(0 0 100n {vdd})
* 5 MHz clock, 1 ns edges, first rising edge at 300 ns; one source per measured instance
Vck1 clk1 0 pulse(0 {vdd} 300n 1n 1n 99n 200n)
Vck2 clk2 0 pulse(0 {vdd} 300n 1n 1n 99n 200n)
Vck3 clk3 0 pulse(0 {vdd} 300n 1n 1n 99n 200n)
Vck4 clk4 0 pulse(0 {vdd} 300n 1n 1n 99n 200n)
Vckk clkk 0 pulse(0 {vdd} 300n 1n 1n 99n 200n)
* differential overdrive, changed 10 ns after each CLK falling edge
Vod d 0 pwl(0 {od} 410n {od} 411n {-od} 610n {-od} 611n {od} 810n {od} 811n {-od} 1010n {-od} 1011n {od})
* common modes (taps), ramped from zero with the supplies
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
* stiff cases
X1 vdd1 0 clk1 inp1 cm1 q1 dubcol_cmp_p
X2 vdd2 0 clk2 inp2 cm2 q2 dubcol_cmp_p
X3 vdd3 0 clk3 inp3 cm3 q3 dubcol_cmp_n
X4 vdd4 0 clk4 inp4 cm4 q4 dubcol_cmp_n
* kick cases: INN from 72 kOhm (T15's source resistance) with the tap's 0.5 pF
R5 cm1 inn5 72k
C5 inn5 0 0.5p
R6 cm2 inn6 72k
C6 inn6 0 0.5p
R7 cm3 inn7 72k
C7 inn7 0 0.5p
R8 cm4 inn8 72k
C8 inn8 0 0.5p
X5 vddk 0 clkk inp5 inn5 q5 dubcol_cmp_p
X6 vddk 0 clkk inp6 inn6 q6 dubcol_cmp_p
X7 vddk 0 clkk inp7 inn7 q7 dubcol_cmp_n
X8 vddk 0 clkk inp8 inn8 q8 dubcol_cmp_n
* Q loads: a logic gate input
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cq8 q8 0 5f
.control
set num_threads=1
save v(clk1) v(inp1) v(inp2) v(inp3) v(inp4) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(inn5) v(inn6) v(inn7) v(inn8) v(cm1) v(cm2) v(cm3) v(cm4) v(d) v(vdd1) i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vck1) i(vck2) i(vck3) i(vck4) v(x1.op) v(x1.on) v(x3.op) v(x3.on) v(x3.cs) v(x2.cs)
tran 0.05n 1.2u 0 0.1n uic
meas tran vddv find v(vdd1) at=1.15u
let half = vddv/2
* ---- headroom at the range ends: voltage left across each preamp tail (N at 0.72 V, P at 0.79 V)
meas tran vcsn find v(x3.cs) at=490n
meas tran vcsp find v(x2.cs) at=490n
let tailp = vddv - vcsp
echo "tail_n_v = $&vcsn"
echo "tail_p_v = $&tailp"
* ---- kickback at INN between CLK rising and the decision (instances 5..8, strobes 3..5)
let kickd = 0
let i = 5
while i <= 8
  let j = i - 4
  let dv = v(inn{$&i}) - v(cm{$&j})
  let k = 3
  while k <= 5
    let tedge = 100n + 200n*k + 0.5n
    meas tran tq when v(q{$&i})=half td=$&tedge
    meas tran kdmx max dv from=$&tedge to=$&tq
    meas tran kdmn min dv from=$&tedge to=$&tq
    let kd = max(abs(kdmx), abs(kdmn))*1000
    if kd > kickd
      let kickd = kd
    end
    let k = k + 1
  end
  let i = i + 1
end
echo "kick_dec_mv = $&kickd"
* ---- what the measured instances draw from CLK over three periods (0.5 to 1.1 us)
let i = 1
while i <= 4
  let pc = -v(clk1)*i(vck{$&i})
  meas tran cavg avg pc from=500n to=1.1u
  let cw{$&i} = cavg*1e6
  let i = i + 1
end
let ctot = 7*max(cw1, cw2) + 8*max(cw3, cw4)
echo "clk_uw = $&ctot"
write cmp.raw v(clk1) v(vdd1) v(inp1) v(inp2) v(inp3) v(inp4) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(inn5) v(inn6) v(inn7) v(inn8) v(cm1) v(cm2) v(cm3) v(cm4) i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vck1) i(vck2) i(vck3) i(vck4)
.endc
.end
