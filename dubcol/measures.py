"""Measures on sampled waveforms; an undecided measure raises MeasureError."""
from __future__ import annotations

import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measure needs (an edge, a settled level, a crossing)."""


def _check(t: np.ndarray, *vs: np.ndarray) -> None:
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time axis is empty or not monotonic")
    for v in vs:
        if len(v) != len(t):
            raise MeasureError("vector and time axis differ in length")


def value_at(t: np.ndarray, v: np.ndarray, tq: float) -> float:
    """Linear interpolation of v at time tq, which must lie inside the run."""
    _check(t, v)
    if not (t[0] <= tq <= t[-1]):
        raise MeasureError(f"time {tq:.4g} s is outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(tq, t, v))


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool = True,
              after: float = -np.inf) -> np.ndarray:
    """Times where v crosses level in the given direction (linear interpolation), after a time."""
    _check(t, v)
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    tc = t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])
    return tc[tc > after]


def first_crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool = True,
                   after: float = -np.inf) -> float:
    tc = crossings(t, v, level, rising, after)
    if len(tc) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} "
                           f"after {after:.4g} s")
    return float(tc[0])


def settling_time(t: np.ndarray, v: np.ndarray, t_edge: float, t_end: float, tol: float,
                  final_window: float = 5e-9) -> float:
    """Time after t_edge beyond which v stays within tol of its final value.

    The final value is the mean of v over the last final_window before t_end; it must itself
    be settled (its spread within tol/4), or the measure cannot decide.
    """
    _check(t, v)
    if not (t[0] <= t_edge < t_end <= t[-1]):
        raise MeasureError("settling window is outside the run")
    win = (t >= t_end - final_window) & (t <= t_end)
    if win.sum() < 2:
        tt = np.linspace(t_end - final_window, t_end, 8)
        tail = np.interp(tt, t, v)
    else:
        tail = v[win]
    final = float(np.mean(tail))
    if np.ptp(tail) > tol / 4:
        raise MeasureError(f"output still moving at the end of the window ({np.ptp(tail):.3g} V)")
    sel = (t >= t_edge) & (t <= t_end)
    ts, vs = t[sel], v[sel]
    outside = np.nonzero(np.abs(vs - final) > tol)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= len(ts):
        raise MeasureError("output leaves the band at the end of the window")
    # interpolate the last exit into the band between samples k and k+1
    v0, v1 = vs[k] - final, vs[k + 1] - final
    band = tol if v0 > 0 else -tol
    frac = (v0 - band) / (v0 - v1) if v0 != v1 else 0.0
    return float(ts[k] + frac * (ts[k + 1] - ts[k]) - t_edge)


def double_injection(a: np.ndarray, d: np.ndarray) -> np.ndarray:
    """Loop gain from a double-injection probe (Middlebrook's general feedback theorem).

    Run 1, voltage injection: a = V(load side) / V(inject). Run 2, current injection:
    d = I(into the load side) / I(inject). Then T_v = 1/a - 1, T_i = 1/d - 1 and
    T = (T_v T_i - 1) / (T_v + T_i + 2) = (1 - a - d) / (a + d).
    """
    a = np.asarray(a, dtype=complex)
    d = np.asarray(d, dtype=complex)
    if np.any(np.abs(a + d) == 0):
        raise MeasureError("double-injection data is degenerate (a + d = 0)")
    return (1 - a - d) / (a + d)


def loop_margin(f: np.ndarray, t: np.ndarray) -> tuple[float, float, float]:
    """(margin in degrees = 180 + phase of T at |T| = 1, unity-gain frequency, |T| at the
    lowest frequency in dB) of a negative-feedback loop gain T (positive at low frequency)."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(f) < 3 or len(t) != len(f) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency axis is empty or not increasing")
    mag = np.abs(t)
    if mag[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to 1 in the swept band")
    k = below[0]
    lf = np.log10(f)
    lm = np.log10(mag)
    frac = (0 - lm[k - 1]) / (lm[k] - lm[k - 1])
    fu = 10 ** (lf[k - 1] + frac * (lf[k] - lf[k - 1]))
    ph = np.unwrap(np.angle(t))
    ph -= 2 * np.pi * np.round(ph[0] / (2 * np.pi))
    phu = ph[k - 1] + frac * (ph[k] - ph[k - 1])
    return float(180 + np.degrees(phu)), float(fu), float(20 * np.log10(mag[0]))


def thermometer_errors(codes: np.ndarray, sums: np.ndarray) -> np.ndarray:
    """For each read vector, whether its 15 bits are the thermometer code of its sum.

    codes: (n, 15) array of 0/1 (comparator 1 first); sums: (n,) the vector's sum.
    """
    codes = np.asarray(codes)
    if codes.ndim != 2 or codes.shape[1] != 15 or len(codes) != len(sums):
        raise MeasureError("codes must be an (n, 15) array with one sum per row")
    want = (np.arange(15)[None, :] < np.asarray(sums)[:, None]).astype(int)
    return np.any(codes != want, axis=1)


def digital(v: np.ndarray, vdd: float) -> np.ndarray:
    """Logic level of sampled analog outputs; a level in the middle third is undecided."""
    v = np.asarray(v, dtype=float)
    undecided = (v > vdd / 3) & (v < 2 * vdd / 3)
    if np.any(undecided):
        raise MeasureError(f"{int(undecided.sum())} sampled outputs are between logic levels")
    return (v >= vdd / 2).astype(int)


def mean_power(t: np.ndarray, v: np.ndarray, i: np.ndarray, t0: float, t1: float) -> float:
    """Mean of v * i over [t0, t1] (trapezoidal, on the simulator's own time steps)."""
    _check(t, v, i)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("power window is outside the run")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    p = np.interp(grid, t, v) * np.interp(grid, t, i)
    return float(np.trapezoid(p, grid) / (t1 - t0))
