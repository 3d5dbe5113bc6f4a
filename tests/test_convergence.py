"""The convergence run's comparison (dubcol/convergence.py) and the split decks' draw keeping
(dubcol/searchdeck.py, benches/gen_decks.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

from dubcol import convergence, searchdeck

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_decks  # noqa: E402


def test_compare_counts_beyond_one_bracket():
    a = np.array([0.0625, 1.1875, -0.4375, 2.0625]) * 1e-3
    b = np.array([0.0625, 1.3125, -0.6875, 1.1875]) * 1e-3    # one bracket, two, seven
    c = convergence.compare(a, b)
    assert c["beyond"] == 2
    assert c["largest"] == pytest.approx(0.875e-3)
    assert [k for k, _, _ in c["moved"]] == [3, 4]
    assert c["dsigma"] == pytest.approx(abs(np.std(a, ddof=1) - np.std(b, ddof=1)))


def test_half_step_twin_differs_only_in_the_step():
    for kind in "pn":
        for end in ("lo", "hi"):
            step = gen_decks.OS_STEP[kind]
            a = gen_decks.offset_deck(kind, end).splitlines()
            b = gen_decks.offset_deck(kind, end, step=step * convergence.HALF).splitlines()
            changed = [x for x, y in zip(a, b) if x != y]
            assert len(a) == len(b) and len(changed) == 7
            assert all(convergence.STEP_LINES.match(x) for x in changed)
            assert f"tran 0.05n 1.59u 0 {step:g}n" in a
            assert f"tran 0.05n 1.59u 0 {step * convergence.HALF:g}n" in b


def test_high_end_deck_takes_the_low_end_draws_first():
    """The high end's deck holds a placeholder for each low-end comparator, before its own."""
    for kind in "pn":
        text = gen_decks.offset_deck(kind, "hi")
        cell = (ROOT / "cells" / f"dubcol_cmp_{kind}.spice").read_text()
        n = searchdeck.gauss_draws(cell)
        assert text.count(" = {agauss(0,1,1)}") == n
        lines = text.splitlines()
        first_own = next(i for i, x in enumerate(lines) if x.startswith(f"X{kind}hi1 "))
        holders = [i for i, x in enumerate(lines) if x.startswith(f"Xd{kind}lo")]
        assert len(holders) == gen_decks.OS_PER_END and max(holders) < first_own
        assert f"X{kind}lo1 " not in text and "write cmp_offset_" + kind + "_hi.raw" in text
        low = gen_decks.offset_deck(kind, "lo")
        assert "agauss" not in low and f"X{kind}hi1 " not in low


def test_gauss_draws_unknown_device_fails():
    assert searchdeck.gauss_draws("X1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                                  "X2 a 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5") == 8
    with pytest.raises(ValueError, match="no known gaussian count"):
        searchdeck.gauss_draws("X1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5")
