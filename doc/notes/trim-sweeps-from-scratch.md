# Trim sweeps: each point from scratch

- Seen: every point of the trim-code DC sweeps (trim, trim_drift, trim_supply and the model's core
  deck, which the model, model_dac and model_mc benches each run) ended in dynamic gmin stepping,
  about 375 Newton iterations a point: 65 gmin-stepping runs for the 65 solutions of the trim
  deck at tt, 251 for trim_supply's 252. The same happened with nothing moving between points (a
  sweep of the code source within one code, or of REF by 1 mV), on the extracted core and on its
  schematic. model_mc's ten cores in one circuit, solved six times with `op`, took 235 s of its
  run at tt.
- Cause: not the circuit. The kit's models are read in HSPICE compatibility (`ngbehavior=hsa`),
  and in that mode ngspice's dc sweep solves every point with the full operating-point procedure
  from scratch (CKTop) rather than starting from the point before; this core's operating point
  from scratch needs gmin stepping. Without the compatibility mode, the same deck needs it only
  for the first point. An initial guess (`.nodeset`) of the two mirror nodes of the first stage
  made the direct solve converge only when it was within a few millivolts of the answer (0.849 V
  and 0.806 V converged on the extracted core at tt, 0.85 V and 0.80 V did not), so no guess
  holds over corners, supplies and temperatures.
- Fix: ngspice takes another path through a dc sweep when the circuit holds an event-driven (XSPICE)
  instance: each point starts from the one before, and the full procedure runs only where that
  fails. The trim decks and the model's core deck carry one adc_bridge that reads CAL and drives
  nothing (benches/sweep_start.spice, which the trim decks include and dubcol.model.sweep_bridge
  adds to the model's decks), and model_mc's six core solutions became one dc sweep of a selector.
  Only decks without a transient carry it, because the instance also sets trtol to 1.
- Second failure, found at the five corners: a point started from the one before stops as soon as
  a Newton step is within the default tolerance (reltol 1e-3: 0.4 mV at 0.4 V), so trim's step_mv
  at ff_cold read 1.00694 mV against 0.982298 mV from scratch, one code 40 uV off. The decks that
  carry the bridge set reltol to 1e-5: the same code then agrees with the solution from scratch
  within 0.01 uV, and step_mv reads 0.982298 mV again, for 7 % more iterations.
- Checked against the previous decks (`signoff sim` of trim, trim_drift and trim_supply at the
  five corners, extracted core, nominal): every printed figure the same at every corner but one,
  trim_supply's held offset at ff_hot, 0.809609 against 0.809610 mV; over all 2,205 swept points
  the offsets agree within 5 uV. Gmin-stepping runs, the five corners together: trim 180 (was
  325), trim_drift 346 (630), trim_supply 674 (1,257).
- The model benches at tt (`signoff sim ... model model_mc model_dac --corner tt`): model_mc's
  output and its block sigmas (offset before trim 2.18918593 mV, trim unit 0.0628974497) the same;
  the model's agreement figures the same; the trim cells it fits within 0.011 uV (trim_dnl_steps
  0.0171463 against 0.0171468). model_dac, model and model_mc were compared at tt only; the
  clean-clone CI of commit fa25f3d met every row with them. model_mc's DNL at ff_cold and ff_hot
  (0.263649 and 0.250665 LSB) is the same on the commit before (e966e91).
- Looked at and left: the trim sweep as one transient stepping the code every 1 us or 0.5 us
  (extracted core, tt): 100 to 580 uV off the DC offsets, the unit switched on from code zero
  still settling after 0.5 us; `.option noopiter` on the loop bench's twelve operating points: 5 %
  less time, not taken.
