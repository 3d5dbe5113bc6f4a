dubcol cosim_demo: the calibration logic in d_cosim against a behavioural analog
* The calibration sequencer rtl/dubcol_cal.sv, compiled by `make rtl` into build/rtl/dubcol_cal.vvp,
* runs in Icarus Verilog inside ngspice (XSPICE d_cosim, simulation "ivlng") against a behavioural
* amplifier and comparator 1. The subcircuit demo_top holds the logic's interface exactly as the
* top cell (cells/dubcol.spice) uses it: adc_bridge inputs CLK, PG and comparator 1's Q (D1),
* the d_cosim instance, dac_bridge outputs CAL, TRIM6..TRIM0, DONE at 0/VDD, and the strobe CLKG
* of comparators 2..15 (CLK passed only while DONE = 1).
* Prints time_us (PG rising to DONE rising), the final code, and the residual offset after trim.
* One analysis only: Icarus's libvvp runs once per ngspice process (no op, reset or alterparam).

* The compiled logic. signoff replaces $ROOT and links the file into the run folder.
.model dubcol_cal_logic d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/dubcol_cal.vvp"]

.param vdd=1.8
* amplifier input offset (mV), trim step (mV a unit), noise gain with CAL closed
.param vos_mv=-13.7 step_mv=0.8 gain_cal=9.5
* comparator 1 offset (mV, at its input) and the closed-loop settling time constant of OUT
.param cmp_off_mv=0 tau_out=40n
* the same, as vectors for .control
.csparam cs_vos={vos_mv}
.csparam cs_step={step_mv}
.csparam cs_gain={gain_cal}
.csparam cs_voff={cmp_off_mv}

* ---- supplies and bench references: ramp from zero in 100 ns; PG at 1 us; CLK 5 MHz
Vdd vdd 0 pwl(0 0 100n {vdd})
Vref ref 0 pwl(0 0 100n 0.4)
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
Vpg pg 0 pwl(0 0 1000n 0 1001n {vdd})

* ---- behavioural amplifier. Input-referred error: vos plus the trim DAC (TRIM6 = 1: a larger
* magnitude lowers OUT; TRIM5..TRIM1 16..1 units; TRIM0 half a unit), read from the 0/VDD nodes.
* Noise gain gain_cal with CAL closed, 1 with it open (no row on). OUT settles with tau_out.
* (Parameters stand bare in B-sources: ngspice pastes a {...} there as text, unbracketed.)
Btrim vtrim 0 V = step_mv*1e-3 * (1 - 2*v(trim6)/vdd)
+ * (16*v(trim5) + 8*v(trim4) + 4*v(trim3) + 2*v(trim2) + v(trim1) + 0.5*v(trim0)) / vdd
Bamp outi 0 V = v(ref) + (1 + (gain_cal - 1)*v(cal)/vdd) * (vos_mv*1e-3 + v(vtrim))
Rout outi out 1k
Cout out 0 {tau_out/1k}

* ---- comparator 1, ideal: OUT against REF (with its offset), strobed at CLK rising, Q held
Bcref cref 0 V = v(ref) - cmp_off_mv*1e-3
acmp_in [%vd(out cref)] [cmp_raw] cmp_in
.model cmp_in adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
acmp_ck [clk] [cmp_clk] cmp_ck
.model cmp_ck adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acmp_ff cmp_raw cmp_clk null null cmp_q null cmp_ff
.model cmp_ff d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
acmp_out [cmp_q] [d1] cmp_out
.model cmp_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=200p t_fall=200p

* ---- the logic's interface, as in the top cell
.subckt demo_top VDD CLK PG D1 CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DONE CLKG
* CLK, PG and comparator 1's Q into the logic: threshold VDD/2, 10 ps
alogic_in [CLK PG D1] [clk_d pg_d d1_d] dubcol_logic_in
.model dubcol_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* the sequencer (model dubcol_cal_logic, defined by the deck)
acal [clk_d pg_d d1_d] [cal_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d] dubcol_cal_logic
* CAL, TRIM6..TRIM0 and DONE out at 0/VDD, 200 ps edges
alogic_out [cal_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d]
+ [CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DONE] dubcol_logic_out
.model dubcol_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=200p t_fall=200p
* strobe of comparators 2..15: CLK AND DONE. DONE moves only at CLK falling edges, so CLKG has no
* glitch; 1 ns edges as CLK's
agate [clk_d done_d] clkg_d dubcol_strobe_and
.model dubcol_strobe_and d_and rise_delay=10p fall_delay=10p input_load=1e-15
aclkg [clkg_d] [CLKG] dubcol_strobe_out
.model dubcol_strobe_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=1n t_fall=1n
.ends demo_top

xtop vdd clk pg d1 cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 done clkg demo_top
* a load on the strobe, as the clock inputs of 14 comparators would be
Cclkg clkg 0 100f

.control
set num_threads=1
save v(out) v(ref) v(pg) v(clk) v(done) v(cal) v(clkg) v(d1) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 4.8u
* PG rising to DONE rising
meas tran t_pg when v(pg)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
meas tran t_cal when v(cal)=0.9 rise=1
let time_us = (t_done - t_pg) * 1e6
echo "time_us = $&time_us"
* the code held 0.5 us after DONE
let t_read = t_done + 0.5u
meas tran b6 find v(trim6) at=$&t_read
meas tran b5 find v(trim5) at=$&t_read
meas tran b4 find v(trim4) at=$&t_read
meas tran b3 find v(trim3) at=$&t_read
meas tran b2 find v(trim2) at=$&t_read
meas tran b1 find v(trim1) at=$&t_read
meas tran b0 find v(trim0) at=$&t_read
let trim_pol = b6 gt 0.9
let trim_mag = 16*(b5 gt 0.9) + 8*(b4 gt 0.9) + 4*(b3 gt 0.9) + 2*(b2 gt 0.9) + (b1 gt 0.9)
let trim_half = b0 gt 0.9
let code = 64*trim_pol + 2*trim_mag + trim_half
echo "trim_pol = $&trim_pol"
echo "trim_mag = $&trim_mag"
echo "trim_half = $&trim_half"
echo "code = $&code"
* the code the truncating search must give (comparator 1 sees gain_cal x error + its offset),
* and its half unit
let vos = cs_vos
let st = cs_step
let g = cs_gain
let vc = cs_voff
let want_pol = (g*vos + vc) gt 0
let sgn = 1 - 2*want_pol
let want_mag = 0
let k = 1
repeat 31
  if ((g*(vos + sgn*st*k) + vc) gt 0) eq want_pol
    let want_mag = k
  end
  let k = k + 1
end
let code_expected = 64*want_pol + 2*want_mag + 1
let code_wrong = abs(code - code_expected) gt 0
echo "code_expected = $&code_expected"
echo "code_wrong = $&code_wrong"
* residual input-referred offset after trim (CAL open, noise gain 1), 0.5 us after DONE
meas tran out_after find v(out) at=$&t_read
meas tran ref_after find v(ref) at=$&t_read
let residual_mv = (out_after - ref_after) * 1e3
let residual_limit_mv = st/2 + abs(vc)/g
echo "residual_mv = $&residual_mv"
echo "residual_limit_mv = $&residual_limit_mv"
* comparators 2..15 idle before DONE: CLKG low all through calibration
meas tran clkg_max_cal max v(clkg) from=0 to=$&t_done
meas tran clkg_max_after max v(clkg) from=$&t_done to=4.8u
.endc
.end
