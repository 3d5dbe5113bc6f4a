"""Strict reader of ngspice raw files: anything that does not parse raises RawError."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """The raw file is damaged, truncated or not what the measure expects."""


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    variables: list[str]
    data: dict[str, np.ndarray] = field(default_factory=dict)

    def __getitem__(self, key: str) -> np.ndarray:
        k = key.lower()
        if k not in self.data:
            raise RawError(f"plot '{self.name}' has no vector '{key}' (has: {', '.join(self.variables)})")
        return self.data[k]

    def __contains__(self, key: str) -> bool:
        return key.lower() in self.data

    @property
    def scale(self) -> np.ndarray:
        return self.data[self.variables[0]]


_HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points",
                "variables", "binary", "values", "option", "offset")


def _readline(buf: bytes, pos: int) -> tuple[str, int]:
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawError("raw file ends inside a header")
    try:
        line = buf[pos:end].decode("ascii")
    except UnicodeDecodeError as exc:
        raise RawError(f"raw header is not text at byte {pos}") from exc
    return line.rstrip("\r"), end + 1


def _parse_plot(buf: bytes, pos: int) -> tuple[Plot, int]:
    head: dict[str, str] = {}
    while True:
        line, pos = _readline(buf, pos)
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        key = key.strip().lower()
        if not sep or key not in _HEADER_KEYS:
            raise RawError(f"unexpected raw header line: {line[:60]!r}")
        head[key] = value.strip()
        if key == "variables":
            break
    for need in ("plotname", "flags", "no. variables", "no. points"):
        if need not in head:
            raise RawError(f"raw header lacks '{need}'")
    try:
        nvar = int(head["no. variables"])
        npts = int(head["no. points"])
    except ValueError as exc:
        raise RawError("raw header counts are not integers") from exc
    if nvar < 1 or npts < 1:
        raise RawError(f"raw plot is empty ({nvar} variables, {npts} points)")
    flags = head["flags"].lower().split()
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RawError(f"raw flags not understood: {head['flags']!r}")
    names: list[str] = []
    for i in range(nvar):
        line, pos = _readline(buf, pos)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(i):
            raise RawError(f"variable line {i} not understood: {line!r}")
        names.append(parts[1].lower())
    line, pos = _readline(buf, pos)
    mode = line.strip().lower()
    width = 2 if is_complex else 1
    if mode == "binary:":
        nbytes = 8 * width * nvar * npts
        if pos + nbytes > len(buf):
            raise RawError(f"raw data truncated: {len(buf) - pos} of {nbytes} bytes")
        arr = np.frombuffer(buf, dtype="<f8", count=width * nvar * npts, offset=pos).copy()
        pos += nbytes
        arr = arr.reshape(npts, nvar, width)
        cols = arr[..., 0] + 1j * arr[..., 1] if is_complex else arr[..., 0]
    elif mode == "values:":
        cols_list: list[list[complex | float]] = []
        for p in range(npts):
            row: list[complex | float] = []
            for v in range(nvar):
                line, pos = _readline(buf, pos)
                while not line.strip():
                    line, pos = _readline(buf, pos)
                parts = line.split()
                if v == 0:
                    if len(parts) != 2 or parts[0] != str(p):
                        raise RawError(f"ASCII point {p} not understood: {line!r}")
                    tok = parts[1]
                else:
                    if len(parts) != 1:
                        raise RawError(f"ASCII value not understood: {line!r}")
                    tok = parts[0]
                try:
                    if is_complex:
                        re_s, im_s = tok.split(",")
                        row.append(complex(float(re_s), float(im_s)))
                    else:
                        row.append(float(tok))
                except ValueError as exc:
                    raise RawError(f"ASCII value not a number: {tok!r}") from exc
            cols_list.append(row)
        cols = np.array(cols_list)
    else:
        raise RawError(f"expected 'Binary:' or 'Values:', found {line[:40]!r}")
    if not np.all(np.isfinite(cols)):
        raise RawError("raw data holds values that are not finite")
    plot = Plot(head.get("title", ""), head["plotname"], is_complex, names)
    for i, n in enumerate(names):
        col = cols[:, i]
        if is_complex and i == 0:
            col = col.real
        plot.data[n] = col
    return plot, pos


def read_raw(path: str | Path) -> list[Plot]:
    """All plots of a raw file, in order. Raises RawError on anything damaged."""
    p = Path(path)
    if not p.is_file():
        raise RawError(f"no raw file at {p}")
    buf = p.read_bytes()
    if not buf.startswith(b"Title:"):
        raise RawError(f"{p.name} does not start like an ngspice raw file")
    plots: list[Plot] = []
    pos = 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        plot, pos = _parse_plot(buf, pos)
        plots.append(plot)
    if not plots:
        raise RawError(f"{p.name} holds no plot")
    return plots


def write_raw(path: str | Path, plots: list[Plot], binary: bool = True) -> None:
    """Write plots in ngspice's raw format (used by the tests to make synthetic waveforms)."""
    out = bytearray()
    for plot in plots:
        npts = len(plot.data[plot.variables[0]])
        lines = [f"Title: {plot.title or 'synthetic'}", "Date: synthetic",
                 f"Plotname: {plot.name}", f"Flags: {'complex' if plot.complex else 'real'}",
                 f"No. Variables: {len(plot.variables)}", f"No. Points: {npts}", "Variables:"]
        for i, n in enumerate(plot.variables):
            kind = "time" if n == "time" else ("frequency" if n == "frequency" else "voltage")
            lines.append(f"\t{i}\t{n}\t{kind}")
        if binary:
            lines.append("Binary:")
            out += ("\n".join(lines) + "\n").encode()
            cols = [np.asarray(plot.data[n]) for n in plot.variables]
            if plot.complex:
                arr = np.zeros((npts, len(cols), 2))
                for i, c in enumerate(cols):
                    arr[:, i, 0] = np.real(c)
                    arr[:, i, 1] = np.imag(c)
            else:
                arr = np.stack([np.real(c) for c in cols], axis=1)
            out += arr.astype("<f8").tobytes()
        else:
            lines.append("Values:")
            for p in range(npts):
                for i, n in enumerate(plot.variables):
                    v = plot.data[n][p]
                    tok = f"{np.real(v):.15e},{np.imag(v):.15e}" if plot.complex else f"{float(v):.15e}"
                    lines.append(f" {p}\t{tok}" if i == 0 else f"\t{tok}")
                lines.append("")
            out += ("\n".join(lines) + "\n").encode()
    Path(path).write_bytes(bytes(out))
