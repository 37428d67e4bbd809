# ---------------------------------------------------------------------------
# runner.py  signoff sim calls of the records, run and read back
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import hashlib
import math
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from lenkor.netlist import spice_number
from lenkor.spice_output import MeasureError

ROOT = Path(__file__).resolve().parents[1]

TIME_FORMAT = "%Y-%m-%dT%H:%M:%SZ"
TAIL_LINES  = 8

CELL   = re.compile(r"^\* (\w+)(?:, (extracted by .+))?$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RunError(Exception):
    pass


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def read_config(config: str | Path) -> list[dict]:
    """A configuration and the files it includes, in order."""
    texts = []
    pending = [Path(config)]
    while pending:
        path = pending.pop(0)
        if not (ROOT / path).is_file():
            raise RunError(f"{path} is missing")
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


def config_layouts(config: str | Path) -> dict[str, str]:
    cells = [cell for text in read_config(config) for cell in text.get("cell", [])]
    return {cell["name"]: cell["layout"] for cell in cells if cell.get("layout")}


def config_rows(config: str | Path) -> dict[str, dict]:
    return {row["name"]: row for text in read_config(config) for row in text.get("spec", [])}


def command_benches(config: str | Path) -> set[str]:
    return {bench["name"] for text in read_config(config) for bench in text.get("bench", []) if "command" in bench}


def corner_title(corner: dict) -> str:
    """A corner's conditions as signoff writes them in a deck's title."""
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    return ", ".join(words + [f"{key} {corner[key]}" for key in ("res", "cap") if key in corner])


# ---------------------------------------------------------------------------
# Calls
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Call:
    name: str
    config: str
    benches: tuple[str, ...]
    corners: tuple[str, ...]
    settings: tuple[tuple[str, str], ...] = ()
    held: tuple[tuple[str, str], ...] = ()
    cores: int | None = None
    labels: tuple[str, ...] = ()

    @property
    def jobs(self) -> int:
        return len(self.benches) * len(self.corners)

    def command(self, out: Path, cores: int | None = None) -> list[str]:
        words = ["signoff", "sim"]
        if cores:
            words += ["-j", str(cores)]
        words += ["--out", relative(out), self.config, *self.benches, "--corner", ",".join(self.corners)]
        for parameter, value in self.settings:
            words += ["--at", f"{parameter}={value}"]
        return words

    def folder(self, corner: str) -> str:
        # signoff names a run's folder after its corner and settings, with
        # every other character turned into an underscore.
        text = " ".join([corner, *(f"{parameter}={value}" for parameter, value in self.settings)])
        return re.sub(r"[^\w.+-]", "_", text)

    def deck_values(self) -> dict[str, str]:
        """Parameters that each deck of the call must set, and their values."""
        return dict(self.held) | dict(self.settings)


def call_cores(calls: list[Call], cores: int) -> tuple[int, dict[Call, int]]:
    """Calls run side by side, and the -j of each, so that together they keep to cores."""
    workers = max(1, min(len(calls), cores))
    share = max(1, cores // workers)
    return workers, {call: call.cores or max(1, min(call.jobs, share)) for call in calls}


def now() -> str:
    return datetime.now(timezone.utc).strftime(TIME_FORMAT)


def run_call(call: Call, runs: Path, cores: int | None, lock: threading.Lock) -> int:
    """One call into runs/NAME, with its log, start time and exit status beside its folders."""
    out = Path(runs) / call.name
    out.parent.mkdir(parents=True, exist_ok=True)
    command = call.command(out, cores)

    # signoff refuses an --out folder holding files it did not write, so
    # the log waits beside the folder until the run ends.
    log = out.parent / f"{out.name}.log"
    started = now()
    with log.open("w") as stream:
        stream.write(f"$ {' '.join(command)}\n")
        stream.flush()
        try:
            status = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stream,
                                    stderr=subprocess.STDOUT).returncode
        except OSError as error:
            stream.write(f"{command[0]}: {error}\n")
            status = 127
    out.mkdir(parents=True, exist_ok=True)
    log.replace(out / "sim.log")
    (out / "started").write_text(f"{started}\n")
    (out / "status").write_text(f"{status}\n")

    with lock:
        print((out / "sim.log").read_text(errors="replace"), end="", flush=True)
    return status


def run_calls(calls: list[Call], runs: Path, cores: int) -> None:
    if Path(runs).exists():
        shutil.rmtree(runs)
    Path(runs).mkdir(parents=True)
    workers, shares = call_cores(calls, cores)
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda call: run_call(call, runs, shares[call], lock), calls))


