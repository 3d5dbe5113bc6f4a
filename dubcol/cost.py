"""Bench cost side by side: the user CPU of one run of each bench at two commits, on one machine
at one time, weighted by the runs that `signoff run` makes of it (`make cost BASE=REV`).

Machines of this kind differ in speed by up to three times, so a bench's cost is only compared
with itself at another commit, measured here and now; never with a time taken elsewhere. Each
bench runs once at tt in both trees at the same moment (nominal; a bench whose rows take samples
only: the mean of its first two). The run count of each bench in a sign-off run comes from each
tree's own configuration, so a bench that is split or added counts as it runs. Every other
corner is taken to cost what tt costs: the estimate says so where it prints.
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

CONFIG = "signoff/dubcol.toml"


class CostError(Exception):
    pass


def _load(root: Path, name: str) -> dict:
    path = root / name
    if not path.is_file():
        raise CostError(f"{path}: missing")
    data = tomllib.loads(path.read_text())
    inc = data.pop("include", None)
    if inc is None:
        return data
    base = _load(root, inc)
    for key, val in data.items():
        if isinstance(val, list) and isinstance(base.get(key), list):
            base[key] = base[key] + val
        else:
            base[key] = val
    return base


@dataclass(frozen=True)
class Plan:
    bench: str
    runs: int           # runs of this bench in `signoff run`
    samples: bool       # True: its rows take mismatch samples only (no nominal run)


def run_plan(root: Path, config: str = CONFIG) -> list[Plan]:
    """Runs of each bench in a sign-off run: at each corner a nominal run where any of its rows
    takes no samples there, and the largest sample count of its rows."""
    cfg = _load(root, config)
    all_corners = [c["name"] for c in cfg.get("corner", [])]
    if not all_corners:
        raise CostError(f"{config}: no corners")
    plans = []
    for bench in cfg.get("bench", []):
        name = bench["name"]
        rows = [r for r in cfg.get("spec", []) if r.get("figure", "").split(".")[0] == name]
        nominal: set[str] = set()
        samples: dict[str, int] = {}
        no_corners = "no_corners" in bench
        for r in rows:
            corners = ["tt"] if no_corners else r.get("corners", all_corners)
            n = int(r.get("samples", 0))
            for c in corners:
                if n:
                    samples[c] = max(samples.get(c, 0), n)
                else:
                    nominal.add(c)
        runs = len(nominal) + sum(samples.values())
        if runs:
            plans.append(Plan(name, runs, not nominal))
    return plans


def _cpu_of(cmd: list[str], cwd: Path, log: Path) -> float:
    """User CPU of a command and every process it waited for, in seconds."""
    with log.open("w") as fh:
        proc = subprocess.Popen(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(proc.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise CostError(f"{' '.join(cmd)} in {cwd} exited {code} (log {log})")
    return ru.ru_utime


SAMPLE_RUNS = 2   # signoff sim takes no single sample: 0, or two or more


def measure(root: Path, plan: Plan, out: Path) -> float:
    """User CPU of one run: the nominal run, or for a bench of samples only the mean of its
    first SAMPLE_RUNS samples."""
    folder = out / plan.bench
    cmd = ["signoff", "sim", CONFIG, plan.bench, "--corner", "tt",
           "--samples", str(SAMPLE_RUNS) if plan.samples else "0", "--out", str(folder)]
    cpu = _cpu_of(cmd, root, out / f"{plan.bench}.log")
    return cpu / SAMPLE_RUNS if plan.samples else cpu


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m dubcol.cost", description=__doc__.split("\n")[0])
    ap.add_argument("base", type=Path, help="work tree of the base commit (built: make rtl layout)")
    ap.add_argument("--out", type=Path, default=Path("build/cost"))
    ap.add_argument("--jobs", type=int, default=4, help="benches at once (each runs in both trees)")
    ap.add_argument("--benches", nargs="*", help="only these benches")
    args = ap.parse_args(argv)
    here = Path.cwd()
    try:
        new_plan = {p.bench: p for p in run_plan(here)}
        old_plan = {p.bench: p for p in run_plan(args.base)}
    except (CostError, tomllib.TOMLDecodeError, KeyError) as exc:
        print(f"cost: {exc}", file=sys.stderr)
        return 1
    names = sorted(set(new_plan) | set(old_plan))
    if args.benches:
        names = [n for n in names if n in args.benches]
    jobs = [(tree, n) for n in names for tree in ("base", "new")
            if n in (old_plan if tree == "base" else new_plan)]
    args.out.mkdir(parents=True, exist_ok=True)

    def one(job: tuple[str, str]) -> tuple[str, str, float]:
        tree, n = job
        root, plans = (args.base.resolve(), old_plan) if tree == "base" else (here, new_plan)
        out = (args.out / tree).resolve()
        out.mkdir(parents=True, exist_ok=True)
        return tree, n, measure(root, plans[n], out)

    start = time.monotonic()
    cpu: dict[tuple[str, str], float] = {}
    with ThreadPoolExecutor(max_workers=2 * args.jobs) as pool:
        try:
            for tree, n, sec in pool.map(one, jobs):
                cpu[(tree, n)] = sec
        except CostError as exc:
            # the runs not started yet would only be thrown away: leave them
            pool.shutdown(wait=True, cancel_futures=True)
            print(f"cost: {exc}", file=sys.stderr)
            return 1
    print(f"| bench | runs, base | runs, this tree | user CPU s a run at tt, base | this tree "
          f"| ratio | core-minutes, base | this tree |")
    print("|---|---|---|---|---|---|---|---|")
    tot_old = tot_new = 0.0
    for n in names:
        o, w = old_plan.get(n), new_plan.get(n)
        co, cw = cpu.get(("base", n)), cpu.get(("new", n))
        mo = (o.runs * co / 60) if o else 0.0
        mw = (w.runs * cw / 60) if w else 0.0
        tot_old += mo
        tot_new += mw
        ratio = f"{cw / co:.2f}" if (co and cw) else "-"
        cells = [n, o.runs if o else "-", w.runs if w else "-",
                 f"{co:.0f}" if co is not None else "-", f"{cw:.0f}" if cw is not None else "-",
                 ratio, f"{mo:.1f}", f"{mw:.1f}"]
        print("| " + " | ".join(str(c) for c in cells) + " |")
    print(f"| all | | | | | {tot_new / tot_old:.3f} | {tot_old:.1f} | {tot_new:.1f} |")
    print(f"\nEach bench once at tt in both trees at the same time ({2 * args.jobs} runs at once, "
          f"{(time.monotonic() - start) / 60:.1f} minutes); core-minutes = runs x the tt run's user "
          f"CPU, so every other corner is taken to cost what tt costs.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
