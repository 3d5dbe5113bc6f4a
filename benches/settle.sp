* dubcol settle: output settling after a full-scale word-line step, both edges
Vdd VDD 0 {vdd}
Vref REF 0 0.4
Vsl SL 0 0.2
Ibias 0 IBIAS 10u
Vcal CAL 0 0
* 5 MS/s (RATE low), then once more at 10 MS/s
Vrate RATE 0 0
* trim code zero
Vt6 TRIM6 0 0
Vt5 TRIM5 0 0
Vt4 TRIM4 0 0
Vt3 TRIM3 0 0
Vt2 TRIM2 0 0
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0
Vwl WL 0 pwl(0 0 10n 0 11n {vdd} 260n {vdd} 261n 0)
Vw W 0 {vdd}
* test current into BL for the R_F measurement (0 during the transient)
Itest 0 BL dc 0
Xcore VDD 0 BL REF OUT OUT IBIAS CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIASP BIASN RATE dubcol_core
Xarr 0 BL SL WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL W W W W W W W W W W W W W W W dubcol_array
* OUT's load: the 15 comparators, idle (CLK low), on the ladder's taps, as in the top cell
Vclk0 CLK0 0 0
Iref 0 IREF 9.9u
xlad VDD 0 REF IREF BIASN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T15 dubcol_ladder
xc1 VDD 0 CLK0 OUT T1 D1 BIASP dubcol_cmp_p
xc2 VDD 0 CLK0 OUT T2 D2 BIASP dubcol_cmp_p
xc3 VDD 0 CLK0 OUT T3 D3 BIASP dubcol_cmp_p
xc4 VDD 0 CLK0 OUT T4 D4 BIASP dubcol_cmp_p
xc5 VDD 0 CLK0 OUT T5 D5 BIASP dubcol_cmp_p
xc6 VDD 0 CLK0 OUT T6 D6 BIASP dubcol_cmp_p
xc7 VDD 0 CLK0 OUT T7 D7 BIASP dubcol_cmp_p
xc8 VDD 0 CLK0 OUT T8 D8 BIASN dubcol_cmp_n
xc9 VDD 0 CLK0 OUT T9 D9 BIASN dubcol_cmp_n
xc10 VDD 0 CLK0 OUT T10 D10 BIASN dubcol_cmp_n
xc11 VDD 0 CLK0 OUT T11 D11 BIASN dubcol_cmp_n
xc12 VDD 0 CLK0 OUT T12 D12 BIASN dubcol_cmp_n
xc13 VDD 0 CLK0 OUT T13 D13 BIASN dubcol_cmp_n
xc14 VDD 0 CLK0 OUT T14 D14 BIASN dubcol_cmp_n
xc15 VDD 0 CLK0 OUT T15 D15 BIASN dubcol_cmp_n
.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = "$&vddv"
let d0 = v(out) - v(bl)
alter itest dc = 20u
op
let d1 = v(out) - v(bl)
let rf_ohm = abs(d1 - op1.d0)/20e-6
let lsb_mv = 1000*rf_ohm*0.2*(1/20e3 - 1/1e6)
echo "rf_ohm = $&rf_ohm"
echo "lsb_mv = $&lsb_mv"
set rfv = "$&rf_ohm"
set tolv = "$&lsb_mv"
alter itest dc = 0
* 0.5 ns largest step: against 0.1 ns, settling within 0.03 ns and the 10 MS/s residue within
* 0.0001 LSB at tt and ss_hot, a quarter of the time (design note "Bench cost: steps where
* nothing moves")
tran 0.05n 510n 0 0.5n
let tol = 0.25e-3*$tolv
meas tran vfin1 find v(out) at=258n
meas tran vfin2 find v(out) at=508n
let err1 = abs(v(out) - vfin1)
let err2 = abs(v(out) - vfin2)
meas tran tl1 when err1=tol cross=last from=10n to=258n
meas tran tl2 when err2=tol cross=last from=260n to=508n
let ts_rise = (tl1 - 10e-9)*1e9
let ts_fall = (tl2 - 260e-9)*1e9
let time_ns = ts_rise
if ts_fall > ts_rise
  let time_ns = ts_fall
end
let step_mv = 1000*(vfin1 - vfin2)
echo "step_mv = $&step_mv"
echo "time_rise_ns = $&ts_rise"
echo "time_fall_ns = $&ts_fall"
* raw: time, out = V(OUT), rf = R_F of this run (constant vector, Ohm)
let out = v(out)
let rf = 0*time + $rfv
* the row figure time_ns is printed by dubcol.post settle from settle.raw
write settle.raw out rf
* ---- 10 MS/s: the same steps with RATE high (settle_10m.raw; R_F as above)
alter vrate dc = $vddv
tran 0.05n 510n 0 0.5n
let out = v(out)
let rf = 0*time + $rfv
write settle_10m.raw out rf
.endc
.end
