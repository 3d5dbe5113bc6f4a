from __future__ import annotations

import pytest

from dubcol import datasheet


def test_missing_run_fails(tmp_path, capsys):
    assert datasheet.main([str(tmp_path)]) == 1
    assert "datasheet:" in capsys.readouterr().err


def test_table_rows(tmp_path):
    f = tmp_path / "table.md"
    f.write_text("| Row | Limit |\n|---|---|\n| a | at most 1 |\n| b | at least 2 |\n")
    assert datasheet.read_table(f) == [["a", "at most 1"], ["b", "at least 2"]]


def test_empty_table_fails(tmp_path):
    f = tmp_path / "table.md"
    f.write_text("no table here\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(f)


def test_side_by_side_needs_a_common_row(tmp_path):
    for name, row in (("ext", "pm_all_rows"), ("sch", "other")):
        d = tmp_path / name
        d.mkdir()
        (d / "values.csv").write_text(f"row,where,value,unit,netlist\n{row},tt,1.0,deg,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="no row in common"):
        datasheet.side_by_side(tmp_path / "ext", tmp_path / "sch", {})
