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
