# Comparator offset bench: stops on source breakpoints, and ten minutes a run

- Seen: in the full run of .ci/run, 2 of the 10 runs of the single offset bench (120 comparators,
  both types) stopped with "Timestep too small; timestep = 1.25e-22: cause unrecorded": ss_cold
  sample 2 at 0.38 us and ff_hot sample 2 at 0.98 us. Both times are corners of the search
  source's PWL (the start of a search window). A run took 9 to 11 minutes; the bench cost
  89 core-minutes of the 232 in the run and was the last to finish.
- Cause of the stops: at a breakpoint ngspice drops to first order and a step a tenth of the
  gap to the next breakpoint; on these netlists a step at that time then fails whatever its
  size. A rerun of ss_cold sample 2 that saved every node from 0.37 us (same netlist, stop time
  0.3801 us) did not stop, so no node was caught. The fix removes the breakpoints: the search
  windows are one smooth source (tanh edges, 0.5 ns), and so is the clock (tanh of a sine, 1 ns
  from 10 to 90 %, 50 % at the same times as the old pulse). With the smooth search source,
  ss_cold sample 2 and ff_hot sample 2 ran to the end; with a pulse clock, one run of the split
  P deck (ss_hot sample 1) then stopped on the CLK falling edge at 1.4 us, and ran to the end
  with the smooth clock (runs build/dev/me/co_*, sc_*).
- Cause of the cost: the kit's device set-up, not the transient. Loading the 120-comparator deck
  and quitting took 3 min 20 s, the same with mismatch off; with 40 comparators the whole run to
  2 ns took 16 s. The set-up time grows with about the square of the instances in one deck.
- Fix: one deck a type (benches/cmp_offset_p.sp, cmp_offset_n.sp, written by
  benches/gen_decks.py), 30 comparators at each end as before, both at a 0.1 ns maximum step,
  chosen from sweeps against 0.05 ns on the same netlists:
  - N type, tt sample 1: 0.5 ns gave the same offsets as 0.1 ns. At ff_cold, though, 0.5 ns gave
    garbage that the search did not flag: every comparator took the same path of decisions
    (0, 1, 1, 1, 0, 1, 1, 1) and read +-1.06 mV, a sigma of 1.07 and 0.17 mV in the two samples
    (run build/dev/me/osall2). At ff_cold sample 1, 0.1 ns agrees with 0.05 ns (correlation
    0.999, at most two search steps apart, each end's sigma within 1.2 %: 1.558 / 1.551 mV low
    end, 1.869 / 1.848 mV high end); 0.2 ns is within 2 % (runs build/dev/me/nfc_*).
  - P type, tt sample 1: against 0.05 ns, 0.1 ns gives each end's sigma within 1 % (1.476 / 1.490
    mV low end, 1.531 / 1.526 mV high end); 0.2 and 0.5 ns read 2 to 3 % low. About a third of
    the searches end one to seven steps apart at any step from 0.05 to 0.5 ns (up to 0.9 mV).
  - P type, ff_cold sample 1: 0.05 and 0.1 ns do not agree at all (correlation 0.05 low end,
    -0.45 high end; sigma 1.640 / 2.019 mV low end, 1.813 / 1.618 mV high end; run
    build/dev/me/pfc_0.05n against osall2). Several comparators change their first decision, at
    zero input, and later decide against a step of 1 mV, so the P type's decision near its
    threshold at ff follows the integration, or its history; which one was not found. The P
    figures at the ff corners are therefore not decided by this bench (signoff/pending).
- Seen on the way: the mismatch draws follow the deck's text. Replacing the search PWL by the
  smooth source, or the pulse clock by the smooth clock, gave every comparator a new offset at
  the same seed (correlation -0.4 to 0.1 between the two runs), while removing the N instances
  that follow the P instances left the P offsets unchanged. The figures of the split decks are
  therefore a new draw, not a re-measure of the old one.
- Result: a P run takes about 4 min 30 s and an N run about 3 min 30 s (8 runs at once); the two
  benches cost about 77 core-minutes against 89, and the longest run is under 5 minutes against
  11, so the offset runs no longer finish far behind the rest of the run.
