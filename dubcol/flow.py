"""Figures of the logic's run through the stock OpenROAD flow (flow/flow.sh), from its reports."""
from __future__ import annotations

import json
import math
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

DESIGN = "sky130hd/dubcol_logic/base"
CORNERS = ("slow", "fast")
SECTIONS = ("worst slack", "check_setup", "violators", "end")


class FlowError(Exception):
    """A report that is missing, damaged or undecided."""


def _read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def _count(text: object, where: str) -> int:
    if isinstance(text, bool) or not isinstance(text, (int, str)):
        raise FlowError(f"{where}: '{text}' is not a count")
    if isinstance(text, str) and not re.fullmatch(r"\s*\d+\s*", text):
        raise FlowError(f"{where}: '{text.strip()[:40]}' is not a count")
    value = int(text)
    if value < 0:
        raise FlowError(f"{where}: {value} is not a count")
    return value


# ---- routing
def route_drc(report: str, metrics: dict) -> int:
    """Violations left by the detailed router: its report and its metric must agree."""
    listed = sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"the router's metrics hold no {key}")
    counted = _count(metrics[key], key)
    if listed != counted:
        raise FlowError(f"the router's report lists {listed} violations, its metric {counted}")
    return counted


def antenna_violations(metrics: dict) -> int:
    keys = ("detailedroute__antenna__violating__nets", "detailedroute__antenna__violating__pins")
    for key in keys:
        if key not in metrics:
            raise FlowError(f"the router's metrics hold no {key}")
    return sum(_count(metrics[key], key) for key in keys)


# ---- KLayout DRC
def klayout_drc(lyrdb: str) -> int:
    """Marker items in KLayout's report database; a deck that checked no rule is no result."""
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as exc:
        raise FlowError(f"KLayout's DRC report does not parse: {exc}") from exc
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise FlowError("KLayout's DRC report has no categories or no items")
    if len(categories.findall("category")) == 0:
        raise FlowError("KLayout's DRC report lists no rule")
    return len(items.findall("item"))


# ---- timing
def sta_report(text: str, corner: str) -> dict[str, float]:
    """Worst setup and hold slack (ns) and the count of slew, capacitance and fanout violators
    from one corner's report; any complaint of check_setup leaves the slack undecided."""
    sections: dict[str, list[str]] = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in sections:
                raise FlowError(f"{corner}: section '{current}' appears twice")
            sections[current] = []
        elif current is not None and line.strip():
            sections[current].append(line.strip())
    for name in SECTIONS:
        if name not in sections:
            raise FlowError(f"{corner}: the timing report has no '{name}' section")
    heads = [name for name in sections if name.startswith("corner ")]
    if len(heads) != 1 or heads[0].split()[1] != corner:
        raise FlowError(f"the timing report is not that of the {corner} corner")

    slack = {}
    for line in sections["worst slack"]:
        m = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if not m:
            raise FlowError(f"{corner}: unread line '{line[:60]}'")
        if m.group(1) in slack:
            raise FlowError(f"{corner}: worst slack {m.group(1)} printed twice")
        try:
            value = float(m.group(2))
        except ValueError as exc:
            raise FlowError(f"{corner}: worst slack {m.group(1)} is '{m.group(2)}'") from exc
        if not math.isfinite(value):
            raise FlowError(f"{corner}: worst slack {m.group(1)} is {m.group(2)}: no path timed")
        slack[m.group(1)] = value
    for kind in ("max", "min"):
        if kind not in slack:
            raise FlowError(f"{corner}: no worst slack {kind}")

    if sections["check_setup"]:
        raise FlowError(f"{corner}: check_setup: {' '.join(sections['check_setup'])[:120]}")
    if sections["end"]:
        raise FlowError(f"{corner}: text after the end marker")
    violators = sum(1 for line in sections["violators"] if "(VIOLATED)" in line)
    if sections["violators"] and violators == 0:
        raise FlowError(f"{corner}: violator lines that name no violation")
    return {"setup": slack["max"], "hold": slack["min"], "drv": float(violators)}


# ---- all figures
def figures(work: Path) -> list[tuple[str, float | int]]:
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    try:
        metrics = json.loads(_read(logs / "5_2_route.json"))
    except json.JSONDecodeError as exc:
        raise FlowError(f"the router's metrics do not parse: {exc}") from exc
    if not isinstance(metrics, dict):
        raise FlowError("the router's metrics are not a table")

    routed = route_drc(_read(reports / "5_route_drc.rpt"), metrics)
    antenna = antenna_violations(metrics)
    drc = klayout_drc(_read(reports / "6_drc.lyrdb"))
    timing = {c: sta_report(_read(work / f"sta_{c}.rpt"), c) for c in CORNERS}
    drv = int(sum(t["drv"] for t in timing.values()))

    out: list[tuple[str, float | int]] = [
        ("route_drc", routed),
        ("antenna_violations", antenna),
        ("klayout_drc", drc),
        ("drv_violations", drv),
        ("violations", routed + antenna + drc + drv),
    ]
    for c in CORNERS:
        out.append((f"setup_slack_{c}_ns", timing[c]["setup"]))
        out.append((f"hold_slack_{c}_ns", timing[c]["hold"]))
    out.append(("setup_slack_ns", min(timing[c]["setup"] for c in CORNERS)))
    out.append(("hold_slack_ns", min(timing[c]["hold"] for c in CORNERS)))
    return out


def main(argv: list[str]) -> int:
    work = Path(argv[0]) if argv else Path("build/flow")
    try:
        values = figures(work)
    except FlowError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
    runtime = work / "runtime.txt"
    if runtime.is_file():
        print(runtime.read_text().strip())
    for name, value in values:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
