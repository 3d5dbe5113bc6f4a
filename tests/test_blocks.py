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


# ---------------------------------------------------------------- cmp

# strobes as in benches/cmp.sp: CLK rises at 0.3 + 0.2 k us (k = 0..4), 50 % at +0.5 ns
CMP_EDGES = [300.5e-9 + 200e-9 * k for k in range(5)]
# decision delays (s) of each stiff case at each strobe; strobe 1 (0.3 us) is not timed
CMP_DELAY = {
    1: [20e-9, 4.0e-9, 5.5e-9, 4.5e-9, 5.0e-9],     # P: worst timed 5.5 ns (the 20 ns is strobe 1)
    2: [5.0e-9, 5.2e-9, 5.1e-9, 4.9e-9, 5.0e-9],
    3: [0.8e-9, 0.7e-9, 0.9e-9, 0.8e-9, 0.7e-9],     # N: worst 0.9 ns
    4: [0.6e-9, 0.8e-9, 0.8e-9, 0.7e-9, 0.6e-9],
}
CMP_CM = {1: 0.43, 2: 0.79, 3: 0.72, 4: 1.26}
CMP_I = {1: 3.8e-6, 2: 4.0e-6, 3: 4.5e-6, 4: 4.2e-6}   # static supply currents
SPIKE = 1e-13          # charge of a current spike at each decision (C): 0.5 uA mean at 5 MHz


def cmp_raw(path, wrong_at: tuple[int, int] | None = (3, 3), kick_outside: float = 3e-3):
    t = np.round(np.arange(0, 1.2e-6 + 1e-13, 0.1e-9), 13)
    clk = _clock(t, 300e-9, 200e-9, 5)
    vdd = _ramp(t, 0, 100e-9, 0, VDD)
    # INP - INN = +, -, +, -, + 0.5 mV, changed 10 ns after each CLK falling edge
    d = np.full_like(t, 0.5e-3)
    for k, te in enumerate(CMP_EDGES[1:], start=1):
        sign = -1 if k % 2 else 1
        d = np.where(t >= te - 200e-9 + 110e-9, sign * 0.5e-3, d)
    data = {"time": t, "v(clk1)": clk, "v(vdd1)": vdd}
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
    # kick at INN of the cases behind 72 kOhm; the 3 mV one is before the window (0.5 to 1.1 us)
    data["v(inn5)"] = data["v(cm1)"] + _tri(t, 350e-9, 4e-9, kick_outside)
    data["v(inn6)"] = data["v(cm2)"] + _tri(t, 905e-9, 4e-9, 0.4e-3)
    data["v(inn7)"] = data["v(cm3)"] - _tri(t, 710e-9, 4e-9, 1.2e-3)
    data["v(inn8)"] = data["v(cm4)"] + _tri(t, 1050e-9, 4e-9, 0.8e-3)
    for i, cur in CMP_I.items():
        spikes = sum(_tri(t, te + 5e-9, 2e-9, 2 * SPIKE / 2e-9) for te in CMP_EDGES)
        data[f"i(vdd{i})"] = -(cur + spikes)
    return data


def test_cmp_known_figures(tmp_path):
    _write(tmp_path / "cmp.raw", cmp_raw(tmp_path))
    f = blocks.cmp(tmp_path)
    assert f["tdec_p_ns"] == pytest.approx(5.5, abs=1e-6)
    assert f["tdec_n_ns"] == pytest.approx(0.9, abs=1e-6)
    assert f["wrong"] == 1            # case 3, strobe 4: Q stayed high on -0.5 mV
    assert f["kick_mv"] == pytest.approx(1.2, rel=1e-9)
    mean_i = {i: c + SPIKE / 200e-9 for i, c in CMP_I.items()}
    want = 7 * VDD * max(mean_i[1], mean_i[2]) + 8 * VDD * max(mean_i[3], mean_i[4])
    assert f["power_uw"] == pytest.approx(want * 1e6, rel=1e-6)


def test_cmp_all_right(tmp_path):
    _write(tmp_path / "cmp.raw", cmp_raw(tmp_path, wrong_at=None))
    f = blocks.cmp(tmp_path)
    assert f["wrong"] == 0
    assert f["tdec_n_ns"] == pytest.approx(0.9, abs=1e-6)


def test_cmp_undecided_counts_wrong(tmp_path):
    data = cmp_raw(tmp_path, wrong_at=None)
    q = data["v(q2)"]
    sel = (data["time"] > 700e-9) & (data["time"] < 900e-9)
    q[sel] = VDD / 2 + 0.05                      # Q stuck mid-supply through strobe 3
    _write(tmp_path / "cmp.raw", data)
    assert blocks.cmp(tmp_path)["wrong"] >= 1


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
    del data["i(vdd3)"]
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


