# Calibration bench: a fifth of its time before power-good

- Seen: in the full run of .ci/run after the step guide (clean clone, 32.6 minutes on 8 cores),
  the calibration bench's 155 runs took 109 of the 210 core-minutes of decks (42 s a run with
  eight runs at once, 23 s alone). Its time points are spread evenly over the run, about 146 a
  clock period: some 40 from the 5 ns maximum step and the rest at the CLK edges (the interface
  buffers, and comparator 1 strobing every period). The first microsecond, before PG, held
  about a fifth of them, and the 0.5 us after DONE about a tenth. A 10 ns maximum step took only
  a tenth of the points off (5 % of the time) and was not kept.
- Cause: the bench ran the clock from 50 ns, through the power-up in which the logic is held in
  reset and no comparator decision is read, and read the offset after trim 0.5 us after DONE.
- Fix, in the top-cell decks (benches/gen_decks.py, dubcol/schedule.py):
  - the clock starts on its grid 150 ns or more before PG (0.85 us), so comparator 1 sees the
    same last edges before PG as before. At tt and ss_cold, nominal, every figure of the bench
    stayed within 0.002 mV (offset before trim 0.2329 / 0.2332 mV and 0.0999 / 0.0989 mV,
    after 0.3592 / 0.3590 and 0.2272 / 0.2289 mV), and the transient took 14 s against 19 s;
  - the offset after trim is read 0.3 us after DONE (2 ns before a strobe, as before) and the
    bench ends 0.3 us after the latest DONE. Over the 155 runs of that full run, the value 0.3 us
    after DONE differs from the one 0.5 us after by at most 0.017 mV (ff_hot sample 21);
    0.1 us after DONE it still differs by up to 0.57 mV.
- The column, 10 MS/s and power decks share the header and start their clock the same way. The
  model bench's transistor reference keeps its own clock from 50 ns.
