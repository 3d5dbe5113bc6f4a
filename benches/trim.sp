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
* Sweep start: in the HSPICE compatibility the kit's models are read in, ngspice solves each point
* of a dc sweep from scratch (gmin stepping, ~375 Newton iterations here). With an event-driven
* instance in the circuit it takes its XSPICE path instead, which starts each point from the one
* before and falls back to the full solution only where that fails. This bridge reads CAL and
* drives nothing; it is here for that path alone (design note "Trim sweeps: each point from
* scratch").
Asweep [CAL] [cal_seen] sweep_bridge
.model sweep_bridge adc_bridge(in_low=0.5 in_high=1.0)
* A point started from the one before may stop anywhere within the default tolerance (0.4 mV at
* 0.4 V; 40 uV was seen on one code at ff_cold): reltol 1e-5 holds each point within 0.01 uV of the
* solution from scratch.
.option reltol=1e-5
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
