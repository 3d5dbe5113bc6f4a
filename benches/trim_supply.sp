* dubcol trim_supply: a trim code held across the supply range, both directions
Vdd VDD 0 {vdd}
* Vt mismatch of the input pair, as a source in series with REF: +-12 mV (3 sigma of 4 mV)
Vref REF0 0 0.4
Vos REF REF0 0
Ibias 0 IBIAS 10u
Vcal CAL 0 0
Vcode CODE 0 0
Vhalf TRIM0 0 0
* bits from the signed code, at the supply of the moment
Bt6 TRIM6 0 V = V(VDD) * (V(CODE) < -0.5 ? 1 : 0)
Bt5 TRIM5 0 V = V(VDD) * (floor(abs(V(CODE))/16 + 1e-3) - 2*floor(abs(V(CODE))/32 + 1e-3))
Bt4 TRIM4 0 V = V(VDD) * (floor(abs(V(CODE))/8 + 1e-3) - 2*floor(abs(V(CODE))/16 + 1e-3))
Bt3 TRIM3 0 V = V(VDD) * (floor(abs(V(CODE))/4 + 1e-3) - 2*floor(abs(V(CODE))/8 + 1e-3))
Bt2 TRIM2 0 V = V(VDD) * (floor(abs(V(CODE))/2 + 1e-3) - 2*floor(abs(V(CODE))/4 + 1e-3))
Bt1 TRIM1 0 V = V(VDD) * (floor(abs(V(CODE)) + 1e-3) - 2*floor(abs(V(CODE))/2 + 1e-3))
Xcore VDD 0 BL REF OUT OUT IBIAS CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIASP BIASN 0 dubcol_core
* dc sweeps start each point from the one before (benches/sweep_start.spice)
.include $ROOT/benches/sweep_start.spice
.control
set num_threads=1
* SWEEPS: the 63 codes at 1.62 V and at 1.98 V, with the pair offset at +12 mV and at -12 mV
* (four plots, in that order: 1.62 +12, 1.98 +12, 1.62 -12, 1.98 -12)
foreach vos 12m -12m
  alter vos dc = $vos
  foreach vsup 1.62 1.98
    alter vdd dc = $vsup
    dc vcode -31 31 1
    let code = v(code)
    let offset = v(out) - v(ref0)
    let supply = v(vdd)
    write trim_supply.raw code offset supply
    set appendwrite
  end
end
.endc
.end
