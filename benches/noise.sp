* dubcol noise: output noise of the TIA in the column and input noise of each comparator preamplifier (.noise estimate)
Vdd VDD 0 {vdd}
Vref REF 0 0.4
Vsl SL 0 0.2
Ibias 0 IBIAS 10u
Vcal CAL 0 0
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
Xcore VDD 0 BL REF OUT OUT IBIAS CAL TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIASP BIASN 0 dubcol_core
Xarr 0 BL SL WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL W W W W W W W W W W W W W W W dubcol_array
* input-referral source of the TIA runs: no DC, AC 1 into the bitline
Iin 0 BL dc 0 ac 1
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
* one comparator of each type alone, mid-range common mode, for its preamplifier's input noise
Vpp PINP 0 dc 0.61 ac 1
Vpn PINN 0 0.61
xnp VDD 0 CLK0 PINP PINN QP BIASP dubcol_cmp_p
Vnp NINP 0 dc 0.99 ac 1
Vnn NINN 0 0.99
xnn VDD 0 CLK0 NINP NINN QN BIASN dubcol_cmp_n
.control
set num_threads=1
op
* transimpedance at 1 kHz, all word lines on: R_F for the LSB
ac lin 1 1k 1k
let zt = mag(v(out))
set p_ac = $curplot
* all word lines on, weights 1: the largest noise gain
noise v(out) Iin dec 20 1k 10g
* no word line on
alter vwl dc = 0
noise v(out) Iin dec 20 1k 10g
* each preamplifier alone, referred to its input
noise v(xnp.op, xnp.on) Vpp dec 20 1k 10g
noise v(xnn.op, xnn.on) Vnp dec 20 1k 10g
* the four spectra, V/sqrt(Hz), in the last spectrum plot
setplot noise7
let tia_all = noise1.onoise_spectrum
let tia_none = noise3.onoise_spectrum
let cmp_p = noise5.inoise_spectrum
let cmp_n = noise7.inoise_spectrum
let zt = tia_all*0 + {$p_ac}.zt
write noise.raw tia_all tia_none cmp_p cmp_n zt
.endc
.end
