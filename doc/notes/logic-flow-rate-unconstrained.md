# Flow timing report: rate's synchroniser unconstrained

- Seen: with rate given pg's constraints (input delay zero, then a false path), the per-corner
  timing of the routed logic printed "There is 1 unconstrained endpoint. rate_sync[0]$_DFF_NN0_/D"
  and dubcol/flow.py refused the report.
- Cause: pg reaches only reset pins; rate reaches the D pin of its synchroniser's first flop,
  and a false path from the port leaves that endpoint with no constrained path at all.
- Fix: rate keeps its zero input delay, its path gets a data-only maximum delay of one 10 MHz
  period (set_max_delay -ignore_clock_latency) and a false path for hold alone.
