"""Measures of the block benches (comparators, ladder): `python3 -m dubcol.blocks BENCH` reads
the raw file that benches/BENCH.sp wrote in $SIGNOFF_DIR and prints its figures as `name = value`.

cmp         benches/cmp.sp: decision time of each comparator type, wrong decisions, kickback at a
            tap, power of all 15 comparators with their clocking.
ladder      benches/ladder.sp: tap error against T_S (scaled by this corner's R_F), settling at
            DONE, and the phase margin of the tap regulator.
cmp_10m     benches/cmp_10m.sp: each type at both ends of its range, at the 10 MS/s timing: the
            input-referred residue of the preamplifier at the strobe after a full-scale step onto a
            level 0.357 LSB from the tap, and the decisions that come out wrong.
cmp_offset_p
cmp_offset_n
            a deck of one type at both ends of its range (benches/gen_decks.py's offset_deck with
            no end; no bench of signoff/dubcol.toml runs one now): random offset, the sigma over
            separate comparators of one mismatch run, each found by its own successive-
            approximation search; offset_mv is the larger end's sigma.
cmp_offset_p_lo, cmp_offset_p_hi, cmp_offset_n_lo, cmp_offset_n_hi
            the same, one deck a range end (benches/cmp_offset_p_lo.sp ...), the benches of
            signoff/dubcol.toml. offset_mv is that end's sigma.

Every level is judged against half the supply read from the run. A damaged or missing raw file,
a missing vector or a waveform the measure cannot decide ends the script with a non-zero exit
and no figure.
"""
from __future__ import annotations

import sys
from functools import partial
from pathlib import Path

import numpy as np

from dubcol.measures import MeasureError, crossings, loop_margin, mean_power, value_at
from dubcol.post import one_plot, run
from dubcol.raw import Plot, RawError

# ---- comparator bench (benches/cmp.sp)
# The core's bias lines start slowly (IBIAS charges the mirrors' gates) and settle within about
# 1.3 us of the supply ramp (ss, resistors low, 85 C): decisions are timed, and kick and power
# taken, from the first strobe after CMP_SETTLED on (1.5 us).
CMP_SETTLED = 1.45e-6
READ_BEFORE_FALL = 10e-9     # Q is read 10 ns before CLK falls (VDD/2), latched since the decision
N_PERIODS = 3                # kick and power windows: three whole clock periods
BIAS_DRIFT = 1e-3            # bias lines sampled before each measured strobe stay within 1 mV
CMP_STIFF = {               # instance: (type, input node, INN node) with both inputs stiff
    1: ("p", "v(inp1)", "v(cm1)"),
    2: ("p", "v(inp2)", "v(cm2)"),
    3: ("n", "v(inp3)", "v(cm3)"),
    4: ("n", "v(inp4)", "v(cm4)"),
}
CMP_KICK = {5: "v(cm1)", 6: "v(cm2)", 7: "v(cm3)", 8: "v(cm4)"}   # INN behind 72 kOhm, 0.5 pF
N_P, N_N = 7, 8              # comparators of each type in the column (taps 1..7, 8..15)

# ---- comparators at 10 MS/s (benches/cmp_10m.sp)
STEP_CASES = 4               # P at 0.43 and 0.79 V, N at 0.72 and 1.26 V
STEP_MARGIN = 0.357 * 41e-3  # the landing level's distance from the tap
STEP_BEFORE = 0.5e-9         # the preamplifiers are read this long before the strobe

# ---- ladder bench (benches/ladder.sp)
T_FINAL = 7.99e-6            # settled taps
T_DONE = 3.4e-6              # taps at DONE
STEP_UNITS = 49.5            # mV a tap at R_F = 5 kOhm; the R_F copy (two units) drops the same
OFFSET_UNITS = 17.0          # mV below S x 49.5 (T_S = REF + (49.5 S - 17) mV x R_F / 5 kOhm)
N_TAPS = 15

# ---- offset benches (one deck a range end: benches/cmp_offset_p_lo.sp ...; or both ends in one deck)
OS_READ_AFTER = 70e-9        # Q read 70 ns after CLK rises: latched, and before the search moves D
OS_RESOLUTION = 0.13e-3      # each search must close to its last step, 0.125 mV
OS_MIN_INSTANCES = 30        # separate comparators at each end, at least
OS_ENDS = {                  # figure suffix: (node tag in the deck, type)
    "p_lo": ("plo", "p"),    # P at 0.43 V
    "p_hi": ("phi", "p"),    # P at 0.79 V
    "n_lo": ("nlo", "n"),    # N at 0.72 V
    "n_hi": ("nhi", "n"),    # N at 1.26 V
}


