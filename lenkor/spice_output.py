# ---------------------------------------------------------------------------
# spice_output.py  ngspice runs and their raw files
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure cannot be trusted. Figures already valid travel along."""

    def __init__(self, message: str, figures: dict[str, float] | None = None):
        super().__init__(message)
        self.figures = dict(figures or {})


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

NUMBER  = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
SPECIAL = {"nan": math.nan, "+nan": math.nan, "-nan": math.nan,
           "inf": math.inf, "+inf": math.inf, "-inf": -math.inf}


@dataclass
class Plot:
    source: str
    title: str
    name: str
    is_complex: bool
    names: list[str]
    values: dict[str, np.ndarray]

    def find(self, name: str) -> str | None:
        name = name.lower()
        for candidate in (name, f"v({name})", f"i({name})"):
            if candidate in self.values:
                return candidate
        return None

    def vector(self, name: str) -> np.ndarray:
        """Named vector, checked to be finite at every point."""
        found = self.find(name)
        if found is None:
            raise MeasureError(f"{self.source} has no vector '{name}'")
        values = self.values[found]
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"{self.source}: vector '{found}' holds NaN or inf "
                               f"at point {bad[0]} ({bad.size} points in all)")
        return values

    def real(self, name: str) -> np.ndarray:
        return np.real(self.vector(name)).astype(float)


def _number(text: str, source: str, line: int) -> float:
    if NUMBER.fullmatch(text):
        return float(text)
    special = SPECIAL.get(text.lower())
    if special is None:
        raise MeasureError(f"{source}, line {line}: garbled number '{text}'")
    return special


def _parse_plot(lines: list[str], position: int, source: str) -> tuple[Plot, int]:
    # header
    header: dict[str, str] = {}
    first = position
    while True:
        if position >= len(lines):
            raise MeasureError(f"{source} is truncated inside the header")
        line = lines[position]
        position += 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise MeasureError(f"{source}, line {position}: unexpected text '{line.strip()[:40]}'")
        if position - 1 == first and key != "title":
            raise MeasureError(f"{source}, line {position}: expected 'Title:', found '{line.strip()[:40]}'")
        if key == "variables":
            break
        if key in ("values", "binary"):
            raise MeasureError(f"{source}, line {position}: no variable list before the values")
        header[key] = value.strip()

    for key in ("flags", "no. variables", "no. points"):
        if key not in header:
            raise MeasureError(f"{source}: header has no '{key}' line")
    flags = header["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise MeasureError(f"{source}: unknown flags '{header['flags']}'")
    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except ValueError:
        raise MeasureError(f"{source}: garbled variable or point count in the header") from None
    if variable_count < 1 or point_count < 0:
        raise MeasureError(f"{source}: bad variable or point count in the header")

    # variables
    names: list[str] = []
    for index in range(variable_count):
        if position >= len(lines):
            raise MeasureError(f"{source} is truncated inside the variable list")
        fields = lines[position].split()
        position += 1
        if len(fields) < 3 or fields[0] != str(index):
            raise MeasureError(f"{source}, line {position}: bad variable line '{lines[position - 1].strip()}'")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise MeasureError(f"{source}: repeated variable names")

    while position < len(lines) and not lines[position].strip():
        position += 1
    marker = lines[position].strip().lower() if position < len(lines) else ""
    if marker.startswith("binary:"):
        raise MeasureError(f"{source} is a binary raw file, the benches must set filetype=ascii")
    if marker != "values:":
        raise MeasureError(f"{source}, line {position + 1}: expected 'Values:'")
    position += 1

    # values
    flat = np.empty((point_count, variable_count), dtype=complex if is_complex else float)
    for point in range(point_count):
        for variable in range(variable_count):
            while position < len(lines) and not lines[position].strip():
                position += 1
            if position >= len(lines):
                raise MeasureError(f"{source} is truncated: {point} of {point_count} points")
            fields = lines[position].split()
            position += 1
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise MeasureError(f"{source}, line {position}: expected point {point}, "
                                       f"found '{lines[position - 1].strip()[:40]}'")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise MeasureError(f"{source}, line {position}: expected one value, "
                                       f"found '{lines[position - 1].strip()[:40]}'")
                text = fields[0]
            if is_complex:
                parts = text.split(",")
                if len(parts) != 2:
                    raise MeasureError(f"{source}, line {position}: garbled complex value '{text}'")
                flat[point, variable] = complex(_number(parts[0], source, position),
                                                _number(parts[1], source, position))
            else:
                flat[point, variable] = _number(text, source, position)

    values = {name: flat[:, column].copy() for column, name in enumerate(names)}
    plot = Plot(source=source, title=header.get("title", ""), name=header.get("plotname", ""),
                is_complex=is_complex, names=names, values=values)
    return plot, position


def parse_raw(text: str, source: str = "raw file") -> list[Plot]:
    """Every plot of an ASCII raw file, in file order."""
    if not text.strip():
        raise MeasureError(f"{source} is empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{source} is truncated (its last line is cut)")
    lines = text.split("\n")
    plots = []
    position = 0
    while True:
        while position < len(lines) and not lines[position].strip():
            position += 1
        if position >= len(lines):
            return plots
        plot, position = _parse_plot(lines, position, source)
        plots.append(plot)


def read_raw(path: str | Path) -> list[Plot]:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return parse_raw(path.read_bytes().decode("latin-1"), str(path))


def read_plot(path: str | Path, names: list[str]) -> Plot:
    """First plot of the file holding every named vector."""
    plots = read_raw(path)
    for plot in plots:
        if all(plot.find(name) for name in names):
            return plot
    missing = [name for name in names if not plots[0].find(name)]
    raise MeasureError(f"{path} has no vector {', '.join(repr(name) for name in missing)}")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

SIMULATOR_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b|.*simulation\(s\) aborted|"
                             r".*timestep too small|.*unable to open input file)")


def run_deck(folder: Path, name: str, text: str, timeout: int = 600) -> str:
    """Run one deck in batch mode and return its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or SIMULATOR_ERROR.search(log):
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}), see {name}.log")
    return log
