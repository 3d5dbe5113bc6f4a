"""The measures on synthetic waveforms with known codes and figures, and damaged raw files."""
from __future__ import annotations

import numpy as np
import pytest

from dubcol import post
from dubcol.measures import (MeasureError, double_injection, loop_margin, mean_power,
                             settling_time, thermometer_errors)
from dubcol.raw import Plot, RawError, read_raw, write_raw
from dubcol.schedule import EDGE, I_TEST, PG_RISE, READ_5M, READ_10M, Schedule
from dubcol.vectors import ROWS, lsb, read_order, thermometer

VDD = 1.8


def _plot(name: str, data: dict[str, np.ndarray], complex_: bool = False) -> Plot:
    p = Plot("synthetic", name, complex_, list(data))
    p.data = {k: np.asarray(v) for k, v in data.items()}
    return p


def _steps(t: np.ndarray, edges: list[tuple[float, float]], start: float = 0.0) -> np.ndarray:
    """A waveform that holds each level from its time on (1 ns edges)."""
    v = np.full_like(t, start)
    prev = start
    for te, lvl in edges:
        ramp = np.clip((t - te) / EDGE, 0, 1)
        v = v + (lvl - prev) * ramp
        prev = lvl
    return v


# ---------------------------------------------------------------- raw files

def test_raw_round_trip_binary_and_ascii(tmp_path):
    t = np.linspace(0, 1e-6, 101)
    p = _plot("Transient Analysis", {"time": t, "v(a)": np.sin(t * 1e7)})
    for binary in (True, False):
        f = tmp_path / f"x{binary}.raw"
        write_raw(f, [p], binary=binary)
        q = read_raw(f)[0]
        assert np.allclose(q["v(a)"], p["v(a)"])
        assert np.allclose(q.scale, t)