def _one_plot(path: Path) -> Plot:
    plot = one_plot(path, "transient")
    t = plot.scale
    if plot.variables[0] != "time" or len(t) < 2 or np.any(np.diff(t) < 0):
        raise RawError(f"{path.name}: time axis missing or not monotonic")
    return plot


def _supply(t: np.ndarray, vdd: np.ndarray, t0: float) -> float:
    """The settled supply from t0 to the end of the run; it must be flat there."""
    sel = t >= t0
    if sel.sum() < 2:
        raise MeasureError(f"the run ends before {t0 * 1e6:.3g} us")
    v = vdd[sel]
    if np.ptp(v) > 1e-3 * np.max(np.abs(v)) or np.max(v) < 0.5:
        raise MeasureError(f"supply not settled after {t0 * 1e6:.3g} us ({v.min():.4g} to {v.max():.4g} V)")
    return float(np.mean(v))


def strobes(t: np.ndarray, clk: np.ndarray, half: float) -> tuple[np.ndarray, float]:
    """CLK rising crossings of half the supply, and the clock period (from the rising edges)."""
    tr = crossings(t, clk, half, rising=True)
    if len(tr) < 2:
        raise MeasureError(f"fewer than two CLK rising edges ({len(tr)})")
    per = np.diff(tr)
    if np.ptp(per) > 1e-3 * per.mean():
        raise MeasureError("CLK period is not constant")
    return tr, float(per.mean())


def _clocked_run(path: Path, vdd_name: str, clk_name: str, t_settled: float):
    """A clocked bench's plot, its time axis, half the settled supply, the CLK rising edges and
    the clock period."""
    p = _one_plot(path)
    t = p.scale
    half = _supply(t, p[vdd_name], t_settled) / 2
    tr, per = strobes(t, p[clk_name], half)
    return p, t, half, tr, per


def bias_settled(p: Plot, t_samples: np.ndarray, names=("v(biasp)", "v(biasn)")) -> None:
    """The bias lines, sampled 1 ns before each measured strobe, must not drift."""
    for name in names:
        v = np.array([value_at(p.scale, p[name], ts - 1e-9) for ts in t_samples])
        if np.ptp(v) > BIAS_DRIFT:
            raise MeasureError(f"{name} moves {np.ptp(v) * 1e3:.3g} mV over the measured strobes: "
                               f"the bias has not settled")


def clock_charge(t: np.ndarray, i_src: np.ndarray, t_edges: np.ndarray, per: float) -> float:
    """Mean charge a CLK source delivers from just before each rising edge to just before the
    falling one (i_src is the source's branch current, negative when it delivers)."""
    q = []
    for te in t_edges:
        t0, t1 = te - 1e-9, te + per / 2 - 1e-9
        grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
        q.append(-np.trapezoid(np.interp(grid, t, i_src), grid))
    return float(np.mean(q))


def read_q(t: np.ndarray, q: np.ndarray, tq: float, half: float) -> int | None:
    """Q at tq as 1 or 0; None where it sits in the middle third of the supply (no decision)."""
    v = value_at(t, q, tq)
    if half * 2 / 3 < v < half * 4 / 3:
        return None
    return int(v >= half)


def decision_time(t: np.ndarray, q: np.ndarray, t_edge: float, t_read: float, half: float) -> float | None:
    """CLK edge to the last crossing of half the supply by Q before the read; None where Q held."""
    tc = np.concatenate([crossings(t, q, half, rising=True), crossings(t, q, half, rising=False)])
    tc = tc[(tc >= t_edge) & (tc <= t_read)]
    if len(tc) == 0:
        return None
    return float(tc.max() - t_edge)


# ---------------------------------------------------------------- cmp

