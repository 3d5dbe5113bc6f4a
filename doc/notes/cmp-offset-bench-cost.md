# Comparator offset benches: one deck a range end, the same draws; bypass not kept

- Seen: the two offset benches cost 62 of the 207 core-minutes of the review's CI (commit bad380b)
  and a P run was the longest single run. The profile behind the review's plan (72 s of
  subcircuit and parameter expansion and 19 s of parsing in a 214 s P run) is not what this
  machine shows: `rusage all` after the P deck of both ends (tt, sample 1, one run by hand with
  signoff's header and netlist, run build/work-os/prof) gives 5.9 s of expansion and 2.4 s of
  parsing in 194 s of user time. The rest is the operating point (dynamic gmin stepping, 870
  iterations, about 9 s) and the transient: 18,255 iterations at 6,922 time points, 135 s of
  device load in 181 s.

  | deck (P type, tt, sample 1) | user s | expansion + parsing s | transient iterations | time points | transient load s |
  |---|---|---|---|---|---|
  | both ends (cmp_offset_p.sp) | 194.0 | 5.9 + 2.4 | 18,255 | 6,922 | 135.3 |
  | low end (cmp_offset_p_lo.sp) | 89.5 | 2.7 + 1.1 | 17,876 | 6,910 | 61.9 |
  | high end (cmp_offset_p_hi.sp) | 86.5 | 2.2 + 0.9 | 17,993 | 6,852 | 71.7 |
  | low end, option bypass=1 | 66.3 | | 18,513 | 6,870 | 52.0 |

- So the load is per comparator and per time point, and a deck of 30 comparators costs half a
  deck of 60 with the core's share paid twice: one deck a range end takes 0.78 to 0.92 of the CPU side
  by side (0.86 over tt and ff_hot, table below; 0.91 in the runs by hand above) and halves the
  longest run (CI's time is core-minutes / 8 plus the longest run).
- Fix: one deck a range end (benches/cmp_offset_p_lo.sp, _p_hi, _n_lo, _n_hi, written by
  benches/gen_decks.py; dubcol/blocks.py measures each; rows cmp_offset_p_lo, _p_hi, _n_lo,
  _n_hi at the same 2 mV, corners and samples: the row of both ends took the larger end, so a row
  an end is the same gate). The decks of both ends stay until signoff/dubcol.toml names the new
  benches.
- The same draws: a mismatch draw follows the instance's place in ngspice's sequence of kit
  instances (design note on convergence). The low end's deck holds the same instances in the same
  order as before; the high end's deck first holds 30 placeholders, each a subcircuit whose
  .params take as many gaussians as one comparator (138 for dubcol_cmp_p, 134 for dubcol_cmp_n:
  4 for each pfet_01v8 and nfet_01v8, 3 for each low-Vt device, 8 for res_high_po, 4 for
  cap_mim_m3_1, measured against a probe device with ngspice 45 on this kit) and load nothing.
  The operating point of all 60 P comparators (tt, sample 1) gives each preamplifier output at
  zero input equal to within 6 pV in the old deck and in the two new ones (values up to 21 mV;
  run build/work-os/draws). A redesigned comparator is counted from its cell when the decks are
  written (make decks); a device type the table does not hold stops the generator.
- The same figures? Not to the digit: the offsets found by the search move with the numerics
  (design note on convergence), and a deck of 30 takes other steps than a deck of 60. On the same
  draws, the low and high ends of the P type at tt sample 1 read 1.789 / 1.749 mV and 1.540 /
  1.502 mV (old / new deck), 6 and 10 of 30 searches 0.25 to 0.75 mV apart: the scatter the
  convergence run shows between two step settings (6 to 17 of 30, sigmas up to 0.10 mV apart).
- Side by side on this machine (old and new benches at the same time, one ngspice job a bench,
  two other workers' runs alongside; user CPU of `signoff sim ... --samples 2`, both samples; runs
  build/work-os/clean/build/cost, a clean clone of bad380b with this work's decks):

  | type | corner | user s, deck of both ends | user s, low + high end | new / old | longest run, s (old / new) |
  |---|---|---|---|---|---|
  | P | tt | 429.7 | 161.3 + 173.2 = 334.5 | 0.78 | 215 / 87 |
  | N | tt | 417.2 | 154.1 + 193.3 = 347.4 | 0.83 | 209 / 97 |
  | P | ff_hot | 439.3 | 218.8 + 184.9 = 403.7 | 0.92 | 220 / 109 |
  | N | ff_hot | 402.7 | 165.7 + 203.0 = 368.6 | 0.92 | 201 / 101 |
  | both | both | 1689.0 | 1454.2 | 0.86 | |

  With 10 runs a bench as in CI, the two benches' 62 core-minutes of the review's CI become about
  53, and the longest offset run about half. Figures, the same draws (sigma old / new, mV; offsets
  of 30 more than one bracket apart):

  | end | corner | sample 1 | beyond | sample 2 | beyond |
  |---|---|---|---|---|---|
  | P low | tt | 1.789 / 1.749 | 6 | 1.283 / 1.333 | 3 |
  | P high | tt | 1.540 / 1.502 | 10 | 1.464 / 1.458 | 5 |
  | N low | tt | 1.563 / 1.563 | 0 | 1.883 / 1.883 | 0 |
  | N high | tt | 1.471 / 1.469 | 0 | 1.504 / 1.504 | 0 |
  | P low | ff_hot | 1.911 / 1.912 | 0 | 1.382 / 1.392 | 2 |
  | P high | ff_hot | 1.687 / 1.655 | 9 | 1.620 / 1.606 | 4 |
  | N low | ff_hot | 1.788 / 1.793 | 0 | 1.977 / 1.972 | 0 |
  | N high | ff_hot | 1.666 / 1.666 | 0 | 1.767 / 1.779 | 0 |

  The N type, which converges in the step, reads every offset within one bracket of the deck of
  both ends (most within 10 uV): the placeholders keep the high end's draws. The P type moves as
  much as between two step settings, which is what its figures are worth until the P cell or its
  step is fixed (design note on convergence). The rows' worst figures at these two corners (P 1.91 mV, N 1.98 mV,
  both ff_hot, as in the last full run) are the same old and new.
- Not kept: `option bypass=1`. On the low end of the P type at tt it took a quarter off a run
  (66 against 90 s) and moved one offset of 30 by 0.25 mV, but on another sample (a working copy
  of the comparator under redesign, the same cell with and without bypass) the core's BIASP line
  moved 243 mV over the strobes with bypass, and the measure refused the run; without bypass it
  held. A bias line that a skipped device evaluation can move is not worth the quarter.
- Left: the operating point (dynamic gmin stepping, about 870 iterations, 3 to 5 % of a run) and
  the time points, which the step guide sets around the CLK edges and which the P type's
  convergence would rather have finer, not fewer.