# ---------------------------------------------------------------------------
# Run folders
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
    """A call's log, its first line the command it ran."""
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

    def text(self, layouts: dict[str, str] | None = None) -> str:
        return ", ".join(f"{name} {source}" for name, source in self.described(layouts).items())


def run_cells(folder: Path) -> Cells:
    """Cells that a run simulated, each extracted or schematic, from its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise RunError(f"{relative(path)} is missing")
    data = path.read_bytes()
    lines = data.decode("latin-1").splitlines()
    defined = {match[1].lower() for match in map(SUBCKT.match, lines) if match}

    sources = {}
    for line in lines[1:]:
        match = CELL.match(line.strip())
        if match and match[1].lower() in defined:
            sources[match[1]] = match[2] or "from its schematic"
    if not sources:
        raise RunError(f"{relative(path)} names no cell in its header")
    return Cells(sources, hashlib.sha256(data).hexdigest())


@dataclass
class TableRow:
    about: str
    limit: str
    worst: str
    unit: str
    status: str
    line: str


def read_table(path: Path) -> list[TableRow]:
    """The rows of the table that signoff leaves for datasheets."""
    if not path.is_file():
        raise RunError(f"{relative(path)} is missing, so the call's rows were never judged")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines()[2:], start=3):
        if not line.strip():
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise RunError(f"{relative(path)}, line {number}: cannot read the row '{line.strip()[:60]}'")
        rows.append(TableRow(cells[0], cells[1], cells[2], cells[3], cells[7], line))
    return rows


def binds(row: TableRow) -> bool:
    return not row.status.startswith("met") and "(stretch)" not in row.status


@dataclass
class BenchRun:
    bench: str
    corner: str
    folder: Path
    figures: dict[str, str] = field(default_factory=dict)
    values: dict[str, float] = field(default_factory=dict)
    cells: Cells | None = None
    tail: list[str] = field(default_factory=list)
    tail_path: Path | None = None
    failures: list[str] = field(default_factory=list)


@dataclass
class CallRun:
    call: Call
    out: Path
    log: Log | None = None
    started: str = ""
    status: int | None = None
    rows: list[TableRow] | None = None
    missed: list[str] | None = None
    benches: dict[tuple[str, str], BenchRun] = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)

    @property
    def failed(self) -> bool:
        return bool(self.failures) or any(run.failures for run in self.benches.values())

    def bench(self, bench: str, corner: str | None = None) -> BenchRun | None:
        return self.benches.get((bench, corner or self.call.corners[0]))

    def value(self, figure: str, corner: str | None = None) -> float | None:
        """A figure given as BENCH.NAME, or None where its run did not complete."""
        bench, name = figure.split(".")
        run = self.bench(bench, corner)
        if self.failures or run is None or run.failures:
            return None
        return run.values.get(name)

    def text(self, figure: str, corner: str | None = None) -> str:
        """A figure as its post script printed it, or none where it was not read."""
        bench, name = figure.split(".")
        run = self.bench(bench, corner)
        return run.figures[name] if run and name in run.values else "none"


@dataclass
class Reading:
    """What a record needs from its configuration to read its calls."""
    titles: dict[str, str]
    rows: dict[str, tuple[str, bool]]
    commands: set[str]
    notes: tuple[str, ...] = ()
    figures: dict[str, tuple[str, ...]] = field(default_factory=dict)

    @classmethod
    def of(cls, config: str, notes: tuple[str, ...] = (), figures: dict | None = None) -> "Reading":
        rows = {row.get("about", name): (name, row.get("corners") == ["tt"])
                for name, row in config_rows(config).items()}
        titles = {corner["name"]: corner_title(corner) for corner in config_corners(config)}
        return cls(titles, rows, command_benches(config), notes, figures or {})


def _deck_value(lines: list[str], parameter: str) -> str | None:
    """The value that the deck sets last, which is the one ngspice uses."""
    line = re.compile(rf"^\.param\s+{parameter}\s*=\s*(\S+)", re.I)
    values = [match[1] for match in map(line.match, lines) if match]
    return values[-1] if values else None


def _check_deck(call: Call, run: BenchRun, reading: Reading) -> None:
    deck = run.folder / "run.sp"
    if not deck.is_file():
        run.failures.append(f"{relative(deck)} is missing, so the conditions it ran at are not known")
        return
    lines = deck.read_text(errors="replace").splitlines()
    title = lines[0].lstrip("* ").strip() if lines else ""
    if title != f"run at {reading.titles.get(run.corner)}":
        run.failures.append(f"{relative(deck)} is titled '{title[:60]}', not a run at {run.corner}")

    for parameter, value in call.deck_values().items():
        found = _deck_value(lines, parameter)
        if found is None:
            run.failures.append(f"{relative(deck)} sets no {parameter}")
            continue
        try:
            if spice_number(found, parameter)[0] != spice_number(value, parameter)[0]:
                run.failures.append(f"{relative(deck)} sets {parameter} to {found}, not {value}")
        except MeasureError as error:
            run.failures.append(f"{relative(deck)}: {error}")


def read_post(path: Path) -> tuple[dict[str, str], list[str]]:
    """A post script's figures as printed, and its other lines."""
    figures, others = {}, []
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = match[2]
        elif line.strip():
            others.append(line.strip())
    return figures, others


