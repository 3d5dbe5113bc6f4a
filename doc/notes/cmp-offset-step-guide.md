# Comparator search decks: a 0.1 ns step everywhere, where only the clock edges need it

- Seen: a run of the P offset bench took about 5 min at tt on an idle machine (66 s of set-up,
  243 s of transient) and the two offset benches cost 106 of the 217 core-minutes of the full
  run, which was over its 30 minutes. The transient took 17,200 time points for 1.59 us: the
  0.1 ns maximum step set about 2,000 points a clock period, while between the clock edges the
  circuit's own truncation error asks for steps of 0.3 to 1 ns. The model bench's comparator
  deck (16 comparators, the same 0.1 ns) took 74 s of the model's 130 s a corner, and the model
  at five corners is the longest of the planted faults (dac_msb_unit_missing).
- Cause: the maximum step is one number for the whole run. It had to be 0.1 ns because of the
  moments the latches decide and reset: at 0.5 ns the N type's decisions at ff_cold followed the
  steps (design note "Comparator offset bench: stops on source breakpoints, and ten minutes a
  run").
- Fix: a step guide (dubcol/searchdeck.py, used by benches/gen_decks.py and dubcol/model.py).
  Two 1 pF capacitors, on smooth sources that wiggle with a 0.8 ns period (a sine and a cosine, so
  that their third derivatives never vanish together) only from 2 ns before each CLK edge to
  30 ns after a rising and 14.5 ns after a falling one. Their truncation error holds the step at
  0.09 to 0.12 ns inside those windows; no node of the circuit touches them. The maximum step is
  1 ns elsewhere. The search and clock sources and the subcircuit around each comparator are now
  one copy in that module for both benches (the model's search keeps its own start and its extra
  first strobe as arguments).
- Check against 0.1 ns everywhere, on the same netlists and draws (the guide present in both, as
  the draws follow the deck's text), sample 1 (runs /tmp/w/{ntt,nfc,ptt}_v0 and _v1 of this work,
  not kept):
  - N type at tt: every comparator at most one search step (0.125 mV) apart, correlation 1.000;
    sigma 1.487 / 1.489 mV low end, 1.778 / 1.784 mV high end.
  - N type at ff_cold, where 0.5 ns everywhere gave garbage: the same, correlation 1.000; sigma
    1.536 / 1.553 mV and 1.864 / 1.866 mV.
  - P type at tt: correlation 0.99; 5 and 8 of 30 searches end 0.25 to 0.9 mV apart, as between
    any two steps from 0.05 to 0.5 ns before; sigma 1.469 / 1.479 mV and 1.561 / 1.527 mV.
  - Time points 17,200 against 6,740; the model bench's comparator deck 74 s against 35 s, the
    model's figures unchanged at tt and ff_cold (model_agreement 0.374 and 0.543 mV both ways).
- The new deck text gives every comparator of the offset benches a new draw, as any change of
  the deck's text does.
