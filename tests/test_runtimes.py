"""The simulation-cost table: deck benches from run.sp, command benches from command.log.cmd."""
from __future__ import annotations

import os

from dubcol import runtimes


def _file(path, mtime):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (mtime, mtime))


def test_deck_and_command_benches(tmp_path):
    _file(tmp_path / "trim" / "tt" / "run.sp", 1000.0)
    _file(tmp_path / "trim" / "tt" / "run.log", 1030.0)
    _file(tmp_path / "model" / "tt" / "command.log.cmd", 2000.0)
    _file(tmp_path / "model" / "tt" / "core.sp", 2001.0)
    _file(tmp_path / "model" / "tt" / "command.log", 2120.0)
    rows = {name: (n, mean) for name, n, mean, _, _ in runtimes.table(tmp_path)}
    assert rows == {"model": (1, 120.0), "trim": (1, 30.0)}


def test_folder_without_a_start_is_left_out(tmp_path):
    _file(tmp_path / "odd" / "tt" / "notes.txt", 10.0)
    assert runtimes.table(tmp_path) == []