def test_garbled_raw_fails(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    f = tmp_path / "g.raw"
    write_raw(f, [_plot("Transient Analysis", {"time": t, "v(a)": t})])
    buf = bytearray(f.read_bytes())
    buf[buf.index(b"No. Points")] = ord("X")       # a header line nobody writes
    f.write_bytes(bytes(buf))
    with pytest.raises(RawError):
        read_raw(f)


def test_truncated_raw_fails(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    f = tmp_path / "t.raw"
    write_raw(f, [_plot("Transient Analysis", {"time": t, "v(a)": t})])
    f.write_bytes(f.read_bytes()[:-20])
    with pytest.raises(RawError, match="truncated"):
        read_raw(f)


def test_raw_that_is_not_a_raw_file_fails(tmp_path):
    f = tmp_path / "n.raw"
    f.write_bytes(b"\x00\x01garbage" * 40)
    with pytest.raises(RawError):
        read_raw(f)
    with pytest.raises(RawError):
        read_raw(tmp_path / "missing.raw")


def test_nan_in_raw_fails(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    v = t.copy()
    v[3] = np.nan
    f = tmp_path / "nan.raw"
    write_raw(f, [_plot("Transient Analysis", {"time": t, "v(a)": v})])
    with pytest.raises(RawError, match="finite"):
        read_raw(f)


# ---------------------------------------------------------------- column

def _column_raw(path, rf: float, level_err_lsb: dict[str, float], wrong: set[str],
                done_at: float, sch: Schedule = READ_5M, tap_at_done: dict[int, float] = {},
                tap_at_read: dict[tuple[int, str], float] = {}, array_gain: float = 1.0) -> None:
    vecs = read_order()
    t0, t1, t2, t3 = sch.rf_window(len(vecs))
    t = np.arange(0, t3 + 4e-9, 0.5e-9)
    one = lsb(rf)
    out_edges, bit_edges = [], {j: [] for j in range(1, ROWS + 1)}
    for k, v in enumerate(vecs):
        lvl = v.ideal_level(rf) + level_err_lsb.get(v.name, 0.0) * one
        out_edges.append((sch.vector_start(k) + 5e-9 if k else 0.0, lvl))
        code = list(thermometer(v.s))
        if v.name in wrong:
            code[v.s if v.s < ROWS else ROWS - 1] ^= 1
        for j in range(1, ROWS + 1):
            bit_edges[j].append((sch.read_strobe(k) + 2e-9, VDD * code[j - 1]))
    out_edges += [(t0 + 5e-9, 0.4), (t2, 0.4 + I_TEST * rf)]   # word lines off, then the R_F probe
    out = _steps(t, out_edges, start=0.4)
    bl = np.full_like(t, 0.4)
    # the array's current: each vector's ideal conductance, times array_gain (its own mismatch)
    isl = _steps(t, [(sch.vector_start(k) + 5e-9 if k else 0.0,
                      (v.ideal_level(rf) - 0.4) / rf * array_gain) for k, v in enumerate(vecs)]
                 + [(t0 + 5e-9, 0.0)], start=0.0)
    data = {"time": t, "v(xtop.out)": out, "v(bl)": bl, "v(ref)": np.full_like(t, 0.4), "i(vsl)": isl,
            "v(done)": _steps(t, [(done_at, VDD)]), "v(clk)": np.zeros_like(t)}
    for j in range(1, ROWS + 1):
        data[f"v(d{j})"] = _steps(t, bit_edges[j])
    for j in range(1, ROWS + 1):
        tap = 0.4 + (49.5 * j - 17) * 1e-3 * rf / 5e3
        # a tap that moves by tap_at_done[j] over the last 0.8 us before DONE
        data[f"v(xtop.t{j})"] = tap + tap_at_done.get(j, 0.0) * (t > done_at - 0.5e-6)
    # a tap kicked by tap_at_read[(j, vector)] over the 10 ns before that vector's read strobe
    for (j, name), dv in tap_at_read.items():
        k = [v.name for v in vecs].index(name)
        ts = sch.read_strobe(k)
        data[f"v(xtop.t{j})"] = data[f"v(xtop.t{j})"] + dv * ((t > ts - 10e-9) & (t < ts))
    write_raw(path / "column.raw", [_plot("Transient Analysis", data)])


def test_column_exact_codes_and_known_level_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    _column_raw(tmp_path, 5.1e3, {"S9b": 0.21, "S3a": -0.12}, set(), done_at=4.15e-6)
    fig = post.column(tmp_path, READ_5M)
    assert fig["codes_wrong"] == 0
    assert fig["rf_ohm"] == pytest.approx(5.1e3, rel=1e-6)
    assert fig["level_error_lsb"] == pytest.approx(0.21, abs=1e-6)
    assert fig["margin_lsb"] > 0.1


def test_column_counts_wrong_codes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    _column_raw(tmp_path, 4.2e3, {}, {"S0b", "S15a", "S7b"}, done_at=4.15e-6)
    fig = post.column(tmp_path, READ_5M)
    assert fig["codes_wrong"] == 3
    assert fig["level_error_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.12e-3, -0.05e-3), (-0.05e-3, 0.12e-3)])
def test_column_tap_distance_at_done_takes_the_worse_tap(tmp_path, monkeypatch, first, second):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    _column_raw(tmp_path, 5e3, {}, set(), done_at=4.15e-6, tap_at_done={3: first, 12: second})
    fig = post.column(tmp_path, READ_5M)
    assert fig["tap_settle_mv"] == pytest.approx(0.12, abs=1e-6)
    assert fig["codes_wrong"] == 0


@pytest.mark.parametrize("sch", [READ_5M, READ_10M])
def test_column_tap_distance_at_the_strobes_takes_the_worse_tap_and_sign(tmp_path, monkeypatch, sch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    _column_raw(tmp_path, 5e3, {}, set(), done_at=3.9e-6, sch=sch,
                tap_at_read={(12, "S15a"): 2.5e-3, (3, "S0b"): -3.1e-3, (8, "S7b"): 0.4e-3})
    fig = post.column(tmp_path, sch)
    assert fig["tap_strobe_mv"] == pytest.approx(3.1, abs=1e-6)
    assert fig["codes_wrong"] == 0


def test_column_taps_still_at_the_strobes_give_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    _column_raw(tmp_path, 5e3, {}, set(), done_at=4.15e-6)
    assert post.column(tmp_path, READ_5M)["tap_strobe_mv"] == pytest.approx(0.0, abs=1e-9)


def test_column_array_share_of_the_margin(tmp_path, monkeypatch):
    # OUT follows an array whose cells conduct 2 % less than nominal: the levels of that sample
    # are right for its array, and the read-out's own margin is the nominal one
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    rf = 5e3
    _column_raw(tmp_path, rf, {}, set(), done_at=4.15e-6, array_gain=1.0)
    nominal = post.column(tmp_path, READ_5M)
    assert nominal["array_shift_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert nominal["margin_readout_lsb"] == pytest.approx(nominal["margin_lsb"], abs=1e-9)
    one = lsb(rf)
    shifted = {v.name: -(v.ideal_level(rf) - 0.4) * 0.02 / one for v in read_order()}
    _column_raw(tmp_path, rf, shifted, set(), done_at=4.15e-6, array_gain=0.98)
    fig = post.column(tmp_path, READ_5M)
    assert fig["array_shift_lsb"] == pytest.approx(max(abs(x) for x in shifted.values()), rel=1e-6)
    assert fig["margin_readout_lsb"] == pytest.approx(nominal["margin_lsb"], abs=1e-6)
    assert fig["margin_lsb"] < nominal["margin_lsb"] - 0.1


def test_column_at_10msps_reads_its_own_strobes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    _column_raw(tmp_path, 5.4e3, {"S12a": -0.3}, {"S2b"}, done_at=3.9e-6, sch=READ_10M)
    fig = post.column(tmp_path, READ_10M)
    assert fig["codes_wrong"] == 1
    assert fig["level_error_lsb"] == pytest.approx(0.3, abs=1e-6)
    with pytest.raises(MeasureError):
        post.column(tmp_path, READ_5M)


def test_column_late_done_gives_no_figure(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    _column_raw(tmp_path, 5e3, {}, set(), done_at=4.21e-6)
    with pytest.raises(MeasureError, match="DONE"):
        post.column(tmp_path, READ_5M)


def test_column_post_script_fails_on_garbled_raw(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    _column_raw(tmp_path, 5e3, {}, set(), done_at=4.15e-6)
    f = tmp_path / "column.raw"
    f.write_bytes(f.read_bytes()[: len(f.read_bytes()) // 2])
    assert post.main(["column"]) == 1
    out = capsys.readouterr()
    assert " = " not in out.out
    assert "no figure" in out.err


def test_thermometer_errors():
    sums = np.array([0, 3, 15])
    codes = np.array([thermometer(s) for s in sums])
    assert not thermometer_errors(codes, sums).any()
    codes[1, 5] = 1
    assert list(thermometer_errors(codes, sums)) == [False, True, False]


def test_undecided_logic_level_fails():
    from dubcol.measures import digital
    with pytest.raises(MeasureError):
        digital(np.array([0.0, 0.9, 1.8]), VDD)


# ---------------------------------------------------------------- cal and power

def _cal_raw(path, done_at: float, before: float, after: float, toggles: bool = False,
             code: tuple[int, ...] = (1, 1, 0, 1, 0, 0, 1)) -> None:
    t = np.arange(0, done_at + 0.6e-6, 0.5e-9)
    out = np.where(t < done_at, 0.4 + before, 0.4 + after)
    data = {"time": t, "v(xtop.out)": out, "v(ref)": np.full_like(t, 0.4),
            "v(done)": _steps(t, [(done_at, VDD)]), "v(xtop.cal)": np.zeros_like(t)}
    # code, TRIM0..TRIM6: by default half unit, magnitude 0b00101 = 5, polarity 1
    for b in range(7):
        data[f"v(xtop.trim{b})"] = _steps(t, [(done_at - 50e-9, VDD * code[b])])
    for j in range(1, ROWS + 1):
        edges = [(2e-6, VDD), (2.4e-6, 0)] if (toggles and j == 5) else []
        data[f"v(d{j})"] = _steps(t, edges)
    write_raw(path / "cal.raw", [_plot("Transient Analysis", data)])


def test_cal_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    _cal_raw(tmp_path, 4.2e-6, -7.5e-3, 0.6e-3)
    fig = post.cal(tmp_path)
    assert fig["time_us"] == pytest.approx(4.2 + EDGE * 1e6 / 2 - PG_RISE * 1e6 - EDGE * 1e6 / 2
                                           + 0.0005, abs=2e-3)
    assert fig["offset_before_mv"] == pytest.approx(7.5, abs=1e-6)
    assert fig["offset_after_mv"] == pytest.approx(0.6, abs=1e-6)
    assert fig["cal_toggles"] == 0
    assert fig["trim_code"] == -5 and fig["trim_half"] == 1 and fig["trim_polarity"] == 1


@pytest.mark.parametrize("pol", [0, 1])
def test_cal_polarity_is_printed_at_magnitude_zero(tmp_path, monkeypatch, pol):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    _cal_raw(tmp_path, 4.2e-6, 1e-3, 0.3e-3, code=(1, 0, 0, 0, 0, 0, pol))
    fig = post.cal(tmp_path)
    assert fig["trim_code"] == 0 and fig["trim_polarity"] == pol


def test_cal_counts_strobes_during_calibration(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    _cal_raw(tmp_path, 4.2e-6, 3e-3, 0.2e-3, toggles=True)
    assert post.cal(tmp_path)["cal_toggles"] == 2


def test_mean_power_of_known_waveform():
    t = np.linspace(0, 2e-6, 2001)
    v = np.full_like(t, 1.8)
    i = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 5e6 * t)   # whole periods in the window average out
    assert mean_power(t, v, i, 0.2e-6, 1.2e-6) == pytest.approx(1.8e-3, rel=1e-4)


# ---------------------------------------------------------------- settling and phase margin

def test_settling_time_of_known_exponential():
    tau, step, tol = 20e-9, 0.8, 0.012
    t = np.linspace(0, 400e-9, 40001)
    t_edge = 10e-9
    v = np.where(t < t_edge, 0.4, 1.2 - step * np.exp(-(t - t_edge) / tau))
    want = tau * np.log(step / tol)
    got = settling_time(t, v, t_edge, 400e-9, tol)
    assert got == pytest.approx(want, rel=2e-3)


def test_settling_time_of_ringing_output():
    # underdamped: the last exit from the band, not the first entry, counts
    t = np.linspace(0, 400e-9, 80001)
    wn, zeta, tol = 2 * np.pi * 30e6, 0.3, 0.01
    wd = wn * np.sqrt(1 - zeta ** 2)
    v = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    got = settling_time(t, v, 0.0, 400e-9, tol)
    err = np.abs(v - 1)
    assert err[t > got + 1e-12].max() <= tol
    assert err[(t > got - 1e-9) & (t < got)].max() > tol * 0.9


def test_settling_time_undecided_when_still_moving():
    t = np.linspace(0, 100e-9, 1001)
    v = t * 1e7
    with pytest.raises(MeasureError):
        settling_time(t, v, 0.0, 100e-9, 0.01)


def _probe_data(f, t_loop, yo, yi):
    """What a double-injection probe reads for a loop of return ratio t_loop, with output and
    input admittances yo, yi at the break (g chosen so that T = -g / (yo + yi))."""
    g = -t_loop * (yo + yi)
    den = yo + yi - g
    return yo / den, yi / den


@pytest.mark.parametrize("p2_over_fu", [0.7, 1.2, 2.0, 4.0])
def test_phase_margin_of_known_two_pole_loop(p2_over_fu):
    f = np.logspace(2, 10, 4001)
    s = 2j * np.pi * f
    t0 = 10 ** (80 / 20)
    p1 = 2 * np.pi * 1e3
    # place p2 relative to the crossover of the one-pole part
    fu1 = t0 * 1e3
    p2 = 2 * np.pi * fu1 * p2_over_fu
    t_loop = t0 / ((1 + s / p1) * (1 + s / p2))
    yo = 1 / 2e3 + s * 50e-15
    yi = 1 / 5e3 + s * 300e-15
    a, d = _probe_data(f, t_loop, yo, yi)
    pm, fu, dc = loop_margin(f, double_injection(a, d))
    k = np.argmin(np.abs(np.abs(t_loop) - 1))
    want = 180 + np.degrees(np.angle(t_loop[k]))
    assert pm == pytest.approx(want, abs=0.3)
    assert dc == pytest.approx(20 * np.log10(abs(t_loop[0])), abs=0.01)
    assert fu == pytest.approx(f[k], rel=0.01)


def test_phase_margin_needs_a_crossover():
    f = np.logspace(2, 6, 50)
    t_loop = np.full(len(f), 100.0 + 0j)
    a, d = _probe_data(f, t_loop, 1e-3, 1e-3)
    with pytest.raises(MeasureError):
        loop_margin(f, double_injection(a, d))


# ---------------------------------------------------------------- loop, settle and power benches

def _two_pole(f, t0_db: float, fu1: float, p2: float) -> np.ndarray:
    s = 2j * np.pi * f
    return 10 ** (t0_db / 20) / ((1 + s / (2 * np.pi * fu1 / 10 ** (t0_db / 20))) * (1 + s / (2 * np.pi * p2)))


@pytest.mark.parametrize("slow_rate", ["", "_10m"])
def test_loop_margins_are_the_worse_rate(tmp_path, slow_rate):
    f = np.logspace(1, 10, 2001)
    data = {"frequency": f.astype(complex)}
    for rate in ("", "_10m"):
        p2 = 30e6 if rate == slow_rate else 300e6   # the worse rate's second pole near crossover
        for case, fu1 in (("all", 10e6), ("none_w1", 40e6), ("none_w0", 45e6)):
            data[f"t_{case}{rate}"] = _two_pole(f, 80.0, fu1, p2)
    write_raw(tmp_path / "loop.raw", [_plot("AC Analysis", data, complex_=True)])
    fig = post.loop(tmp_path)
    worse = min(fig[f"pm_none_w1{slow_rate}_deg"], fig[f"pm_none_w0{slow_rate}_deg"])
    assert fig["pm_none_deg"] == pytest.approx(worse)
    assert fig["pm_all_deg"] == pytest.approx(fig[f"pm_all{slow_rate or '_5m'}_deg"])
    assert fig["pm_none_deg"] < 65 < max(fig["pm_none_w1_deg"], fig["pm_none_w1_10m_deg"])
    assert fig["gain_all_db"] == pytest.approx(80.0, abs=0.01)


def _settle_plot(rf: float, tau: float) -> Plot:
    """Word lines on at 10 ns and off at 260 ns; first-order steps with time constant tau."""
    t = np.arange(0, 510e-9, 0.1e-9)
    top = 0.4 + 15 * lsb(rf)
    up = np.where(t > 10e-9, 1 - np.exp(-(t - 10e-9) / tau), 0.0)
    down = np.where(t > 260e-9, 1 - np.exp(-(t - 260e-9) / tau), 0.0)
    out = 0.4 + (top - 0.4) * (up - down * up[np.searchsorted(t, 260e-9)])
    return _plot("Transient Analysis", {"time": t, "v(out)": out, "rf": np.full_like(t, rf)})


def test_settle_at_both_rates(tmp_path):
    rf = 5e3
    write_raw(tmp_path / "settle.raw", [_settle_plot(rf, 20e-9)])
    write_raw(tmp_path / "settle_10m.raw", [_settle_plot(rf, 10e-9)])
    fig = post.settle(tmp_path)
    assert fig["time_ns"] == pytest.approx(20 * np.log(15 / 0.25), rel=0.01)
    assert fig["time_10m_ns"] == pytest.approx(10 * np.log(15 / 0.25), rel=0.01)
    assert fig["read_10m_lsb"] == pytest.approx(15 * np.exp(-84 / 10), rel=0.01)


def test_settle_needs_the_10msps_run(tmp_path):
    write_raw(tmp_path / "settle.raw", [_settle_plot(5e3, 20e-9)])
    with pytest.raises(RawError):
        post.settle(tmp_path)


@pytest.mark.parametrize("sch", [READ_5M, READ_10M])
def test_power_and_energy_per_read(tmp_path, monkeypatch, sch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    t = np.arange(0, sch.read_strobe(12) + 2e-9, 0.5e-9)
    data = {"time": t, "v(vdd)": np.full_like(t, VDD), "i(vdd)": np.full_like(t, -1e-3),
            "v(done)": _steps(t, [(3.9e-6, VDD)]), "v(xtop.out)": np.full_like(t, 1.2)}
    write_raw(tmp_path / "power.raw", [_plot("Transient Analysis", data)])
    fig = post.power(tmp_path, sch)
    assert fig["total_mw"] == pytest.approx(1.8, rel=1e-4)
    assert fig["energy_pj"] == pytest.approx(1.8e-3 * sch.period * 1e12, rel=1e-4)


# ---------------------------------------------------------------- trim benches

def _trim_plot(step_mv: float, off0_mv: float = 0.0) -> Plot:
    code = np.arange(-31, 32, dtype=float)
    return _plot("DC transfer characteristic",
                 {"v(v-sweep)": code, "v(code)": code, "offset": (off0_mv + step_mv * code) * 1e-3})


def test_trim_range_and_step(tmp_path):
    p = _trim_plot(0.8, off0_mv=-0.2)
    p.data["offset"][40] += 0.3e-3                    # one step of 1.1 mV and one of 0.5 mV
    write_raw(tmp_path / "trim.raw", [p])
    fig = post.trim(tmp_path)
    assert fig["range_mv"] == pytest.approx(24.8, abs=1e-9)
    assert fig["step_mv"] == pytest.approx(1.1, abs=1e-9)


def test_trim_needs_all_63_codes(tmp_path):
    p = _trim_plot(0.8)
    p.data["v(code)"] = p.data["v(code)"][::-1].copy()
    write_raw(tmp_path / "trim.raw", [p])
    with pytest.raises(MeasureError):
        post.trim(tmp_path)


def test_trim_drift_of_known_worths(tmp_path):
    write_raw(tmp_path / "trim_drift.raw", [_trim_plot(0.75), _trim_plot(0.9)])
    fig = post.trim_drift(tmp_path)
    # 12 mV at 0.75 mV a unit is code 16: 14.4 mV at 85 C, a drift of 2.4 mV
    assert fig["drift_12mv_mv"] == pytest.approx(2.4, abs=1e-9)
    assert fig["retrim_dt_k"] == pytest.approx(0.57 / (2.4 / 85), rel=1e-9)
    with pytest.raises(RawError):
        write_raw(tmp_path / "trim_drift.raw", [_trim_plot(0.75)])
        post.trim_drift(tmp_path)


def _supply_plot(step_mv: float, vos_mv: float, shift_mv: float, supply: float) -> Plot:
    p = _trim_plot(step_mv, off0_mv=vos_mv + shift_mv)
    p.data["v(supply)"] = np.full(63, supply)
    p.variables.append("v(supply)")
    return p


@pytest.mark.parametrize("worth_low, worth_high", [(0.8, 0.84), (0.84, 0.8)])
def test_trim_supply_of_known_worths(tmp_path, worth_low, worth_high):
    # +12 mV: code -15 at either supply (12 mV / 0.8 rounds to 15, 12 / 0.84 to 14.3 -> 14);
    # its offset at the other supply is read against the code that was trimmed.
    sweeps = [_supply_plot(worth_low, 12, 0.0, 1.62), _supply_plot(worth_high, 12, -0.2, 1.98),
              _supply_plot(worth_low, -12, 0.0, 1.62), _supply_plot(worth_high, -12, -0.2, 1.98)]
    write_raw(tmp_path / "trim_supply.raw", sweeps)
    fig = post.trim_supply(tmp_path)
    want = 0.0
    for vos in (12, -12):
        for w_t, w_r, s_t, s_r in ((worth_low, worth_high, 0.0, -0.2),
                                   (worth_high, worth_low, -0.2, 0.0)):
            k = int(np.argmin(np.abs(vos + s_t + w_t * np.arange(-31, 32)))) - 31
            want = max(want, abs((vos + s_r + w_r * k) - (vos + s_t + w_t * k)))
    assert want > 0.6                                   # the case is not trivial
    assert fig["shift_mv"] == pytest.approx(want, abs=1e-9)


def test_trim_supply_needs_both_ends_in_order(tmp_path):
    sweeps = [_supply_plot(0.8, 12, 0, 1.98), _supply_plot(0.8, 12, 0, 1.62),
              _supply_plot(0.8, -12, 0, 1.62), _supply_plot(0.8, -12, 0, 1.98)]
    write_raw(tmp_path / "trim_supply.raw", sweeps)
    with pytest.raises(MeasureError, match="1.62"):
        post.trim_supply(tmp_path)
    write_raw(tmp_path / "trim_supply.raw", sweeps[2:])
    with pytest.raises(RawError):
        post.trim_supply(tmp_path)


# ---------------------------------------------------------------- saturation headroom

def _listing(devices: dict[str, tuple[str, str, str]]) -> str:
    """Device lines as ngspice's `listing expand` prints them (name, d, g, s, b, model, l, w)."""
    lines = ["\t* dubcol headroom", "  12 : vdd vdd 0 1.8"]
    for inst, (d, g, s) in devices.items():
        lines.append(f"  2490 : m.xcore.{inst}.msky130_fd_pr__nfet_01v8 {d} {g} {s} 0 "
                     f"xcore.{inst}:nshort_model l=    1.000000000000000e+00     "
                     f"w=    2.000000000000000e+00     ad=    5.8e-01")
    return "\n".join(lines) + "\n"


def _show(title: str, ops: dict[str, tuple[float, float, float]]) -> str:
    """`show m : vds vdsat id` of the given devices, three to a block, names cut to 21."""
    out = [title]
    items = list(ops.items())
    for k in range(0, len(items), 3):
        block = items[k:k + 3]
        out.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        out.append("     device " + " ".join(f"m.xcore.{n}.msky130_fd_pr__nfet_01v8"[:21]
                                            for n, _ in block))
        out.append("      model " + " ".join(f"xcore.{n}:nshort_model"[:21] for n, _ in block))
        for j, par in enumerate(("vds", "vdsat", "id")):
            out.append(f"{par:>11} " + " ".join(f"{v[j]:21.6g}" for _, v in block))
        out.append("")
    return "\n".join(out) + "\n"


HEADROOM_DEVICES = {
    "xmp3": ("xcore.p3", "xcore.n1", "vdd"),
    "xmpc3": ("xcore.n1", "xcore.vbpc", "xcore.p3"),
    "xmn1": ("xcore.f1", "ibias", "0"),
    "xs3a": ("xcore.sum", "trim3", "xcore.d3"),          # switch: gate on a logic line
    "xd0b": ("xcore.d0m", "ibias", "0"),                 # stacked half unit, triode
    "xdc": ("xcore.sumc", "xcore.vbnc", "xcore.sum"),
}


def _headroom_files(path, cases: list[dict[str, tuple[float, float, float]]]) -> None:
    (path / "headroom_devices.txt").write_text(_listing(HEADROOM_DEVICES))
    for name, ops in zip(post.HEADROOM_CASES, cases):
        (path / f"headroom_{name}.txt").write_text(_show(f"rows code {name}", ops))


def _headroom_case(**changes) -> dict[str, tuple[float, float, float]]:
    ops = {"xmp3": (-0.45, -0.33, -10e-6), "xmpc3": (-0.30, -0.12, -10e-6),
           "xmn1": (0.32, 0.19, 20e-6), "xs3a": (0.01, 0.06, 1e-6),
           "xd0b": (0.05, 0.19, 6e-8), "xdc": (0.005, 0.06, 1e-12)}
    ops.update(changes)
    return ops


@pytest.mark.parametrize("order", [0, 1])
def test_headroom_least_device_and_case(tmp_path, order):
    # xmpc3 has 60 mV in one case and xmn1 70 mV in another; the switch, the stacked half unit
    # and the cascode that carries nothing are below zero and must not count
    cases = [_headroom_case(xmpc3=(-0.18, -0.12, -10e-6)), _headroom_case(xmn1=(0.26, 0.19, 20e-6)),
             _headroom_case(), _headroom_case()]
    if order:
        cases[0], cases[1] = cases[1], cases[0]
    _headroom_files(tmp_path, cases)
    fig = post.headroom(tmp_path)
    assert fig["headroom_mv"] == pytest.approx(60.0, abs=1e-6)
    assert fig["devices_judged"] == 3                    # xmp3, xmpc3, xmn1; xdc is off throughout


def test_headroom_reports_the_device(tmp_path, capsys):
    _headroom_files(tmp_path, [_headroom_case(xmp3=(-0.35, -0.33, -10e-6))] + [_headroom_case()] * 3)
    fig = post.headroom(tmp_path)
    assert fig["headroom_mv"] == pytest.approx(20.0, abs=1e-6)
    assert "least: xmp3 (d p3, g n1, s vdd), 20.0 mV, rows code 0_0" in capsys.readouterr().out


def test_headroom_fails_on_missing_or_garbled_input(tmp_path):
    _headroom_files(tmp_path, [_headroom_case()] * 4)
    (tmp_path / "headroom_0_31.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.headroom(tmp_path)
    _headroom_files(tmp_path, [_headroom_case()] * 4)
    f = tmp_path / "headroom_15_0.txt"
    f.write_text(f.read_text().replace("0.32", "nan?"))
    with pytest.raises(MeasureError):
        post.headroom(tmp_path)
    ops = _headroom_case()
    del ops["xmn1"]                                      # a device with no operating point
    _headroom_files(tmp_path, [_headroom_case()] * 3 + [ops])
    with pytest.raises(MeasureError, match="no operating point"):
        post.headroom(tmp_path)
    (tmp_path / "headroom_devices.txt").write_text("no devices here\n")
    with pytest.raises(MeasureError):
        post.headroom(tmp_path)


def test_headroom_name_cut_to_fit_two_devices_fails():
    names = [f"m.xcore.{n}.msky130_fd_pr__nfet_01v8" for n in ("xd5_1", "xd5_10")]
    printed = {"m.xcore.xd5_1": {"vds": 1.0, "vdsat": 0.2, "id": 1e-7}}
    with pytest.raises(MeasureError, match="fits 2 devices"):
        post.match_printed(dict.fromkeys(names), printed, "case")


# ---------------------------------------------------------------- noise

def _noise_plot(density: dict[str, float], zt: float = 5e3) -> Plot:
    f = np.logspace(3, 10, 141)
    data = {"frequency": f, "zt": np.full_like(f, zt)}
    for name in ("tia_all", "tia_none", "cmp_p", "cmp_n"):
        data[name] = np.full_like(f, density.get(name, 1e-9))
    return _plot("Noise Spectral Density Curves", data)


def test_noise_flat_density(tmp_path, monkeypatch):
    """A flat density of 10 nV/sqrt(Hz) over 1 kHz to 10 GHz is 10n x sqrt(1e10 - 1e3) V rms."""
    write_raw(tmp_path / "noise.raw", [_noise_plot({"tia_all": 10e-9, "cmp_n": 2e-9})])
    f = post.noise(tmp_path)
    assert f["tia_all_uv"] == pytest.approx(10e-9 * np.sqrt(1e10 - 1e3) * 1e6, rel=1e-3)
    assert f["cmp_n_uv"] == pytest.approx(2e-9 * np.sqrt(1e10 - 1e3) * 1e6, rel=1e-3)
    assert f["rf_kohm"] == pytest.approx(5.0)
    assert f["tia_all_lsb"] == pytest.approx(f["tia_all_uv"] * 1e-6 / lsb(5e3), rel=1e-12)


def test_noise_negative_density_fails(tmp_path):
    p = _noise_plot({})
    p.data["cmp_p"][7] = -1e-9
    write_raw(tmp_path / "noise.raw", [p])
    with pytest.raises(MeasureError, match="cmp_p"):
        post.noise(tmp_path)


def test_noise_missing_spectrum_fails(tmp_path):
    p = _noise_plot({})
    del p.data["tia_none"]
    p.variables.remove("tia_none")
    write_raw(tmp_path / "noise.raw", [p])
    with pytest.raises(RawError):
        post.noise(tmp_path)