def cmp(rundir: Path) -> dict[str, float]:
    p, t, half, tr, per = _clocked_run(rundir / "cmp.raw", "v(vdd1)", "v(clk1)", CMP_SETTLED)
    t_read = tr + per / 2 - READ_BEFORE_FALL
    inside = t_read <= t[-1]
    tr, t_read = tr[inside], t_read[inside]
    late = tr >= CMP_SETTLED
    if late.sum() < N_PERIODS + 1:
        raise MeasureError(f"only {int(late.sum())} strobes after the bias has settled")
    bias_settled(p, tr[late])

    tdec = {"p": [], "n": []}
    wrong = 0
    detail: list[str] = []
    for i, (kind, inp, inn) in CMP_STIFF.items():
        q = p[f"v(q{i})"]
        diff = p[inp] - p[inn]
        for k, (te, tq) in enumerate(zip(tr, t_read)):
            if not late[k]:
                continue
            want = value_at(t, diff, te)
            if want == 0:
                raise MeasureError(f"case {i}, strobe at {te * 1e9:.1f} ns: INP - INN is zero")
            got = read_q(t, q, tq, half)
            if got != int(want > 0):
                wrong += 1
                detail.append(f"# case {i} strobe {k + 1} at {te * 1e9:.1f} ns wrong: "
                              f"INP - INN {want * 1e3:+.3f} mV, Q {value_at(t, q, tq):.3f} V")
            d = decision_time(t, q, te, tq, half)
            if d is not None:
                tdec[kind].append(d)
    for kind in ("p", "n"):
        if not tdec[kind]:
            raise MeasureError(f"no decision of the {kind.upper()} type moved Q: no decision time")

    # kickback and power over three whole periods from the first settled strobe
    t0 = float(tr[late][0])
    t1 = t0 + N_PERIODS * per
    if t1 > t[-1]:
        raise MeasureError("the run ends before three whole periods after the first settled strobe")
    sel = (t >= t0) & (t <= t1)
    kick = {}
    for i, cm in CMP_KICK.items():
        dv = p[f"v(inn{i})"] - p[cm]
        edges = [value_at(t, dv, t0), value_at(t, dv, t1)]
        kick[i] = float(np.max(np.abs(np.concatenate([dv[sel], edges]))))
    # Clocking: a CMOS driver draws from VDD the charge it puts on the CLK input at each rising
    # edge; the ideal source takes it back on the falling edge, so its own power is no measure.
    vdd = 2 * half
    pw, pc = {}, {}
    edges_in = tr[late][:N_PERIODS]
    for i in CMP_STIFF:
        pw[i] = mean_power(t, p["v(vdd1)"], -p[f"i(vdd{i})"], t0, t1)
        pc[i] = clock_charge(t, p[f"i(vck{i})"], edges_in, per) * vdd / per
        if pw[i] <= 0 or pc[i] <= 0:
            raise MeasureError(f"case {i}: supply or clock power is not positive")
    total = {i: pw[i] + pc[i] for i in CMP_STIFF}
    p_p = max(total[i] for i, c in CMP_STIFF.items() if c[0] == "p")
    p_n = max(total[i] for i, c in CMP_STIFF.items() if c[0] == "n")
    for line in detail:
        print(line)
    out = {"tdec_p_ns": max(tdec["p"]) * 1e9, "tdec_n_ns": max(tdec["n"]) * 1e9,
           "wrong": float(wrong), "kick_mv": max(kick.values()) * 1e3,
           "power_uw": (N_P * p_p + N_N * p_n) * 1e6}
    for i in CMP_KICK:
        out[f"kick{i}_mv"] = kick[i] * 1e3
    for i in CMP_STIFF:
        out[f"vdd{i}_uw"] = pw[i] * 1e6
        out[f"clk{i}_uw"] = pc[i] * 1e6
    return out


# ---------------------------------------------------------------- ladder

def ladder(rundir: Path) -> dict[str, float]:
    p = _one_plot(rundir / "ladder.raw")
    t = p.scale
    ref, rft = p["v(ref)"], p["v(rft)"]
    v_rf = value_at(t, rft - ref, T_FINAL)        # two units: 49.5 mV at R_F = 5 kOhm
    if not (0.02 < v_rf < 0.1):
        raise MeasureError(f"the R_F copy drops {v_rf * 1e3:.4g} mV, not about 49.5 mV")
    err, settle = [], []
    for s in range(1, N_TAPS + 1):
        vt = p[f"v(t{s})"] - ref
        fin = value_at(t, vt, T_FINAL)
        target = (STEP_UNITS * s - OFFSET_UNITS) / STEP_UNITS * v_rf
        err.append(abs(fin - target))
        settle.append(abs(value_at(t, vt, T_DONE) - fin))
    worst = int(np.argmax(err))
    reg = one_plot(rundir / "ladreg.raw", "ac")
    pm, fu, t0 = loop_margin(reg.scale, reg["treg"])
    return {"tap_error_mv": max(err) * 1e3, "tap_settle_mv": max(settle) * 1e3,
            "tap_error_tap": float(worst + 1), "rf_copy_mv": v_rf * 1e3,
            "reg_pm_deg": pm, "reg_fu_mhz": fu / 1e6, "reg_gain_db": t0}


