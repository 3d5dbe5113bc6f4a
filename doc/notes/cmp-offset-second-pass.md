# Comparators: random offset against the 2 mV rows, second pass not kept

- Seen: the comparator offset bench (30 fixed-seed mismatch samples, the worse end of each type's
  range) gives sigma 3.19 mV (tt) and 3.75 mV (ss_cold) for the N type and 1.91 / 2.00 mV for the
  P type, against the project's rows of 2 mV (second review of the plan, case 2).
- Cause: a 20 um^2 low-Vt NMOS pair (about 1.7 mV alone) plus the StrongARM's own offset divided by
  a preamplifier gain of only 7; the P side uses pfet_01v8_lvt, whose mismatch coefficient is
  nearly twice the regular device's, which has no headroom at 0.79 V at ss_cold.
- Attempt 1 (second pass on both cells): N pair 40/1 um with 300 kOhm loads (gain about 10) and
  L = 0.3 um latch; P pair 120/1 um. Offset: N 1.88 mV (tt), 2.00 mV (ss_cold); P 1.68 / 1.76 mV.
  But the input capacitance on OUT rose from about 1.5 pF to about 2.8 pF in all, and the loop
  bench's no-row margin fell to 51.8 deg at ff_hot and 53.9 deg at ff_cold (limit 55); the tap
  kick doubled (2.1 to 2.7 mV against 3 mV) and the tap disturbance after a large step grew.
  Not kept: the cells stay at the first pass, and the offset rows stand in signoff/pending.
- Variants tried in that pass: N pair 30/2 with StrongARM inputs 2/2 (kick 4.3 mV), inputs 1/2
  (kick 3.02 mV, offset barely moved), N pair 60/1 (kick 3.88 mV); P pair 80/2 (twice the charge on
  OUT).
- Way out: offset by area costs the same factor in input capacitance and tap injection; the next
  pass needs input isolation ahead of the pair (followers with a constant Vgs, or a sampled input),
  which also answers the tap disturbance (design note on the ladder taps disturbed by the
  preamplifiers), or an offset trim of the
  comparators.
