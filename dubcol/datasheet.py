"""Writes doc/datasheet.md from a sign-off run: `python3 -m dubcol.datasheet [RUN] [--area W H]`.

RUN is the spec folder of a `signoff run signoff/dubcol.toml` (default build/signoff/dubcol/spec);
its table.md and values.csv give every row's figures. The block diagram is the README's, the
curves are doc/img/*.png (make plots, from the same run), the mismatch and crossing tables are
doc/mismatch.md and doc/crossings.md (outside CI, each names its own run). A missing file or row
ends the script with a non-zero exit and no datasheet.
"""
from __future__ import annotations

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "datasheet.md"
CONFIG = ROOT / "signoff" / "dubcol.toml"
LIMITS = ROOT / "signoff" / "dubcol.limits.toml"
CURVES = [
    ("column_tt.png", "Transfer of the 16 sums: the 31 vectors' levels against the ladder taps"),
    ("column_10m_tt.png", "The same at 10 MS/s"),
    ("cal_tt.png", "Calibration search after power-good"),
    ("loop_tt.png", "Loop gain and phase at the OUT-FB boundary"),
    ("settle_tt.png", "Settling after a full-scale word-line step"),
    ("trim_tt.png", "Trim DAC: offset against the signed code"),
    ("trim_drift_tt.png", "The trim code's worth at 0 C and 85 C"),
    ("layout.png", "Layout of the drawn core (dubcol_core)"),
]
PORTS = [
    ("VDD, VSS", "supply", "1.62 to 1.98 V; the read-out's power is drawn from VDD"),
    ("BL", "analog in", "bitline; held at REF by the TIA"),
    ("REF", "reference in", "0.4 V bitline reference (bench). It sinks the ladder's return of about 50 uA, "
     "and V_REF - V_SL must hold 0.2 V within about 2 % (4 mV)"),
    ("IBIAS", "current in", "10 uA into the core's bias (bench, at most 10 uA)"),
    ("IREF", "current in", "9.9 uA into the ladder's replica (bench, at most 10 uA). The thresholds follow "
     "IREF and the levels follow the cells' read current (V_REF - V_SL)/R_on, so the two must agree "
     "within about 2 %: an IREF 5 % low misreads codes"),
    ("CLK", "digital in", "read clock, 5 MHz (RATE low) or 10 MHz (RATE high); comparators strobe at its rising edge"),
    ("PG", "digital in", "power-good; low resets the logic; calibration starts after it rises"),
    ("RATE", "digital in", "static: low 5 MS/s, high 10 MS/s (noise-gain floor in, faster compensation); "
     "a change starts a retrim"),
    ("D1..D15", "digital out", "thermometer code, Q of each comparator, held from the strobe"),
    ("DONE", "digital out", "calibration over, code held, strobes of comparators 2..15 on"),
]
OPERATING = [
    ("Supply VDD", "1.62 to 1.98 V"),
    ("Temperature", "0 to 85 C"),
    ("Bitline reference REF", "0.4 V, sinking the ladder's return of about 50 uA"),
    ("Source lines SL (test column)", "0.2 V; V_REF - V_SL within about 2 % (4 mV)"),
    ("Ladder reference IREF", "9.9 uA, tracking the cells' read current (V_REF - V_SL)/R_on within about 2 %"),
    ("Read rate", "5 MS/s (CLK 5 MHz, RATE low) or 10 MS/s (CLK 10 MHz, RATE high)"),
    ("Corners of the sign-off run", "tt 1.80 V 27 C; ss 1.62 V 0 C and 85 C; ff 1.98 V 0 C and 85 C, "
     "resistors and capacitors at their high (ss) and low (ff) corners"),
]


class DatasheetError(RuntimeError):
    pass


def rows_of(*files: Path) -> dict[str, dict]:
    """name -> row of the configuration and the locked limits."""
    rows: dict[str, dict] = {}
    for f in files:
        for r in tomllib.loads(f.read_text()).get("spec", []):
            rows[r["name"]] = r
    return rows


