"""Command bench of the column model (`python3 -m dubcol.model`), run by signoff at each corner."""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dubcol import searchdeck
from dubcol.blocks import searched_offset
from dubcol.measures import MeasureError, crossings, settling_time, value_at
from dubcol.raw import Plot, RawError, read_raw
from dubcol.schedule import EDGE, PG_RISE, RAMP, CLK_DELAY, READ_5M, READ_10M, Schedule
from dubcol.vectors import R_ON, ROWS, V_REF, V_SL, lsb, read_order, thermometer

ROOT = Path(__file__).resolve().parents[1]
RTL = ("rtl/dubcol_logic.sv", "rtl/dubcol_cal.sv", "rtl/dubcol_read.sv")
MODEL = "model/dubcol.sv"
IBIAS = 10e-6
IREF = 9.9e-6
I_RF = 20e-6            # R_F probe, as the column's
I_FULL = 150e-6         # full-scale cell current: loop gain over the whole swing
P_TYPES = 7             # comparators 1..7 are P type


class ModelError(MeasureError):
    """A block deck, the model or the reference did not give what the bench needs."""


# ---------------------------------------------------------------- environment and tools

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    rundir: Path

    @classmethod
    def from_env(cls) -> "Corner":
        need = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [n for n in need if not os.environ.get(n)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set (the bench runs under signoff)")
        env = os.environ
        corner = cls(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                     Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]),
                     Path(env["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise ModelError(f"{path} is missing")
        corner.rundir.mkdir(parents=True, exist_ok=True)
        return corner


def cell_file(name: str) -> Path:
    """A schematic that signoff does not put in a command bench's netlist (it takes one cell)."""
    path = ROOT / "cells" / f"{name}.spice"
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    return path


def run_tool(args: list[str], cwd: Path, log: Path) -> str:
    """Run a tool to its end; a non-zero exit fails the bench."""
    with open(log, "w") as out:
        proc = subprocess.run(args, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise ModelError(f"{args[0]} stopped with status {proc.returncode} ({log.name}):\n{tail}")
    return text


_SPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                            r"singular matrix|no convergence|is not a valid|could not find",
                            re.IGNORECASE | re.MULTILINE)


def ngspice(deck: Path, corner: Corner) -> str:
    """Run one deck in batch mode; any error line in its log fails the bench."""
    log = deck.with_suffix(".log")
    text = run_tool(["ngspice", "-b", deck.name], corner.rundir, log)
    bad = _SPICE_FAILURE.search(text)
    if bad:
        line = text[text.rfind("\n", 0, bad.start()) + 1:text.find("\n", bad.start())]
        raise ModelError(f"{deck.name}: {line.strip()}")
    return text


_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def figures(text: str, names: list[str], where: str) -> dict[str, float]:
    """The named `name = value` lines of a log: each exactly once, each a finite number."""
    found: dict[str, list[str]] = {}
    for line in text.splitlines():
        m = _FIGURE.match(line.strip())
        if m and m.group(1) in names:
            found.setdefault(m.group(1), []).append(m.group(2))
    out = {}
    for name in names:
        got = found.get(name, [])
        if len(got) != 1:
            raise ModelError(f"{where}: '{name}' printed {len(got)} times")
        try:
            value = float(got[0])
        except ValueError:
            raise ModelError(f"{where}: '{name}' is '{got[0]}', not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{where}: '{name}' is not finite")
        out[name] = value
    return out


def header_seed(corner: Corner) -> int:
    """The mismatch seed signoff gave this run (its header's .option seed)."""
    m = re.search(r"^\.option seed=(\d+)", corner.header.read_text(), re.M)
    if not m:
        raise ModelError(f"{corner.header}: no '.option seed'")
    return int(m.group(1))


def deck_head(title: str, corner: Corner, cells: list[str], mismatch: bool = False,
              seed: int | None = None) -> list[str]:
    """seed: a mismatch seed of this deck's own, ahead of the header's (ngspice takes the first
    .option seed), so that decks of the same text draw apart."""
    lines = [f"dubcol model: {title}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".include {corner.header}")
    if mismatch:
        lines += ["* each instance draws its own mismatch", ".param MC_MM_SWITCH=1"]
    lines.append(f".include {corner.netlist}")
    lines += [f".include {cell_file(c)}" for c in cells]
    return lines


def trim_decoder() -> list[str]:
    """TRIM6..TRIM1 from a signed code swept as a voltage (1 V a count); POL forces TRIM6."""
    lines = ["Bt6 TRIM6 0 V = {vdd} * ((V(CODE) < -0.5 || V(POL) > 0.5) ? 1 : 0)"]
    for bit, div in zip(range(5, 0, -1), (16, 8, 4, 2, 1)):
        lines.append(f"Bt{bit} TRIM{bit} 0 V = {{vdd}} * (floor(abs(V(CODE))/{div} + 1e-3) - "
                     f"2*floor(abs(V(CODE))/{2 * div} + 1e-3))")
    return lines


TRIM_PORTS = "TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0"


def sweep_bridge() -> list[str]:
    """The lines that make a dc sweep start each point from the one before, shared with the trim
    decks: benches/sweep_start.spice says why (for decks without a transient only)."""
    return ["* dc sweeps start each point from the one before (benches/sweep_start.spice)",
            f".include {ROOT / 'benches' / 'sweep_start.spice'}"]


# ---------------------------------------------------------------- core and array at DC

@dataclass
class Core:
    vos_mv: float           # offset before trim, no row on, CAL open (noise gain ~1)
    rf_ohm: float
    gain: float             # open-loop gain over the full swing
    ng_cal: float
    r_access_ohm: float     # weight-1 row less R_on
    r_row0_ohm: float       # weight-0 row
    trim_pos_mv: list[float]    # TRIM1..TRIM5, half unit; TRIM6 = 0
    trim_neg_mv: list[float]    # TRIM6 = 1
    trim_fit_mv: float      # largest misfit of the cell sums over the 62 codes
    trim_tc: float          # relative change of the trim's worth, 1/K
    trim_dnl_steps: float   # largest step between adjacent codes less one unit, in units
    ng_floor: float | None = None   # noise gain the floor adds at RATE high, no row on


CORE_FIGURES = ["off0", "bl0", "i_row1", "i_row0", "rf_out", "rf_bl", "fs_out", "fs_bl", "cal0",
                "cal16", "open16", "half_pos", "half_neg", "pol_zero", "reach_cold", "reach_hot",
                "reach_mid"]
FLOOR_FIGURES = ["fast0", "fast16"]


def op_echo(values: dict[str, str]) -> list[str]:
    """An operating point, then each named expression printed as `name = value`."""
    lines = ["op"]
    for name, expr in values.items():
        lines += [f"let {name} = {expr}", f"echo \"{name} = $&{name}\""]
    return lines


def core_deck(corner: Corner, fast: bool = False) -> Path:
    """fast: also the trim's worth at RATE high (the noise-gain floor), CAL open."""
    wl = " ".join(["WL"] * ROWS)
    w = " ".join(["W"] * ROWS)
    on = " ".join(["WLON"] * ROWS)
    one = " ".join(["WON"] * ROWS)
    zero = " ".join(["WOFF"] * ROWS)
    lines = deck_head("core and array at DC", corner, ["dubcol_array"]) + [
        "Vdd VDD 0 {vdd}",
        "Vref REF 0 0.4",
        "Vsl SL 0 0.2",
        f"Ibias 0 IBIAS {IBIAS:g}",
        "Vcal CAL 0 0",
        "Vcode CODE 0 0",
        "Vpol POL 0 0",
        "Vhalf TRIM0 0 0",
        "Vrate RATE 0 0",
        *trim_decoder(),
        "Vwl WL 0 0",
        "Vw W 0 {vdd}",
        "* test current drawn from BL, as a cell's",
        "Itest BL 0 0",
        f"Xcore VDD 0 BL REF OUT OUT IBIAS CAL {TRIM_PORTS} BIASP BIASN RATE dubcol_core",
        f"Xarr 0 BL SL {wl} {w} dubcol_array",
        *sweep_bridge(),
        "* ACCESS DEVICES: two more columns, bitline held at REF, every row on",
        "Vwlon WLON 0 {vdd}",
        "Vwon WON 0 {vdd}",
        "Vwoff WOFF 0 0",
        "Vbl1 BL1 0 0.4",
        "Vbl0 BL0 0 0.4",
        f"Xon 0 BL1 SL {on} {one} dubcol_array",
        f"Xoff 0 BL0 SL {on} {zero} dubcol_array",
        ".control",
        "set num_threads=1",
        *op_echo({"off0": "v(out) - v(ref)", "bl0": "v(bl) - v(ref)",
                  "i_row1": "-i(vbl1)/15", "i_row0": "-i(vbl0)/15"}),
        "* R_F probe and the loop gain over the swing, no row on (noise gain ~1)",
        f"alter itest dc = {I_RF:g}",
        *op_echo({"rf_out": "v(out) - v(ref)", "rf_bl": "v(bl) - v(ref)"}),
        f"alter itest dc = {I_FULL:g}",
        *op_echo({"fs_out": "v(out) - v(ref)", "fs_bl": "v(bl) - v(ref)"}),
        "alter itest dc = 0",
        "* calibration resistor: trim worth with CAL closed against CAL open",
        "alter vcal dc = {vdd}",
        *op_echo({"cal0": "v(out) - v(ref)"}),
        "alter vcode dc = 16",
        *op_echo({"cal16": "v(out) - v(ref)"}),
        "alter vcal dc = 0",
        *op_echo({"open16": "v(out) - v(ref)"}),
        *(floor_ops() if fast else []),
        "alter vcode dc = 0",
        "* half units, in each polarity",
        "alter vhalf dc = {vdd}",
        *op_echo({"half_pos": "v(out) - v(ref)"}),
        "alter vpol dc = 1",
        *op_echo({"half_neg": "v(out) - v(ref)"}),
        "alter vhalf dc = 0",
        *op_echo({"pol_zero": "v(out) - v(ref)"}),
        "alter vpol dc = 0",
        "* the 63 signed codes",
        "dc vcode -31 31 1",
        "let offset = v(out) - v(ref)",
        "write core_trim.raw v(code) offset",
        "* worth of the trim against temperature: reach at both ends of 0 to 85 C and here",
        *reach_echo("reach_cold", 0.0),
        *reach_echo("reach_hot", 85.0),
        *reach_echo("reach_mid", corner.temp),
        ".endc",
        ".end",
    ]
    path = corner.rundir / "core.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def floor_ops() -> list[str]:
    """Code 16 and code 0 at RATE high, CAL open (from code 16): the trim's worth against
    RATE low is the noise gain with the floor."""
    return ["* noise-gain floor: trim worth at RATE high against RATE low, CAL open",
            "alter vrate dc = {vdd}",
            *op_echo({"fast16": "v(out) - v(ref)"}),
            "alter vcode dc = 0",
            *op_echo({"fast0": "v(out) - v(ref)"}),
            "alter vrate dc = 0"]


def gain_ratio(on16: float, on0: float, open16: float, off0: float, what: str) -> float:
    """Noise gain against the one with CAL open and RATE low (~1): the worth of code 16 in a
    state over its worth there."""
    open_worth = open16 - off0
    if open_worth == 0:
        raise ModelError("code 16 does not move the output")
    ratio = (on16 - on0) / open_worth
    if not ratio > 1.0:
        raise ModelError(f"{what}: the noise gain reads {ratio:.4g}, not above the open one")
    return ratio


def reach_echo(name: str, temp: float) -> list[str]:
    """Half the span from code -31 to +31 at a temperature."""
    return [f"option temp = {temp:g}", "dc vcode -31 31 62",
            f"let {name} = (v(out)[1] - v(out)[0])/2", f"echo \"{name} = $&{name}\""]


def trim_cells(codes: np.ndarray, offset: np.ndarray) -> tuple[list[float], list[float], float]:
    """Worth of the five binary cells in each polarity (least squares over the 31 codes of that
    polarity, against code zero) and the largest misfit, all in the unit of offset."""
    codes = np.round(np.asarray(codes)).astype(int)
    if list(codes) != list(range(-31, 32)):
        raise ModelError("the trim sweep does not hold the 63 codes -31..31 in order")
    offset = np.asarray(offset, dtype=float)
    zero = offset[31]
    bits = np.array([[(c >> k) & 1 for k in range(5)] for c in range(1, 32)], dtype=float)
    pos = offset[32:] - zero
    neg = offset[30::-1] - zero
    cells = []
    misfit = 0.0
    for side in (pos, neg):
        worth, *_ = np.linalg.lstsq(bits, side, rcond=None)
        misfit = max(misfit, float(np.max(np.abs(bits @ worth - side))))
        cells.append([float(x) for x in worth])
    return cells[0], cells[1], misfit


def trim_dnl(offset: np.ndarray) -> float:
    """Largest |step between adjacent codes / mean step - 1| over the 62 steps of -31..31."""
    steps = np.diff(np.asarray(offset, dtype=float))
    unit = (offset[-1] - offset[0]) / (len(offset) - 1)
    if unit == 0:
        raise ModelError("the trim sweep does not move the output")
    return float(np.max(np.abs(steps / unit - 1.0)))


def measure_core(corner: Corner, fast: bool = False) -> Core:
    deck = core_deck(corner, fast)
    f = figures(ngspice(deck, corner), CORE_FIGURES + (FLOOR_FIGURES if fast else []), deck.name)
    rf = ((f["rf_out"] - f["rf_bl"]) - (f["off0"] - f["bl0"])) / I_RF
    if not (1e3 < rf < 1e5):
        raise ModelError(f"R_F reads {rf:.4g} Ohm")
    if f["fs_bl"] == f["bl0"]:
        raise ModelError("the bitline does not move over the swing: no loop gain")
    gain = -(f["fs_out"] - f["off0"]) / (f["fs_bl"] - f["bl0"])
    if gain <= 0:
        raise ModelError(f"open-loop gain reads {gain:.4g}: the loop is not negative")
    ng_cal = gain_ratio(f["cal16"], f["cal0"], f["open16"], f["off0"], "CAL closed")
    for name in ("i_row1", "i_row0"):
        if f[name] <= 0:
            raise ModelError(f"{name} is {f[name]:.4g} A: the row does not conduct")
    (sweep,) = read_raw(corner.rundir / "core_trim.raw")
    pos, neg, misfit = trim_cells(sweep["v(code)"], sweep["offset"])
    tc = (f["reach_hot"] - f["reach_cold"]) / f["reach_mid"] / 85.0
    return Core(
        vos_mv=f["off0"] * 1e3, rf_ohm=rf, gain=gain, ng_cal=ng_cal,
        r_access_ohm=(V_REF - V_SL) / f["i_row1"] - R_ON,
        r_row0_ohm=(V_REF - V_SL) / f["i_row0"],
        trim_pos_mv=[x * 1e3 for x in pos] + [(f["half_pos"] - f["off0"]) * 1e3],
        trim_neg_mv=[x * 1e3 for x in neg] + [(f["half_neg"] - f["pol_zero"]) * 1e3],
        trim_fit_mv=misfit * 1e3, trim_tc=tc, trim_dnl_steps=trim_dnl(sweep["offset"]),
        ng_floor=(gain_ratio(f["fast16"], f["fast0"], f["open16"], f["off0"], "RATE high") - 1.0
                  if fast else None))


# ---------------------------------------------------------------- ladder and settling

@dataclass
class Load:
    taps_mv: list[float]    # T1..T15 above REF
    tau_ns: float           # first-order time constant at noise gain ng_tau, true at the read
    ng_tau: float
    settle_ns: float        # to 0.25 LSB, the worse edge
    # RATE high: the same, fitted at the read of READ_10M; settling of the rising edge alone
    tau10_ns: float | None = None
    ng_tau10: float | None = None
    settle10_rise_ns: float | None = None


SETTLE_EDGES = (10e-9, 410e-9)      # word lines 0 -> 15 on, then back
SETTLE_END = (408e-9, 608e-9)
SETTLE10_END = 208e-9               # RATE high: the rising edge alone, before the lines fall
LOAD_TMAX = "0.5n"                  # largest step of the settling transients: 1 ns kept tau within 0.3 % of 0.2 ns


def read_after(sch: Schedule) -> float:
    """From a vector's word lines to the level read before its strobe."""
    return sch.level_sample(1) - sch.vector_start(1)


def comparator_row(clock: str, taps: list[str]) -> list[str]:
    lines = []
    for k in range(1, ROWS + 1):
        kind, bias = ("p", "BIASP") if k <= P_TYPES else ("n", "BIASN")
        lines.append(f"xc{k} VDD 0 {clock} OUT {taps[k - 1]} D{k} {bias} dubcol_cmp_{kind}")
    return lines


def load_deck(corner: Corner, fast: bool = False) -> Path:
    """fast: a second transient with RATE high, to SETTLE10_END."""
    taps = [f"T{k}" for k in range(1, ROWS + 1)]
    lines = deck_head("ladder taps and settling with the comparators as load", corner,
                      ["dubcol_array", "dubcol_ladder", "dubcol_cmp_p", "dubcol_cmp_n"]) + [
        "Vdd VDD 0 {vdd}",
        "Vref REF 0 0.4",
        "Vsl SL 0 0.2",
        f"Ibias 0 IBIAS {IBIAS:g}",
        f"Iref 0 IREF {IREF:g}",
        "Vcal CAL 0 0",
        "* trim code zero",
        *[f"V{t} {t} 0 0" for t in TRIM_PORTS.split()],
        f"Vwl WL 0 pwl(0 0 {SETTLE_EDGES[0] * 1e9:g}n 0 {(SETTLE_EDGES[0] + EDGE) * 1e9:g}n {{vdd}} "
        f"{SETTLE_EDGES[1] * 1e9:g}n {{vdd}} {(SETTLE_EDGES[1] + EDGE) * 1e9:g}n 0)",
        "Vw W 0 {vdd}",
        "Vrate RATE 0 0",
        f"Xcore VDD 0 BL REF OUT OUT IBIAS CAL {TRIM_PORTS} BIASP BIASN RATE dubcol_core",
        f"Xarr 0 BL SL {' '.join(['WL'] * ROWS)} {' '.join(['W'] * ROWS)} dubcol_array",
        "* the ladder as in the top cell; the comparators idle (CLK low)",
        f"xlad VDD 0 REF IREF BIASN {' '.join(taps)} T15 dubcol_ladder",
        "Vclk0 CLK0 0 0",
        *comparator_row("CLK0", taps),
        ".control",
        "set num_threads=1",
        "op",
        *[f"let tap{k} = v(t{k}) - v(ref)" for k in range(1, ROWS + 1)],
        *[f"echo \"tap{k} = $&tap{k}\"" for k in range(1, ROWS + 1)],
        f"tran 0.05n {SETTLE_END[1] * 1e9 + 2:g}n 0 {LOAD_TMAX}",
        "write load.raw v(out)",
        *(["* the same word lines at RATE high: the rising edge",
           "alter vrate dc = {vdd}",
           f"tran 0.05n {SETTLE10_END * 1e9 + 2:g}n 0 {LOAD_TMAX}",
           "write load_10m.raw v(out)"] if fast else []),
        ".endc",
        ".end",
    ]
    path = corner.rundir / "load.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_tau(t: np.ndarray, v: np.ndarray, edge: float, end: float, after: float) -> float:
    """The first-order time constant that leaves the same error as v at `after` past the edge:
    after / ln(step / error). The output must have settled by `end`.

    An exponential never overshoots. If v is past its final value at the read, the constant is
    the one that leaves that error where v first came as close from the start's side: the model
    is then settled at the read, rather than as far short of it as v is past it."""
    final = value_at(t, v, end)
    if abs(final - value_at(t, v, end - 5e-9)) > 0.1e-3:
        raise ModelError("the output still moves at the end of the settling window")
    start = value_at(t, v, edge)
    step = abs(final - start)
    if step < 0.1:
        raise ModelError(f"the step is only {step * 1e3:.3g} mV")
    sign = 1.0 if final > start else -1.0
    short = (final - value_at(t, v, edge + after)) * sign      # < 0: past final
    if short >= step:
        raise ModelError("the output has not left its start at the read instant")
    error = max(abs(short), 1e-9)
    if short >= 0:
        return after / math.log(step / error)
    sel = (t >= edge) & (t <= edge + after)
    ts, gap = t[sel], (final - v[sel]) * sign
    k = int(np.nonzero(gap <= error)[0][0])
    if k == 0:
        raise ModelError("the output is past its final value at the edge")
    t_x = ts[k - 1] + (ts[k] - ts[k - 1]) * (gap[k - 1] - error) / (gap[k - 1] - gap[k])
    return (t_x - edge) / math.log(step / error)


def measure_load(corner: Corner, core: Core, fast: bool = False) -> Load:
    deck = load_deck(corner, fast)
    text = ngspice(deck, corner)
    f = figures(text, [f"tap{k}" for k in range(1, ROWS + 1)], deck.name)
    taps = [f[f"tap{k}"] * 1e3 for k in range(1, ROWS + 1)]
    if any(b <= a for a, b in zip(taps, taps[1:])) or taps[0] <= 0:
        raise ModelError("the ladder taps do not rise from REF")
    (plot,) = read_raw(corner.rundir / "load.raw")
    t, vout = plot.scale, plot["v(out)"]
    tol = 0.25 * lsb(core.rf_ohm)
    settle = max(settling_time(t, vout, edge, end, tol) for edge, end in zip(SETTLE_EDGES, SETTLE_END))
    # the rising edge ends at full scale, the largest noise gain: the model scales tau from there
    tau = read_tau(t, vout, SETTLE_EDGES[0], SETTLE_END[0], read_after(READ_5M))
    ng_full = 1.0 + core.rf_ohm * ROWS / (R_ON + core.r_access_ohm)
    load = Load(taps, tau * 1e9, ng_full, settle * 1e9)
    if fast:
        if core.ng_floor is None:
            raise ModelError("no noise-gain floor for the settling at RATE high")
        (plot,) = read_raw(corner.rundir / "load_10m.raw")
        t, vout = plot.scale, plot["v(out)"]
        load.tau10_ns = read_tau(t, vout, SETTLE_EDGES[0], SETTLE10_END, read_after(READ_10M)) * 1e9
        load.ng_tau10 = ng_full + core.ng_floor
        load.settle10_rise_ns = settling_time(t, vout, SETTLE_EDGES[0], SETTLE10_END, tol) * 1e9
    return load


# ---------------------------------------------------------------- comparator offsets

SEARCH_STROBES = 8          # decisions, after one strobe that sets every latch
SEARCH_FIRST = 8e-3         # first step: the search spans +-16 mV
SEARCH_LAST = SEARCH_FIRST / 2 ** (SEARCH_STROBES - 2)
SEARCH_READ = 70e-9         # Q read after CLK rises
SEARCH_END = 1.79e-6


def comparator_deck(corner: Corner, cases: list[tuple[str, str, float]], title: str,
                    mismatch: bool = False, stem: str | None = None,
                    seed: int | None = None, step: float = 1.0) -> Path:
    """One search instance a case (name, type, common mode in V); step scales the step guide
    (searchdeck.TYPE_STEP for a deck of one type)."""
    lines = deck_head(title, corner, ["dubcol_cmp_p", "dubcol_cmp_n"], mismatch, seed) + [
        "* bias lines from the core in unity gain, trim code zero; DC from the start",
        "Vdd vdd 0 {vdd}",
        f"Ibias 0 ibias {IBIAS:g}",
        "Vref ref 0 0.4",
        "Xcore vdd 0 bl ref out out ibias 0 0 0 0 0 0 0 0 biasp biasn 0 dubcol_core",
        "* 5 MHz, 1 ns edges, rising through VDD/2 at 0.1005 + 0.2 k us",
        searchdeck.CLOCK,
        "* after decision k a 10 ns window worth 8 mV / 2^k; the strobe at 0.1005 us only sets the latches",
        searchdeck.search_source(380.0, SEARCH_STROBES - 1, SEARCH_FIRST),
        *searchdeck.search_subckt("p", SEARCH_LAST / 2 * 1e3),
        *searchdeck.search_subckt("n", SEARCH_LAST / 2 * 1e3),
        *searchdeck.step_guide(scale=step),
    ]
    save = ["v(clk)", "v(vdd)"]
    for name, kind, cm in cases:
        bias = "biasp" if kind == "p" else "biasn"
        lines.append(f"Vcm_{name} cm_{name} 0 {cm:.6f}")
        lines.append(f"X{name} vdd clk cm_{name} amp {bias} i_{name} q_{name} search_{kind}")
        save += [f"v(cm_{name})", f"v(i_{name})", f"v(q_{name})"]
    lines += [".control", "set num_threads=1", "option method=gear"]
    for i in range(0, len(save), 12):
        lines.append("save " + " ".join(save[i:i + 12]))
    stem = stem or ("cmp_mc" if mismatch else "cmp")
    lines += [
        f"* {searchdeck.TMAX_NS * step:g} ns steps at most outside the step guide's windows",
        f"tran 0.05n {SEARCH_END * 1e9:g}n 0 {searchdeck.tmax(step)}",
        f"write {stem}.raw",
        ".endc",
        ".end",
    ]
    path = corner.rundir / f"{stem}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_offsets(plot: Plot, names: list[str]) -> dict[str, float]:
    """Each case's offset in V from its search (INP - INN where Q turns)."""
    t = plot.scale
    half = float(np.mean(plot["v(vdd)"][t > 0.1e-6])) / 2
    strobes = crossings(t, plot["v(clk)"], half, rising=True)[1:]
    strobes = strobes[strobes + SEARCH_READ <= t[-1]]
    if len(strobes) != SEARCH_STROBES:
        raise ModelError(f"{len(strobes)} strobes in the search run, not {SEARCH_STROBES}")
    out = {}
    for name in names:
        try:
            offset, width = searched_offset(t, plot[f"v(i_{name})"] - plot[f"v(cm_{name})"],
                                            plot[f"v(q_{name})"], strobes, SEARCH_READ, half)
        except MeasureError as exc:
            raise ModelError(f"comparator {name}: {exc}") from None
        if width > 1.01 * SEARCH_LAST:
            raise ModelError(f"comparator {name}: the search closed only to {width * 1e3:.3f} mV")
        out[name] = offset
    return out


@dataclass
class Comparators:
    offsets_mv: list[float]     # comparator k at tap k
    cal_mv: float               # comparator 1 against REF in calibration


def measure_comparators(corner: Corner, load: Load) -> Comparators:
    cases = [("cal", "p", V_REF)]
    for k in range(1, ROWS + 1):
        cases.append((f"c{k}", "p" if k <= P_TYPES else "n", V_REF + load.taps_mv[k - 1] * 1e-3))
    deck = comparator_deck(corner, cases, "comparator offsets at the taps, nominal")
    ngspice(deck, corner)
    (plot,) = read_raw(corner.rundir / "cmp.raw")
    off = read_offsets(plot, [c[0] for c in cases])
    return Comparators([off[f"c{k}"] * 1e3 for k in range(1, ROWS + 1)], off["cal"] * 1e3)


# ---------------------------------------------------------------- transistor reference

def pwl_steps(levels: list[tuple[float, str]]) -> str:
    pts = ["0 0"]
    cur = "0"
    for t, lvl in levels:
        if lvl == cur:
            continue
        pts.append(f"{t * 1e9:.3f}n {cur}")
        pts.append(f"{(t + EDGE) * 1e9:.3f}n {lvl}")
        cur = lvl
    return "pwl(" + " ".join(pts) + ")"


def vector_sources(sch: Schedule) -> list[str]:
    vecs = read_order()
    starts = [sch.vector_start(k) for k in range(len(vecs))]
    lines = []
    for kind in ("wl", "w"):
        for i in range(ROWS):
            steps = [(t, "{vdd}" if (v.wl[i] if kind == "wl" else v.w[i]) else "0")
                     for v, t in zip(vecs, starts)]
            lines.append(f"V{kind}{i + 1} {kind}{i + 1} 0 {pwl_steps(steps)}")
    return lines


def tag(sch: Schedule) -> str:
    """File name tag of a schedule's runs: none at 5 MS/s, _10m at 10 MS/s."""
    return "_10m" if sch.rate else ""


def reference_deck(corner: Corner, vvp: Path, tap1_mv: float, sch: Schedule = READ_5M) -> Path:
    p = sch.period
    wl = " ".join(f"wl{i}" for i in range(1, ROWS + 1))
    w = " ".join(f"w{i}" for i in range(1, ROWS + 1))
    trims = " ".join(f"trim{b}" for b in range(6, -1, -1))
    trims_d = " ".join(f"trim{b}_d" for b in range(6, -1, -1))
    trims_l = " ".join(f"trim{b}_l" for b in range(6, -1, -1))
    lines = deck_head(f"transistor reference: calibration, then the 31 vectors at "
                      f"{1e-6 / p:g} MS/s", corner,
                      ["dubcol_array", "dubcol_refmux", "dubcol_cmp_p", "dubcol_io"]) + [
        "* The top cell less the ladder and comparators 2..15, which do not set V(OUT): the core,",
        "* comparator 1 behind the reference switch, the digital interface and the logic. T1 is",
        "* a bench source at the ladder's nominal tap.",
        ".subckt reference VDD VSS BL REF T1 CLK PG RATE D1 DONE",
        f"xcore VDD VSS BL REF OUT OUT IBIAS CAL {trims.upper()} BIASP BIASN RATEI dubcol_core",
        "Ibias VSS IBIAS pwl(0 0 100n 10u)",
        "xmux VDD VSS CAL T1 REF Y dubcol_refmux",
        "xc1 VDD VSS CLKB OUT Y D1 BIASP dubcol_cmp_p",
        f"xio VDD VSS BIASP BIASN CLK PG RATE cal_l {trims_l} done_l CLKB PGB RATEI CAL "
        f"{trims.upper()} DONE CLKG dubcol_io",
        "alogic_in [CLKB PGB D1 RATEI] [clk_d pg_d d1_d rate_d] logic_in",
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        f"acal [clk_d pg_d d1_d rate_d] [cal_d {trims_d} done_d] cal_logic",
        f"alogic_out [cal_d {trims_d} done_d] [cal_l {trims_l} done_l] logic_out",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15",
        "+ t_rise=100p t_fall=100p",
        "Cw_out OUT VSS 40f",
        "Cw_ref REF VSS 40f",
        "Cw_cal CAL VSS 20f",
        "Cw_clkb CLKB VSS 10f",
        "Cw_rate RATEI VSS 20f",
        "Cw_biasp BIASP VSS 40f",
        "Cw_biasn BIASN VSS 40f",
        ".ends",
        f".model cal_logic d_cosim simulation=\"ivlng\" delay=100p sim_args=[\"{vvp}\"]",
        f"Vdd vdd 0 pwl(0 0 {RAMP * 1e9:g}n {{vdd}})",
        f"Vref ref 0 pwl(0 0 {RAMP * 1e9:g}n 0.4)",
        f"Vsl sl 0 pwl(0 0 {RAMP * 1e9:g}n 0.2)",
        f"Vt1 t1 0 pwl(0 0 {RAMP * 1e9:g}n {V_REF + tap1_mv * 1e-3:.6f})",
        "Vclk clk_drv 0 pulse(0 {vdd} "
        f"{CLK_DELAY * 1e9:g}n {EDGE * 1e9:g}n {EDGE * 1e9:g}n {(p / 2 - EDGE) * 1e9:g}n "
        f"{p * 1e9:g}n)",
        "Rclk clk_drv clk 1000",
        f"Vpg pg_drv 0 pwl(0 0 {PG_RISE * 1e9:g}n 0 {(PG_RISE + EDGE) * 1e9:g}n {{vdd}})",
        "Rpg pg_drv pg 1000",
        *vector_sources(sch),
        f"xarr 0 bl sl {wl} {w} dubcol_array",
        f"Vrate rate 0 pwl(0 0 {RAMP * 1e9:g}n {{vdd * {sch.rate}}})",
        "xref vdd 0 bl ref t1 clk pg rate d1 done reference",
        ".control",
        "set num_threads=1",
        "* KLU, as the top-cell decks: at tt the same trim code and DONE, the 31 levels within",
        "* 0.5 uV (5 MS/s) and 0.035 mV (10 MS/s), 18 and 14 % less CPU (design note on the",
        "* calibration bench's cost)",
        "option klu",
        "save v(xref.out) v(done) " + " ".join(f"v(xref.trim{b})" for b in range(7)),
        f"tran 0.5n {(sch.read_strobe(len(read_order()) - 1) + 2e-9) * 1e9:.1f}n 0 5n",
        f"write reference{tag(sch)}.raw v(xref.out) v(done) "
        + " ".join(f"v(xref.trim{b})" for b in range(7)),
        ".endc",
        ".end",
    ]
    path = corner.rundir / f"reference{tag(sch)}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


@dataclass
class Reference:
    levels: list[float]
    trim: str               # TRIM6..TRIM0
    done_ns: float


def trim_bits(t: np.ndarray, plot: Plot, tq: float, vdd: float, prefix: str) -> str:
    bits = ""
    for b in range(6, -1, -1):
        v = value_at(t, plot[f"v({prefix}trim{b})"], tq)
        if vdd / 3 < v < 2 * vdd / 3:
            raise ModelError(f"TRIM{b} sits between logic levels ({v:.3f} V)")
        bits += "1" if v > vdd / 2 else "0"
    return bits


def measure_reference(corner: Corner, tap1_mv: float, sch: Schedule = READ_5M,
                      vvp: Path | None = None) -> Reference:
    deck = reference_deck(corner, vvp or compile_cal(corner), tap1_mv, sch)
    ngspice(deck, corner)
    (plot,) = read_raw(corner.rundir / f"reference{tag(sch)}.raw")
    return read_reference(plot, sch, corner.vdd)


def read_reference(plot: Plot, sch: Schedule, vdd: float) -> Reference:
    """DONE, the level before each read strobe and the trim code at the first read."""
    t = plot.scale
    done = crossings(t, plot["v(done)"], vdd / 2, rising=True, after=PG_RISE)
    if len(done) == 0:
        raise ModelError("the reference never raised DONE")
    if done[0] > sch.done_latest:
        raise ModelError(f"the reference's DONE rose at {done[0] * 1e6:.3f} us, after "
                         f"{sch.done_latest * 1e6:.3f} us")
    levels = [value_at(t, plot["v(xref.out)"], sch.level_sample(k)) for k in range(len(read_order()))]
    return Reference(levels, trim_bits(t, plot, sch.read_strobe(0), vdd, "xref."),
                     float(done[0]) * 1e9)


# ---------------------------------------------------------------- the model in Icarus

def compile_cal(corner: Corner) -> Path:
    """The search alone, for d_cosim in the reference (one top: the shim takes the first)."""
    out = corner.rundir / "dubcol_cal.vvp"
    run_tool(["iverilog", "-g2012", "-Wall", "-s", "dubcol_cal", "-o", str(out),
              str(ROOT / "rtl/dubcol_cal.sv")], corner.rundir, corner.rundir / "iverilog_cal.log")
    if not out.is_file():
        raise ModelError("the search did not compile")
    return out


def sv_real(x: float) -> str:
    return f"{x:.9g}" if ("e" in f"{x:.9g}" or "." in f"{x:.9g}") else f"{x:.9g}.0"


def sv_list(values: list[float]) -> str:
    return '"' + " ".join(f"{v:.9g}" for v in values) + '"'


def dac_printed(c: Core) -> dict[str, float]:
    """The trim DAC's parameters as the model takes them."""
    out = {}
    for k in range(5):
        out[f"trim{k + 1}_pos_mv"] = c.trim_pos_mv[k]
        out[f"trim{k + 1}_neg_mv"] = c.trim_neg_mv[k]
    out["trim_half_pos_mv"] = c.trim_pos_mv[5]
    out["trim_half_neg_mv"] = c.trim_neg_mv[5]
    out["trim_unit_mv"] = (c.trim_pos_mv[0] - c.trim_neg_mv[0]) / 2
    out["trim_msb_units"] = (c.trim_pos_mv[4] - c.trim_neg_mv[4]) / (c.trim_pos_mv[0] - c.trim_neg_mv[0])
    out["trim_fit_mv"] = c.trim_fit_mv
    out["trim_dnl_steps"] = c.trim_dnl_steps
    out["trim_tc_ppm_k"] = c.trim_tc * 1e6
    return out


@dataclass
class Parameters:
    core: Core
    load: Load
    cmp: Comparators
    temp: float
    sigma: dict[str, float] = field(default_factory=dict)

    def overrides(self) -> str:
        c, ld = self.core, self.load
        items = {
            "R_ACCESS": sv_real(c.r_access_ohm),
            "R_F": sv_real(c.rf_ohm),
            "GAIN": sv_real(c.gain),
            "VOS_MV": sv_real(c.vos_mv),
            "TAU_NS": sv_real(ld.tau_ns),
            "NG_TAU": sv_real(ld.ng_tau),
            "NG_CAL": sv_real(c.ng_cal),
            "TRIM_POS_MV": sv_list(c.trim_pos_mv),
            "TRIM_NEG_MV": sv_list(c.trim_neg_mv),
            "TRIM_TC": sv_real(c.trim_tc),
            "TEMP_C": sv_real(self.temp),
            "TAP_MV": sv_list(ld.taps_mv),
            "CMP_OS_MV": sv_list(self.cmp.offsets_mv),
            "CMP1_CAL_OS_MV": sv_real(self.cmp.cal_mv),
        }
        if c.ng_floor is not None and ld.tau10_ns is not None:
            items.update({"NG_FLOOR": sv_real(c.ng_floor), "TAU10_NS": sv_real(ld.tau10_ns),
                          "NG_TAU10": sv_real(ld.ng_tau10)})
        items.update({k: sv_real(v) for k, v in self.sigma.items()})
        return ", ".join(f".{k}({v})" for k, v in items.items())

    def printed(self) -> dict[str, float]:
        c, ld, cm = self.core, self.load, self.cmp
        out = {"rf_ohm": c.rf_ohm, "gain_db": 20 * math.log10(c.gain), "vos_mv": c.vos_mv,
               "tau_ns": ld.tau_ns, "ng_tau": ld.ng_tau, "settle_ns": ld.settle_ns,
               "ng_cal": c.ng_cal, "r_access_ohm": c.r_access_ohm, "r_row0_kohm": c.r_row0_ohm / 1e3}
        if c.ng_floor is not None and ld.tau10_ns is not None:
            out.update({"ng_floor": c.ng_floor, "tau10_ns": ld.tau10_ns, "ng_tau10": ld.ng_tau10,
                        "settle10_rise_ns": ld.settle10_rise_ns})
        out.update(dac_printed(c))
        for k in range(ROWS):
            out[f"tap{k + 1}_mv"] = ld.taps_mv[k]
        for k in range(ROWS):
            out[f"cmp{k + 1}_os_mv"] = cm.offsets_mv[k]
        out["cmp1_cal_os_mv"] = cm.cal_mv
        out.update(self.sigma_printed())
        return out

    def sigma_printed(self) -> dict[str, float]:
        return {k.lower(): v for k, v in self.sigma.items()}


def write_events(path: Path, sch: Schedule = READ_5M) -> None:
    """The vectors of the column bench, in its order and at its times (dubcol.schedule)."""
    events = []
    vecs = read_order()
    for k, v in enumerate(vecs):
        lines = sum(b << i for i, b in enumerate(v.wl))
        weights = sum(b << i for i, b in enumerate(v.w))
        events.append((round(sch.vector_start(k) * 1e12), 0, f"V {lines:04x} {weights:04x}"))
        events.append((round(sch.level_sample(k) * 1e12), 1, f"L {k}"))
        events.append((round(sch.code_sample(k) * 1e12), 2, f"C {k} {v.s}"))
    events.sort()
    end = events[-1][0] + 1000
    path.write_text("".join(f"{t} {e}\n" for t, _, e in events) + f"{end} E\n")


def compile_model(rundir: Path, params: Parameters, bench: str, top: str, samples: int = 0) -> Path:
    svh = rundir / f"{top}_params.svh"
    events = rundir / "events.txt"
    write_events(events)
    defines = [f"`define DUBCOL_PARAMS {params.overrides()}",
               f"`define DUBCOL_EVENTS \"{events}\""]
    if samples:
        defines.append(f"`define DUBCOL_SAMPLES {samples}")
    svh.write_text("\n".join(defines) + "\n")
    out = rundir / f"{top}.vvp"
    sources = [str(svh), str(ROOT / bench), str(ROOT / MODEL)] + [str(ROOT / f) for f in RTL]
    for f in sources[1:]:
        if not Path(f).is_file():
            raise ModelError(f"{f} is missing")
    run_tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(out)] + sources, rundir,
             rundir / f"iverilog_{top}.log")
    return out


@dataclass
class ModelRun:
    levels: list[float]
    codes: list[str]        # D15..D1 as printed
    trim: str
    done_ns: float


_LEVEL = re.compile(r"^level (\d+) (\S+)$")
_CODE = re.compile(r"^code (\d+) ([01]{15}) (\d+) ([01])$")
_TRIM = re.compile(r"^trim = ([01]{7})$")
_DONE = re.compile(r"^done_ns = (\S+)$")


def parse_model_log(text: str, count: int) -> ModelRun:
    """Levels and codes of the model bench's log: every vector once, and the closing line."""
    levels: dict[int, float] = {}
    codes: dict[int, str] = {}
    trim = done = None
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if m := _LEVEL.match(line):
            k = int(m.group(1))
            if k in levels:
                raise ModelError(f"model log: level {k} printed twice")
            try:
                levels[k] = float(m.group(2))
            except ValueError:
                raise ModelError(f"model log: level {k} is '{m.group(2)}'") from None
            if not math.isfinite(levels[k]):
                raise ModelError(f"model log: level {k} is not finite")
        elif m := _CODE.match(line):
            k = int(m.group(1))
            if k in codes:
                raise ModelError(f"model log: code {k} printed twice")
            codes[k] = m.group(2)
        elif m := _TRIM.match(line):
            trim = m.group(1)
        elif m := _DONE.match(line):
            done = float(m.group(1))
        elif line == "end":
            ended = True
        elif line.startswith(("FATAL", "ERROR", "VVP ERROR")) or "error" in line.lower():
            raise ModelError(f"model log: {line}")
    if not ended:
        raise ModelError("model log: the bench did not reach its end")
    for what, got in (("level", levels), ("code", codes)):
        missing = [k for k in range(count) if k not in got]
        if missing or len(got) != count:
            raise ModelError(f"model log: {what}s of vectors {missing[:5]} missing")
    if trim is None or done is None:
        raise ModelError("model log: no trim code or no DONE")
    return ModelRun([levels[k] for k in range(count)], [codes[k] for k in range(count)], trim, done)


def run_model(corner: Corner, params: Parameters, sch: Schedule = READ_5M,
              vvp: Path | None = None) -> ModelRun:
    """The model bench on a schedule: its period and RATE, its events (one compiled bench
    serves both rates)."""
    vvp = vvp or compile_model(corner.rundir, params, "model/tb_model.sv", "tb_model")
    events = corner.rundir / f"events{tag(sch)}.txt"
    write_events(events, sch)
    args = [f"+events={events}", f"+period_ns={sch.period * 1e9:g}", f"+rate={sch.rate}"]
    text = run_tool(["vvp", "-n", str(vvp)] + args, corner.rundir,
                    corner.rundir / f"model{tag(sch)}.log")
    return parse_model_log(text, len(read_order()))


# ---------------------------------------------------------------- comparison

def agreement(model: list[float], reference: list[float]) -> tuple[float, int]:
    """Largest |model - reference| and the vector where it occurs."""
    if len(model) != len(reference) or not model:
        raise ModelError(f"{len(model)} model levels against {len(reference)} reference levels")
    diff = np.abs(np.asarray(model) - np.asarray(reference))
    k = int(np.argmax(diff))
    return float(diff[k]), k


def codes_wrong(codes: list[str]) -> int:
    vecs = read_order()
    wrong = 0
    for v, code in zip(vecs, codes):
        want = "".join(str(b) for b in thermometer(v.s)[::-1])
        wrong += code != want
    return wrong


def block_parameters(corner: Corner, fast: bool = False) -> Parameters:
    """fast: the parameters of RATE high too (the model bench; Monte Carlo reads at 5 MS/s)."""
    core = measure_core(corner, fast)
    load = measure_load(corner, core, fast)
    cmp = measure_comparators(corner, load)
    return Parameters(core, load, cmp, corner.temp)


def compare(run: ModelRun, ref: Reference, sch: Schedule) -> tuple[float, int]:
    """Print the model's levels and codes beside the transistors'; the agreement."""
    error, worst = agreement(run.levels, ref.levels)
    print(f"{1e-6 / sch.period:g} MS/s (RATE {sch.rate})")
    print(f"{'vector':>7} {'model V':>10} {'transistors V':>14} {'diff mV':>8}  model code")
    for k, v in enumerate(read_order()):
        print(f"{v.name:>7} {run.levels[k]:10.5f} {ref.levels[k]:14.5f} "
              f"{(run.levels[k] - ref.levels[k]) * 1e3:8.3f}  {run.codes[k]}")
    print(f"trim code TRIM6..TRIM0: model {run.trim}, transistors {ref.trim}")
    return error, worst


def main_model() -> dict[str, float]:
    corner = Corner.from_env()
    params = block_parameters(corner, fast=True)
    cal = compile_cal(corner)
    vvp = compile_model(corner.rundir, params, "model/tb_model.sv", "tb_model")
    tap1 = params.load.taps_mv[0]
    ref = measure_reference(corner, tap1, READ_5M, cal)
    run = run_model(corner, params, READ_5M, vvp)
    error, worst = compare(run, ref, READ_5M)
    ref10 = measure_reference(corner, tap1, READ_10M, cal)
    run10 = run_model(corner, params, READ_10M, vvp)
    error10, worst10 = compare(run10, ref10, READ_10M)
    out = {"error_mv": error * 1e3, "error_vector": float(worst),
           "trim_match": float(run.trim == ref.trim),
           "model_codes_wrong": float(codes_wrong(run.codes)),
           "model_done_us": run.done_ns * 1e-3, "ref_done_us": ref.done_ns * 1e-3,
           "error_10m_mv": error10 * 1e3, "error_10m_vector": float(worst10),
           "trim_match_10m": float(run10.trim == ref10.trim),
           "codes_wrong_10m": float(codes_wrong(run10.codes)),
           "model_done_10m_us": run10.done_ns * 1e-3, "ref_done_10m_us": ref10.done_ns * 1e-3}
    out.update(params.printed())
    return out


def report(figs: dict[str, float]) -> None:
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


def main_dac() -> dict[str, float]:
    """The trim DAC's parameters alone, from the core deck at this corner."""
    return dac_printed(measure_core(Corner.from_env()))


def main(argv: list[str]) -> int:
    if argv not in ([], ["dac"]):
        print("usage: python3 -m dubcol.model [dac]", file=sys.stderr)
        return 2
    try:
        figs = main_dac() if argv else main_model()
    except (ModelError, MeasureError, RawError) as exc:
        print(f"model: no figure: {exc}", file=sys.stderr)
        return 1
    report(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
