// Real-number model of the dubcol read-out column around its own logic.

`timescale 1ps / 1ps

module dubcol_model #(
    // CELLS
    parameter real V_REF = 0.4,          // bitline reference, V
    parameter real V_SL = 0.2,           // source lines, V
    parameter real R_ON = 20e3,          // weight 1, Ohm
    parameter real R_OFF = 1e6,          // weight 0, Ohm
    parameter real R_ACCESS = 50.0,      // access device on, Ohm

    // AMPLIFIER
    parameter real R_F = 5e3,            // feedback resistance, Ohm
    parameter real GAIN = 3e4,           // open-loop gain, V/V
    parameter real VOS_MV = 0.0,         // input offset before trim
    parameter real TAU_NS = 20.0,        // equivalent settling time constant at noise gain NG_TAU
    parameter real NG_TAU = 4.75,
    parameter real NG_CAL = 9.5,         // noise gain with CAL closed, no row on

    // AMPLIFIER AT 10 MS/s (RATE = 1)
    parameter real NG_FLOOR = 2.0,       // noise gain added by the compensation's floor
    parameter real TAU10_NS = 8.0,       // settling time constant at noise gain NG_TAU10
    parameter real NG_TAU10 = 7.6,

    // TRIM DAC: worth of cells TRIM1..TRIM5, then the half unit, in each polarity (TRIM6)
    parameter string TRIM_POS_MV = "0.8 1.6 3.2 6.4 12.8 0.4",
    parameter string TRIM_NEG_MV = "-0.8 -1.6 -3.2 -6.4 -12.8 -0.4",
    parameter real TRIM_TC = 0.0,        // relative change of every worth, 1/K
    parameter real TEMP_C = 27.0,        // temperature of the parameters

    // LADDER AND COMPARATORS: tap k above REF, offset of comparator k at it
    parameter string TAP_MV = "",
    parameter string CMP_OS_MV = "",
    parameter real CMP1_CAL_OS_MV = 0.0, // comparator 1 against REF in calibration

    // MISMATCH: one sigma of each block's spread, drawn once from SEED (0: nominal)
    parameter integer SEED = 0,
    parameter real SIGMA_VOS_MV = 0.0,
    parameter real SIGMA_RF = 0.0,       // relative
    parameter real SIGMA_DAC_UNIT = 0.0, // relative, one unit sink
    parameter real SIGMA_T15_MV = 0.0,   // top tap, regulator and replica
    parameter real SIGMA_SEGMENT = 0.0,  // relative, one ladder segment
    parameter real SIGMA_CMP_P_MV = 0.0,
    parameter real SIGMA_CMP_N_MV = 0.0,

    parameter real STEP_NS = 1.0         // time step of V(OUT)
) (
    input  logic        clk,
    input  logic        pg,
    input  logic [14:0] wl,      // word line of row i+1
    input  logic [14:0] w,       // its weight, 1 = R_on
    input  logic        retrim,
    input  logic        rate,    // 0: 5 MS/s, 1: 10 MS/s
    output logic [14:0] d,
    output logic        cal,
    output logic [6:0]  trim,
    output logic        done,
    output logic        busy,
    output logic [3:0]  sum,
    output logic        valid,
    output real         vout
);

  localparam integer ROWS = 15;
  localparam integer P_TYPES = 7;        // comparators 1..7 are P type

  // ---------------------------------------------------------------- PARAMETER LISTS
  function automatic real item(input string list, input integer k);
    string rest;
    real   value;
    integer pos;
    rest = list;
    for (int i = 0; i <= k; i++) begin
      if ($sscanf(rest, "%g", value) != 1) $fatal(1, "%m: list '%s' has no item %0d", list, k);
      pos = 0;
      while (pos < rest.len() && rest[pos] == " ") pos++;
      while (pos < rest.len() && rest[pos] != " ") pos++;
      if (pos < rest.len()) rest = rest.substr(pos, rest.len() - 1);
      else rest = "";
    end
    return value;
  endfunction

  // ---------------------------------------------------------------- THIS SAMPLE
  real r_f;
  real vos;                      // V; a bench may move it
  real cell_pos[6], cell_neg[6]; // V, TRIM1..TRIM5 and the half unit
  real tap[ROWS];                // V above REF
  real cmp_os[ROWS];             // V
  real cmp1_cal_os;              // V
  real temp_c = TEMP_C;          // the model's temperature; a bench may move it

  integer seed = SEED;
  logic   drawn = 1'b0;      // this sample's values are set
  function automatic real gauss();
    return (SEED == 0) ? 0.0 : $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    real unit_error, seg[ROWS], top, sum_seg, n1;
    integer units;

    r_f = R_F * (1.0 + SIGMA_RF * gauss());
    vos = (VOS_MV + SIGMA_VOS_MV * gauss()) * 1e-3;

    // DAC: a cell of 2^k units steers the same units in both polarities
    for (int k = 0; k < 6; k++) begin
      units = (k < 5) ? (1 << k) : 2;
      unit_error = SIGMA_DAC_UNIT * gauss() / $sqrt(units);
      cell_pos[k] = item(TRIM_POS_MV, k) * 1e-3 * (1.0 + unit_error);
      cell_neg[k] = item(TRIM_NEG_MV, k) * 1e-3 * (1.0 + unit_error);
    end

    // LADDER: T15 held by the regulator, the segments share it
    top = item(TAP_MV, ROWS - 1) * 1e-3 + SIGMA_T15_MV * 1e-3 * gauss();
    sum_seg = 0.0;
    for (int k = 0; k < ROWS; k++) begin
      seg[k] = (item(TAP_MV, k) - ((k > 0) ? item(TAP_MV, k - 1) : 0.0)) * 1e-3;
      seg[k] = seg[k] * (1.0 + SIGMA_SEGMENT * gauss());
      sum_seg += seg[k];
    end
    tap[0] = seg[0] * top / sum_seg;
    for (int k = 1; k < ROWS; k++) tap[k] = tap[k - 1] + seg[k] * top / sum_seg;

    // COMPARATORS: comparator 1 keeps its draw in calibration
    for (int k = 0; k < ROWS; k++) begin
      n1 = gauss();
      cmp_os[k] = (item(CMP_OS_MV, k) + ((k < P_TYPES) ? SIGMA_CMP_P_MV : SIGMA_CMP_N_MV) * n1) * 1e-3;
      if (k == 0) cmp1_cal_os = (CMP1_CAL_OS_MV + SIGMA_CMP_P_MV * n1) * 1e-3;
    end
    drawn = 1'b1;
  end

  // ---------------------------------------------------------------- TRIM DAC
  function automatic real trim_worth(input logic [6:0] code, input real temperature);
    real worth;
    worth = 0.0;
    for (int k = 0; k < 5; k++)
      if (code[k + 1]) worth += code[6] ? cell_neg[k] : cell_pos[k];
    if (code[0]) worth += code[6] ? cell_neg[5] : cell_pos[5];
    return worth * (1.0 + TRIM_TC * (temperature - TEMP_C));
  endfunction

  // ---------------------------------------------------------------- BITLINE
  // Conductance of the rows that are on, with s_on more weight-1 cells (a continuous sum)
  function automatic real g_bitline(input logic [14:0] lines, input logic [14:0] weights,
                                    input real s_on);
    real g;
    g = s_on / (R_ON + R_ACCESS);
    for (int i = 0; i < ROWS; i++)
      if (lines[i]) g += 1.0 / ((weights[i] ? R_ON : R_OFF) + R_ACCESS);
    return g;
  endfunction

  // ---------------------------------------------------------------- AMPLIFIER
  // Noise gain 1 + R_F (G_BL + G_CAL), plus the floor at 10 MS/s; the offset left after trim is
  // multiplied by it, and the finite gain divides the whole output by 1 + ng / A.
  function automatic real noise_gain(input real g_bl, input logic cal_on, input logic fast);
    return 1.0 + r_f * (g_bl + (cal_on ? (NG_CAL - 1.0) / R_F : 0.0)) + (fast ? NG_FLOOR : 0.0);
  endfunction

  function automatic real settled(input real g_bl, input logic cal_on, input logic [6:0] code,
                                  input logic fast);
    real ng, residual;
    ng = noise_gain(g_bl, cal_on, fast);
    residual = vos + trim_worth(code, temp_c);
    return V_REF + (r_f * g_bl * (V_REF - V_SL) + ng * residual) / (1.0 + ng / GAIN);
  endfunction

  // first order: V(OUT) moves toward the settled output with time constant
  // tau = TAU ng / NG_TAU at 5 MS/s, TAU10 ng / NG_TAU10 at 10 MS/s
  real target, ng_now, tau_ns, decay;
  always @(wl, w, cal, trim, temp_c, vos, drawn, rate) begin
    target = settled(g_bitline(wl, w, 0.0), cal, trim, rate);
    ng_now = noise_gain(g_bitline(wl, w, 0.0), cal, rate);
    tau_ns = rate ? TAU10_NS * ng_now / NG_TAU10 : TAU_NS * ng_now / NG_TAU;
    decay = $exp(-STEP_NS / tau_ns);
  end

  initial vout = V_REF;
  always #(STEP_NS * 1000.0) vout = target + (vout - target) * decay;

  // ---------------------------------------------------------------- COMPARATORS
  // Strobe on CLK rising, Q held; 2..15 strobe only once done, comparator 1 sees REF in calibration
  initial d = '0;
  always @(posedge clk) begin
    d[0] <= cal ? (vout > V_REF + cmp1_cal_os) : (vout > V_REF + tap[0] + cmp_os[0]);
    if (done)
      for (int k = 1; k < ROWS; k++) d[k] <= vout > V_REF + tap[k] + cmp_os[k];
  end

  // ---------------------------------------------------------------- LOGIC
  dubcol_logic logic_top (
      .clk(clk), .pg(pg), .d(d), .retrim(retrim), .rate(rate), .cal(cal), .trim(trim),
      .done(done), .busy(busy), .sum(sum), .valid(valid)
  );

  // ---------------------------------------------------------------- THRESHOLDS
  // Ideal level (ideal switches and amplifier) at which comparator k (0..14) trips, with s weight-1
  // cells on and none off, the code held, at the present rate; found by bisection of the settled
  // output.
  function automatic real threshold_level(input integer k);
    real lo, hi, mid, vth;
    vth = V_REF + tap[k] + cmp_os[k];
    lo = -1.0;
    hi = ROWS + 1.0;
    for (int i = 0; i < 60; i++) begin
      mid = 0.5 * (lo + hi);
      if (settled(g_bitline('0, '0, mid), 1'b0, trim, rate) > vth) hi = mid;
      else lo = mid;
    end
    return V_REF + r_f * 0.5 * (lo + hi) * (V_REF - V_SL) / R_ON;
  endfunction

  // LSB of this sample
  function automatic real lsb();
    return r_f * (V_REF - V_SL) * (1.0 / R_ON - 1.0 / R_OFF);
  endfunction

endmodule
