"""Convergence of the comparator offset benches in the time step (review D3), outside CI.

    python3 -m dubcol.convergence decks DIR     write the half-step twins of the offset decks
    python3 -m dubcol.convergence table RUNS    compare the two steps' offsets, print the table

The twin of benches/cmp_offset_p_lo.sp (and _p_hi, _n_lo, _n_hi) is the same deck with the step
guide's wiggle and the largest step halved; `decks` checks that nothing else differs, and that
the decks in benches/ are what benches/gen_decks.py writes now. The mismatch draws follow only
the sequence of the kit's instances (design note doc/notes/cmp-offset-convergence.md), so both
decks of a sample hold the same comparators. `table` reads the runs of benches/
offset_convergence.toml (RUNS is signoff's spec folder: RUNS/conv_p_lo/ff_cold_sample_1/...) and
prints, for each type, end, corner and sample, how many offsets differ by more than one search
bracket, the largest difference, and both sigmas. The gate: every offset within one bracket and
the sigmas within 0.02 mV; the exit status is 1 where it fails or a run is missing.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

from dubcol.blocks import MeasureError, end_offsets, offset_run
from dubcol.raw import RawError

ROOT = Path(__file__).resolve().parents[1]
BRACKET = 0.125e-3           # the search's last bracket
SIGMA_TOL = 0.02e-3          # sigmas of the two steps within this
HALF = 0.5                   # the twin's step against the present one
ENDS = ("p_lo", "p_hi", "n_lo", "n_hi")
# the only lines a twin may change: what sets the step (the guide's wiggle, the largest step)
STEP_LINES = re.compile(r"^(\* the offsets converge|\* two capacitors on sources|\* elsewhere it may grow|Bgs |Bgc |"
                        r"\* maximum step|tran )")


def _gen():
    sys.path.insert(0, str(ROOT / "benches"))
    import gen_decks   # noqa: E402
    return gen_decks


def decks(out: Path) -> None:
    gen = _gen()
    out.mkdir(parents=True, exist_ok=True)
    for name in ENDS:
        kind, end = name.split("_")
        bench = gen.offset_name(kind, end)
        present = (ROOT / "benches" / f"{bench}.sp").read_text()
        if present != gen.offset_deck(kind, end):
            raise SystemExit(f"benches/{bench}.sp is not what benches/gen_decks.py writes: make decks")
        twin = gen.offset_deck(kind, end, step=gen.OS_STEP[kind] * HALF)
        a, b = present.splitlines(), twin.splitlines()
        changed = [x for x, y in zip(a, b) if x != y]
        if len(a) != len(b) or not changed or not all(STEP_LINES.match(x) for x in changed):
            raise SystemExit(f"{bench}: the half-step deck differs in more than its step lines")
        (out / f"{bench}_half.sp").write_text(twin)
        print(f"{out / bench}_half.sp: {len(changed)} lines changed, all of them the step's")


def _offsets(folder: Path, name: str) -> np.ndarray:
    kind, end = name.split("_")
    bench = f"cmp_offset_{kind}_{end}"
    p, tr, half = offset_run(folder, bench)
    return end_offsets(p, tr, half, name)


def compare(a: np.ndarray, b: np.ndarray) -> dict[str, float]:
    """Offsets of the same comparators at two steps: how many differ by more than one bracket
    (a hair over it, since the bracket middles sit on a 0.0625 mV grid), the largest difference,
    both sigmas and their difference."""
    if a.shape != b.shape:
        raise MeasureError(f"{len(a)} offsets at one step, {len(b)} at the other")
    d = np.abs(a - b)
    sa, sb = np.std(a, ddof=1), np.std(b, ddof=1)
    return {"beyond": int(np.sum(d > BRACKET * 1.01)), "largest": float(d.max()),
            "sigma": float(sa), "sigma_half": float(sb), "dsigma": float(abs(sa - sb)),
            "corr": float(np.corrcoef(a, b)[0, 1]),
            "moved": [(int(k) + 1, float(a[k]), float(b[k])) for k in np.flatnonzero(d > BRACKET * 1.01)]}


def table(runs: Path) -> int:
    rows, failed = [], 0
    for name in ENDS:
        kind, end = name.split("_")
        present = runs / f"conv_{kind}_{end}"
        for folder in sorted(present.glob("*_sample_*")) if present.is_dir() else []:
            twin = runs / f"conv_{kind}_{end}_half" / folder.name
            corner, sample = folder.name.split("_sample_")
            try:
                c = compare(_offsets(folder, name), _offsets(twin, name))
            except (MeasureError, RawError, FileNotFoundError) as exc:
                rows.append(f"| {kind.upper()} | {end} | {corner} | {sample} | no result: {exc} |||||")
                failed += 1
                continue
            ok = c["beyond"] == 0 and c["dsigma"] <= SIGMA_TOL
            failed += not ok
            moved = ", ".join(f"{k}: {x * 1e3:+.4g}/{y * 1e3:+.4g}" for k, x, y in c["moved"])
            rows.append(f"| {kind.upper()} | {end} | {corner} | {sample} | {c['beyond']} | "
                        f"{c['largest'] * 1e3:.4g} | {c['sigma'] * 1e3:.4f} | {c['sigma_half'] * 1e3:.4f} | "
                        f"{c['dsigma'] * 1e3:.4f} | {c['corr']:.3f} | {'met' if ok else 'missed'} | {moved} |")
    if not rows:
        print(f"no runs under {runs}")
        return 1
    print("| type | end | corner | sample | offsets beyond one bracket (of 30) | largest difference (mV) | "
          "sigma, present step (mV) | sigma, half step (mV) | sigma difference (mV) | correlation | "
          "gate | comparators beyond: present/half offset (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    print("\n".join(rows))
    print(f"\nGate: every offset within one bracket ({BRACKET * 1e3:g} mV) and the sigmas within "
          f"{SIGMA_TOL * 1e3:g} mV: {'met' if not failed else f'missed in {failed} of {len(rows)}'}.")
    return int(bool(failed))


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[0] not in ("decks", "table"):
        print(__doc__)
        return 2
    if argv[0] == "decks":
        decks(Path(argv[1]))
        return 0
    return table(Path(argv[1]))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
