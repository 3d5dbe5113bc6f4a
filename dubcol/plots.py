"""The curves of a sign-off run at tt, as small PNG files."""
from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from dubcol.measures import value_at  # noqa: E402
from dubcol.raw import read_raw  # noqa: E402
from dubcol.schedule import READ_10M, READ_5M, Schedule  # noqa: E402
from dubcol.vectors import ROWS, read_order  # noqa: E402

OUT = Path("doc/img")
RUN_NAME = ""   # which sign-off run, e.g. its commit (--source); the caption names it


def _save(fig, name: str, source: str) -> None:
    run = f"{source} ({RUN_NAME})" if RUN_NAME else source
    fig.text(0.01, 0.005, f"run: {run}", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    OUT.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT / name, dpi=90)
    plt.close(fig)


def column(run: Path, bench: str = "column", sch: Schedule = READ_5M) -> None:
    src = run / bench / "tt" / "column.raw"
    p = read_raw(src)[0]
    t = p.scale
    vecs = read_order()
    rate = f"{1e-6 / sch.period:g} MS/s"
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    sel = t > sch.read_strobe(0) - 0.4e-6
    ax[0].plot(t[sel] * 1e6, p["v(xtop.out)"][sel], lw=0.8, label="V(OUT)")
    for j in (1, 8, 15):
        ax[0].plot(t[sel] * 1e6, p[f"v(xtop.t{j})"][sel], lw=0.6, ls="--", label=f"T{j}")
    ax[0].set_xlabel("time (us)")
    ax[0].set_ylabel("V")
    ax[0].set_title(f"column at tt, {rate}: the 31 vectors")
    ax[0].legend(fontsize=6, loc="upper right")
    for v, k in zip(vecs, range(len(vecs))):
        lvl = value_at(t, p["v(xtop.out)"], sch.level_sample(k))
        ax[1].plot(v.s, lvl, "o" if not v.all_on else "x", color="C0" if not v.all_on else "C3", ms=4)
    for j in range(1, ROWS + 1):
        ax[1].axhline(value_at(t, p[f"v(xtop.t{j})"], sch.level_sample(0)), color="0.8", lw=0.5)
    ax[1].set_xlabel("sum S")
    ax[1].set_ylabel("V(OUT) before the strobe (V)")
    ax[1].set_title("levels (o: no other line on, x: all on) and taps")
    _save(fig, f"{bench}_tt.png", f"signoff run, {bench} bench at tt")


def column_10m(run: Path) -> None:
    column(run, "column_10m", READ_10M)


def loop(run: Path) -> None:
    src = run / "loop" / "tt" / "loop.raw"
    p = read_raw(src)[0]
    f = p.scale
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for rate, ls in (("", "-"), ("_10m", "--")):
        for k, (case, lab) in enumerate((("t_all", "all rows on"), ("t_none_w1", "none on, weights 1"),
                                         ("t_none_w0", "none on, weights 0"))):
            tl = p[case + rate]
            lab = f"{lab}, {'10' if rate else '5'} MS/s"
            ax[0].semilogx(f, 20 * np.log10(np.abs(tl)), lw=0.9, ls=ls, color=f"C{k}", label=lab)
            ph = np.degrees(np.unwrap(np.angle(tl)))
            ax[1].semilogx(f, ph - 360 * np.round(ph[0] / 360), lw=0.9, ls=ls, color=f"C{k}")
    ax[0].axhline(0, color="0.6", lw=0.5)
    ax[0].set_ylabel("|T| (dB)")
    ax[0].set_ylim(-40, 100)
    ax[0].legend(fontsize=6, ncol=2)
    ax[0].set_title("loop gain at the OUT-FB boundary, tt")
    ax[1].axhline(-180, color="0.6", lw=0.5)
    ax[1].set_ylabel("phase (deg)")
    ax[1].set_xlabel("frequency (Hz)")
    ax[1].set_ylim(-270, 10)
    _save(fig, "loop_tt.png", "signoff run, loop bench at tt")


def trim(run: Path) -> None:
    src = run / "trim" / "tt" / "trim.raw"
    p = read_raw(src)[0]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot(p["v(code)"], p["offset"] * 1e3, ".-", lw=0.6, ms=3)
    ax.set_xlabel("signed trim code (TRIM6 = 1 negative)")
    ax.set_ylabel("offset in unity gain (mV)")
    ax.set_title("trim DAC at tt")
    ax.grid(lw=0.3)
    _save(fig, "trim_tt.png", "signoff run, trim bench at tt")


def settle(run: Path) -> None:
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for raw, lab in (("settle.raw", "5 MS/s"), ("settle_10m.raw", "10 MS/s (RATE high)")):
        p = read_raw(run / "settle" / "tt" / raw)[0]
        ax.plot(p.scale * 1e9, p["v(out)"], lw=0.9, label=lab)
    ax.legend(fontsize=7)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V(OUT) (V)")
    ax.set_title("full-scale word-line step (0 -> 15 rows) and back, tt")
    ax.grid(lw=0.3)
    _save(fig, "settle_tt.png", "signoff run, settle bench at tt")


def cal(run: Path) -> None:
    src = run / "cal" / "tt" / "cal.raw"
    p = read_raw(src)[0]
    t = p.scale
    vdd = 1.8
    code = np.zeros_like(t)
    for b in range(1, 6):
        code += (p[f"v(xtop.trim{b})"] > vdd / 2) * 2 ** (b - 1)
    code += 0.5 * (p["v(xtop.trim0)"] > vdd / 2)
    code = np.where(p["v(xtop.trim6)"] > vdd / 2, -code, code)
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    ax[0].plot(t * 1e6, (p["v(xtop.out)"] - p["v(ref)"]) * 1e3, lw=0.8, label="V(OUT) - V(REF)")
    ax[0].set_ylabel("mV")
    ax[0].set_ylim(-60, 60)
    ax[0].legend(fontsize=7)
    ax[0].set_title("calibration at tt: CAL closed, noise gain ~9.5")
    ax[1].step(t * 1e6, code, where="post", lw=0.9, label="signed trim code (half unit 0.5)")
    ax[1].plot(t * 1e6, 10 * (p["v(done)"] > vdd / 2), lw=0.8, ls="--", label="DONE (x10)")
    ax[1].set_xlabel("time (us)")
    ax[1].set_ylabel("code")
    ax[1].legend(fontsize=7)
    _save(fig, "cal_tt.png", "signoff run, cal bench at tt (nominal)")


def trim_drift(run: Path) -> None:
    src = run / "trim_drift" / "tt" / "trim_drift.raw"
    cold, hot = read_raw(src)[:2]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for plot, lab in ((cold, "0 C"), (hot, "85 C")):
        worth = (plot["offset"] - plot["offset"][31]) * 1e3
        ax.plot(plot["v(code)"], worth, ".-", lw=0.6, ms=3, label=lab)
    ax.set_xlabel("signed trim code")
    ax.set_ylabel("worth of the code (mV at the input)")
    ax.set_title("trim code's worth against temperature, tt")
    ax.legend(fontsize=7)
    ax.grid(lw=0.3)
    _save(fig, "trim_drift_tt.png", "signoff run, trim_drift bench at tt")


def main(argv: list[str]) -> int:
    global RUN_NAME
    if "--source" in argv:
        i = argv.index("--source")
        RUN_NAME = argv[i + 1]
        argv = argv[:i] + argv[i + 2:]
    run = Path(argv[0]) if argv else Path("build/signoff/dubcol/spec")
    for f in (column, column_10m, loop, trim, settle, cal, trim_drift):
        f(run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
