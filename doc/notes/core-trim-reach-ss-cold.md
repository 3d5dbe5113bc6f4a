# Core: trim reach at ss_cold under 20 mV

- Seen: 19.97 mV at ss_cold once the input pair went to L = 1 um (trim bench).
- Cause: the step is I_unit / gm1; gm1 of the weak-inversion pair moves with temperature while the
  unit current does not, so the reach is least where gm1 is highest.
- Fix: unit length 16 to 14.8 um (8 % more unit current): 21.3 mV at ss_cold; the largest step is
  then 1.085 mV at ff_hot (limit 1.3 mV, plan 0.65 to 1.0 mV). The same temperature dependence is
  the second review's case 1 (the project's review table).
