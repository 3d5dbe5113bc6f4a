* dubcol headroom: drain-source headroom over Vdsat of every core device at its operating points
Vdd VDD 0 {vdd}
Vref REF 0 0.4
Vsl SL 0 0.2
Ibias 0 IBIAS 10u
Vcal CAL 0 0
Vt6 TRIM6 0 0
Vt5 TRIM5 0 0
Vt4 TRIM4 0 0
Vt3 TRIM3 0 0
Vt2 TRIM2 0 0
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0
Vwl WL 0 0
Vw W 0 {vdd}
Xcore VDD 0 BL REF OUT OUT IBIAS CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIASP BIASN 0 dubcol_core
Xarr 0 BL SL WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL W W W W W W W W W W W W W W W dubcol_array
.control
set num_threads=1
* The devices with their nets, as simulated: on the extracted core the devices are renumbered,
* so dubcol.post headroom identifies them by their nets.
listing expand > headroom_devices.txt
op
let vddv = v(vdd)
set vddv = "$&vddv"
* CASES: no row on at trim codes 0, +31 (TRIM6 = 0) and -31 (TRIM6 = 1); all 15 rows on
* (weights 1, OUT at full scale) at code 0. A full code with all rows on is left out: with
* no offset to cancel it would push OUT 0.15 V past full scale.
foreach code 0 31 -31
  let mag = $vddv*($code ne 0)
  let pol = $vddv*($code lt 0)
  alter vt6 dc = pol
  alter vt5 dc = mag
  alter vt4 dc = mag
  alter vt3 dc = mag
  alter vt2 dc = mag
  alter vt1 dc = mag
  op
  let vout = v(out)
  set fname = headroom_0_{$code}.txt
  echo "rows 0 code $code out $&vout" > $fname
  show m : vds vdsat id >> $fname
end
alter vt6 dc = 0
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vwl dc = $vddv
op
let vout = v(out)
echo "rows 15 code 0 out $&vout" > headroom_15_0.txt
show m : vds vdsat id >> headroom_15_0.txt
.endc
.end
