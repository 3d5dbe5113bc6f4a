"""The flow's report parsing on small report excerpts, and damaged or missing reports."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from dubcol import flow
from dubcol.flow import FlowError

ROUTE_DRC = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 33.5 ) - ( 20.3, 33.6 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 _ROUTE_OBS_
	bbox = ( 41.0, 12.2 ) - ( 41.1, 12.4 ) on Layer met2
"""

LYRDB = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>dubcol_logic</top-cell>
 <categories>
  <category><name>li.1</name><categories></categories></category>
  <category><name>m1.2</name><categories></categories></category>
 </categories>
 <cells><cell><name>dubcol_logic</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""
ITEM = ("  <item><category>'m1.2'</category><cell>dubcol_logic</cell><visited>false</visited>"
        "<multiplicity>1</multiplicity><values><value>edge-pair: (1,2;3,4)/(5,6;7,8)</value>"
        "</values></item>")

VIOLATORS = """\
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
search.done$_DFFE_NN0P_/RESET_B         0.60    0.67   -0.07 (VIOLATED)
_187_/Y                                 0.60    0.65   -0.05 (VIOLATED)
"""


def sta(corner: str, setup: str, hold: str, check: str = "", violators: str = "",
        end: bool = True) -> str:
    text = (f"== corner {corner} sky130_fd_sc_hd__x.lib\n== worst slack\n"
            f"worst slack max {setup}\nworst slack min {hold}\n"
            f"== check_setup\n{check}== violators\n{violators}")
    return text + ("== end\n" if end else "")


def metrics(drc: object = 0, nets: object = 0, pins: object = 0) -> dict:
    return {"detailedroute__route__drc_errors": drc,
            "detailedroute__antenna__violating__nets": nets,
            "detailedroute__antenna__violating__pins": pins}


def work_tree(root: Path, slow=("49.9743", "1.2942"), fast=("56.7682", "0.1108"),
              route: str = "", route_metrics: dict | None = None, items: int = 0) -> Path:
    reports = root / "reports" / flow.DESIGN
    logs = root / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(route)
    (logs / "5_2_route.json").write_text(json.dumps(route_metrics or metrics()))
    (reports / "6_drc.lyrdb").write_text(LYRDB.format(items="\n".join([ITEM] * items)))
    (root / "sta_slow.rpt").write_text(sta("slow", *slow))
    (root / "sta_fast.rpt").write_text(sta("fast", *fast))
    return root


def as_dict(values) -> dict:
    return dict(values)


# ---------------------------------------------------------------- routing

def test_route_drc_counts_the_report_and_its_metric():
    assert flow.route_drc("", metrics(0)) == 0
    assert flow.route_drc(ROUTE_DRC, metrics(2)) == 2
    assert flow.route_drc(ROUTE_DRC, metrics("2")) == 2


def test_route_drc_disagreement_or_damage_fails():
    with pytest.raises(FlowError):
        flow.route_drc(ROUTE_DRC, metrics(0))
    with pytest.raises(FlowError):
        flow.route_drc("", metrics(1))
    with pytest.raises(FlowError):
        flow.route_drc("", {})
    for bad in ("x", -1, 1.5, None, True):
        with pytest.raises(FlowError):
            flow.route_drc("", metrics(bad))


def test_antenna_adds_nets_and_pins():
    assert flow.antenna_violations(metrics(0, 2, 3)) == 5
    with pytest.raises(FlowError):
        flow.antenna_violations({"detailedroute__antenna__violating__nets": 0})


# ---------------------------------------------------------------- KLayout

def test_klayout_items_are_counted():
    assert flow.klayout_drc(LYRDB.format(items="")) == 0
    assert flow.klayout_drc(LYRDB.format(items="\n".join([ITEM] * 3))) == 3


def test_klayout_damaged_or_empty_deck_fails():
    with pytest.raises(FlowError):
        flow.klayout_drc(LYRDB.format(items="")[:200])
    with pytest.raises(FlowError):
        flow.klayout_drc("<report-database><categories/><items/></report-database>")
    with pytest.raises(FlowError):
        flow.klayout_drc("<report-database><categories><category/></categories></report-database>")


# ---------------------------------------------------------------- timing

def test_sta_known_values():
    got = flow.sta_report(sta("slow", "49.9743", "-0.0312"), "slow")
    assert got == {"setup": 49.9743, "hold": -0.0312, "drv": 0.0}


