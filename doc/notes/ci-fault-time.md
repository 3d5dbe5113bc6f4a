# Planted DAC fault: the whole model bench five times, two at a time

- Seen: the four planted faults took 6.7 to 7.4 minutes of each full run, over a third of what
  the run had to lose to come within its 30 minutes. A run of the faults alone
  (`signoff run signoff/dubcol.toml --only faults`) showed the four starting together, each with
  two of the eight cores: the two logic faults end in seconds and the comparator fault in
  2.5 minutes, but dac_msb_unit_missing ran the model bench at its five corners two at a time,
  in three waves of 2.2 to 2.6 minutes (core deck, ladder load, comparator search, transistor
  reference, the model in Icarus), 7.6 minutes in all, and the freed cores stayed idle.
- Cause: the fault is aimed at model_trim_dnl, whose figure came from the model bench, so it
  re-ran every block deck of the model although only the trim sweep bears on that row.
- Fix: the trim DAC's parameters, as the model takes them, have their own command bench
  model_dac (`python3 -m dubcol.model dac`: the model bench's core deck alone, 14 s a corner),
  and model_trim_dnl reads its figure from there. The model bench still measures the same deck
  for itself and prints the same DAC figures (benches share no results). The fault now runs
  model_dac at five corners, about 15 s a wave; the comparator fault (3 minutes) sets the
  length of the faults' part of the run.
