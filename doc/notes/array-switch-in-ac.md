# The array's weight switch was open in the small-signal analysis

- Seen: the loop bench gave the same no-row phase margin with weights all 1 and all 0; a three-line
  deck showed that ngspice's voltage-controlled switch (sw) stays open in .ac whatever its control
  voltage, so the weight-1 cells (and the access devices' drains behind them) were missing from BL
  in every loop run.
- Cause: the sw element's small-signal stamp in ngspice does not follow its control at the
  operating point.
- Fix: each weight switch is a behavioural conductance of W (100 S at VDD, 1e-13 S at 0 V, smooth
  about 0.6 V), which stamps the same conductance in .op, .ac and .tran.
