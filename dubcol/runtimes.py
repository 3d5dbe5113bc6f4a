"""Run time of each bench in a sign-off run, as a Markdown table."""
from __future__ import annotations

import sys
from pathlib import Path


def run_seconds(folder: Path) -> float | None:
    """From the deck (run.sp), or for a command bench (model, rtl, flow) from the command line
    that signoff writes first (command.log.cmd), to the last file of the run."""
    start = next((folder / n for n in ("run.sp", "command.log.cmd") if (folder / n).is_file()), None)
    if start is None:
        return None
    outs = [p for p in folder.iterdir() if p.is_file() and p != start]
    if not outs:
        return None
    return max(p.stat().st_mtime for p in outs) - start.stat().st_mtime


def table(run: Path) -> list[tuple[str, int, float, float, float]]:
    rows = []
    for bench in sorted(p for p in run.iterdir() if p.is_dir()):
        secs = [s for s in (run_seconds(f) for f in bench.iterdir() if f.is_dir()) if s is not None]
        if secs:
            rows.append((bench.name, len(secs), sum(secs) / len(secs), max(secs), sum(secs) / 60))
    return rows


def main(argv: list[str]) -> int:
    run = Path(argv[0]) if argv else Path("build/signoff/dubcol/spec")
    if not run.is_dir():
        print(f"no run folder at {run}", file=sys.stderr)
        return 1
    print("| bench | runs | mean s a run | longest s | core-minutes |")
    print("|---|---|---|---|---|")
    total = 0.0
    for name, n, mean, worst, cmin in table(run):
        total += cmin
        print(f"| {name} | {n} | {mean:.0f} | {worst:.0f} | {cmin:.1f} |")
    print(f"| all | | | | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
