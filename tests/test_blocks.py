"""The block benches' measures (dubcol/blocks.py) on synthetic raw files with known answers:
decision times, a wrong decision, kick, power, tap errors and settling, offsets found by the
search, and damaged raw files that must give no figure."""
from __future__ import annotations

import numpy as np
import pytest

from dubcol import blocks
from dubcol.measures import MeasureError
from dubcol.raw import Plot, RawError, write_raw

VDD = 1.8


def _write(path, data: dict[str, np.ndarray]) -> None:
    p = Plot("synthetic", "Transient Analysis", False, list(data))
    p.data = {k: np.asarray(v, dtype=float) for k, v in data.items()}
    write_raw(path, [p])


def _ramp(t, t0, t1, v0, v1):
    """v0 before t0, v1 after t1, linear between."""
    return v0 + (v1 - v0) * np.clip((t - t0) / (t1 - t0), 0, 1)


def _clock(t, first, period, n, high=99e-9, edge=1e-9):
    v = np.zeros_like(t)
    for k in range(n):
        t0 = first + k * period
        v += _ramp(t, t0, t0 + edge, 0, VDD) - _ramp(t, t0 + edge + high, t0 + 2 * edge + high, 0, VDD)
    return v


def _q(t, edges: list[tuple[float, int]], start: int = 0):
    """Q moving to each level with a 1 ns ramp centred on the given crossing time."""
    v = np.full_like(t, start * VDD)
    prev = start
    for tc, lvl in edges:
        if lvl != prev:
            v += (lvl - prev) * VDD * _ramp(t, tc - 0.5e-9, tc + 0.5e-9, 0, 1)
        prev = lvl
    return v


def _tri(t, tc, width, peak):
    return peak * np.clip(1 - np.abs(t - tc) / (width / 2), 0, None)


# ---------------------------------------------------------------- cmp_10m

# benches/cmp_10m.sp: CLK rises at 0.7 + 0.1 k us; OUT levels 0.4 V, tap + m, 1.32 V, tap - m in
# turn, each set 15 ns after a strobe and read at the next; the preamplifiers' gain is 10
STEP_TAPS = (0.43, 0.79, 0.72, 1.26)
STEP_GAIN = 10.0


def step_raw(path, residue_mv: dict[int, float], wrong_case: int | None = None):
    """Each case's stepped preamplifier short of the settled one by residue_mv (input-referred) at
    every level beside the tap; wrong_case's Q reads the opposite at its first such level."""
    m = blocks.STEP_MARGIN
    t = np.arange(0, 2.4e-6, 0.5e-9)
    edges = [0.7005e-6 + 0.1e-6 * k for k in range(17)]
    data = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(clk)": _clock(t, 0.7e-6, 0.1e-6, 17, high=49e-9),
            "v(biasp)": np.full_like(t, 0.8), "v(biasn)": np.full_like(t, 0.6)}
    for c, tap in enumerate(STEP_TAPS, 1):
        level = np.full_like(t, 0.4)
        q = []
        for k in range(17):
            lvl = (0.4, tap + m, 1.32, tap - m)[k % 4]
            level[t >= 0.715e-6 + 0.1e-6 * k] = lvl
            if k + 1 < 17:
                want = int(lvl > tap)
                if wrong_case == c and k == 9:
                    want ^= 1
                q.append((edges[k + 1] + 2e-9, want))
        above = level > tap
        r = residue_mv.get(c, 0.0) * 1e-3
        vd_h, vd_l = STEP_GAIN * m, -STEP_GAIN * m
        beside = np.abs(np.abs(level - tap) - m) < 1e-6
        vd_s = np.where(beside, np.where(above, vd_h - STEP_GAIN * r, vd_l + STEP_GAIN * r),
                        np.sign(level - tap) * 0.5)
        data |= {f"v(s{c})": level, f"v(tap{c})": np.full_like(t, tap), f"v(qs{c})": _q(t, q)}
        for n, vd in (("s", vd_s), ("h", np.full_like(t, vd_h)), ("l", np.full_like(t, vd_l))):
            data[f"v(x{n}{c}.on)"] = 0.6 + vd / 2
            data[f"v(x{n}{c}.op)"] = 0.6 - vd / 2
    _write(path / "cmp_10m.raw", data)


