# Simulation: two runs of one bench share a folder

- Seen: two `signoff sim` runs of the same bench at once: the second stopped ("another run is
  using ..."), and its corner's results were lost.
- Cause: the run folder is build/signoff/CONFIG.sim.BENCH unless --out names another.
- Fix: a second run of a bench while one is going gets its own --out folder.
