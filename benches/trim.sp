* dubcol trim: offset of the core in unity gain at each of the 63 signed trim settings
Vdd VDD 0 {vdd}
Vref REF 0 0.4
Ibias 0 IBIAS 10u
Vcal CAL 0 0
Vcode CODE 0 0
* half-unit cell, off for the sweep (switched on once for half_mv)
Vhalf TRIM0 0 0
* The signed code is swept as a voltage, 1 V a count, and decoded here: TRIM6 = (code < 0),
* TRIM5..TRIM1 = |code| in binary.
Bt6 TRIM6 0 V = {vdd} * (V(CODE) < -0.5 ? 1 : 0)
Bt5 TRIM5 0 V = {vdd} * (floor(abs(V(CODE))/16 + 1e-3) - 2*floor(abs(V(CODE))/32 + 1e-3))
Bt4 TRIM4 0 V = {vdd} * (floor(abs(V(CODE))/8 + 1e-3) - 2*floor(abs(V(CODE))/16 + 1e-3))
Bt3 TRIM3 0 V = {vdd} * (floor(abs(V(CODE))/4 + 1e-3) - 2*floor(abs(V(CODE))/8 + 1e-3))
Bt2 TRIM2 0 V = {vdd} * (floor(abs(V(CODE))/2 + 1e-3) - 2*floor(abs(V(CODE))/4 + 1e-3))
Bt1 TRIM1 0 V = {vdd} * (floor(abs(V(CODE)) + 1e-3) - 2*floor(abs(V(CODE))/2 + 1e-3))
Xcore VDD 0 BL REF OUT OUT IBIAS CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIASP BIASN 0 dubcol_core
* dc sweeps start each point from the one before (benches/sweep_start.spice)
.include $ROOT/benches/sweep_start.spice
.control
set num_threads=1
* half-unit cell: code 0 with and without TRIM0 (TRIM6 = 0)
op
let off0 = v(out) - v(ref)
let vddv = v(vdd)
set vddv = "$&vddv"
alter vhalf dc = $vddv
op
let half_mv = 1000*(v(out) - v(ref) - op1.off0)
echo "half_mv = $&half_mv"
alter vhalf dc = 0
* the 63 settings
dc vcode -31 31 1
let code = v(code)
let offset = v(out) - v(ref)
let offmv = 1000*offset
let d = offmv[1,62] - offmv[0,61]
let step_mv = vecmax(abs(d))
let rpos = abs(offmv[62] - offmv[31])
let rneg = abs(offmv[0] - offmv[31])
let range_mv = rpos
if rneg < rpos
  let range_mv = rneg
end
let off0_mv = offmv[31]
let bits_ok = 1
echo "offset0_mv = $&off0_mv"
echo "reach_pos_mv = $&rpos"
echo "reach_neg_mv = $&rneg"
* sign check: +31 must be above code 0 and -31 below (the SAR logic depends on it)
let sign_ok = 0
if offmv[62] > offmv[31]
  if offmv[0] < offmv[31]
    let sign_ok = 1
  end
end
echo "sign_ok = $&sign_ok"
* the row figures range_mv, step_mv are printed by dubcol.post trim from trim.raw
write trim.raw code offset
.endc
.end