def test_sta_counts_violators():
    assert flow.sta_report(sta("fast", "1.0", "0.2", violators=VIOLATORS), "fast")["drv"] == 2


@pytest.mark.parametrize("text", [
    sta("slow", "INF", "0.1"),                               # no path timed
    sta("slow", "1.0", "nan"),
    sta("slow", "1.0", "0.1o"),
    sta("slow", "1.0", "0.1", end=False),                    # session stopped half-way
    sta("slow", "1.0", "0.1", check="Warning: There is 1 input port missing set_input_delay.\n"),
    sta("slow", "1.0", "0.1", violators="max slew\nPin Limit Slew Slack\n"),
    sta("fast", "1.0", "0.1"),                               # the other corner's report
    sta("slow", "1.0", "0.1").replace("worst slack min 0.1\n", ""),
    sta("slow", "1.0", "0.1").replace("worst slack min", "worst slack max"),
    sta("slow", "1.0", "0.1").replace("worst slack max 1.0", "worst slack max = 1.0"),
    sta("slow", "1.0", "0.1") + "== end\n",
    "",
])
def test_sta_damaged_or_undecided_fails(text):
    with pytest.raises(FlowError):
        flow.sta_report(text, "slow")


# ---------------------------------------------------------------- figures

def test_figures_known_answer(tmp_path):
    got = as_dict(flow.figures(work_tree(tmp_path)))
    assert got["violations"] == 0
    assert got["setup_slack_ns"] == pytest.approx(49.9743)
    assert got["hold_slack_ns"] == pytest.approx(0.1108)
    assert got["setup_slack_fast_ns"] == pytest.approx(56.7682)
    assert got["hold_slack_slow_ns"] == pytest.approx(1.2942)


@pytest.mark.parametrize("slow, fast", [
    (("3.0", "0.2"), ("5.0", "0.1")),
    (("5.0", "0.1"), ("3.0", "0.2")),
])
def test_figures_take_the_worse_corner_in_both_orders(tmp_path, slow, fast):
    got = as_dict(flow.figures(work_tree(tmp_path, slow=slow, fast=fast)))
    assert got["setup_slack_ns"] == pytest.approx(3.0)
    assert got["hold_slack_ns"] == pytest.approx(0.1)


def test_negative_slack_passes_through(tmp_path):
    got = as_dict(flow.figures(work_tree(tmp_path, slow=("-0.4", "0.3"), fast=("2.0", "-0.05"))))
    assert got["setup_slack_ns"] == pytest.approx(-0.4)
    assert got["hold_slack_ns"] == pytest.approx(-0.05)


def test_violations_add_up(tmp_path):
    tree = work_tree(tmp_path, route=ROUTE_DRC, route_metrics=metrics(2, 1, 0), items=3)
    (tree / "sta_fast.rpt").write_text(sta("fast", "1.0", "0.2", violators=VIOLATORS))
    got = as_dict(flow.figures(tree))
    assert (got["route_drc"], got["antenna_violations"], got["klayout_drc"],
            got["drv_violations"]) == (2, 1, 3, 2)
    assert got["violations"] == 8


@pytest.mark.parametrize("missing", [
    "reports/{d}/5_route_drc.rpt", "logs/{d}/5_2_route.json", "reports/{d}/6_drc.lyrdb",
    "sta_slow.rpt", "sta_fast.rpt",
])
def test_missing_report_fails(tmp_path, missing, capsys):
    tree = work_tree(tmp_path)
    (tree / missing.format(d=flow.DESIGN)).unlink()
    with pytest.raises(FlowError):
        flow.figures(tree)
    assert flow.main([str(tree)]) == 1
    assert " = " not in capsys.readouterr().out


def test_garbled_metrics_fail(tmp_path):
    tree = work_tree(tmp_path)
    (tree / "logs" / flow.DESIGN / "5_2_route.json").write_text('{"detailedroute__route')
    with pytest.raises(FlowError):
        flow.figures(tree)
    (tree / "logs" / flow.DESIGN / "5_2_route.json").write_text("[0]")
    with pytest.raises(FlowError):
        flow.figures(tree)


def test_main_prints_each_name_once(tmp_path, capsys):
    assert flow.main([str(work_tree(tmp_path))]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    assert {"violations", "setup_slack_ns", "hold_slack_ns"} <= set(names)
    assert "hold_slack_ns = 0.1108" in lines
