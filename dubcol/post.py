"""Post scripts of the benches (`python3 -m dubcol.post BENCH`)."""
from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dubcol.measures import (MeasureError, digital, first_crossing, loop_margin, mean_power,
                             settling_time, value_at)
from dubcol.raw import Plot, RawError, read_raw
from dubcol.schedule import (EDGE, I_TEST, OFFSET_AFTER_DONE, PG_RISE, READ_10M, READ_5M,
                             SEARCH_PERIOD, Schedule)
from dubcol.vectors import ROWS, V_REF, V_SL, lsb, read_order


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


def column(rundir: Path, sch: Schedule) -> dict[str, float]:
    vdd = _env_float("SIGNOFF_VDD")
    p = one_plot(rundir / "column.raw", "transient")
    t = p.scale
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

    # Each tap's settled value: after the reads, with the word lines off for two periods and the
    # comparators still strobing (so the mean shift of their kick is in it), before the R_F probe
    settled = taps_at(t1)
    isl = p["i(vsl)"]
    wrong = 0
    array_shift = 0.0               # largest move of a level by the bench array's own mismatch
    margin_readout = np.inf         # the margin with that move taken out: the read-out's own
    worst_err = 0.0
    margin = np.inf
    tap_far = np.zeros(ROWS)        # each tap's largest distance from settled at a read strobe
    tap_far_at = [""] * ROWS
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
        dist = np.abs(taps - settled)
        for j in np.nonzero(dist > tap_far)[0]:
            tap_far[j], tap_far_at[j] = dist[j], v.name
        sign = np.where(want == 1, 1.0, -1.0)
        vmargin = float(np.min(sign * (lvl - taps)) / one)
        margin = min(margin, vmargin)
        # the array's own level: its conductance, read from its current and the bitline's
        # distance from SL, at the nominal bias (V_REF - V_SL) through R_F
        tl = sch.level_sample(k)
        g = value_at(t, isl, tl) / (value_at(t, vbl, tl) - V_SL)
        shift = (V_REF + rf * (V_REF - V_SL) * g - v.ideal_level(rf)) / one
        array_shift = max(array_shift, abs(shift))
        margin_readout = min(margin_readout, float(np.min(sign * (lvl - shift * one - taps)) / one))
        rows.append((v.name, "".join(str(b) for b in bits[::-1]), lvl, v.ideal_level(rf), err,
                     vmargin, ok))
    # How far each tap moved over the last four search periods before DONE, both samples 2 ns
    # before a falling edge (the trim code has held since the edge before, and CAL has not opened)
    te = t_done - 2e-9
    tap_dist = float(np.max(np.abs(taps_at(te) - taps_at(te - 4 * SEARCH_PERIOD))))
    # and how far the taps move once all 15 comparators strobe (kickback's mean current)
    tap_kick = float(np.max(np.abs(taps_at(t3) - taps_at(t_done))))
    print(f"{'vector':>7} {'code D15..D1':>16} {'V(OUT) V':>10} {'ideal V':>10} {'error LSB':>10}"
          f" {'margin LSB':>10}  exact")
    for name, code, lvl, ideal, err, vm, ok in rows:
        print(f"{name:>7} {code:>16} {lvl:10.5f} {ideal:10.5f} {err:10.4f} {vm:10.4f}  "
              f"{'yes' if ok else 'NO'}")
    print("tap distance from settled at the read strobes (1 ns before each), largest, mV:")
    print("  " + "  ".join(f"T{j + 1} {tap_far[j] * 1e3:.3f} ({tap_far_at[j]})" for j in range(ROWS)))
    return {"codes_wrong": wrong, "level_error_lsb": worst_err, "margin_lsb": margin,
            "rf_ohm": rf, "lsb_mv": one * 1e3, "done_us": t_done * 1e6,
            "tap_settle_mv": tap_dist * 1e3, "tap_kick_mv": tap_kick * 1e3,
            "tap_strobe_mv": float(np.max(tap_far)) * 1e3,
            "array_shift_lsb": array_shift, "margin_readout_lsb": margin_readout}


def cal(rundir: Path) -> dict[str, float]:
    vdd = _env_float("SIGNOFF_VDD")
    p = one_plot(rundir / "cal.raw", "transient")
    t = p.scale
    t_pg = PG_RISE + EDGE / 2
    t_done = done_time(t, p["v(done)"], vdd)
    vout, vref = p["v(xtop.out)"], p["v(ref)"]
    before = abs(value_at(t, vout - vref, PG_RISE - 2e-9))
    after = abs(value_at(t, vout - vref, t_done + OFFSET_AFTER_DONE - 2e-9))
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
            "trim_code": (-mag if bits[6] else mag), "trim_half": int(bits[0]),
            # the polarity alone: at magnitude zero the half unit still takes its sign from it
            "trim_polarity": int(bits[6])}


