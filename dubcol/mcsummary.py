"""Summary of a column mismatch run, a row a corner."""
from __future__ import annotations

import re
import sys
from pathlib import Path

FIGURES = ("codes_wrong", "margin_lsb", "level_error_lsb", "margin_readout_lsb", "array_shift_lsb",
           "tap_strobe_mv")
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)(?:_sample_(?P<sample>\d+))?$")


class SummaryError(Exception):
    pass


def figures(post_log: Path) -> dict[str, float]:
    if not post_log.is_file():
        raise SummaryError(f"{post_log}: missing")
    found: dict[str, float] = {}
    for line in post_log.read_text().splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m and m.group(1) in FIGURES:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError as exc:
                raise SummaryError(f"{post_log}: {line.strip()!r} is not a number") from exc
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise SummaryError(f"{post_log}: no {', '.join(missing)}")
    return found


def summary(run: Path) -> dict[str, dict[str, float]]:
    corners: dict[str, list[dict[str, float]]] = {}
    for folder in sorted(p for p in run.iterdir() if p.is_dir()):
        m = FOLDER.match(folder.name)
        if not m or m.group("sample") is None:
            continue
        corners.setdefault(m.group("corner"), []).append(figures(folder / "post.log"))
    if not corners:
        raise SummaryError(f"{run}: no mismatch samples")
    out = {}
    for corner, runs in corners.items():
        out[corner] = {
            "samples": len(runs),
            "samples_wrong": sum(1 for r in runs if r["codes_wrong"] > 0),
            "vectors_wrong": sum(r["codes_wrong"] for r in runs),
            "least_margin_lsb": min(r["margin_lsb"] for r in runs),
            "worst_level_error_lsb": max(r["level_error_lsb"] for r in runs),
            # the read-out's own least margin: the array's move of each level taken out
            "least_margin_readout_lsb": min(r["margin_readout_lsb"] for r in runs),
            "worst_array_shift_lsb": max(r["array_shift_lsb"] for r in runs),
            "worst_tap_strobe_mv": max(r["tap_strobe_mv"] for r in runs),
        }
    return out


def main(argv: list[str]) -> int:
    run = Path(argv[0]) if argv else Path("build/mc-column/spec/column")
    try:
        if not run.is_dir():
            raise SummaryError(f"no run folder at {run}")
        rows = summary(run)
    except SummaryError as exc:
        print(f"mcsummary: {exc}", file=sys.stderr)
        return 1
    print("| corner | samples | samples with a wrong code | wrong vectors | least margin (LSB) "
          "| least margin of the read-out alone (LSB) | largest move of a level by the array (LSB) "
          "| largest level error (LSB) | largest tap distance at a strobe (mV) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, r in rows.items():
        print(f"| {corner} | {r['samples']} | {r['samples_wrong']} | {r['vectors_wrong']:.0f} "
              f"| {r['least_margin_lsb']:.3f} | {r['least_margin_readout_lsb']:.3f} "
              f"| {r['worst_array_shift_lsb']:.3f} | {r['worst_level_error_lsb']:.3f} "
              f"| {r['worst_tap_strobe_mv']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
