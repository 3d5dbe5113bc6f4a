"""Random terms of the threshold budget, vector by vector (`python3 -m dubcol.budget`).

For each of the 31 read vectors: the nominal margin of its ideal level to the nearer tap that
decides it, and what mismatch takes from it, each at three sigma and in LSB of the corner with
the smallest LSB (ff_cold):

- a comparator's random offset (its row's sigma);
- the offset left after trim, times the noise gain of that vector at each rate (the 10 MS/s mode
  adds R_F / 4 from BL to REF: four more units of noise gain, review F4);
- the gain of R_F against the ladder's replica (review F3): a relative error e moves level S
  against its tap by S e LSB; R_F is two units, the replica 29.3125, each unit's relative sigma
  sqrt(2) times R_F's.

Comparator offsets and the gain term are independent and add as a root sum of squares; the
offset left after trim is a worst case over samples and adds linearly. The figures come in as
arguments, each from the run the docs name beside the table.
"""
from __future__ import annotations

import argparse
import math
import sys

from dubcol.vectors import ROWS, V_REF, lsb, read_order

REPLICA_UNITS = 29.3125     # cells/dubcol_ladder.spice: 1 + 3 || 5 + 28 R_F units
RF_UNITS = 2
FLOOR_GAIN = 4.0            # RATE high: R_F / 4 from BL to REF


def tap(s: int, rf: float) -> float:
    """T_S = REF + (49.5 S - 17) mV at R_F = 5 kOhm, scaled with R_F."""
    return V_REF + (49.5 * s - 17) * 1e-3 * rf / 5e3


def noise_gain(v, rf: float, rate10: bool) -> float:
    return 1 + rf * v.conductance + (FLOOR_GAIN if rate10 else 0.0)


def rows(rf: float, sigma_cmp_mv: float, trim_mv: float, sigma_rf: float):
    one = lsb(rf)
    sigma_gain = math.hypot(sigma_rf, sigma_rf * math.sqrt(RF_UNITS / REPLICA_UNITS))
    out = []
    for v in sorted(read_order(), key=lambda v: (v.s, v.name)):
        lvl = v.ideal_level(rf)
        below = (lvl - tap(v.s, rf)) / one if v.s >= 1 else math.inf
        above = (tap(v.s + 1, rf) - lvl) / one if v.s < ROWS else math.inf
        margin = min(below, above)
        cmp3 = 3 * sigma_cmp_mv * 1e-3 / one
        gain3 = 3 * sigma_gain * v.s
        rand = math.hypot(cmp3, gain3)
        t5 = trim_mv * 1e-3 * noise_gain(v, rf, False) / one
        t10 = trim_mv * 1e-3 * noise_gain(v, rf, True) / one
        out.append((v.name, margin, cmp3, gain3, t5, t10, margin - rand - t5, margin - rand - t10))
    return out, sigma_gain


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m dubcol.budget", description=__doc__.split("\n")[0])
    ap.add_argument("--rf", type=float, required=True, help="R_F at the corner, Ohm")
    ap.add_argument("--sigma-cmp", type=float, required=True, help="comparator offset sigma, mV")
    ap.add_argument("--trim", type=float, required=True, help="offset left after trim, worst, mV")
    ap.add_argument("--sigma-rf", type=float, required=True, help="R_F's relative sigma")
    a = ap.parse_args(argv)
    if not (1e3 < a.rf < 1e5 and a.sigma_cmp >= 0 and a.trim >= 0 and 0 <= a.sigma_rf < 0.1):
        print("budget: an argument is out of its range", file=sys.stderr)
        return 2
    table, sg = rows(a.rf, a.sigma_cmp, a.trim, a.sigma_rf)
    print(f"R_F {a.rf:.0f} Ohm, LSB {lsb(a.rf) * 1e3:.2f} mV; comparator sigma {a.sigma_cmp:g} mV; "
          f"offset left after trim {a.trim:g} mV; R_F sigma {a.sigma_rf * 100:.2f} %, against "
          f"the replica {sg * 100:.3f} %")
    print("| vector | nominal margin | 3 sigma comparator | 3 sigma R_F against replica "
          "| trim left x noise gain, 5 MS/s | 10 MS/s | left, 5 MS/s | left, 10 MS/s |")
    print("|---|---|---|---|---|---|---|---|")
    for name, m, c3, g3, t5, t10, l5, l10 in table:
        print(f"| {name} | {m:.3f} | {c3:.3f} | {g3:.3f} | {t5:.3f} | {t10:.3f} | {l5:.3f} "
              f"| {l10:.3f} |")
    worst5 = min(table, key=lambda r: r[6])
    worst10 = min(table, key=lambda r: r[7])
    print(f"least left: {worst5[6]:.3f} LSB at 5 MS/s ({worst5[0]}), {worst10[7]:.3f} LSB at "
          f"10 MS/s ({worst10[0]}); it holds the systematic terms (level error, taps, kick, "
          f"the preamplifier's lag)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