# ---------------------------------------------------------------- cmp_offset

def search_offset(d: np.ndarray, q: list[int | None]) -> tuple[float, float]:
    """Offset (middle of the bracket) and bracket width from inputs d and decisions q (1 when
    INP - INN > offset). Raises where a decision is missing, the decisions contradict each other
    (a 1 below a 0), or the offset lies outside the inputs tried."""
    if any(x is None for x in q):
        raise MeasureError("a search decision is between logic levels")
    d = np.asarray(d, dtype=float)
    qa = np.asarray(q, dtype=int)
    if not np.any(qa == 1) or not np.any(qa == 0):
        side = "above" if not np.any(qa == 1) else "below"
        raise MeasureError(f"offset {side} the searched range "
                           f"({d.min() * 1e3:+.3f} to {d.max() * 1e3:+.3f} mV)")
    lo = float(d[qa == 0].max())
    hi = float(d[qa == 1].min())
    if lo >= hi:
        raise MeasureError(f"decisions contradict: 0 at {lo * 1e3:+.4f} mV, 1 at {hi * 1e3:+.4f} mV")
    return (lo + hi) / 2, hi - lo


def searched_offset(t: np.ndarray, diff: np.ndarray, q: np.ndarray, strobes: np.ndarray,
                    read_after: float, half: float) -> tuple[float, float]:
    """One comparator's search: its input difference at each strobe and Q read read_after it,
    to the offset and bracket of search_offset."""
    d = np.array([value_at(t, diff, te) for te in strobes])
    return search_offset(d, [read_q(t, q, te + read_after, half) for te in strobes])


def end_statistics(offsets: np.ndarray) -> tuple[float, float]:
    """Mean and sigma (about the mean, n - 1) of one end's offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < OS_MIN_INSTANCES:
        raise MeasureError(f"{len(offsets)} comparators at one end, fewer than {OS_MIN_INSTANCES}")
    return float(np.mean(offsets)), float(np.std(offsets, ddof=1))


def instances(p: Plot, tag: str) -> list[int]:
    """Numbers 1..n of the search instances of one end; both vectors of each must be there."""
    found = set()
    for name in p.variables:
        for pre in (f"v(i_{tag}", f"v(q_{tag}"):
            if name.startswith(pre) and name.endswith(")") and name[len(pre):-1].isdigit():
                found.add(int(name[len(pre):-1]))
    nums = sorted(found)
    if nums != list(range(1, len(nums) + 1)):
        raise MeasureError(f"{tag}: instance numbers are not 1..n ({nums[:5]} ...)")
    for k in nums:
        for v in (f"v(i_{tag}{k})", f"v(q_{tag}{k})"):
            if v not in p:
                raise RawError(f"{v} missing")
    return nums


def end_offsets(p: Plot, tr: np.ndarray, half: float, name: str) -> np.ndarray:
    """Offsets found by the searches of one end (OS_ENDS name, e.g. p_lo), in instance order."""
    tag = OS_ENDS[name][0]
    t = p.scale
    cm = p[f"v(cm_{tag})"]
    offsets = []
    for k in instances(p, tag):
        try:
            os_, width = searched_offset(t, p[f"v(i_{tag}{k})"] - cm, p[f"v(q_{tag}{k})"], tr,
                                         OS_READ_AFTER, half)
        except MeasureError as exc:
            raise MeasureError(f"{name} comparator {k}: {exc}") from None
        if width > OS_RESOLUTION:
            raise MeasureError(f"{name} comparator {k}: the search closed only to "
                               f"{width * 1e3:.3f} mV")
        offsets.append(os_)
    return np.array(offsets)


def offset_run(rundir: Path, bench: str) -> tuple[Plot, np.ndarray, float]:
    """The plot of an offset bench's raw file (BENCH.raw), its search strobes and half the supply;
    the type's bias line must hold still over the strobes."""
    kind = bench.split("_")[2]
    p, t, half, tr, _ = _clocked_run(rundir / f"{bench}.raw", "v(vdd)", "v(clk)", 0.0)
    tr = tr[tr + OS_READ_AFTER <= t[-1]]
    if len(tr) < 3:
        raise MeasureError(f"only {len(tr)} strobes of the search in the run")
    bias_settled(p, tr, (f"v(bias{kind})",))
    return p, tr, half