def power(rundir: Path, sch: Schedule) -> dict[str, float]:
    """Mean supply power over ten conversions with all rows on, and the energy of one read."""
    vdd = _env_float("SIGNOFF_VDD")
    p = one_plot(rundir / "power.raw", "transient")
    t = p.scale
    t_done = done_time(t, p["v(done)"], vdd)
    if t_done > sch.done_latest:
        raise MeasureError("DONE came after the schedule's limit")
    # ten conversions, from the second read strobe with all rows on
    t0, t1 = sch.read_strobe(2), sch.read_strobe(12)
    pw = mean_power(t, p["v(vdd)"], -p["i(vdd)"], t0, t1)
    return {"total_mw": pw * 1e3, "energy_pj": pw * sch.period * 1e12}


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
DRIFT_CASE_MV = 12.0    # 3 sigma of a 4 mV offset before trim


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



SUPPLY_ENDS = (1.62, 1.98)      # the specification's supply range (benches/trim_supply.sp)


def trim_supply(rundir: Path) -> dict[str, float]:
    """A code trimmed at one end of the supply range and read at the other, both directions.

    The raw file holds the 63-code sweeps at 1.62 V and 1.98 V for a pair offset of +12 mV, then
    the same for -12 mV. The code the search would settle on is the one nearest zero offset at
    the trimming supply; shift_mv is the largest change of its offset at the other supply."""
    sweeps = trim_sweeps(rundir / "trim_supply.raw", 4)
    for k, sw in enumerate(sweeps):
        want = SUPPLY_ENDS[k % 2]
        got = sw["v(supply)"]
        if np.ptp(got) > 1e-6 or abs(float(got[0]) - want) > 1e-3:
            raise MeasureError(f"trim_supply.raw: sweep {k + 1} is not at {want} V")
    shift = held = 0.0
    for low, high in (sweeps[0:2], sweeps[2:4]):
        for trimmed, read in ((low, high), (high, low)):
            off_t, off_r = trimmed["offset"] * 1e3, read["offset"] * 1e3
            k = int(np.argmin(np.abs(off_t)))
            shift = max(shift, abs(off_r[k] - off_t[k]))
            held = max(held, abs(off_r[k]))
    return {"shift_mv": shift, "held_offset_mv": held}

def loop(rundir: Path) -> dict[str, float]:
    """Phase margins from the loop gain T of each case (double-injection probe) at both rates; the
    margins of the rows are the worse rate's, the loop gain of its row the 5 MS/s one."""
    p = one_plot(rundir / "loop.raw", "ac")
    f = p.scale
    out: dict[str, float] = {}
    for rate in ("", "_10m"):
        for case in ("all", "none_w1", "none_w0"):
            pm, fu, t0 = loop_margin(f, p[f"t_{case}{rate}"])
            out[f"pm_{case}{rate}_deg"] = pm
            out[f"fu_{case}{rate}_mhz"] = fu / 1e6
            out[f"gain_{case}{rate}_db"] = t0
    out["pm_all_5m_deg"] = out.pop("pm_all_deg")
    out["pm_all_deg"] = min(out["pm_all_5m_deg"], out["pm_all_10m_deg"])
    out["pm_none_deg"] = min(out[f"pm_none_{w}{rate}_deg"] for w in ("w1", "w0") for rate in ("", "_10m"))
    return out


SETTLE_EDGES = (10e-9, 260e-9)   # word lines 0 -> 15 on, then back (benches/settle.sp)
SETTLE_FINAL = (258e-9, 508e-9)  # the end of each window


def _settle_run(path: Path) -> tuple[np.ndarray, np.ndarray, float]:
    p = one_plot(path, "transient")
    rf = float(np.mean(p["rf"]))
    if not (1e3 < rf < 1e5) or np.ptp(p["rf"]) > 0:
        raise MeasureError(f"{path.name}'s R_F ({rf:.4g} Ohm) is not one feedback resistance")
    return p.scale, p["out"] if "out" in p else p["v(out)"], rf


