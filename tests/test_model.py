"""The model benches' measures and parsers (dubcol/model.py, dubcol/model_mc.py) on inputs with
known answers, and the model itself in Icarus on a small case."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dubcol import model, model_mc
from dubcol.model import ModelError
from dubcol.raw import Plot, read_raw, write_raw
from dubcol.schedule import READ_5M, READ_10M
from dubcol.vectors import ROWS, read_order, thermometer

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------- deck figures

def test_figures_reads_each_name_once():
    text = "noise\nrf_out = 1.0e-1\n  bl0 = -5.9e-05  \nother = 3\n"
    assert model.figures(text, ["rf_out", "bl0"], "x") == {"rf_out": 0.1, "bl0": -5.9e-5}


@pytest.mark.parametrize("text", [
    "rf_out = 1\n",                        # bl0 missing
    "rf_out = 1\nbl0 = 2\nbl0 = 2\n",      # doubled
    "rf_out = 1\nbl0 = nan\n",             # not finite
    "rf_out = 1\nbl0 = 1.2.3\n",           # garbled
])
def test_figures_refuses_missing_doubled_and_garbled(text):
    with pytest.raises(ModelError):
        model.figures(text, ["rf_out", "bl0"], "x")


# ---------------------------------------------------------------- trim DAC

def _sweep(pos, neg, zero=0.1e-3):
    """Offsets at the codes -31..31 from cell worths of each polarity."""
    out = []
    for code in range(-31, 32):
        cells = pos if code >= 0 else neg
        out.append(zero + sum(cells[k] for k in range(5) if (abs(code) >> k) & 1))
    return np.arange(-31, 32, dtype=float), np.array(out)


def test_trim_cells_recovers_unequal_polarities():
    pos = [0.8e-3, 1.6e-3, 3.2e-3, 6.4e-3, 12.8e-3]
    neg = [-0.9e-3, -1.8e-3, -3.6e-3, -7.2e-3, -14.0e-3]
    codes, off = _sweep(pos, neg)
    got_pos, got_neg, misfit = model.trim_cells(codes, off)
    assert got_pos == pytest.approx(pos, abs=1e-9)
    assert got_neg == pytest.approx(neg, abs=1e-9)
    assert misfit < 1e-9


def test_trim_cells_refuses_codes_out_of_order():
    codes, off = _sweep([1e-3] * 5, [-1e-3] * 5)
    with pytest.raises(ModelError):
        model.trim_cells(codes[::-1], off)
    with pytest.raises(ModelError):
        model.trim_cells(codes[:-1], off[:-1])


def test_trim_dnl_of_an_exact_dac_is_zero():
    unit = 0.8e-3
    codes, off = _sweep([unit * 2 ** k for k in range(5)], [-unit * 2 ** k for k in range(5)])
    assert model.trim_dnl(off) == pytest.approx(0.0, abs=1e-9)


def test_trim_dnl_sees_one_unit_missing_from_the_msb():
    unit = 0.8e-3
    pos = [unit * 2 ** k for k in range(4)] + [15 * unit]
    neg = [-x for x in pos]
    _, off = _sweep(pos, neg)
    # codes 15 -> 16 (and -15 -> -16) do not move: one step less, against a mean of 61/62
    assert model.trim_dnl(off) == pytest.approx(1.0, abs=0.05)
    # and a cell half a unit heavy is half a step
    pos = [unit * 2 ** k for k in range(4)] + [16.5 * unit]
    _, off = _sweep(pos, [-x for x in pos])
    assert model.trim_dnl(off) == pytest.approx(0.5, abs=0.05)


def test_trim_dnl_refuses_a_flat_sweep():
    with pytest.raises(ModelError):
        model.trim_dnl(np.zeros(63))


# ---------------------------------------------------------------- noise gains

def test_gain_ratio_known_answer():
    # offset 0.1 mV, code 16 worth 14 mV open: noise gain 2.92 with the floor
    off0, open16 = 0.1e-3, 14.1e-3
    on0, on16 = 2.92 * 0.1e-3, 2.92 * 14.1e-3
    assert model.gain_ratio(on16, on0, open16, off0, "x") == pytest.approx(2.92)


@pytest.mark.parametrize("on16, on0, open16, off0", [
    (3e-3, 1e-3, 1e-3, 1e-3),      # code 16 does not move the output open
    (1e-3, 1e-3, 2e-3, 0.0),       # nor in the state: no gain at all
    (-4e-3, 0.0, 2e-3, 0.0),       # inverted
])
def test_gain_ratio_refuses_a_dead_or_inverted_state(on16, on0, open16, off0):
    with pytest.raises(ModelError):
        model.gain_ratio(on16, on0, open16, off0, "x")


# ---------------------------------------------------------------- settling tail

def _step(tau, t_edge=10e-9, t_end=208e-9, delay=20e-9, size=0.75, ring=0.0):
    t = np.linspace(0, t_end + 2e-9, 20001)
    x = np.clip(t - t_edge - delay, 0, None)
    err = size * np.exp(-x / tau) * (np.cos(2 * np.pi * x / 40e-9) if ring else 1.0)
    err[t < t_edge + delay] = size
    return t, 0.4 + size - err


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_read_tau_of_an_exponential(tau):
    t, v = _step(tau, delay=0.0, t_end=408e-9)
    assert model.read_tau(t, v, 10e-9, 408e-9, 169e-9) == pytest.approx(tau, rel=1e-3)


def test_read_tau_of_a_delayed_step_and_a_falling_one():
    # 20 ns of slewing, then tau: the same error at 169 ns as tau * 169 / 149
    t, v = _step(20e-9, delay=20e-9, t_end=408e-9)
    assert model.read_tau(t, v, 10e-9, 408e-9, 169e-9) == pytest.approx(20e-9 * 169 / 149, rel=1e-3)
    assert model.read_tau(t, 2 * 0.4 - v, 10e-9, 408e-9, 169e-9) == pytest.approx(
        20e-9 * 169 / 149, rel=1e-3)


def test_read_windows_of_both_rates():
    # word lines 30 ns after a strobe, level 1 ns before the next: 169 ns; at 10 MS/s 15 ns, 84 ns
    assert model.read_after(READ_5M) == pytest.approx(169e-9)
    assert model.read_after(READ_10M) == pytest.approx(84e-9)


def test_read_tau_in_the_window_of_10_ms():
    t, v = _step(8e-9, delay=0.0, t_end=model.SETTLE10_END)
    assert model.read_tau(t, v, 10e-9, model.SETTLE10_END, model.read_after(READ_10M)) == \
        pytest.approx(8e-9, rel=1e-3)


def test_read_tau_of_a_step_past_its_final_value_at_the_read():
    """A 0.75 V step settling with 8 ns and an overshoot of 1 mV held over the read (gone by the
    end): the constant leaves that 1 mV where the output first came within 1 mV, not at the
    read."""
    tau, size, over, after = 8e-9, 0.75, 1e-3, 84e-9
    t = np.linspace(0, 210e-9, 42001)
    x = np.clip(t - 10e-9, 0, None)
    hold = np.where(x < 120e-9, 1.0, np.exp(-(x - 120e-9) / 5e-9))
    gap = size * np.exp(-x / tau) - over * (1 - np.exp(-x / tau)) * hold
    for v, sign in ((0.4 + size - gap, 1), (0.4 - size + gap, -1)):
        error = over * (1 - np.exp(-after / tau)) - size * np.exp(-after / tau)
        # first within `error` short of final: size e^(-x/tau) - over (1 - e^(-x/tau)) = error
        t_x = -tau * np.log((error + over) / (size + over))
        got = model.read_tau(t, v, 10e-9, 208e-9, after)
        assert got == pytest.approx(t_x / np.log(size / error), rel=1e-3), sign
        assert got < after / np.log(size / error)     # faster than the magnitude alone


def test_read_tau_refuses_a_step_that_has_not_settled():
    t, v = _step(200e-9, t_end=208e-9)
    with pytest.raises(ModelError):
        model.read_tau(t, v, 10e-9, 208e-9, 169e-9)


def test_read_tau_refuses_a_step_too_small():
    t, v = _step(20e-9, size=5e-3, t_end=408e-9)
    with pytest.raises(ModelError):
        model.read_tau(t, v, 10e-9, 408e-9, 169e-9)


# ---------------------------------------------------------------- comparator searches

def test_read_offsets_from_a_search(tmp_path):
    t = np.linspace(0, 1.79e-6, 17901)
    half = 0.9
    clk = np.zeros_like(t)
    for k in range(9):
        t0 = 100e-9 + k * 200e-9
        clk += np.clip((t - t0) / 1e-9, 0, 1) - np.clip((t - t0 - 100e-9) / 1e-9, 0, 1)
    clk *= 2 * half
    data = {"time": t, "v(clk)": clk, "v(vdd)": np.full_like(t, 2 * half)}
    for name, offset in (("a", 2.3e-3), ("b", -0.7e-3)):
        d = np.zeros_like(t)
        q = np.zeros_like(t)
        level = 0.0625e-3
        step = 8e-3
        # the first strobe only sets the latches; the search decides at the next eight
        for k in range(1, 9):
            t0 = 100.5e-9 + k * 200e-9
            decide = level > offset
            q[t >= t0 + 5e-9] = 2 * half if decide else 0.0
            d[t >= t0 - 90e-9] = level
            level += -step if decide else step
            step /= 2
        data[f"v(cm_{name})"] = np.full_like(t, 0.5)
        data[f"v(i_{name})"] = 0.5 + d
        data[f"v(q_{name})"] = q
    plot = Plot("synthetic", "Transient Analysis", False, list(data))
    plot.data = {k: np.asarray(v, dtype=float) for k, v in data.items()}
    write_raw(tmp_path / "s.raw", [plot])
    (back,) = read_raw(tmp_path / "s.raw")
    got = model.read_offsets(back, ["a", "b"])
    assert got["a"] == pytest.approx(2.3e-3, abs=0.07e-3)
    assert got["b"] == pytest.approx(-0.7e-3, abs=0.07e-3)


# ---------------------------------------------------------------- model log

def _model_log(n=3, levels=None, drop=None, end=True, extra=""):
    levels = levels or [0.4 + 0.05 * k for k in range(n)]
    lines = ["done_ns = 4150.000"]
    for k in range(n):
        if drop != ("level", k):
            lines.append(f"level {k} {levels[k]:.9f}")
        if drop != ("code", k):
            lines.append(f"code {k} {'0' * 14}1 1 1")
    lines.append("trim = 0000001")
    lines.append(extra)
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


def test_parse_model_log_known_answer():
    run = model.parse_model_log(_model_log(), 3)
    assert run.levels == pytest.approx([0.4, 0.45, 0.5])
    assert run.trim == "0000001"
    assert run.done_ns == pytest.approx(4150.0)
    assert run.codes[2] == "000000000000001"


@pytest.mark.parametrize("text", [
    _model_log(drop=("level", 1)),
    _model_log(drop=("code", 0)),
    _model_log(end=False),
    _model_log(extra="level 1 0.45"),
    _model_log(extra="FATAL: event file: bad vector"),
    _model_log().replace("level 2 0.500000000", "level 2 0.5.0"),
    "",
])
def test_parse_model_log_refuses_damage(text):
    with pytest.raises(ModelError):
        model.parse_model_log(text, 3)


def test_agreement_picks_the_worst_either_order():
    a = [0.40, 0.50, 0.60]
    b = [0.401, 0.497, 0.6005]
    assert model.agreement(a, b) == (pytest.approx(3e-3), 1)
    assert model.agreement(b, a) == (pytest.approx(3e-3), 1)
    assert model.agreement([0.4, 0.5], [0.4, 0.5052])[1] == 1
    with pytest.raises(ModelError):
        model.agreement(a, b[:2])
    with pytest.raises(ModelError):
        model.agreement([], [])


def test_codes_wrong_counts_vectors():
    vecs = read_order()
    good = ["".join(str(b) for b in thermometer(v.s)[::-1]) for v in vecs]
    assert model.codes_wrong(good) == 0
    bad = list(good)
    bad[1] = "0" + bad[1][1:]        # S15 with comparator 15 low
    bad[4] = "0" * 15                # S1 read as 0
    assert model.codes_wrong(bad) == 2


def test_events_follow_the_schedule(tmp_path):
    path = tmp_path / "events.txt"
    model.write_events(path)
    rows = [line.split() for line in path.read_text().splitlines()]
    times = [int(r[0]) for r in rows]
    assert times == sorted(times)
    assert rows[-1][1] == "E"
    kinds = [r[1] for r in rows[:-1]]
    assert kinds.count("V") == kinds.count("L") == kinds.count("C") == len(read_order())
    # vector 1 (S15, all lines on) starts 30 ns after the first read strobe, at 4.25 us
    v1 = [r for r in rows if r[1] == "V"][1]
    assert int(v1[0]) == 4_280_000 and v1[2:] == ["7fff", "7fff"]


def test_events_at_10_ms(tmp_path):
    path = tmp_path / "events.txt"
    model.write_events(path, READ_10M)
    rows = [line.split() for line in path.read_text().splitlines()]
    # the first read strobe is at 4.25 us too; vector 1 starts 15 ns after it, levels 1 ns before
    # each strobe, 100 ns apart
    v1 = [r for r in rows if r[1] == "V"][1]
    assert int(v1[0]) == 4_265_000
    levels = [int(r[0]) for r in rows if r[1] == "L"]
    assert levels[:3] == [4_249_000, 4_349_000, 4_449_000]
    assert len(levels) == len(read_order())


# ---------------------------------------------------------------- transistor reference

def _reference_plot(sch, done_at=3.9e-6, trim="0000001", vdd=1.8, mid_bit=None):
    """V(OUT) stepping to 0.4 + 10 mV k one period before read k; DONE and TRIM from done_at."""
    n = len(read_order())
    t = np.linspace(0, sch.read_strobe(n - 1) + 2e-9, 400001)
    out = np.full_like(t, 0.4)
    for k in range(n):
        out[t >= sch.read_strobe(k) - sch.period / 2] = 0.4 + 0.01 * k
    data = {"time": t, "v(xref.out)": out, "v(done)": np.where(t > done_at, vdd, 0.0)}
    for b in range(7):
        level = vdd if trim[6 - b] == "1" else 0.0
        data[f"v(xref.trim{b})"] = np.where(t > done_at, vdd / 2 if b == mid_bit else level, 0.0)
    plot = Plot("synthetic", "Transient Analysis", False, list(data))
    plot.data = {k: np.asarray(v, dtype=float) for k, v in data.items()}
    return plot


@pytest.mark.parametrize("sch", [READ_5M, READ_10M])
def test_read_reference_known_answer(sch):
    ref = model.read_reference(_reference_plot(sch, trim="1000101"), sch, 1.8)
    assert ref.levels == pytest.approx([0.4 + 0.01 * k for k in range(len(read_order()))])
    assert ref.trim == "1000101"
    assert ref.done_ns == pytest.approx(3900.0, abs=0.1)


@pytest.mark.parametrize("damage", ["late", "never", "mid"])
def test_read_reference_refuses_late_done_and_a_bit_between_levels(damage):
    sch = READ_10M
    done_at = {"late": sch.done_latest + 50e-9, "never": 1.0}.get(damage, 3.9e-6)
    plot = _reference_plot(sch, done_at=done_at, mid_bit=3 if damage == "mid" else None)
    with pytest.raises(ModelError):
        model.read_reference(plot, sch, 1.8)


def _subckt_ports(text: str) -> dict[str, int]:
    out = {}
    for line in _joined(text):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            out[tok[1].lower()] = len([x for x in tok[2:] if "=" not in x])
    return out


def _joined(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


@pytest.mark.parametrize("deck", ["core", "load", "reference", "reference_10m"])
def test_decks_instantiate_each_cell_with_its_ports(tmp_path, deck):
    """Every subcircuit instance of the model's decks against the ports of its cell (the
    schematics under cells/, the deck's own subcircuits), and the search's d_cosim inputs
    against rtl/dubcol_cal.sv."""
    corner = model.Corner("tt", 1.8, 27.0, tmp_path / "h", tmp_path / "n", tmp_path)
    if deck == "core":
        path = model.core_deck(corner, fast=True)
    elif deck == "load":
        path = model.load_deck(corner, fast=True)
    else:
        sch = READ_10M if deck.endswith("10m") else READ_5M
        path = model.reference_deck(corner, tmp_path / "cal.vvp", 32.5, sch)
    text = path.read_text()
    ports = _subckt_ports(text)
    for cell in (ROOT / "cells").glob("*.spice"):
        ports.update(_subckt_ports(cell.read_text()))
    seen = 0
    for line in _joined(text):
        tok = [x for x in line.split() if "=" not in x]
        if tok and tok[0][0] in "xX" and not tok[0].startswith("*"):
            name = tok[-1].lower()
            assert name in ports, f"{tok[0]}: no subcircuit {name}"
            assert len(tok) - 2 == ports[name], f"{tok[0]}: {len(tok) - 2} nodes, {name} has {ports[name]}"
            seen += 1
    assert seen >= 2
    if deck.startswith("reference"):
        rtl = (ROOT / "rtl/dubcol_cal.sv").read_text()
        inputs = len(re.findall(r"^\s*input\s", rtl, re.MULTILINE))
        outputs = sum(int(m.group(1) or 0) + 1 if m.group(1) else 1 for m in
                      re.finditer(r"^\s*output\s+logic\s*(?:\[(\d+):0\])?", rtl, re.MULTILINE))
        acal = re.search(r"^acal \[([^]]*)\] \[([^]]*)\]", text, re.MULTILINE)
        assert len(acal.group(1).split()) == inputs
        assert len(acal.group(2).split()) == outputs
        assert f"{{vdd * {1 if deck.endswith('10m') else 0}}}" in text      # the RATE pin
    if deck in ("core", "load"):
        assert "alter vrate dc = {vdd}" in text


# ---------------------------------------------------------------- model in Icarus

def _nominal(vos_mv: float = 3.0) -> model.Parameters:
    unit = 0.8
    core = model.Core(
        vos_mv=vos_mv, rf_ohm=5000.0, gain=1e9, ng_cal=9.5, r_access_ohm=0.0, r_row0_ohm=1e6,
        trim_pos_mv=[unit * 2 ** k for k in range(5)] + [unit / 2],
        trim_neg_mv=[-unit * 2 ** k for k in range(5)] + [-unit / 2],
        trim_fit_mv=0.0, trim_tc=0.0, trim_dnl_steps=0.0)
    load = model.Load([49.5 * s - 17 for s in range(1, ROWS + 1)], 1.0, 4.75, 100.0)
    cmp = model.Comparators([0.0] * ROWS, 0.0)
    return model.Parameters(core, load, cmp, 27.0)


def _icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed: the model cannot be checked"


def test_model_calibrates_and_reads_known_levels(tmp_path, monkeypatch):
    """VOS +3 mV, unit 0.8 mV: the search keeps 3 units down and adds the half unit down
    (TRIM 1000111), leaving +0.2 mV; every level is the ideal one plus 0.2 mV times its
    noise gain, the amplifier ideal and settled."""
    _icarus()
    monkeypatch.chdir(ROOT)
    corner = model.Corner("tt", 1.8, 27.0, tmp_path / "h", tmp_path / "n", tmp_path)
    run = model.run_model(corner, _nominal())
    assert run.trim == "1000111"
    assert model.codes_wrong(run.codes) == 0
    residual = 3.0e-3 - 3.5 * 0.8e-3
    for v, level in zip(read_order(), run.levels):
        g = sum(x / (20e3 if wi else 1e6) for x, wi in zip(v.wl, v.w))
        want = 0.4 + 5000.0 * g * 0.2 + (1 + 5000.0 * g) * residual
        assert level == pytest.approx(want, abs=2e-6), v.name


def test_model_reads_at_10_ms_with_the_floor(tmp_path, monkeypatch):
    """The same case at RATE 1: the search finds the same code, and the residual is multiplied
    by the noise gain with the floor (NG_FLOOR 1.9) in every level; 100 ns clock."""
    _icarus()
    monkeypatch.chdir(ROOT)
    corner = model.Corner("tt", 1.8, 27.0, tmp_path / "h", tmp_path / "n", tmp_path)
    params = _nominal()
    params.core.ng_floor = 1.9
    params.load.tau10_ns, params.load.ng_tau10 = 1.0, 6.65
    vvp = model.compile_model(tmp_path, params, "model/tb_model.sv", "tb_model")
    run = model.run_model(corner, params, READ_10M, vvp)
    assert run.trim == "1000111"
    assert model.codes_wrong(run.codes) == 0
    residual = 3.0e-3 - 3.5 * 0.8e-3
    for v, level in zip(read_order(), run.levels):
        g = sum(x / (20e3 if wi else 1e6) for x, wi in zip(v.wl, v.w))
        want = 0.4 + 5000.0 * g * 0.2 + (1 + 5000.0 * g + 1.9) * residual
        assert level == pytest.approx(want, abs=2e-6), v.name
    # the search keeps its 200 ns pace: DONE no later than at 5 MS/s
    assert run.done_ns <= model.run_model(corner, params, READ_5M, vvp).done_ns


def test_model_refuses_a_bad_rate(tmp_path, monkeypatch):
    _icarus()
    monkeypatch.chdir(ROOT)
    vvp = model.compile_model(tmp_path, _nominal(), "model/tb_model.sv", "tb_model")
    out = subprocess.run(["vvp", "-n", str(vvp), "+rate=2"], capture_output=True, text=True)
    with pytest.raises(ModelError):
        model.parse_model_log(out.stdout, len(read_order()))


def test_model_follows_the_offset_sign(tmp_path, monkeypatch):
    _icarus()
    monkeypatch.chdir(ROOT)
    corner = model.Corner("tt", 1.8, 27.0, tmp_path / "h", tmp_path / "n", tmp_path)
    run = model.run_model(corner, _nominal(vos_mv=-5.0))
    # -5 mV: 6 units up (6.25 overshoots), then the half unit up: +0.2 mV left
    assert run.trim == "0001101"
    assert run.levels[0] == pytest.approx(0.4 + 0.2e-3, abs=2e-6)


# ---------------------------------------------------------------- Monte Carlo

def test_core_spread_known_sigma():
    rng = np.random.default_rng(1)
    offsets = rng.normal(0, 2e-3, model_mc.N_CORES)
    f = {}
    for c in range(model_mc.N_CORES):
        f[f"code0_{c}"] = offsets[c]
        for k, units in enumerate(model_mc.CELL_UNITS, start=1):
            f[f"cell{k}_{c}"] = offsets[c] + 0.8e-3 * units
    vos, unit = model_mc.core_spread(f)
    assert vos == pytest.approx(np.std(offsets, ddof=1) * 1e3)
    assert unit == pytest.approx(0.0, abs=1e-9)
    # one cell of one core 10 % heavy gives a unit spread that grows with that cell's units
    f["cell1_0"] += 0.08e-3
    _, small = model_mc.core_spread(f)
    f["cell1_0"] -= 0.08e-3
    f["cell5_0"] += 16 * 0.08e-3
    _, large = model_mc.core_spread(f)
    assert large == pytest.approx(small * 4, rel=1e-6)


def test_core_spread_refuses_a_dead_cell():
    f = {}
    for c in range(model_mc.N_CORES):
        f[f"code0_{c}"] = 0.0
        for k, units in enumerate(model_mc.CELL_UNITS, start=1):
            f[f"cell{k}_{c}"] = 0.0 if (k == 5 and c == 3) else 0.8e-3 * units
    with pytest.raises(ModelError):
        model_mc.core_spread(f)


def test_ladder_spread_scale_only():
    f = {}
    for r in range(model_mc.N_RF):
        f[f"rf_{r}"] = 5000.0 * (1 + (0.01 if r % 2 else -0.01))
    for n in range(model_mc.N_LADDERS):
        scale = 1 + 0.002 * (n - 1.5)
        for k in range(1, ROWS + 1):
            f[f"tap_{n}_{k}"] = (49.5 * k - 17) * 1e-3 * scale
    rf, top, seg = model_mc.ladder_spread(f)
    assert rf == pytest.approx(np.std([0.99, 1.01] * 10, ddof=1), rel=1e-6)
    assert top == pytest.approx(np.std([725.5 * (1 + 0.002 * (n - 1.5)) for n in range(4)],
                                       ddof=1), rel=1e-6)
    assert seg == pytest.approx(0.0, abs=1e-12)


def _mc_log(samples, thresholds, lsb=0.049, drop=None):
    lines = []
    for i in range(samples):
        lines.append(f"sample {i} wrong {i % 2} trim 0000001 lsb {lsb}")
        for k in range(ROWS):
            if drop != (i, k):
                lines.append(f"threshold {i} {k} {thresholds[k]:.9f}")
    lines.append("end")
    return "\n".join(lines) + "\n"


def test_dnl_known_spacing_both_signs():
    thr = [0.4 + 0.0325 + 0.049 * k for k in range(ROWS)]
    thr[5] += 0.1 * 0.049          # code 6 wide by 0.1 LSB, code 5 narrow by as much
    samples = model_mc.parse_mc_log(_mc_log(2, thr), 2)
    d = model_mc.dnl(samples[0])
    assert d[4] == pytest.approx(0.1, abs=1e-6)
    assert d[5] == pytest.approx(-0.1, abs=1e-6)
    assert np.max(np.abs(d)) == pytest.approx(0.1, abs=1e-6)
    assert [s.wrong for s in samples] == [0, 1]


@pytest.mark.parametrize("damage", ["drop", "end", "double", "nan", "count"])
def test_parse_mc_log_refuses_damage(damage):
    thr = [0.43 + 0.049 * k for k in range(ROWS)]
    text = _mc_log(3, thr, drop=(1, 7) if damage == "drop" else None)
    if damage == "end":
        text = text.replace("end\n", "")
    if damage == "double":
        text += "threshold 0 3 0.5\n"
    if damage == "nan":
        text = text.replace("lsb 0.049", "lsb nan", 1)
    count = 4 if damage == "count" else 3
    with pytest.raises((ModelError, ValueError)):
        model_mc.parse_mc_log(text, count)


def test_mc_model_nominal_samples_are_identical(tmp_path, monkeypatch):
    """With every sigma zero the samples agree, and the DNL is the taps' 49.5 mV spacing
    against the 49 mV LSB."""
    _icarus()
    monkeypatch.chdir(ROOT)
    params = _nominal()
    params.sigma = {k: 0.0 for k in ("SIGMA_VOS_MV", "SIGMA_RF", "SIGMA_DAC_UNIT",
                                     "SIGMA_T15_MV", "SIGMA_SEGMENT", "SIGMA_CMP_P_MV",
                                     "SIGMA_CMP_N_MV")}
    vvp = model.compile_model(tmp_path, params, "model/tb_model_mc.sv", "tb_model_mc", 3)
    text = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                          check=True).stdout
    samples = model_mc.parse_mc_log(text, 3)
    assert all(s.wrong == 0 for s in samples)
    d = model_mc.dnl(samples[0])
    assert d == pytest.approx(np.full(ROWS - 1, 49.5 / 49.0 - 1), abs=2e-3)
    assert samples[1].thresholds == samples[0].thresholds