def _cmp_offset(rundir: Path, bench: str) -> dict[str, float]:
    """cmp_offset_p holds both ends of the P type, cmp_offset_p_lo its low end alone; the figure
    offset_mv is the larger sigma of the ends the deck holds."""
    kind, end = (bench.split("_") + [None])[2:4]
    p, tr, half = offset_run(rundir, bench)
    out: dict[str, float] = {}
    sigma = []
    for name, (_, k_type) in OS_ENDS.items():
        if k_type != kind or end is not None and name[2:] != end:
            continue
        offsets = end_offsets(p, tr, half, name)
        mean, sd = end_statistics(offsets)
        e = name[2:]
        out[f"sigma_{e}_mv"] = sd * 1e3
        out[f"mean_{e}_mv"] = mean * 1e3
        out[f"worst_{e}_mv"] = float(np.max(np.abs(offsets))) * 1e3
        out[f"count_{e}"] = float(len(offsets))
        sigma.append(sd)
    return {"offset_mv": max(sigma) * 1e3, **out}


# the decks of both ends (benches/gen_decks.py writes them on request: the draws' reference) and
# the benches of one end each
OFFSET_BENCHES = ("cmp_offset_p", "cmp_offset_n", "cmp_offset_p_lo", "cmp_offset_p_hi",
                  "cmp_offset_n_lo", "cmp_offset_n_hi")


# ---------------------------------------------------------------- cmp_10m

def step_residue(vd_step: float, vd_above: float, vd_below: float, above: bool) -> float:
    """Input-referred residue of a preamplifier that should sit at a level above (or below) its
    tap: its differential output's shortfall against a settled copy at that level, divided by the
    gain between the settled copies on either side. Positive: still toward the other side."""
    gain = (vd_above - vd_below) / (2 * STEP_MARGIN)
    if gain <= 0:
        raise MeasureError("the settled preamplifiers do not order the levels: no gain")
    return ((vd_above - vd_step) if above else (vd_step - vd_below)) / gain


def cmp_10m(rundir: Path) -> dict[str, float]:
    p, t, half, tr, per = _clocked_run(rundir / "cmp_10m.raw", "v(vdd)", "v(clk)", CMP_SETTLED)
    late = tr[tr >= CMP_SETTLED]
    late = late[late + per / 2 - READ_BEFORE_FALL <= t[-1]]
    if len(late) < 8:
        raise MeasureError(f"only {len(late)} read strobes after the bias has settled")
    bias_settled(p, late)
    out: dict[str, float] = {}
    wrong = 0
    for c in range(1, STEP_CASES + 1):
        vd = {n: p[f"v(x{n}{c}.on)"] - p[f"v(x{n}{c}.op)"] for n in "shl"}
        residues = []
        for te in late:
            ts = te - STEP_BEFORE
            level = value_at(t, p[f"v(s{c})"], ts) - value_at(t, p[f"v(tap{c})"], ts)
            if abs(abs(level) - STEP_MARGIN) > 1e-3:
                continue   # a full-scale level, not one beside the tap
            at = {n: value_at(t, vd[n], ts) for n in "shl"}
            residues.append(step_residue(at["s"], at["h"], at["l"], above=level > 0))
            if read_q(t, p[f"v(qs{c})"], te + per / 2 - READ_BEFORE_FALL, half) != int(level > 0):
                wrong += 1
        if len(residues) < 2:
            raise MeasureError(f"case {c}: fewer than two strobes read a level beside the tap")
        out[f"residue_{c}_mv"] = max(residues) * 1e3
    return {"residue_mv": max(out.values()), "wrong": wrong, **out}

BENCHES = {"cmp_10m": cmp_10m, "cmp": cmp, "ladder": ladder,
           **{name: partial(_cmp_offset, bench=name) for name in OFFSET_BENCHES}}


def main(argv: list[str]) -> int:
    return run(BENCHES, argv, "dubcol.blocks")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
