# Comparator benches: "Timestep too small" at a CLK falling edge (trapezoidal ringing)

- Seen: cmp_offset at ff_cold, sample 2 (seed 2, core extracted), stopped with "Timestep too
  small; time = 1.6e-06, timestep = 1.25e-22: cause unrecorded" at the CLK falling edge after
  the last strobe. The deck had been cut to end at 1.59 us, 10 ns before that edge, on the
  belief that a stop time on a source corner caused it. It did not: the same run, ending at
  1.6 us or at 1.61 us, stopped at 1.6 us both times (12 to 13 min each).
- Cause: the trapezoidal rule rang undamped in the latches. A rerun that saved every node from
  1.48 us showed, from the strobe at 1.5 us on, values that flip sign from one step to the next
  (the 0.1 ns maximum step) with a constant amplitude of up to 1.2 mV. This was on 645 vectors:
  the body-network nodes of the SR latch devices (BSIM4 dbody, sbody, body), the stack nodes LA
  and LB and QB of both latch types, and in the P type also Z1, Z2, ZB1 and ZB2. These nodes are
  high-impedance or held only through junction capacitance and body resistance, so their modes
  are far faster than the step. Trapezoidal integration does not damp such modes. At the next
  breakpoint (CLK falling at 1.6 us) ngspice cuts the order and the step. The truncation-error
  test then rejects every step on the ringing nodes, so no node is named as the cause.
- Fix: `option method=gear` in benches/cmp_offset.sp and benches/cmp.sp (one comment line in
  each says why). Gear damps these modes; the cells and the tolerances are unchanged. The stop
  time stays at 1.59 us only because the last read is at 1.57 us.
- Result: the same run (ff_cold, seed 2, same netlist) under Gear passed the 1.6 us edge to
  1.61 us in 13 min, the time the trapezoidal run took. Over 1.52 to 1.599 us the largest
  step-to-step flip on any node fell from 1.2 mV to 0.1 uV. Run to 1.59 us on that netlist, Gear
  and the trapezoidal rule gave the same offsets: correlation 0.996 to 1.000 at each end, and
  each end's sigma within 0.01 mV (P low end 1.973 against 1.965 mV). Single offsets moved by at
  most 0.5 mV (P) and 0.125 mV (N), one or two search steps. The comparator bench under Gear
  (schematic core, all five corners) made no wrong decision. Against the trapezoidal sweep on
  the extracted core, kick and power stayed within 4 % and decision times were 1 to 5 % shorter.
- Also seen: with Sparse in place of KLU and the trapezoidal rule, the run passed the edge,
  but took 25 min against 13 (on a busier machine). KLU stays.
- Since: under Gear, on the extracted core, two more runs stopped the same way (ff_cold sample 1
  at 1.59 us, ff_hot sample 2 at 0.98 us, run build/dev/me/cmpoff), both on a breakpoint of the
  search's step source. The bench's search loop switched its current with a hard comparison of
  Q against VDD/2, so a comparator still near mid-supply in a search window made that current
  jump back and forth. The search current now follows Q through a tanh of 50 mV width, which is
  exactly the old value once Q has settled at a rail. Both runs then went to the end (copies of
  those run folders with the new source): P 1.88 and 1.97 mV, N 1.78 and 1.97 mV.
- Since: two more runs stopped on the search source's breakpoints even so; the bench is now one
  deck a type with smooth search and clock sources (design note "Comparator offset bench: stops
  on source breakpoints, and ten minutes a run").
