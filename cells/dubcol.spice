.subckt dubcol VDD VSS BL REF IBIAS IREF CLK PG RATE D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DONE

* AMPLIFIER CORE: OUT and FB joined here
xcore VDD VSS BL REF OUT OUT IBIAS CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIASP BIASN RATEI dubcol_core

* REFERENCE LADDER, regulated from IREF
* its 50 uA return to the REF pin on a line of their own, so the core's REF carries none of it
xlad VDD VSS REFL IREF BIASN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T15 dubcol_ladder

* COMPARATOR 1's REFERENCE: REF in calibration, T1 otherwise
xmux VDD VSS CAL T1 REF Y dubcol_refmux

* COMPARATORS: 1 strobes on CLKB always, 2..15 on CLKG once DONE is high
xc1 VDD VSS CLKB OUT Y D1 BIASP dubcol_cmp_p
xc2 VDD VSS CLKG OUT T2 D2 BIASP dubcol_cmp_p
xc3 VDD VSS CLKG OUT T3 D3 BIASP dubcol_cmp_p
xc4 VDD VSS CLKG OUT T4 D4 BIASP dubcol_cmp_p
xc5 VDD VSS CLKG OUT T5 D5 BIASP dubcol_cmp_p
xc6 VDD VSS CLKG OUT T6 D6 BIASP dubcol_cmp_p
xc7 VDD VSS CLKG OUT T7 D7 BIASP dubcol_cmp_p
xc8 VDD VSS CLKG OUT T8 D8 BIASN dubcol_cmp_n
xc9 VDD VSS CLKG OUT T9 D9 BIASN dubcol_cmp_n
xc10 VDD VSS CLKG OUT T10 D10 BIASN dubcol_cmp_n
xc11 VDD VSS CLKG OUT T11 D11 BIASN dubcol_cmp_n
xc12 VDD VSS CLKG OUT T12 D12 BIASN dubcol_cmp_n
xc13 VDD VSS CLKG OUT T13 D13 BIASN dubcol_cmp_n
xc14 VDD VSS CLKG OUT T14 D14 BIASN dubcol_cmp_n
xc15 VDD VSS CLKG OUT T15 D15 BIASN dubcol_cmp_n

* DIGITAL INTERFACE: input buffers, strobe gate, the logic's output stages
xio VDD VSS BIASP BIASN CLK PG RATE cal_l trim6_l trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l done_l
+ CLKB PGB RATEI CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DONE CLKG dubcol_io

* CALIBRATION LOGIC (rtl/dubcol_cal.sv in Icarus; the deck defines dubcol_cal_logic)
alogic_in [CLKB PGB D1 RATEI] [clk_d pg_d d1_d rate_d] dubcol_logic_in
.model dubcol_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acal [clk_d pg_d d1_d rate_d] [cal_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d] dubcol_cal_logic
* the bridges stand for the registers' internal nodes; dubcol_io is their output stage
alogic_out [cal_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d]
+ [cal_l trim6_l trim5_l trim4_l trim3_l trim2_l trim1_l trim0_l done_l] dubcol_logic_out
.model dubcol_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=100p t_fall=100p

* WIRE LOADS: floorplan estimates (doc/wire-loads.md), 0.1 fF/um of minimum-width metal
Rw_refl REF REFL 6
Cw_refl REFL VSS 40f
Cw_out OUT VSS 40f
Cw_clkg CLKG VSS 40f
Cw_clkb CLKB VSS 10f
Cw_ref REF VSS 40f
Cw_cal CAL VSS 20f
Cw_iref IREF VSS 10f
Cw_biasp BIASP VSS 40f
Cw_biasn BIASN VSS 40f
Cw_done DONE VSS 5f
Cw_rate RATEI VSS 20f
Cw_y Y VSS 2f
Cw_trim0 TRIM0 VSS 10f
Cw_trim1 TRIM1 VSS 10f
Cw_trim2 TRIM2 VSS 10f
Cw_trim3 TRIM3 VSS 10f
Cw_trim4 TRIM4 VSS 10f
Cw_trim5 TRIM5 VSS 10f
Cw_trim6 TRIM6 VSS 10f
Cw_t1 T1 VSS 10f
Cw_t2 T2 VSS 10f
Cw_t3 T3 VSS 10f
Cw_t4 T4 VSS 10f
Cw_t5 T5 VSS 10f
Cw_t6 T6 VSS 10f
Cw_t7 T7 VSS 10f
Cw_t8 T8 VSS 10f
Cw_t9 T9 VSS 10f
Cw_t10 T10 VSS 10f
Cw_t11 T11 VSS 10f
Cw_t12 T12 VSS 10f
Cw_t13 T13 VSS 10f
Cw_t14 T14 VSS 10f
Cw_t15 T15 VSS 10f
Cw_d1 D1 VSS 20f
Cw_d2 D2 VSS 20f
Cw_d3 D3 VSS 20f
Cw_d4 D4 VSS 20f
Cw_d5 D5 VSS 20f
Cw_d6 D6 VSS 20f
Cw_d7 D7 VSS 20f
Cw_d8 D8 VSS 20f
Cw_d9 D9 VSS 20f
Cw_d10 D10 VSS 20f
Cw_d11 D11 VSS 20f
Cw_d12 D12 VSS 20f
Cw_d13 D13 VSS 20f
Cw_d14 D14 VSS 20f
Cw_d15 D15 VSS 20f
.ends dubcol