def settle(rundir: Path) -> dict[str, float]:
    """Settling within 0.25 LSB after the full-scale word-line step, the worse edge; and with RATE
    high, the distance from final left at the 10 MS/s read (1 ns before the strobe), the worse edge."""
    t, vout, rf = _settle_run(rundir / "settle.raw")
    tol = 0.25 * lsb(rf)
    rise = settling_time(t, vout, SETTLE_EDGES[0], SETTLE_FINAL[0], tol)
    fall = settling_time(t, vout, SETTLE_EDGES[1], SETTLE_FINAL[1], tol)
    t, vout, rf = _settle_run(rundir / "settle_10m.raw")
    rise10 = settling_time(t, vout, SETTLE_EDGES[0], SETTLE_FINAL[0], tol)
    fall10 = settling_time(t, vout, SETTLE_EDGES[1], SETTLE_FINAL[1], tol)
    read = READ_10M.period - READ_10M.wl_delay - 1e-9
    left = [abs(value_at(t, vout, e + read) - value_at(t, vout, f)) / lsb(rf)
            for e, f in zip(SETTLE_EDGES, SETTLE_FINAL)]
    return {"time_ns": max(rise, fall) * 1e9, "rise_ns": rise * 1e9, "fall_ns": fall * 1e9,
            "time_10m_ns": max(rise10, fall10) * 1e9, "read_10m_lsb": max(left)}



# Devices the headroom row leaves out, by their nets (which keep their names once the core is
# extracted, while the devices are renumbered): switches and inverters have their gate on a
# logic line, and the half unit's lower device (drain on D0M) works in triode by design.
LOGIC_NETS = {"cal", "rate", "rateb"} | {f"trim{b}" for b in range(7)} | {f"trim{b}b" for b in range(7)}
TRIODE_DRAINS = {"d0m": "lower device of the stacked half unit: triode by design"}
OFF_CURRENT = 1e-9          # a device that carries less is off in that case, and not judged
HEADROOM_CASES = ("0_0", "0_31", "0_-31", "15_0")   # rows on, trim code (benches/headroom.sp)
CORE_PREFIX = "m.xcore."


def noise(rundir: Path) -> dict[str, float]:
    """rms noise from the .noise spectra (V/sqrt(Hz)) over 1 kHz to 10 GHz: the TIA at OUT with all
    word lines on and with none, in uV and in LSB (R_F from the 1 kHz transimpedance), and each
    comparator preamplifier referred to its input. An estimate: the clocked latch is not in it."""
    p = one_plot(rundir / "noise.raw", "noise")
    f = p.scale
    if len(f) < 20 or np.any(np.diff(f) <= 0):
        raise MeasureError("noise.raw: the frequency axis is not a rising sweep")
    zt = p["zt"]
    if np.ptp(zt) > 1e-6 * zt[0] or not (1e3 < zt[0] < 1e5):
        raise MeasureError(f"noise.raw: transimpedance {zt[0]:.4g} Ohm is not one R_F")
    out: dict[str, float] = {"rf_kohm": float(zt[0]) / 1e3}
    for name in ("tia_all", "tia_none", "cmp_p", "cmp_n"):
        sd = p[name]
        if np.any(~np.isfinite(sd)) or np.any(sd < 0):
            raise MeasureError(f"noise.raw: {name} has negative or non-finite densities")
        out[f"{name}_uv"] = float(np.sqrt(np.trapezoid(sd ** 2, f))) * 1e6
    out["tia_all_lsb"] = out["tia_all_uv"] * 1e-6 / lsb(float(zt[0]))
    return out


@dataclass
class Mos:
    name: str               # as simulated, e.g. m.xcore.xmpc3.msky130_fd_pr__pfet_01v8_lvt
    drain: str
    gate: str
    source: str
    w: float
    l: float

    @property
    def label(self) -> str:
        inst = self.name[len(CORE_PREFIX):].split(".")[0]
        return f"{inst} (d {_net(self.drain)}, g {_net(self.gate)}, s {_net(self.source)})"

    def excluded(self) -> str:
        if _net(self.gate) in LOGIC_NETS:
            return "switch or inverter: gate on a logic line"
        if _net(self.drain) in TRIODE_DRAINS:
            return TRIODE_DRAINS[_net(self.drain)]
        return ""


def _net(node: str) -> str:
    return node.rsplit(".", 1)[-1].lower()


_LISTING_MOS = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+"
                          r".*?\sl=\s*(\S+)\s+w=\s*(\S+)")


def read_listing(path: Path) -> dict[str, Mos]:
    """The core's MOSFETs with their nets, from ngspice's `listing expand`."""
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    devices: dict[str, Mos] = {}
    for line in path.read_text(errors="replace").splitlines():
        m = _LISTING_MOS.match(line)
        if not m or not m.group(1).lower().startswith(CORE_PREFIX):
            continue
        name = m.group(1).lower()
        try:
            w, l = float(m.group(7)), float(m.group(6))
        except ValueError as exc:
            raise MeasureError(f"{path.name}: {name} has no readable size") from exc
        devices[name] = Mos(name, m.group(2).lower(), m.group(3).lower(), m.group(4).lower(), w, l)
    if not devices:
        raise MeasureError(f"{path.name} lists no device of the core")
    return devices


