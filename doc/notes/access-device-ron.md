# Access device too narrow for the R_on budget

- Seen: the first sizing of the array's access device, nfet_01v8 W = 16 um, L = 0.15 um, gave
  R_on = 83.7 Ohm at ss_hot (ss, 85 C, gate at 1.62 V, source line 0.2 V, 1 mV across it), an
  operating point run by hand (ngspice, kit library at ss).
- Budget: R_on <= 80 Ohm (threshold margin line "access device", 0.061 LSB at ss_hot).
- Cause: the hand estimate used the typical mobility; at ss and 85 C the device is about 25 %
  weaker.
- Fix: W = 20 um (five 4 um devices): 66.9 Ohm in the same run. The extra drain capacitance is seen
  at BL through weight-1 cells, so the loop bench's no-row case carries it.