def test_step_residue_known_answer():
    m = blocks.STEP_MARGIN
    assert blocks.step_residue(10 * m - 10 * 2e-3, 10 * m, -10 * m, above=True) == pytest.approx(2e-3)
    assert blocks.step_residue(-10 * m + 10 * 3e-3, 10 * m, -10 * m, above=False) == pytest.approx(3e-3)
    with pytest.raises(MeasureError):
        blocks.step_residue(0.0, -1.0, 1.0, above=True)


@pytest.mark.parametrize("residues, worst", [({1: 0.8, 3: 2.5}, 2.5), ({1: 2.5, 3: 0.8}, 2.5)])
def test_cmp_10m_worst_case(tmp_path, residues, worst):
    step_raw(tmp_path, residues)
    fig = blocks.cmp_10m(tmp_path)
    assert fig["residue_mv"] == pytest.approx(worst, abs=1e-6)
    assert fig["residue_1_mv"] == pytest.approx(residues[1], abs=1e-6)
    assert fig["wrong"] == 0


def test_cmp_10m_counts_a_wrong_decision(tmp_path):
    step_raw(tmp_path, {}, wrong_case=2)
    assert blocks.cmp_10m(tmp_path)["wrong"] == 1


def test_cmp_10m_missing_vector_fails(tmp_path):
    step_raw(tmp_path, {})
    from dubcol.raw import read_raw
    (plot,) = read_raw(tmp_path / "cmp_10m.raw")
    data = {k: v for k, v in plot.data.items() if k != "v(xh3.on)"}
    _write(tmp_path / "cmp_10m.raw", data)
    with pytest.raises(RawError):
        blocks.cmp_10m(tmp_path)


