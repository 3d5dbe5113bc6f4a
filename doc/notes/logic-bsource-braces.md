# Demo deck: a braced parameter in a B-source is pasted as text

- Seen: the co-simulation demo printed a residual of 3.15 mV for an expected 0.30 mV (code right).
- Cause: ngspice pastes {gain_cal - 1} into a B-source unbracketed: 1 + {gain_cal - 1}*v(cal)
  became 1 + gain_cal - 1*v(cal).
- Fix: parameters stand bare in B-source expressions, sums in parentheses.