def test_ladder_known_errors(tmp_path):
    err = {s: 0.1e-3 for s in range(1, 16)}
    err[9] = -0.35e-3
    settle = {15: 0.2e-3, 3: -0.05e-3}
    _write(tmp_path / "ladder.raw", ladder_raw(err, settle))
    f = blocks.ladder(tmp_path)
    assert f["tap_error_mv"] == pytest.approx(0.35, rel=1e-6)
    assert f["tap_error_tap"] == 9
    assert f["tap_settle_mv"] == pytest.approx(0.2, rel=1e-6)
    assert f["rf_copy_mv"] == pytest.approx(54.45, rel=1e-9)


def test_ladder_scales_with_rf(tmp_path):
    """Taps exactly at T_S for another R_F give no error: the target follows the R_F copy."""
    _write(tmp_path / "ladder.raw", ladder_raw({}, {}, rf=4.2e3))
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

OS_EDGES = [500.5e-9 + 200e-9 * k for k in range(9)]


def search(os_: float, steps: int = 8, first: float = 8e-3) -> tuple[list[float], list[int]]:
    """The deck's search: D from 0, moved by first / 2^k after strobe k against the decision."""
    d, ds, qs = 0.0, [], []
    for k in range(steps + 1):
        q = int(d > os_)
        ds.append(d)
        qs.append(q)
        if k < steps:
            d += (-1 if q else 1) * first / 2 ** k
    return ds, qs


def offset_raw(offsets: dict[int, float]):
    t = np.round(np.arange(0, 2.2e-6 + 1e-13, 0.1e-9), 13)
    data = {"time": t, "v(clk)": _clock(t, 500e-9, 200e-9, 9), "v(vdd)": _ramp(t, 0, 100e-9, 0, VDD)}
    cms = {1: 0.43, 2: 0.79, 3: 0.72, 4: 1.26}
    for i, os_ in offsets.items():
        ds, qs = search(os_)
        d = np.zeros_like(t)
        for k in range(1, len(ds)):
            t0 = OS_EDGES[k - 1] - 0.5e-9 + 80e-9
            d += _ramp(t, t0, t0 + 11e-9, 0, ds[k] - ds[k - 1])
        data[f"v(cm{i})"] = np.full_like(t, cms[i])
        data[f"v(inp{i})"] = cms[i] + d
        data[f"v(q{i})"] = _q(t, [(te + 5e-9, q) for te, q in zip(OS_EDGES, qs)])
    return data


def test_search_known_bracket():
    # +1.23 mV: D = 0, 8, 4, 2, 1, 1.5, 1.25, 1.125, 1.1875 mV -> bracket 1.1875 to 1.25 mV
    ds, qs = search(1.23e-3)
    assert np.allclose(np.array(ds) * 1e3, [0, 8, 4, 2, 1, 1.5, 1.25, 1.125, 1.1875])
    os_, width = blocks.search_offset(np.array(ds), qs)
    assert os_ == pytest.approx(1.21875e-3, abs=1e-12)
    assert width == pytest.approx(0.0625e-3, abs=1e-12)


def test_cmp_offset_known_offsets(tmp_path):
    offs = {1: 1.23e-3, 2: -3.1e-3, 3: 0.4e-3, 4: -5.7e-3}
    _write(tmp_path / "cmp_offset.raw", offset_raw(offs))
    f = blocks.cmp_offset(tmp_path)
    assert f["offset_p_lo_mv"] == pytest.approx(1.21875, abs=1e-6)
    for name, i in (("p_lo", 1), ("p_hi", 2), ("n_lo", 3), ("n_hi", 4)):
        assert abs(f[f"offset_{name}_mv"] - offs[i] * 1e3) <= 0.0625 / 2 + 1e-9
    assert f["offset_p_mv"] == f["offset_p_hi_mv"] and f["offset_p_mv"] < 0
    assert f["offset_n_mv"] == f["offset_n_hi_mv"] and f["offset_n_mv"] < -5.6


def test_cmp_offset_out_of_range_fails(tmp_path):
    _write(tmp_path / "cmp_offset.raw", offset_raw({1: 20e-3, 2: 0, 3: 0, 4: 0}))
    with pytest.raises(MeasureError, match="searched range"):
        blocks.cmp_offset(tmp_path)


def test_search_contradiction_fails():
    with pytest.raises(MeasureError, match="contradict"):
        blocks.search_offset(np.array([0, 8e-3, 4e-3, 2e-3]), [0, 1, 0, 1])


def test_cmp_offset_truncated_raw_fails(tmp_path, monkeypatch, capsys):
    f = tmp_path / "cmp_offset.raw"
    _write(f, offset_raw({1: 1e-3, 2: 1e-3, 3: 1e-3, 4: 1e-3}))
    f.write_bytes(f.read_bytes()[:-8])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert blocks.main(["cmp_offset"]) == 1
    assert "=" not in capsys.readouterr().out
