* dubcol ladder bench: tap accuracy against T_S (scaled by this corner's R_F) and settling at DONE
* REF and IREF ramp from zero in 100 ns at t = 0 (as at power-up). R_F is measured on a separate
* pair of resistor units carrying the same current. The row figures are measured from ladder.raw by
* `python3 -m dubcol.blocks ladder` (the bench's post): tap_error_mv, the largest
* |V(T_S) - V(REF) - (49.5 S - 17) mV x R_F / 5 kOhm| once settled (t = 7.99 us); tap_settle_mv,
* the largest |V(T_S, 3.4 us) - V(T_S, 7.99 us)|. This deck still prints rf_kohm.
* the supply ramps with the references (the ladder itself draws nothing from it)
Vdd vdd 0 pwl(0 0 100n {vdd})
Rdd vdd 0 1meg
Vref REF 0 pwl(0 0 100n 0.4)
* bench reference current into the top tap (9.9 uA: two units make 49.5 mV at 5 kOhm)
Iref 0 T15 pwl(0 0 100n 9.9u)
Xlad REF 0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 dubcol_ladder
* R_F replica: two units in series from REF, carrying the same 9.9 uA
XRF1 REF rfm 0 sky130_fd_pr__res_high_po w=1.41 l=9.65
XRF2 rfm RFT 0 sky130_fd_pr__res_high_po w=1.41 l=9.65
Irf 0 RFT pwl(0 0 100n 9.9u)
.control
set num_threads=1
tran 5n 8u 0 20n
let rf = (v(rft)-v(ref))/9.9e-6
meas tran rf_fin find rf at=7.99u
let rfk = rf_fin/1000
echo "rf_kohm = $&rfk"
write ladder.raw v(ref) v(rft) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.endc
.end
