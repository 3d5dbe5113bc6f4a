"""Run counts of the side-by-side bench cost (dubcol/cost.py) on hand-written configurations."""
from __future__ import annotations

import pytest

from dubcol.cost import CostError, Plan, run_plan

LOCK = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "ff"
[[spec]]
name = "offset_after"
figure = "cal.offset_mv"
samples = 30
corners = ["tt", "ss", "ff"]
[[spec]]
name = "cal_time"
figure = "cal.time_us"
"""

CONFIG = """include = "lock.toml"
[[bench]]
name = "cal"
[[bench]]
name = "offset"
[[bench]]
name = "rtl"
no_corners = "no corner bears on it"
[[bench]]
name = "unused"
[[spec]]
name = "offset_row"
figure = "offset.sigma_mv"
samples = 2
[[spec]]
name = "power"
figure = "cal.power_mw"
corners = ["tt"]
[[spec]]
name = "logic"
figure = "rtl.failures"
corners = ["tt"]
"""


def _tree(tmp_path, config: str = CONFIG):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "lock.toml").write_text(LOCK)
    (tmp_path / "signoff" / "dubcol.toml").write_text(config)
    return tmp_path


def test_runs_count_nominal_and_samples_at_each_corner(tmp_path):
    plans = {p.bench: p for p in run_plan(_tree(tmp_path))}
    assert plans["cal"] == Plan("cal", 3 + 90, False)       # nominal and 30 samples at 3 corners
    assert plans["offset"] == Plan("offset", 6, True)       # samples only: no nominal run
    assert plans["rtl"] == Plan("rtl", 1, False)
    assert "unused" not in plans                             # no row reads it: it does not run


def test_missing_include_fails(tmp_path):
    tree = _tree(tmp_path)
    (tree / "lock.toml").unlink()
    with pytest.raises(CostError, match="missing"):
        run_plan(tree)