def test_cmp_10m_truncated_raw_fails(tmp_path):
    step_raw(tmp_path, {})
    f = tmp_path / "cmp_10m.raw"
    f.write_bytes(f.read_bytes()[: len(f.read_bytes()) // 3])
    with pytest.raises(RawError):
        blocks.cmp_10m(tmp_path)


# ---------------------------------------------------------------- cmp

# strobes as in benches/cmp.sp: CLK rises at 0.7 + 0.2 k us (k = 0..8), 50 % at +0.5 ns; the bias
# has settled from 1.5 us (k = 4) on
CMP_EDGES = [700.5e-9 + 200e-9 * k for k in range(9)]
# decision delays (s) of each stiff case at each strobe; strobes before 1.5 us are not timed
CMP_DELAY = {
    1: [20e-9, 4.0e-9, 5.5e-9, 4.5e-9, 5.0e-9, 4.0e-9, 5.5e-9, 4.5e-9, 5.0e-9],   # P: worst timed 5.5 ns
    2: [5.0e-9, 5.2e-9, 5.1e-9, 30e-9, 4.9e-9, 5.0e-9, 5.1e-9, 5.2e-9, 5.0e-9],   # 30 ns before 1.5 us
    3: [0.8e-9, 0.7e-9, 0.9e-9, 0.8e-9, 0.7e-9, 0.8e-9, 0.6e-9, 0.8e-9, 0.9e-9],  # N: worst 0.9 ns
    4: [0.6e-9, 0.8e-9, 0.8e-9, 0.7e-9, 0.6e-9, 0.7e-9, 0.6e-9, 0.6e-9, 0.6e-9],
}
CMP_CM = {1: 0.43, 2: 0.79, 3: 0.72, 4: 1.26}
CMP_I = {1: 3.8e-6, 2: 4.0e-6, 3: 4.5e-6, 4: 4.2e-6}   # static supply currents
SPIKE = 1e-13          # charge of a current spike at each decision (C): 0.5 uA mean at 5 MHz
CLK_Q = {1: 4e-15, 2: 4e-15, 3: 9e-15, 4: 7e-15}        # charge into CLK at each rising edge


def cmp_raw(path, wrong_at: tuple[int, int] | None = (3, 6), kick_outside: float = 3e-3,
            bias_step: float = 0.0):
    t = np.round(np.arange(0, 2.4e-6 + 1e-13, 0.1e-9), 13)
    clk = _clock(t, 700e-9, 200e-9, 9)
    vdd = _ramp(t, 0, 100e-9, 0, VDD)
    # INP - INN = +, -, +, -, ... 0.5 mV, changed 10 ns after each CLK falling edge
    d = np.full_like(t, 0.5e-3)
    for k, te in enumerate(CMP_EDGES[1:], start=1):
        sign = -1 if k % 2 else 1
        d = np.where(t >= te - 200e-9 + 110e-9, sign * 0.5e-3, d)
    data = {"time": t, "v(clk1)": clk, "v(vdd1)": vdd,
            "v(biasp)": _ramp(t, 0, 800e-9, VDD, 0.58) + _ramp(t, 1.9e-6, 1.901e-6, 0, bias_step),
            "v(biasn)": _ramp(t, 400e-9, 800e-9, 0, 0.72)}
    for i, cm in CMP_CM.items():
        data[f"v(inp{i})"] = cm + d
        data[f"v(cm{i})"] = np.full_like(t, cm)
    for i in range(1, 5):
        edges = []
        for k, te in enumerate(CMP_EDGES):
            want = 1 if k % 2 == 0 else 0
            if wrong_at == (i, k):
                want = 1 - want
            edges.append((te + CMP_DELAY[i][k], want))
        data[f"v(q{i})"] = _q(t, edges)
    for i in range(5, 9):
        data[f"v(q{i})"] = data[f"v(q{i - 4})"]
    # kick at INN of the cases behind 72 kOhm; the 3 mV one is before the window (1.5 to 2.1 us)
    data["v(inn5)"] = data["v(cm1)"] + _tri(t, 1350e-9, 4e-9, kick_outside)
    data["v(inn6)"] = data["v(cm2)"] + _tri(t, 1905e-9, 4e-9, 0.4e-3)
    data["v(inn7)"] = data["v(cm3)"] - _tri(t, 1710e-9, 4e-9, 1.2e-3)
    data["v(inn8)"] = data["v(cm4)"] + _tri(t, 2050e-9, 4e-9, 0.8e-3)
    for i, cur in CMP_I.items():
        spikes = sum(_tri(t, te + 5e-9, 2e-9, 2 * SPIKE / 2e-9) for te in CMP_EDGES)
        data[f"i(vdd{i})"] = -(cur + spikes)
        # the CLK source delivers CLK_Q on each rising edge and takes it back on the falling one
        iq = sum(_tri(t, te, 1e-9, 2 * CLK_Q[i] / 1e-9) - _tri(t, te + 100e-9, 1e-9, 2 * CLK_Q[i] / 1e-9)
                 for te in CMP_EDGES)
        data[f"i(vck{i})"] = -iq
    return data


def test_cmp_known_figures(tmp_path):
    _write(tmp_path / "cmp.raw", cmp_raw(tmp_path))
    f = blocks.cmp(tmp_path)
    assert f["tdec_p_ns"] == pytest.approx(5.5, abs=1e-6)
    assert f["tdec_n_ns"] == pytest.approx(0.9, abs=1e-6)
    assert f["wrong"] == 1            # case 3, strobe 7: Q stayed high on -0.5 mV
    assert f["kick_mv"] == pytest.approx(1.2, rel=1e-9)
    mean_i = {i: c + SPIKE / 200e-9 for i, c in CMP_I.items()}
    clk = {i: CLK_Q[i] * VDD / 200e-9 for i in CMP_I}
    assert f["clk3_uw"] == pytest.approx(clk[3] * 1e6, rel=1e-3)
    total = {i: VDD * mean_i[i] + clk[i] for i in CMP_I}
    want = 7 * max(total[1], total[2]) + 8 * max(total[3], total[4])
    assert f["power_uw"] == pytest.approx(want * 1e6, rel=1e-4)


def test_cmp_worst_power_either_instance(tmp_path):
    """The worse of the two instances of a type counts, whichever it is."""
    data = cmp_raw(tmp_path, wrong_at=None)
    for a, b in ((1, 2), (3, 4)):
        for v in ("i(vdd{})", "i(vck{})"):
            data[v.format(a)], data[v.format(b)] = data[v.format(b)], data[v.format(a)]
    _write(tmp_path / "cmp.raw", data)
    swapped = blocks.cmp(tmp_path)["power_uw"]
    _write(tmp_path / "cmp.raw", cmp_raw(tmp_path, wrong_at=None))
    assert swapped == pytest.approx(blocks.cmp(tmp_path)["power_uw"], rel=1e-3)


def test_cmp_all_right(tmp_path):
    _write(tmp_path / "cmp.raw", cmp_raw(tmp_path, wrong_at=None))
    f = blocks.cmp(tmp_path)
    assert f["wrong"] == 0
    assert f["tdec_n_ns"] == pytest.approx(0.9, abs=1e-6)


def test_cmp_undecided_counts_wrong(tmp_path):
    data = cmp_raw(tmp_path, wrong_at=None)
    q = data["v(q2)"]
    sel = (data["time"] > 1700e-9) & (data["time"] < 1900e-9)
    q[sel] = VDD / 2 + 0.05                      # Q stuck mid-supply through the strobe at 1.7 us
    _write(tmp_path / "cmp.raw", data)
    assert blocks.cmp(tmp_path)["wrong"] >= 1


def test_cmp_moving_bias_fails(tmp_path):
    _write(tmp_path / "cmp.raw", cmp_raw(tmp_path, bias_step=5e-3))
    with pytest.raises(MeasureError, match="bias"):
        blocks.cmp(tmp_path)


def test_cmp_truncated_raw_gives_no_figure(tmp_path, monkeypatch, capsys):
    f = tmp_path / "cmp.raw"
    _write(f, cmp_raw(tmp_path))
    buf = f.read_bytes()
    f.write_bytes(buf[: len(buf) * 2 // 3])
    with pytest.raises(RawError):
        blocks.cmp(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blocks.main(["cmp"]) == 1
    out = capsys.readouterr()
    assert "=" not in out.out and "no figure" in out.err


def test_cmp_missing_vector_fails(tmp_path):
    data = cmp_raw(tmp_path)
    del data["i(vck3)"]
    _write(tmp_path / "cmp.raw", data)
    with pytest.raises(RawError):
        blocks.cmp(tmp_path)


def test_cmp_missing_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blocks.main(["cmp"]) == 1


# ---------------------------------------------------------------- ladder

def ladder_raw(err: dict[int, float], settle: dict[int, float], rf=5.5e3):
    t = np.round(np.arange(0, 8e-6 + 1e-12, 20e-9), 12)
    ref = _ramp(t, 0, 100e-9, 0, 0.4)
    v_rf = 9.9e-6 * rf
    data = {"time": t, "v(ref)": ref, "v(rft)": ref + _ramp(t, 0, 100e-9, 0, v_rf)}
    for s in range(1, 16):
        fin = (49.5e-3 * s - 17e-3) * rf / 5e3 + err.get(s, 0.0)
        # the tap approaches its final value; at 3.4 us it is settle[s] away, at 5 us there
        tail = settle.get(s, 0.0) * _ramp(t, 3.4e-6, 5e-6, 1, 0) * (t >= 3.4e-6)
        early = _ramp(t, 0, 3.4e-6, 0, fin + settle.get(s, 0.0))
        data[f"v(t{s})"] = ref + np.where(t < 3.4e-6, early, fin + tail)
    return data


def regulator_loop(path, p2_hz: float, t0_db: float = 40.0, p1_hz: float = 1e4):
    """A two-pole loop gain written as the regulator's raw file; returns its exact margin."""
    f = np.logspace(3, 9, 2401)
    s = 2j * np.pi * f
    t_loop = 10 ** (t0_db / 20) / ((1 + s / (2 * np.pi * p1_hz)) * (1 + s / (2 * np.pi * p2_hz)))
    plot = Plot("synthetic", "AC Analysis", True, ["frequency", "treg"])
    plot.data = {"frequency": f.astype(complex), "treg": t_loop}
    write_raw(path, [plot])
    k = np.argmin(np.abs(np.abs(t_loop) - 1))
    return 180 + np.degrees(np.angle(t_loop[k]))


def test_ladder_known_errors(tmp_path):
    err = {s: 0.1e-3 for s in range(1, 16)}
    err[9] = -0.35e-3
    settle = {15: 0.2e-3, 3: -0.05e-3}
    _write(tmp_path / "ladder.raw", ladder_raw(err, settle))
    pm = regulator_loop(tmp_path / "ladreg.raw", 2e6)
    f = blocks.ladder(tmp_path)
    assert f["tap_error_mv"] == pytest.approx(0.35, rel=1e-6)
    assert f["tap_error_tap"] == 9
    assert f["tap_settle_mv"] == pytest.approx(0.2, rel=1e-6)
    assert f["rf_copy_mv"] == pytest.approx(54.45, rel=1e-9)
    assert f["reg_pm_deg"] == pytest.approx(pm, abs=0.3)
    assert f["reg_gain_db"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("p2_hz", [0.5e6, 4e6])
def test_ladder_regulator_margin_follows_second_pole(tmp_path, p2_hz):
    _write(tmp_path / "ladder.raw", ladder_raw({}, {}))
    pm = regulator_loop(tmp_path / "ladreg.raw", p2_hz)
    assert blocks.ladder(tmp_path)["reg_pm_deg"] == pytest.approx(pm, abs=0.3)


def test_ladder_without_regulator_loop_fails(tmp_path):
    _write(tmp_path / "ladder.raw", ladder_raw({}, {}))
    with pytest.raises((RawError, MeasureError, FileNotFoundError)):
        blocks.ladder(tmp_path)


def test_ladder_scales_with_rf(tmp_path):
    """Taps exactly at T_S for another R_F give no error: the target follows the R_F copy."""
    _write(tmp_path / "ladder.raw", ladder_raw({}, {}, rf=4.2e3))
    regulator_loop(tmp_path / "ladreg.raw", 2e6)
    f = blocks.ladder(tmp_path)
    assert f["tap_error_mv"] < 1e-9
    assert f["tap_settle_mv"] < 1e-9


def test_ladder_truncated_raw_fails(tmp_path):
    f = tmp_path / "ladder.raw"
    _write(f, ladder_raw({}, {}))
    f.write_bytes(f.read_bytes()[:-100])
    with pytest.raises(RawError):
        blocks.ladder(tmp_path)


def test_ladder_short_run_fails(tmp_path):
    data = ladder_raw({}, {})
    keep = data["time"] < 6e-6                      # the run stops before the taps are settled
    _write(tmp_path / "ladder.raw", {k: v[keep] for k, v in data.items()})
    with pytest.raises(MeasureError):
        blocks.ladder(tmp_path)


# ---------------------------------------------------------------- cmp_offset

# as benches/cmp_offset_p.sp and cmp_offset_n.sp: strobes at 0.1 + 0.2 k us (k = 0..7), 50 % at +0.5 ns; after strobe k
# (k = 0..6) D moves by 8 mV / 2^k against the decision, 80 ns after CLK rises
OS_EDGES = [100.5e-9 + 200e-9 * k for k in range(8)]
OS_TAGS = {"p_lo": ("plo", 0.43), "p_hi": ("phi", 0.79), "n_lo": ("nlo", 0.72), "n_hi": ("nhi", 1.26)}
GRID = 0.0625e-3       # bracket middles of the search are odd multiples of this
# a fixed draw of 30 values, scaled below to a known mean and sigma
Z30 = np.array([0.50, -1.38, 0.64, 1.52, -0.23, -0.23, 1.58, 0.77, -0.47, 0.54, -0.46, -0.47,
                0.24, -1.91, -1.72, -0.56, -1.01, 0.31, -0.91, -1.41, 1.47, -0.23, 0.07, -1.42,
                -0.54, 0.11, -1.15, 0.38, -0.60, -0.29])


def search(os_: float, steps: int = 7, first: float = 8e-3) -> tuple[list[float], list[int]]:
    """The deck's search: D from 0, moved by first / 2^k after strobe k against the decision."""
    d, ds, qs = 0.0, [], []
    for k in range(steps + 1):
        q = int(d > os_)
        ds.append(d)
        qs.append(q)
        if k < steps:
            d += (-1 if q else 1) * first / 2 ** k
    return ds, qs


def spread(mean: float, sigma: float, n: int = 30) -> np.ndarray:
    """n offsets of the given mean and sigma, each moved to the middle of its search bracket
    (so the search finds it exactly)."""
    z = np.resize(Z30, n)
    z = (z - z.mean()) / z.std(ddof=1)
    return (np.floor((mean + sigma * z) / (2 * GRID)) * 2 + 1) * GRID


def offset_raw(offsets: dict[str, np.ndarray], dt: float = 0.5e-9):
    """One type's deck: the ends given (p_lo, p_hi or n_lo, n_hi) and that type's bias line."""
    t = np.round(np.arange(0, 1.6e-6 + 1e-13, dt), 13)
    data = {"time": t, "v(clk)": _clock(t, 100e-9, 200e-9, 8), "v(vdd)": np.full_like(t, VDD)}
    for kind, vb in (("p", 0.58), ("n", 0.72)):
        if any(name[0] == kind for name in offsets):
            data[f"v(bias{kind})"] = np.full_like(t, vb)
    for name, offs in offsets.items():
        tag, cm = OS_TAGS[name]
        data[f"v(cm_{tag})"] = np.full_like(t, cm)
        for k, os_ in enumerate(offs, start=1):
            ds, qs = search(os_)
            d = np.zeros_like(t)
            for j in range(1, len(ds)):
                t0 = OS_EDGES[j - 1] - 0.5e-9 + 80e-9
                d += _ramp(t, t0, t0 + 11e-9, 0, ds[j] - ds[j - 1])
            data[f"v(i_{tag}{k})"] = cm + d
            data[f"v(q_{tag}{k})"] = _q(t, [(te + 5e-9, q) for te, q in zip(OS_EDGES, qs)])
    return data


def two_ends(kind: str, lo=(0.0, 1.0e-3), hi=(0.0, 1.0e-3)):
    return {f"{kind}_lo": spread(*lo), f"{kind}_hi": spread(*hi)}


def run_offset(tmp_path, kind: str, offs) -> dict[str, float]:
    _write(tmp_path / f"cmp_offset_{kind}.raw", offset_raw(offs))
    return blocks.BENCHES[f"cmp_offset_{kind}"](tmp_path)


def test_search_known_bracket():
    # +1.23 mV: D = 0, 8, 4, 2, 1, 1.5, 1.25, 1.125 mV -> bracket 1.125 to 1.25 mV
    ds, qs = search(1.23e-3)
    assert np.allclose(np.array(ds) * 1e3, [0, 8, 4, 2, 1, 1.5, 1.25, 1.125])
    os_, width = blocks.search_offset(np.array(ds), qs)
    assert os_ == pytest.approx(1.1875e-3, abs=1e-12)
    assert width == pytest.approx(0.125e-3, abs=1e-12)


def test_spread_is_what_it_says():
    x = spread(0.5e-3, 1.5e-3)
    assert np.mean(x) == pytest.approx(0.5e-3, abs=0.05e-3)
    assert np.std(x, ddof=1) == pytest.approx(1.5e-3, rel=0.03)


@pytest.mark.parametrize("kind, scale", [("p", 1.0), ("n", 1.5)])
@pytest.mark.parametrize("lo, hi", [(1.6e-3, 0.8e-3), (0.8e-3, 1.6e-3)])
def test_cmp_offset_larger_end_sigma(tmp_path, kind, scale, lo, hi):
    """Each type's figure is the larger of its two ends' sigmas, whichever end it is."""
    offs = two_ends(kind, lo=(0.3e-3, lo * scale), hi=(-0.2e-3, hi * scale))
    f = run_offset(tmp_path, kind, offs)
    sd = {k: np.std(v, ddof=1) * 1e3 for k, v in offs.items()}
    for k in offs:
        end = k[2:]
        assert f[f"sigma_{end}_mv"] == pytest.approx(sd[k], rel=1e-9)
        assert f[f"mean_{end}_mv"] == pytest.approx(np.mean(offs[k]) * 1e3, rel=1e-9)
        assert f[f"count_{end}"] == 30
    assert f["offset_mv"] == pytest.approx(max(sd.values()), rel=1e-9)
    assert f["offset_mv"] == pytest.approx(max(lo, hi) * scale * 1e3, rel=0.03)    # not 2x, not 1/2


def test_cmp_offset_sigma_is_about_the_mean(tmp_path):
    """A large common offset at one end moves its mean, not its sigma."""
    f = run_offset(tmp_path, "p", two_ends("p", lo=(4e-3, 0.5e-3), hi=(0.0, 0.7e-3)))
    assert f["offset_mv"] == pytest.approx(f["sigma_hi_mv"], rel=1e-12)
    assert f["sigma_lo_mv"] == pytest.approx(0.5, rel=0.03)
    assert f["mean_lo_mv"] == pytest.approx(4.0, abs=0.05)
    assert f["worst_lo_mv"] > 4.5


def test_cmp_offset_sign_kept(tmp_path):
    f = run_offset(tmp_path, "n", two_ends("n", hi=(-2e-3, 0.5e-3)))
    assert f["mean_hi_mv"] == pytest.approx(-2.0, abs=0.05)


def test_cmp_offset_too_few_instances_fails(tmp_path):
    offs = two_ends("n")
    offs["n_lo"] = offs["n_lo"][:29]
    with pytest.raises(MeasureError, match="fewer than 30"):
        run_offset(tmp_path, "n", offs)


def test_cmp_offset_missing_end_fails(tmp_path):
    offs = two_ends("p")
    del offs["p_hi"]
    with pytest.raises((MeasureError, RawError)):
        run_offset(tmp_path, "p", offs)


def test_cmp_offset_other_type_fails(tmp_path):
    """The N deck's raw file read as the P bench's has none of its vectors."""
    _write(tmp_path / "cmp_offset_p.raw", offset_raw(two_ends("n")))
    with pytest.raises((MeasureError, RawError)):
        blocks.BENCHES["cmp_offset_p"](tmp_path)


def test_cmp_offset_missing_decision_vector_fails(tmp_path):
    data = offset_raw(two_ends("n"))
    del data["v(q_nhi17)"]
    _write(tmp_path / "cmp_offset_n.raw", data)
    with pytest.raises(RawError):
        blocks.BENCHES["cmp_offset_n"](tmp_path)


def test_cmp_offset_gap_in_instances_fails(tmp_path):
    data = offset_raw(two_ends("p"))
    data["v(i_plo31)"], data["v(q_plo31)"] = data.pop("v(i_plo5)"), data.pop("v(q_plo5)")
    _write(tmp_path / "cmp_offset_p.raw", data)
    with pytest.raises(MeasureError, match="not 1..n"):
        blocks.BENCHES["cmp_offset_p"](tmp_path)


def test_cmp_offset_out_of_range_fails(tmp_path):
    offs = two_ends("p")
    offs["p_hi"][3] = 20e-3
    with pytest.raises(MeasureError, match="searched range"):
        run_offset(tmp_path, "p", offs)


def test_cmp_offset_moving_bias_fails(tmp_path):
    data = offset_raw(two_ends("n"))
    data["v(biasn)"] = data["v(biasn)"] + _ramp(data["time"], 0, 1.6e-6, 0, 3e-3)
    _write(tmp_path / "cmp_offset_n.raw", data)
    with pytest.raises(MeasureError, match="bias"):
        blocks.BENCHES["cmp_offset_n"](tmp_path)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_cmp_offset_one_end_a_deck(tmp_path, kind):
    """The decks of one end: each figure is that end's sigma, and the larger of the two is the
    figure of the deck of both ends, so the rows of one end gate as the row of both did."""
    offs = two_ends(kind, lo=(0.3e-3, 1.7e-3), hi=(-0.2e-3, 0.9e-3))
    both = run_offset(tmp_path, kind, offs)
    ends = {}
    for end in ("lo", "hi"):
        bench = f"cmp_offset_{kind}_{end}"
        _write(tmp_path / f"{bench}.raw", offset_raw({f"{kind}_{end}": offs[f"{kind}_{end}"]}))
        ends[end] = blocks.BENCHES[bench](tmp_path)
        assert ends[end]["offset_mv"] == pytest.approx(np.std(offs[f"{kind}_{end}"], ddof=1) * 1e3, rel=1e-9)
        assert ends[end][f"sigma_{end}_mv"] == ends[end]["offset_mv"]
        assert not any(k.endswith(("_lo_mv", "_hi_mv")) and end not in k for k in ends[end])
    assert max(f["offset_mv"] for f in ends.values()) == pytest.approx(both["offset_mv"], rel=1e-12)


def test_cmp_offset_one_end_reads_its_own_end(tmp_path):
    """The high end's bench finds none of its vectors in a raw file of the low end."""
    _write(tmp_path / "cmp_offset_p_hi.raw", offset_raw({"p_lo": two_ends("p")["p_lo"]}))
    with pytest.raises((MeasureError, RawError)):
        blocks.BENCHES["cmp_offset_p_hi"](tmp_path)


def test_search_contradiction_fails():
    with pytest.raises(MeasureError, match="contradict"):
        blocks.search_offset(np.array([0, 8e-3, 4e-3, 2e-3]), [0, 1, 0, 1])


def test_cmp_offset_truncated_raw_fails(tmp_path, monkeypatch, capsys):
    f = tmp_path / "cmp_offset_p.raw"
    _write(f, offset_raw(two_ends("p")))
    f.write_bytes(f.read_bytes()[:-8])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blocks.main(["cmp_offset_p"]) == 1
    assert "=" not in capsys.readouterr().out


def test_cmp_offset_garbled_header_fails(tmp_path, monkeypatch, capsys):
    f = tmp_path / "cmp_offset_n.raw"
    _write(f, offset_raw(two_ends("n")))
    buf = bytearray(f.read_bytes())
    i = buf.index(b"No. Points")
    buf[i:i + 10] = b"No. Pxints"
    f.write_bytes(bytes(buf))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blocks.main(["cmp_offset_n"]) == 1
    assert "=" not in capsys.readouterr().out


def test_cmp_deck_step_guide_follows_the_search_decks():
    """benches/cmp.sp is hand-written: its step guide is searchdeck.step_guide() on its own
    clock (pulse from 700 ns with 1 ns edges, so through VDD/2 at 700.5 ns; 200 ns period)."""
    from pathlib import Path

    from dubcol.searchdeck import step_guide
    deck = (Path(__file__).resolve().parents[1] / "benches" / "cmp.sp").read_text().splitlines()
    assert "Vck1 clk1 0 pulse(0 {vdd} 700n 1n 1n 99n 200n)" in deck
    body = [line for line in step_guide(700.5, 200.0) if not line.startswith("*")]
    start = deck.index(body[0])
    assert deck[start:start + len(body)] == body
