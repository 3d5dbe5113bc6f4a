"""Post scripts of the benches: `python3 -m dubcol.post BENCH` reads the raw file that the
bench's deck wrote in $SIGNOFF_DIR and prints its figures as `name = value`.

A damaged or missing raw file, a missing vector, or a waveform the measure cannot decide ends
the script with a non-zero exit and no figure.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from dubcol.measures import (MeasureError, digital, first_crossing, loop_margin, mean_power,
                             settle_remaining, settling_time, value_at)
from dubcol.raw import Plot, RawError, read_raw
from dubcol.schedule import EDGE, I_TEST, PG_RISE, Schedule
from dubcol.vectors import ROWS, lsb, read_order


def _env_float(name: str) -> float:
    val = os.environ.get(name)
    if val is None:
        raise MeasureError(f"{name} is not set (the post script runs under signoff)")
    return float(val)


def one_plot(path: Path, kind: str) -> Plot:
    """The single plot of a raw file, of the analysis named (transient, ac)."""
    plots = read_raw(path)
    if len(plots) != 1:
        raise RawError(f"{path.name}: expected one plot, found {len(plots)}")
    if kind.lower() not in plots[0].name.lower():
        raise RawError(f"{path.name}: expected a {kind} plot, found '{plots[0].name}'")
    return plots[0]


def done_time(t: np.ndarray, done: np.ndarray, vdd: float) -> float:
    return first_crossing(t, done, vdd / 2, rising=True, after=PG_RISE)


def column(rundir: Path, period: float) -> dict[str, float]:
    vdd = _env_float("SIGNOFF_VDD")
    p = one_plot(rundir / "column.raw", "transient")
    t = p.scale
    sch = Schedule(period)
    vecs = read_order()
    t_done = done_time(t, p["v(done)"], vdd)
    if t_done > sch.done_latest:
        raise MeasureError(f"DONE rose at {t_done * 1e6:.3f} us, after the first read strobe's "
                           f"limit {sch.done_latest * 1e6:.3f} us: the schedule does not hold")
    _, t1, _, t3 = sch.rf_window(len(vecs))
    vout, vbl = p["v(xtop.out)"], p["v(bl)"]
    rf = (value_at(t, vout - vbl, t3) - value_at(t, vout - vbl, t1)) / I_TEST
    if not (1e3 < rf < 1e5):
        raise MeasureError(f"measured R_F {rf:.4g} Ohm is not a feedback resistance")
    one = lsb(rf)

    def taps_at(tq: float) -> np.ndarray:
        return np.array([value_at(t, p[f"v(xtop.t{j})"], tq) for j in range(1, ROWS + 1)])

    wrong = 0
    worst_err = 0.0
    margin = np.inf
    rows = []
    for k, v in enumerate(vecs):
        lvl = value_at(t, vout, sch.level_sample(k))
        err = (lvl - v.ideal_level(rf)) / one
        worst_err = max(worst_err, abs(err))
        ts = sch.code_sample(k)
        bits = digital(np.array([value_at(t, p[f"v(d{j})"], ts) for j in range(1, ROWS + 1)]), vdd)
        want = np.array([1 if j < v.s else 0 for j in range(ROWS)])
        ok = bool(np.all(bits == want))
        wrong += 0 if ok else 1
        taps = taps_at(sch.level_sample(k))
        sign = np.where(want == 1, 1.0, -1.0)
        vmargin = float(np.min(sign * (lvl - taps)) / one)
        margin = min(margin, vmargin)
        rows.append((v.name, "".join(str(b) for b in bits[::-1]), lvl, v.ideal_level(rf), err,
                     vmargin, ok))
    # Each tap's distance at DONE from the value it settles to, before comparators 2..15 strobe
    # (they start after DONE): extrapolated from the taps' last two changes over two clock
    # periods each, sampled at one phase of the clock, 2 ns before DONE (when CAL opens, the
    # reference switch shares its charge with T1 for a few ns).
    te = t_done - 2e-9
    tap_dist = float(np.max(settle_remaining(taps_at(te - 4 * period), taps_at(te - 2 * period),
                                             taps_at(te), floor=10e-6)))
    # and how far the taps move once all 15 comparators strobe (kickback's mean current)
    tap_kick = float(np.max(np.abs(taps_at(t3) - taps_at(t_done))))
    print(f"{'vector':>7} {'code D15..D1':>16} {'V(OUT) V':>10} {'ideal V':>10} {'error LSB':>10}"
          f" {'margin LSB':>10}  exact")
    for name, code, lvl, ideal, err, vm, ok in rows:
        print(f"{name:>7} {code:>16} {lvl:10.5f} {ideal:10.5f} {err:10.4f} {vm:10.4f}  "
              f"{'yes' if ok else 'NO'}")
    return {"codes_wrong": wrong, "level_error_lsb": worst_err, "margin_lsb": margin,
            "rf_ohm": rf, "lsb_mv": one * 1e3, "done_us": t_done * 1e6,
            "tap_settle_mv": tap_dist * 1e3, "tap_kick_mv": tap_kick * 1e3}


def cal(rundir: Path) -> dict[str, float]:
    vdd = _env_float("SIGNOFF_VDD")
    p = one_plot(rundir / "cal.raw", "transient")
    t = p.scale
    t_pg = PG_RISE + EDGE / 2
    t_done = done_time(t, p["v(done)"], vdd)
    vout, vref = p["v(xtop.out)"], p["v(ref)"]
    before = abs(value_at(t, vout - vref, PG_RISE - 2e-9))
    after = abs(value_at(t, vout - vref, t_done + 0.5e-6 - 2e-9))
    # Q2..Q15 must stay put while CAL is closed (the review's finding on strobes during calibration)
    cal_on = (t > t_pg) & (t < t_done)
    toggles = 0
    for j in range(2, ROWS + 1):
        q = p[f"v(d{j})"][cal_on] > vdd / 2
        toggles += int(np.count_nonzero(np.diff(q.astype(int))))
    bits = digital(np.array([value_at(t, p[f"v(xtop.trim{b})"], t_done + 10e-9) for b in range(7)]), vdd)
    mag = int(sum(int(bits[b]) << (b - 1) for b in range(1, 6)))
    return {"time_us": (t_done - t_pg) * 1e6, "offset_before_mv": before * 1e3,
            "offset_after_mv": after * 1e3, "cal_toggles": toggles,
            "trim_code": (-mag if bits[6] else mag), "trim_half": int(bits[0])}


def power(rundir: Path) -> dict[str, float]:
    vdd = _env_float("SIGNOFF_VDD")
    p = one_plot(rundir / "power.raw", "transient")
    t = p.scale
    sch = Schedule(200e-9)
    t_done = done_time(t, p["v(done)"], vdd)
    if t_done > sch.done_latest:
        raise MeasureError("DONE came after the schedule's limit")
    # ten conversions at 5 MS/s, from the second read strobe with all rows on
    t0, t1 = sch.read_strobe(2), sch.read_strobe(12)
    pw = mean_power(t, p["v(vdd)"], -p["i(vdd)"], t0, t1)
    return {"total_mw": pw * 1e3}


def trim_sweeps(path: Path, count: int) -> list[Plot]:
    """The sweeps of a trim raw file: count plots, each over the 63 signed codes -31..31."""
    plots = read_raw(path)
    if len(plots) != count:
        raise RawError(f"{path.name}: expected {count} sweeps, found {len(plots)}")
    for pl in plots:
        if list(np.round(pl["v(code)"]).astype(int)) != list(range(-31, 32)):
            raise MeasureError(f"{path.name} does not hold the 63 settings -31..31 in order")
    return plots


def trim(rundir: Path) -> dict[str, float]:
    """Trim reach and step: the unity-gain offset at the 63 signed settings -31..31."""
    (sweep,) = trim_sweeps(rundir / "trim.raw", 1)
    off = sweep["offset"] * 1e3
    zero = off[31]
    return {"range_mv": min(abs(off[62] - zero), abs(off[0] - zero)),
            "step_mv": float(np.max(np.abs(np.diff(off))))}


CAL_RESIDUE_MV = 1.43   # the calibration budget's residue (architecture, "Calibration accuracy")
OFFSET_ROW_MV = 2.0     # the offset row
DRIFT_CASE_MV = 12.0    # 3 sigma of the plan's 4 mV offset before trim


def trim_drift(rundir: Path) -> dict[str, float]:
    """A code held from 0 C to 85 C: how far its worth moves, and when a retrim is due."""
    cold, hot = trim_sweeps(rundir / "trim_drift.raw", 2)
    worth_cold = (cold["offset"] - cold["offset"][31]) * 1e3
    worth_hot = (hot["offset"] - hot["offset"][31]) * 1e3
    # the code whose worth at 0 C is nearest 12 mV, in each polarity: the worse drift
    drift = 0.0
    for sign in (1, -1):
        k = int(np.argmin(np.abs(worth_cold - sign * DRIFT_CASE_MV)))
        drift = max(drift, abs(worth_hot[k] - worth_cold[k]))
    room = OFFSET_ROW_MV - CAL_RESIDUE_MV
    return {"drift_12mv_mv": drift, "retrim_dt_k": room / (drift / 85.0),
            "worth_ratio": float(np.max(np.abs(worth_hot)) / np.max(np.abs(worth_cold)))}


def loop(rundir: Path) -> dict[str, float]:
    """Phase margins from the loop gain T of each case (double-injection probe)."""
    p = one_plot(rundir / "loop.raw", "ac")
    f = p.scale
    out: dict[str, float] = {}
    for case in ("all", "none_w1", "none_w0"):
        pm, fu, t0 = loop_margin(f, p[f"t_{case}"])
        out[f"pm_{case}_deg"] = pm
        out[f"fu_{case}_mhz"] = fu / 1e6
        out[f"gain_{case}_db"] = t0
    out["pm_none_deg"] = min(out["pm_none_w1_deg"], out["pm_none_w0_deg"])
    return out


SETTLE_EDGES = (10e-9, 260e-9)   # word lines 0 -> 15 on, then back (benches/settle.sp)
SETTLE_FINAL = (258e-9, 508e-9)  # the end of each window


def settle(rundir: Path) -> dict[str, float]:
    """Settling within 0.25 LSB after the full-scale word-line step, the worse edge."""
    p = one_plot(rundir / "settle.raw", "transient")
    t, vout = p.scale, p["v(out)"]
    rf = float(np.mean(p["rf"]))
    if not (1e3 < rf < 1e5) or np.ptp(p["rf"]) > 0:
        raise MeasureError(f"settle.raw's R_F ({rf:.4g} Ohm) is not one feedback resistance")
    tol = 0.25 * lsb(rf)
    rise = settling_time(t, vout, SETTLE_EDGES[0], SETTLE_FINAL[0], tol)
    fall = settling_time(t, vout, SETTLE_EDGES[1], SETTLE_FINAL[1], tol)
    return {"time_ns": max(rise, fall) * 1e9, "rise_ns": rise * 1e9, "fall_ns": fall * 1e9}


BENCHES = {
    "trim": trim,
    "trim_drift": trim_drift,
    "loop": loop,
    "settle": settle,
    "column": lambda d: column(d, 200e-9),
    "column_10m": lambda d: column(d, 100e-9),
    "cal": cal,
    "power": power,
}


def run(benches: dict, argv: list[str], prog: str) -> int:
    """Run one bench's measure on $SIGNOFF_DIR and print its figures; no figure on any error."""
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m {prog} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    rundir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = benches[argv[0]](rundir)
    except (RawError, MeasureError) as exc:
        print(f"{argv[0]}: no figure: {exc}", file=sys.stderr)
        return 1
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


def main(argv: list[str]) -> int:
    return run(BENCHES, argv, "dubcol.post")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
