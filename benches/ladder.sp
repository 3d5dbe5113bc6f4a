dubcol ladder
* POWER-UP: supply, references and bias ramp from zero
Vdd VDD 0 dc {vdd} pwl(0 0 100n {vdd})
Vref REF 0 dc 0.4 pwl(0 0 100n 0.4)
Ibias 0 IBIAS dc 10u pwl(0 0 100n 10u)
Iref 0 IREF dc 9.9u pwl(0 0 100n 9.9u)

* BIAS SOURCE: the core in unity gain, trim code zero
Vcal CAL 0 0
Vt6 TRIM6 0 0
Vt5 TRIM5 0 0
Vt4 TRIM4 0 0
Vt3 TRIM3 0 0
Vt2 TRIM2 0 0
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0
Xcore VDD 0 OUT REF OUT OUT IBIAS CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIASP BIASN 0 dubcol_core

* LADDER, regulator loop opened at SNS for a double injection
Xlad VDD 0 REF IREF BIASN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 SNS dubcol_ladder
Vz SNS T15 dc 0 ac 0
Iz 0 SNS dc 0 ac 0

* R_F COPY: two units carrying IREF
XRF1 REF rfm 0 sky130_fd_pr__res_high_po w=1.41 l=9.65
XRF2 rfm RFT 0 sky130_fd_pr__res_high_po w=1.41 l=9.65
Irf 0 RFT dc 9.9u pwl(0 0 100n 9.9u)

.control
set num_threads=1
save v(ref) v(rft) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(iref) i(vdd) v(sns) i(vz)
tran 5n 8u 0 20n
write ladder.raw v(ref) v(rft) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(iref) i(vdd)
* regulator loop gain, settled sources
alter vz acmag = 1
ac dec 40 1k 1g
set pv = $curplot
alter vz acmag = 0
alter iz acmag = 1
ac dec 40 1k 1g
let tv = -{$pv}.v(t15)/{$pv}.v(sns)
let ia = -i(vz)
let ti = -ia/(ia + 1)
let treg = (tv*ti - 1)/(tv + ti + 2)
write ladreg.raw treg
.endc
.end
