# Core: a folded-cascode first stage instead of a simple mirror load

The architecture names a PMOS input pair with an NMOS mirror load for the first stage. The core
uses a folded cascode instead: the low-Vt PMOS pair folds into NMOS sinks and low-Vt NMOS
cascodes, loaded by a wide-swing cascoded low-Vt PMOS mirror.

- Seen: the plain five-transistor stage gave about 24 dB, because the short input devices' output
  conductance at 10 uA dominates its output resistance (gm/gds of about 15). The loop gain with
  all rows on was 33 dB at tt (loop bench, first cut), against the 72 dB of the amplifier budget.
- Why it is needed: with all rows on, OUT carries Rf and the column, and the noise gain is up to
  5.4, so the second stage gives only gm5 (Rf + R_column), about 24 dB. The first stage must
  bring about 64 dB.
- What the fold gives: the pair's drains sit at about 0.3 V, so every device keeps its headroom at
  1.62 V, and the output resistance at N2 is that of two cascodes. The loop gain with all rows on
  is now 73.1 dB at ss_hot and 73.9 to 76.6 dB at the other corners (loop bench, schematic).
- Cost: two more poles (the fold nodes and the mirror), which set the cascode lengths; see
  "Core: long cascodes cost the phase margin".
