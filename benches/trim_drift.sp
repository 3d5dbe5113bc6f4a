* dubcol trim_drift: the 63 signed trim codes at 0 C and again at 85 C, the core in unity gain
Vdd VDD 0 {vdd}
Vref REF 0 0.4
Ibias 0 IBIAS 10u
Vcal CAL 0 0
Vcode CODE 0 0
* half-unit cell off
Vhalf TRIM0 0 0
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
* The corner gives the process and the supply; the two temperatures are set here.
option temp=0
dc vcode -31 31 1
let code = v(code)
let offset = v(out) - v(ref)
set pcold = $curplot
option temp=85
dc vcode -31 31 1
let code = v(code)
let offset = v(out) - v(ref)
set phot = $curplot
setplot $pcold
write trim_drift.raw code offset
setplot $phot
set appendwrite
write trim_drift.raw code offset
.endc
.end
