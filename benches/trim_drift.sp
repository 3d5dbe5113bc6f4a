* dubcol trim_drift: a trim code held across temperature (second review of the plan, case 1)
* The core alone in unity gain, as in the trim bench; the 63 signed codes swept at 0 C (where the
* search would have set the code) and again at 85 C with the same codes. The corner gives the
* process and the supply; this bench sets the two temperatures itself.
* Post (dubcol.post trim_drift): the change of each code's worth from 0 C to 85 C, and the
* temperature step at which a code that cancels 12 mV (3 sigma of the plan's 4 mV) has drifted by
* the offset left for it after calibration (2 mV - 1.43 mV of the calibration budget).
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
Xcore VDD 0 BL REF OUT OUT IBIAS CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIASP BIASN dubcol_core
.control
set num_threads=1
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
