# ---------------------------------------------------------------------------
# runs.py  Run folders, logs and configurations read for records
# ---------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CELL   = re.compile(r"^\* (\w+)(?:, (extracted by .+))?$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
FIGURE = re.compile(r"^(\w+) = (\S+)$")

TAIL_LINES = 8


class RunError(Exception):
    pass


# ---------------------------------------------------------------------------
# Logs of make
# ---------------------------------------------------------------------------

@dataclass
class Log:
    path: Path
    command: str
    lines: list[str]

    def tail(self, count: int = TAIL_LINES) -> list[str]:
        """The last lines, blank ones at the end dropped."""
        lines = list(self.lines)
        while lines and not lines[-1].strip():
            lines.pop()
        return lines[-count:]


def read_log(path: Path) -> Log:
    """A log that make wrote, its first line the command it ran."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{relative(path)} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("$ "):
        raise RunError(f"{relative(path)} does not begin with the command it logs")
    return Log(path, lines[0][2:], lines)


def read_tail(path: Path, count: int = TAIL_LINES) -> list[str]:
    """The last lines of a tool's log, blank ones at the end dropped."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{relative(path)} is missing")
    return Log(path, "", path.read_text(errors="replace").splitlines()).tail(count)


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

@dataclass
class Cells:
    sources: dict[str, str]
    sha256: str

    def described(self, layouts: dict[str, str] | None = None) -> dict[str, str]:
        """Each cell's netlist, an extracted one with the layout it came from."""
        found = {}
        for name, source in self.sources.items():
            if source.startswith("extracted") and name in (layouts or {}):
                source += f" from {layouts[name]}"
            found[name] = source
        return found


def run_folder(out: Path, bench: str, corner: str) -> Path:
    """Where signoff sim --out OUT ran the bench at the corner."""
    return Path(out) / "spec" / bench / corner


def run_cells(folder: Path) -> Cells:
    """Cells that a run simulated, each extracted or schematic, from its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    data = path.read_bytes()
    lines = data.decode("latin-1").splitlines()
    defined = {match[1].lower() for match in map(SUBCKT.match, lines) if match}

    sources = {}
    for line in lines[1:]:
        match = CELL.match(line.strip())
        if match and match[1].lower() in defined:
            sources[match[1]] = match[2] or "from its schematic"
    if not sources:
        raise RunError(f"{path} names no cell in its header")
    return Cells(sources, hashlib.sha256(data).hexdigest())


@dataclass
class PostOutput:
    path: Path
    figures: dict[str, str]
    other: list[str]


def read_post(folder: Path) -> PostOutput:
    """Figures that a bench's post script printed into its post.log, as printed, and its other lines."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise RunError(f"{relative(path)} is missing")
    figures, other = {}, []
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = match[2]
        elif line.strip():
            other.append(line.rstrip())
    return PostOutput(path, figures, other)


def table_line(table: Path, about: str) -> str | None:
    """The line of a row table that signoff left for datasheets, found by the row's about text."""
    table = Path(table)
    if not table.is_file():
        raise RunError(f"{relative(table)} is missing")
    for line in table.read_text(errors="replace").splitlines():
        cells = line.strip().strip("|").split("|")
        if cells and cells[0].strip() == about:
            return line
    return None


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def read_config(config: str | Path) -> list[dict]:
    """A configuration and the files it includes, in order."""
    texts = []
    pending = [Path(config)]
    while pending:
        path = pending.pop(0)
        text = tomllib.loads((ROOT / path).read_text())
        texts.append(text)
        included = text.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
    return texts


def config_corners(config: str | Path) -> list[dict]:
    corners = [corner for text in read_config(config) for corner in text.get("corner", [])]
    if not corners:
        raise RunError(f"{config} and its included files define no corner")
    return corners


def config_cells(config: str | Path) -> dict[str, dict]:
    return {cell["name"]: cell for text in read_config(config) for cell in text.get("cell", [])}


def config_layouts(config: str | Path) -> dict[str, str]:
    return {name: cell["layout"] for name, cell in config_cells(config).items() if cell.get("layout")}


def row_about(config: str | Path, name: str) -> str:
    for text in read_config(config):
        for row in text.get("spec", []):
            if row["name"] == name:
                return row.get("about", name)
    raise RunError(f"{config} and its included files have no row {name}")


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def read_text(path: Path, what: str) -> str:
    if not path.is_file():
        raise RunError(f"{relative(path)} is missing, so the run's {what} is not known")
    text = path.read_text(errors="replace").strip()
    if not text:
        raise RunError(f"{relative(path)} is empty, so the run's {what} is not known")
    return text


def read_status(path: Path) -> int:
    text = read_text(path, "exit status")
    try:
        return int(text)
    except ValueError:
        raise RunError(f"{relative(path)} holds '{text[:20]}', not an exit status") from None


def prose(text: str) -> list[str]:
    # A number keeps its unit on the same line.
    joined = re.sub(r"(\d) (?=[A-Za-z]+\b)", "\\1\x00", text)
    lines = textwrap.wrap(joined, 78, break_on_hyphens=False, break_long_words=False)
    return [line.replace("\x00", " ") for line in lines] + [""]


def quoted(lines: list[str]) -> list[str]:
    return ["::", "", *(f"   {line}" if line.strip() else "" for line in lines), ""]


def generated_document(name: str, description: str, generator: str, target: str, title: str,
                       body: list[str]) -> str:
    """A record's text: banner, the note on its generator, title and body."""
    rule = ".. " + "-" * 75
    note = textwrap.wrap(f"This file is generated by {generator} from {target}. Edit the generator, "
                         "not this file.", 72, initial_indent=".. ", subsequent_indent="   ")
    lines = [rule, f".. {name}  {description}", rule, "", *note, "", title, "=" * len(title), "", *body]
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def rst_table(header: list[str], body: list[list[str]]) -> list[str]:
    """A simple reStructuredText table, each column as wide as its widest cell."""
    widths = [max(len(row[column]) for row in [header, *body]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    return lines + [rule]


# ---------------------------------------------------------------------------
# Messages
# ---------------------------------------------------------------------------

def relative(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def complain(what: str, message: str) -> None:
    print(f"{what}: {message}", file=sys.stderr, flush=True)