def read_bench(call: Call, out: Path, bench: str, corner: str, reading: Reading) -> BenchRun:
    """A bench's figures and netlist from its run folder, or what stopped it."""
    run = BenchRun(bench, corner, Path(out) / "spec" / bench / call.folder(corner))
    if not run.folder.is_dir():
        run.failures.append(f"{relative(run.folder)} is missing, so the bench never ran")
        return run
    try:
        run.cells = run_cells(run.folder)
    except RunError as error:
        run.failures.append(f"netlist unknown: {error}")

    if bench in reading.commands:
        run.tail_path = run.folder / "command.log"
        try:
            run.tail = read_tail(run.tail_path)
        except RunError as error:
            run.failures.append(f"{error}, so the command never ran")
        return run

    run.tail_path = run.folder / "run.log"
    try:
        run.tail = read_tail(run.tail_path)
    except RunError as error:
        run.failures.append(f"{error}, so the deck never ran")
    _check_deck(call, run, reading)

    # A deck that fails leaves no post.log, and a post that fails leaves its complaint there.
    post = run.folder / "post.log"
    if not post.is_file():
        run.failures.append(f"{relative(post)} is missing, so the post script never ran")
        return run
    run.figures, others = read_post(post)
    run.failures += [f"{relative(post)} reads '{line}'" for line in others
                     if not any(line.startswith(note) for note in reading.notes)]
    if not run.figures:
        run.failures.append(f"{relative(post)} holds no figure")

    for name, text in run.figures.items():
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            run.values[name] = value
        else:
            run.failures.append(f"{relative(post)} gives {name} as '{text}', not a number")
    absent = [name for name in reading.figures.get(bench, ()) if name not in run.figures]
    if absent and run.figures:
        run.failures.append(f"{relative(post)} gives no {', '.join(absent)}")
    return run


