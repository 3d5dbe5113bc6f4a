# Flow timing report: pg without an input delay

- Seen: the per-corner timing of the routed logic printed "There is 1 input port missing
  set_input_delay" for pg, and dubcol/flow.py refused the report.
- Cause: the constraints gave pg only a false path. check_setup still counts a port with no
  input delay as unconstrained.
- Fix: pg gets an input delay of zero on clk ahead of its false path. It is asynchronous, so
  the value bears on nothing.
