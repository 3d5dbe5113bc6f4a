* dubcol (top): the self-trimming read-out of one 15-row 1T1R ReRAM column.
* Not a listed cell: the decks include this file; signoff includes the leaf blocks.
*   BL      bitline from the column (held at REF by the TIA)
*   REF     bitline reference, 0.4 V (bench)
*   IBIAS   amplifier bias current in (bench, <= 10 uA)
*   IREF    ladder reference current in (bench, <= 10 uA): it is the ladder's top tap T15
*   CLK     read clock, 5 MS/s (bench); PG power-good (bench)
*   D1..D15 comparator outputs (thermometer code); DONE calibration over
* The calibration logic (rtl/dubcol_cal.sv) runs in Icarus through d_cosim: the deck defines its
* model dubcol_cal_logic (build/rtl/cosim_model.spice, made by make rtl).
.subckt dubcol VDD VSS BL REF IBIAS IREF CLK PG D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DONE
* amplifier core: OUT and FB are separate ports of the core, joined here
xcore VDD VSS BL REF OUT OUT IBIAS CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIASP BIASN dubcol_core
* reference ladder, T15 fed by IREF
xlad REF VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 IREF dubcol_ladder
Vt15 T15 IREF 0
* comparator 1's reference: REF in calibration, T1 otherwise
xmux VDD VSS CAL T1 REF Y dubcol_refmux
* comparator 1 strobes on CLK always; 2..15 on CLKG, which runs only once DONE is high
xc1 VDD VSS CLK OUT Y D1 BIASP dubcol_cmp_p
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
* ---- calibration logic (d_cosim) and its bridges
* CLK, PG and comparator 1's Q into the logic: threshold VDD/2
alogic_in [CLK PG D1] [clk_d pg_d d1_d] dubcol_logic_in
.model dubcol_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* the sequencer (rtl/dubcol_cal.sv; model dubcol_cal_logic, defined by the deck)
acal [clk_d pg_d d1_d] [cal_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d] dubcol_cal_logic
* CAL, TRIM6..TRIM0 and DONE out at 0/VDD, 200 ps edges
alogic_out [cal_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d]
+ [CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DONE] dubcol_logic_out
.model dubcol_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=200p t_fall=200p
* strobe of comparators 2..15: CLK AND DONE; DONE moves only at CLK falling edges, so CLKG has no
* glitch; 1 ns edges as CLK's
agate [clk_d done_d] clkg_d dubcol_strobe_and
.model dubcol_strobe_and d_and rise_delay=10p fall_delay=10p input_load=1e-15
aclkg [clkg_d] [CLKG] dubcol_strobe_out
.model dubcol_strobe_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=1n t_fall=1n
.ends dubcol
