* dubcol loop: loop gain of the TIA in the column, double injection at the core's OUT-FB boundary
Vdd VDD 0 {vdd}
Vref REF 0 0.4
Vsl SL 0 0.2
Ibias 0 IBIAS 10u
Vcal CAL 0 0
* 5 MS/s (RATE low), then 10 MS/s
Vrate RATE 0 0
* trim code zero
Vt6 TRIM6 0 0
Vt5 TRIM5 0 0
Vt4 TRIM4 0 0
Vt3 TRIM3 0 0
Vt2 TRIM2 0 0
Vt1 TRIM1 0 0
Vt0 TRIM0 0 0
* word lines and weights: all rows driven together, set per case below
Vwl WL 0 {vdd}
Vw W 0 {vdd}
Xcore VDD 0 BL REF OUT FB IBIAS CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIASP BIASN RATE dubcol_core
Xarr 0 BL SL WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL W W W W W W W W W W W W W W W dubcol_array
* OUT's load: the 15 comparators, idle (CLK low), on the ladder's taps, as in the top cell
Vclk0 CLK0 0 0
Iref 0 IREF 9.9u
xlad VDD 0 REF IREF BIASN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T15 dubcol_ladder
xc1 VDD 0 CLK0 OUT T1 D1 BIASP dubcol_cmp_p
xc2 VDD 0 CLK0 OUT T2 D2 BIASP dubcol_cmp_p
xc3 VDD 0 CLK0 OUT T3 D3 BIASP dubcol_cmp_p
xc4 VDD 0 CLK0 OUT T4 D4 BIASP dubcol_cmp_p
xc5 VDD 0 CLK0 OUT T5 D5 BIASP dubcol_cmp_p
xc6 VDD 0 CLK0 OUT T6 D6 BIASP dubcol_cmp_p
xc7 VDD 0 CLK0 OUT T7 D7 BIASP dubcol_cmp_p
xc8 VDD 0 CLK0 OUT T8 D8 BIASN dubcol_cmp_n
xc9 VDD 0 CLK0 OUT T9 D9 BIASN dubcol_cmp_n
xc10 VDD 0 CLK0 OUT T10 D10 BIASN dubcol_cmp_n
xc11 VDD 0 CLK0 OUT T11 D11 BIASN dubcol_cmp_n
xc12 VDD 0 CLK0 OUT T12 D12 BIASN dubcol_cmp_n
xc13 VDD 0 CLK0 OUT T13 D13 BIASN dubcol_cmp_n
xc14 VDD 0 CLK0 OUT T14 D14 BIASN dubcol_cmp_n
xc15 VDD 0 CLK0 OUT T15 D15 BIASN dubcol_cmp_n
* loop probe: Vz carries AC 1 in the voltage run and Iz in the current run (Middlebrook's
* double injection; T = (Tv*Ti - 1)/(Tv + Ti + 2))
Vz FB OUT dc 0 ac 1
Iz 0 FB dc 0 ac 0
.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = "$&vddv"
* each case at each rate, voltage then current injection. Case 1: all 15 word lines on, weights 1;
* 2: no word line on, weights 1; 3: no word line on, weights 0. Rate 0: 5 MS/s, 1: 10 MS/s.
foreach rate 0 1
  if $rate = 1
    alter vrate dc = $vddv
  end
  foreach case 1 2 3
    alter vwl dc = 0
    alter vw dc = 0
    if $case = 1
      alter vwl dc = $vddv
    end
    if $case < 3
      alter vw dc = $vddv
    end
    alter vz acmag = 1
    alter iz acmag = 0
    ac dec 40 10 10g
    set pv = $curplot
    alter vz acmag = 0
    alter iz acmag = 1
    ac dec 40 10 10g
    let tv = -{$pv}.v(out)/{$pv}.v(fb)
    let ia = -i(vz)
    let ti = -ia/(ia + 1)
    let tloop = (tv*ti - 1)/(tv + ti + 2)
    set p_{$case}_r{$rate} = $curplot
  end
end
* raw: the complex loop gain T of each case and rate against frequency (the margins, crossings and
* gains are printed by dubcol.post loop)
let t_all = {$p_1_r0}.tloop
let t_none_w1 = {$p_2_r0}.tloop
let t_none_w0 = {$p_3_r0}.tloop
let t_all_10m = {$p_1_r1}.tloop
let t_none_w1_10m = {$p_2_r1}.tloop
let t_none_w0_10m = {$p_3_r1}.tloop
write loop.raw t_all t_none_w1 t_none_w0 t_all_10m t_none_w1_10m t_none_w0_10m
.endc
.end