def read_call(call: Call, runs: Path, reading: Reading) -> CallRun:
    """A call's log, status, rows and bench runs, as run_call left them."""
    result = CallRun(call, Path(runs) / call.name)
    try:
        result.log = read_log(result.out / "sim.log")
    except RunError as error:
        result.failures.append(f"{error}, so the call was never made")
        result.benches = {(bench, corner): BenchRun(bench, corner, result.out / "spec" / bench / call.folder(corner))
                          for bench in call.benches for corner in call.corners}
        return result

    try:
        result.started = read_text(result.out / "started", "start time")
        datetime.strptime(result.started, TIME_FORMAT)
    except RunError as error:
        result.failures.append(str(error))
    except ValueError:
        result.failures.append(f"{relative(result.out / 'started')} holds '{result.started[:30]}', not a UTC time")
        result.started = ""
    try:
        result.status = read_status(result.out / "status")
    except RunError as error:
        result.failures.append(str(error))

    # A row set at typical alone binds nothing at another corner.
    try:
        result.rows = read_table(result.out / "spec" / "table.md")
        result.missed = []
        for row in filter(binds, result.rows):
            name, typical_only = reading.rows.get(row.about, (row.about, False))
            result.missed.append(f"{name}*" if typical_only and call.corners != ("tt",) else name)
    except RunError as error:
        result.failures.append(str(error))
    if result.status and result.missed == []:
        result.failures.append(f"signoff sim exited with status {result.status} with no row missed")

    for bench in call.benches:
        for corner in call.corners:
            result.benches[bench, corner] = read_bench(call, result.out, bench, corner, reading)
    return result


def compare_figures(results: list[CallRun]) -> None:
    """A figure that a bench gave in some calls and not in others is missing there."""
    given: dict[str, set[str]] = {}
    for result in results:
        for run in result.benches.values():
            given.setdefault(run.bench, set()).update(run.figures)
    for result in results:
        for run in result.benches.values():
            absent = sorted(given[run.bench] - set(run.figures))
            if absent and run.figures:
                run.failures.append(f"{relative(run.folder / 'post.log')} gives no {', '.join(absent)}, "
                                    "which other calls give")


def read_text(path: Path, what: str) -> str:
    if not path.is_file():
        raise RunError(f"{relative(path)} is missing, so the call's {what} is not known")
    text = path.read_text(errors="replace").strip()
    if not text:
        raise RunError(f"{relative(path)} is empty, so the call's {what} is not known")
    return text


def read_status(path: Path) -> int:
    text = read_text(path, "exit status")
    try:
        return int(text)
    except ValueError:
        raise RunError(f"{relative(path)} holds '{text[:20]}', not an exit status") from None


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


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    from lenkor.records import RECORDS

    parser = argparse.ArgumentParser(prog="python3 -m lenkor.runner",
                                     description="Run a record's signoff sim calls and write its record.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("-j", dest="cores", type=int, default=1, help="cores that the calls share")
    parser.add_argument("--runs", help="folder of the calls (default: build/RECORD)")
    parser.add_argument("--output", help="the record written (default: the record's own)")
    parser.add_argument("--list", action="store_true", help="print the calls' commands and stop")
    parser.add_argument("--write", action="store_true", help="write the record from the calls already run")
    arguments = parser.parse_args(argv)
    if arguments.cores < 1:
        parser.error("-j takes one core or more")

    record = RECORDS[arguments.record]
    runs = ROOT / (arguments.runs or f"build/{record.name}")
    try:
        calls = record.calls()
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        complain(record.name, str(error))
        return 1
    if arguments.list:
        _, shares = call_cores(calls, arguments.cores)
        print("\n".join(" ".join(call.command(runs / call.name, shares[call])) for call in calls))
        return 0
    if not arguments.write:
        run_calls(calls, runs, arguments.cores)
    return record.write(calls, runs, ROOT / arguments.output if arguments.output else None)


if __name__ == "__main__":
    sys.exit(main())
