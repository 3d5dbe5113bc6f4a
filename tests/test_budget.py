"""Random terms of the threshold budget (dubcol/budget.py) against hand-worked values."""
from __future__ import annotations

import math

import pytest

from dubcol.budget import main, rows


def _by_name(rf=5e3, cmp=2.0, trim=0.5, srf=0.005):
    table, sg = rows(rf, cmp, trim, srf)
    return {r[0]: r for r in table}, sg


def test_nominal_margins_are_the_taps_design():
    t, _ = _by_name()
    # level S0b 15 x 0.2 V / 1 MOhm x 5 kOhm = 15 mV above REF; T1 at 32.5 mV; LSB 49.0 mV
    one = 5e3 * 0.2 * (1 / 20e3 - 1 / 1e6)
    assert t["S0b"][1] == pytest.approx((32.5e-3 - 15e-3) / one, rel=1e-9)
    assert t["S15a"][1] == pytest.approx((0.75 - (49.5 * 15 - 17) * 1e-3) / one, rel=1e-9)


def test_gain_term_grows_with_the_sum_and_noise_gain_with_the_floor():
    t, sg = _by_name()
    assert sg == pytest.approx(0.005 * math.sqrt(1 + 2 / 29.3125), rel=1e-9)
    assert t["S0a"][3] == 0.0
    assert t["S12a"][3] == pytest.approx(3 * sg * 12, rel=1e-9)
    # S0a: no row, noise gain 1 at 5 MS/s and 5 with the floor
    one = 5e3 * 0.2 * (1 / 20e3 - 1 / 1e6)
    assert t["S0a"][4] == pytest.approx(0.5e-3 / one, rel=1e-9)
    assert t["S0a"][5] == pytest.approx(5 * 0.5e-3 / one, rel=1e-9)


def test_left_is_margin_less_rss_and_trim():
    t, _ = _by_name()
    name, m, c3, g3, t5, t10, l5, l10 = t["S9b"]
    assert l5 == pytest.approx(m - math.hypot(c3, g3) - t5)
    assert l10 == pytest.approx(m - math.hypot(c3, g3) - t10)


def test_out_of_range_argument_fails():
    assert main(["--rf", "4190", "--sigma-cmp", "-1", "--trim", "0.8", "--sigma-rf", "0.005"]) == 2