def read_show(path: Path) -> tuple[str, dict[str, dict[str, float]]]:
    """(first line, {device name as printed: {parameter: value}}) of ngspice's `show` tables.

    show prints the devices in blocks of a few columns, a 'device' line of names (cut to 21
    characters) and one line a parameter.
    """
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    ops: dict[str, dict[str, float]] = {}
    names: list[str] = []
    for line in lines[1:]:
        tok = line.split()
        if not tok or tok[0] in ("model",) or line.lstrip().startswith("BSIM"):
            continue
        if tok[0] == "device":
            names = [n.lower() for n in tok[1:]]
            for n in names:
                if n in ops:
                    raise MeasureError(f"{path.name}: device {n} printed twice")
                ops[n] = {}
            continue
        if not names or len(tok) != len(names) + 1:
            raise MeasureError(f"{path.name}: line '{line.strip()[:60]}' does not fit its block")
        for n, v in zip(names, tok[1:]):
            try:
                ops[n][tok[0]] = float(v)
            except ValueError as exc:
                raise MeasureError(f"{path.name}: {tok[0]} of {n} is '{v}'") from exc
    if not ops:
        raise MeasureError(f"{path.name} holds no operating point")
    return lines[0].strip(), ops


def match_printed(devices: dict[str, Mos], ops: dict[str, dict[str, float]],
                  where: str) -> dict[str, dict[str, float]]:
    """The operating point of each core device, its printed name being a cut of the full one."""
    out: dict[str, dict[str, float]] = {}
    for printed, op in ops.items():
        full = [n for n in devices if n.startswith(printed)]
        if len(full) > 1:
            raise MeasureError(f"{where}: printed name {printed} fits {len(full)} devices")
        if full:
            out[full[0]] = op
    missing = sorted(set(devices) - set(out))
    if missing:
        raise MeasureError(f"{where}: no operating point for {', '.join(missing[:3])}")
    return out


def least_headroom(devices: dict[str, Mos], cases: dict[str, dict[str, dict[str, float]]]
                   ) -> tuple[float, str, str, dict[str, tuple[float, str]]]:
    """Least |Vds| - |Vdsat| over the devices meant to be saturated and over the cases:
    (headroom V, device, case, {device: (its least headroom, case)}). A device off in a case
    (|Id| under OFF_CURRENT) is not judged in it."""
    table: dict[str, tuple[float, str]] = {}
    for case, ops in cases.items():
        for name, dev in devices.items():
            if dev.excluded():
                continue
            op = ops[name]
            try:
                vds, vdsat, cur = op["vds"], op["vdsat"], op["id"]
            except KeyError as exc:
                raise MeasureError(f"case {case}: {name} lacks {exc}") from exc
            if abs(cur) < OFF_CURRENT:
                continue
            room = abs(vds) - abs(vdsat)
            if name not in table or room < table[name][0]:
                table[name] = (room, case)
    if not table:
        raise MeasureError("no device was judged")
    worst = min(table, key=lambda n: table[n][0])
    return table[worst][0], worst, table[worst][1], table


def headroom(rundir: Path) -> dict[str, float]:
    """Least saturation headroom of the core's devices over the bench's operating points."""
    devices = read_listing(rundir / "headroom_devices.txt")
    cases = {}
    for case in HEADROOM_CASES:
        path = rundir / f"headroom_{case}.txt"
        title, ops = read_show(path)
        cases[title] = match_printed(devices, ops, path.name)
    least, worst, where, table = least_headroom(devices, cases)
    print(f"{'device (nets)':<44} {'W/L um':>12} {'least mV':>9}  case")
    for name in sorted(devices, key=lambda n: table.get(n, (np.inf,))[0]):
        dev = devices[name]
        size = f"{dev.w:g}/{dev.l:g}"
        if name in table:
            print(f"{dev.label:<44} {size:>12} {table[name][0] * 1e3:9.1f}  {table[name][1]}")
        else:
            print(f"{dev.label:<44} {size:>12} {'-':>9}  {dev.excluded() or 'off in every case'}")
    print(f"least: {devices[worst].label}, {least * 1e3:.1f} mV, {where}")
    return {"headroom_mv": least * 1e3, "devices_judged": len(table)}

BENCHES = {
    "noise": noise,
    "trim": trim,
    "trim_drift": trim_drift,
    "trim_supply": trim_supply,
    "loop": loop,
    "settle": settle,
    "headroom": headroom,
    "column": lambda d: column(d, READ_5M),
    "column_10m": lambda d: column(d, READ_10M),
    "cal": cal,
    "power": lambda d: power(d, READ_5M),
    "power_10m": lambda d: power(d, READ_10M),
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
