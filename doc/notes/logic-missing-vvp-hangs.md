# A missing compiled design makes ngspice hang

- Seen: sim_args naming a file that does not exist: Icarus prints "Unable to open input file" and
  ngspice never ends.
- Fix: decks name the design as $ROOT/build/rtl/dubcol_cal.vvp (make rtl, a prerequisite of every
  target that runs signoff); signoff checks that the file exists before the run.
