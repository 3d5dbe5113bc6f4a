# d_cosim with Icarus runs one analysis per ngspice process

- Seen: tran; reset; tran (or op then tran) in one deck: the second analysis prints "This VVP
  simulation has already run and can not be reused", the logic's outputs stay 0, and one such run
  hung for more than 10 minutes.
- Cause: libvvp runs its simulation once per process; the first analysis of any kind starts it.
- Fix: a deck with the logic runs exactly one analysis, a transient; R_F is measured inside that
  transient (a test current after the reads), not by operating points.
