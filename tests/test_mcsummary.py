"""The column mismatch summary on hand-written post logs."""
from __future__ import annotations

import pytest

from dubcol.mcsummary import SummaryError, main, summary


def _run(tmp_path, logs: dict[str, str]):
    for name, text in logs.items():
        (tmp_path / name).mkdir()
        (tmp_path / name / "post.log").write_text(text)
    return tmp_path


def _log(wrong: int, margin: float, err: float, own: float | None = None, shift: float = 0.01,
         tap: float = 0.5) -> str:
    own = margin if own is None else own
    return (" vector  code\n    S0a  000000000000000\n"
            f"codes_wrong = {wrong}\nlevel_error_lsb = {err}\nmargin_lsb = {margin}\n"
            f"margin_readout_lsb = {own}\narray_shift_lsb = {shift}\ntap_strobe_mv = {tap}\n")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sample_is_found_in_either_order(tmp_path, order):
    samples = [(0, 0.34, 0.02, 0.30, 0.04, 1.2), (2, 0.21, 0.05, 0.33, 0.12, 0.7)]
    a, b = (samples[k] for k in order)
    run = _run(tmp_path, {"ss_hot_sample_1": _log(*a), "ss_hot_sample_2": _log(*b),
                          "tt_sample_1": _log(0, 0.35, 0.01), "tt": _log(5, 0.1, 0.3)})
    got = summary(run)
    assert set(got) == {"ss_hot", "tt"}             # the nominal run is not a sample
    assert got["ss_hot"]["samples"] == 2
    assert got["ss_hot"]["samples_wrong"] == 1
    assert got["ss_hot"]["vectors_wrong"] == 2
    assert got["ss_hot"]["least_margin_lsb"] == pytest.approx(0.21)
    assert got["ss_hot"]["worst_level_error_lsb"] == pytest.approx(0.05)
    assert got["ss_hot"]["least_margin_readout_lsb"] == pytest.approx(0.30)
    assert got["ss_hot"]["worst_array_shift_lsb"] == pytest.approx(0.12)
    assert got["ss_hot"]["worst_tap_strobe_mv"] == pytest.approx(1.2)
    assert got["tt"]["samples_wrong"] == 0


def test_sample_without_figures_fails(tmp_path, capsys):
    run = _run(tmp_path, {"tt_sample_1": _log(0, 0.3, 0.01), "tt_sample_2": "column: no figure\n"})
    with pytest.raises(SummaryError):
        summary(run)
    assert main([str(run)]) == 1


def test_garbled_figure_fails(tmp_path):
    run = _run(tmp_path, {"tt_sample_1": _log(0, 0.3, 0.01).replace("0.3", "0.3x")})
    with pytest.raises(SummaryError):
        summary(run)


def test_log_without_the_array_share_fails(tmp_path):
    text = "".join(l + "\n" for l in _log(0, 0.3, 0.01).splitlines() if "array_shift" not in l)
    run = _run(tmp_path, {"tt_sample_1": text})
    with pytest.raises(SummaryError, match="array_shift_lsb"):
        summary(run)