def read_table(path: Path) -> list[list[str]]:
    """The rows of signoff's table.md (header dropped)."""
    lines = [ln for ln in path.read_text().splitlines() if ln.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table")
    return [[c.strip() for c in ln.strip("|").split("|")] for ln in lines[2:]]


def read_values(path: Path) -> dict[str, list[dict[str, str]]]:
    out: dict[str, list[dict[str, str]]] = {}
    with path.open() as fh:
        for rec in csv.DictReader(fh):
            out.setdefault(rec["row"], []).append(rec)
    if not out:
        raise DatasheetError(f"{path}: no values")
    return out


def view_of(run: Path, bench: str) -> str:
    """The view a bench simulated: the extracted core where its cells came from the layout."""
    if bench in ("rtl", "flow"):
        return "RTL in Icarus" if bench == "rtl" else "routed logic"
    if bench in ("model", "model_dac", "model_mc"):
        return "model"
    folders = sorted(d for d in (run / bench).glob("*") if d.is_dir())
    if not folders:
        raise DatasheetError(f"no run folder of bench {bench} in {run}")
    cells = folders[0] / "cells.spice"
    if not cells.exists():
        return "schematic"
    return "extracted core" if "extracted by Magic" in cells.read_text()[:4000] else "schematic"


def diagram() -> str:
    m = re.search(r"```\n(.*?)```", (ROOT / "README.md").read_text(), re.S)
    if not m:
        raise DatasheetError("README.md has no block diagram")
    return "```\n" + m.group(1) + "```"


def section_table(path: Path, heading: str) -> str:
    """The first markdown table of a doc file, with the paragraph before it."""
    text = path.read_text()
    m = re.search(r"((?:^[^|\n].*\n)*)\n?((?:^\|.*\n)+)", text, re.M)
    if not m:
        raise DatasheetError(f"{path}: no table")
    return f"### {heading}\n\nFrom {path.relative_to(ROOT)}:\n\n{m.group(2)}"


def results(run: Path, rows: dict[str, dict]) -> str:
    table = read_table(run / "table.md")
    values = read_values(run / "values.csv")
    by_about = {r.get("about", ""): name for name, r in rows.items()}
    lines = ["| Row | Limit | Worst | Unit | Where | View | Status |", "|---|---|---|---|---|---|---|"]
    for cells in table:
        about, limit, worst, unit, where, _least, _greatest, status = cells
        name = by_about.get(about)
        if name is None:
            raise DatasheetError(f"table row not in the configuration: {about[:60]}")
        bench = rows[name]["figure"].split(".")[0]
        view = view_of(run, bench) if name in values else "-"
        status = status.replace(" on the schematic", "")
        lines.append(f"| {about} | {limit} | {worst} | {unit} | {where} | {view} | {status} |")
    return "\n".join(lines)


def figure(values: dict[str, list[dict[str, str]]], row: str, where: str = "tt") -> str:
    for rec in values.get(row, []):
        if rec["where"] == where:
            return f"{float(rec['value']):.4g} {rec['unit']}"
    raise DatasheetError(f"values.csv has no {row} at {where}")


def energy(values: dict[str, list[dict[str, str]]], row: str, period: float) -> str:
    """Energy of one read at tt: the row's power times the read period."""
    for rec in values.get(row, []):
        if rec["where"] == "tt":
            return f"{float(rec['value']) * 1e-3 * period * 1e12:.0f} pJ"
    raise DatasheetError(f"values.csv has no {row} at tt")


def side_by_side(run: Path, schematic: Path, rows: dict[str, dict]) -> str:
    """The rows that the schematic-view run holds, extracted core and schematic core per corner."""
    ext = read_values(run / "values.csv")
    sch = read_values(schematic / "values.csv")
    lines = ["| Row | Corner | Extracted core | Schematic core | Unit |", "|---|---|---|---|---|"]
    for name in sorted(sch):
        if name not in ext:
            continue
        e = {r["where"]: float(r["value"]) for r in ext[name]}
        for r in sch[name]:
            if r["where"] in e:
                lines.append(f"| {rows[name].get('about', name)} | {r['where']} | {e[r['where']]:.4g} | "
                             f"{float(r['value']):.4g} | {r['unit']} |")
    if len(lines) == 2:
        raise DatasheetError(f"{schematic}: no row in common with {run}")
    return "\n".join(lines)


def build(run: Path, area: tuple[float, float] | None, source: str = "") -> str:
    rows = rows_of(LIMITS, CONFIG)
    values = read_values(run / "values.csv")
    parts = [
        "# dubcol datasheet",
        "",
        "Generated by dubcol/datasheet.py (make datasheet) from the sign-off run in "
        f"{run.relative_to(ROOT) if run.is_relative_to(ROOT) else run}"
        f"{' (' + source + ')' if source else ''}; edit the generator, not this file.",
        "",
        "dubcol is the self-trimming read-out of one 15-row 1T1R ReRAM compute-in-memory column on "
        "SKY130: a two-stage Miller TIA holds the bitline at 0.4 V, fifteen comparators on a "
        "res_high_po ladder give a 16-level thermometer code at 5 MS/s or, with RATE high, at "
        "10 MS/s, and a SystemVerilog "
        "successive-approximation search trims the TIA's offset at power-up with the noise gain "
        "raised about tenfold.",
        "",
        "## Block diagram",
        "",
        diagram(),
        "",
        "## Interface",
        "",
        "| Port | Kind | Level and use |",
        "|---|---|---|",
        *[f"| {p} | {k} | {u} |" for p, k, u in PORTS],
        "",
        "Timing: the supply and references ramp from zero; PG rises; the logic synchronises PG (two "
        "CLK falling edges), closes CAL and runs the search, one trim bit every two periods; then "
        "CAL opens, the code is held and DONE rises, "
        f"{figure(values, 'cal_time')} after PG at tt (row cal_time for every corner). From DONE "
        "on, each CLK rising edge strobes the 15 comparators; D1..D15 hold the code until the next "
        "strobe and are read at the falling edge. Word lines change 30 ns after a strobe at 5 MS/s and "
        "15 ns after it at 10 MS/s.",
        "",
        "Switching rates: set RATE and the clock together. The logic takes the new RATE through two "
        "flip-flops and starts a retrim, so the code held is always one found at the present rate: "
        "BUSY rises and VALID falls at the next CLK falling edge, and DONE returns within 4 us (16 "
        "search periods of 200 ns, which the logic keeps at either clock). A change during a search "
        "leaves a retrim pending, which starts when that search ends. Reads during a search are "
        "refused, never wrong; the word lines must be off until DONE.",
        "",
        "## Operating conditions",
        "",
        "| Condition | Range |",
        "|---|---|",
        *[f"| {c} | {r} |" for c, r in OPERATING],
        "",
        "## Results",
        "",
        "Every row of the sign-off configuration, worst figure over the corners (and mismatch "
        "samples where a row has them). View: the extracted core is simulated with the other "
        "blocks as schematics; rows without a figure are open in signoff/pending. The noise rows "
        "are estimates from .noise: ngspice has no periodic noise analysis, and the clocked latch "
        "is not in them.",
        "",
        results(run, rows),
        "",
        f"Power at tt, full scale: {figure(values, 'power')} at 5 MS/s (row power) and "
        f"{figure(values, 'power_10msps')} at 10 MS/s (row power_10msps); the energy of one read is "
        f"{energy(values, 'power', 200e-9)} and {energy(values, 'power_10msps', 100e-9)}.",
        "",
        "### Extracted and schematic core side by side",
        "",
        "The loop bench once more with the core's schematic (the last step of make signoff, "
        "build/signoff/schematic-loop):",
        "",
        side_by_side(run, run.parents[1] / "schematic-loop" / "spec", rows),
    ]
    if area:
        parts += ["", f"Area of the drawn core: {area[0]:.1f} x {area[1]:.1f} um "
                  f"({area[0] * area[1] / 1e6:.4f} mm2, build/gds/dubcol_core.gds)."]
    parts += ["", "## Mismatch and crossings (outside CI)", ""]
    parts.append(section_table(ROOT / "doc" / "mismatch.md", "Whole column over mismatch (make mc-column)"))
    parts.append("")
    parts.append(section_table(ROOT / "doc" / "crossings.md", "Crossings of the ranges (make crossings)"))
    parts += ["", "## Curves", "", "Each curve names its run in its bottom line (make plots, from the "
              "same sign-off run).", ""]
    for png, title in CURVES:
        if not (ROOT / "doc" / "img" / png).exists():
            raise DatasheetError(f"doc/img/{png} is missing (make plots, make layout-png)")
        parts += [f"### {title}", "", f"![{title}](img/{png})", ""]
    return "\n".join(parts) + "\n"


def main(argv: list[str]) -> int:
    area = None
    if "--area" in argv:
        i = argv.index("--area")
        area = (float(argv[i + 1]), float(argv[i + 2]))
        argv = argv[:i] + argv[i + 3:]
    source = ""
    if "--source" in argv:
        i = argv.index("--source")
        source = argv[i + 1]
        argv = argv[:i] + argv[i + 2:]
    run = Path(argv[0]).resolve() if argv else ROOT / "build" / "signoff" / "dubcol" / "spec"
    try:
        text = build(run, area, source)
    except (DatasheetError, OSError, KeyError, ValueError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    OUT.write_text(text)
    print(f"datasheet: {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
