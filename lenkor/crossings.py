# ---------------------------------------------------------------------------
# crossings.py  Crossings record written from the sign-off runs
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[1]
CONFIG      = Path("crossings/lenkor_crossings.toml")
LIMITS      = Path("signoff/lenkor.limits.toml")
MAIN_CONFIG = Path("signoff/lenkor.toml")
OUTPUT      = Path("doc/crossings.rst")
BENCHES     = ("sp", "noise", "bias")

RUN_LINE  = re.compile(r"^(\w[\w-]*) (\w+): (.*)$")
FIGURE    = re.compile(r"^(\w+)=(\S+)$")
PRINTED   = re.compile(r"^(\w+) = (\S+)$")
SEE       = re.compile(r";\s*see (\S+)$")
NETLIST   = re.compile(r"^Not a sign-off\. (.*?);")


class RecordError(Exception):
    pass


@dataclass
class Run:
    bench: str
    figures: dict[str, str] = field(default_factory=dict)
    failure: str = ""


@dataclass
class Crossing:
    name: str
    command: str
    netlist: str
    runs: dict[str, Run]
    rows: list[tuple[str, str, str, str, str]]


# ---------------------------------------------------------------------------
# Reading the runs
# ---------------------------------------------------------------------------

def _partial_figures(folder: Path) -> dict[str, str]:
    """Figures that a failed post printed before it stopped."""
    figures = {}
    log = folder / "post.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = PRINTED.match(line.strip())
            if match:
                figures[match[1]] = match[2]
    return figures


def _table_rows(table: Path) -> list[tuple[str, str, str, str, str]]:
    if not table.is_file():
        raise RecordError(f"{table} is missing, so the crossing's rows were never judged")
    rows = []
    for number, line in enumerate(table.read_text().splitlines()[2:], start=3):
        if not line.strip():
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise RecordError(f"{table}, line {number}: cannot read the row '{line.strip()[:60]}'")
        about, limit, worst, unit, _, _, _, status = cells
        rows.append((about, limit, worst, unit, status))
    return rows


def read_crossing(name: str, folder: Path, log: Path) -> Crossing:
    if not log.is_file():
        raise RecordError(f"{log} is missing, so crossing {name} was never run")
    lines = log.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("$ "):
        raise RecordError(f"{log} does not begin with its command line")
    command = lines[0][2:]

    runs = {bench: Run(bench, failure="no result in the log") for bench in BENCHES}
    netlist = "not stated by the run"
    for line in lines[1:]:
        match = RUN_LINE.match(line)
        if match and match[1] in runs and match[2] == name:
            run = Run(match[1])
            parts = match[3].split(", ")
            figures = [FIGURE.match(part) for part in parts]
            if all(figures):
                run.figures = {figure[1]: figure[2] for figure in figures}
            else:
                run.failure = match[3]
                place = SEE.search(match[3])
                if place:
                    run.figures = _partial_figures(ROOT / Path(place[1]).parent)
            runs[run.bench] = run
        found = NETLIST.match(line)
        if found:
            netlist = found[1]
    return Crossing(name, command, netlist, runs, _table_rows(folder / "spec" / "table.md"))


def crossing_corners(config: Path) -> list[dict]:
    """The corners that the crossings configuration adds to the included ones."""
    return tomllib.loads((ROOT / config).read_text()).get("corner", [])


def row_names(files: list[Path]) -> dict[str, tuple[str, bool]]:
    """Row name and whether it is set at typical alone, by the row's about text."""
    names = {}
    for path in files:
        text = tomllib.loads((ROOT / path).read_text())
        names.update({row.get("about", row["name"]): (row["name"], row.get("corners") == ["tt"])
                      for row in text.get("spec", [])})
    return names


def core_netlist(config: Path) -> str:
    """What the configuration simulates for the core: its extraction or its schematic."""
    for cell in tomllib.loads((ROOT / config).read_text()).get("cell", []):
        if cell["name"] == "lna_core":
            if cell.get("layout"):
                return (f"extracted core (lna_core from {cell['layout']}, "
                        f"parasitics \"{cell.get('parasitics', 'c')}\")")
            return "schematic of lna_core"
    raise RecordError(f"{config} lists no lna_core cell")


# ---------------------------------------------------------------------------
# Writing the record
# ---------------------------------------------------------------------------

def _table(header: list[str], body: list[list[str]]) -> list[str]:
    widths = [max(len(row[column]) for row in [header, *body]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    return lines + [rule]


def _prose(text: str) -> list[str]:
    return textwrap.wrap(text, 78) + [""]


def _status(value: str, status: str) -> str:
    verdict = re.sub(r" on the (schematic|extracted \S+|model)", "", status)
    return f"{value} {verdict}".strip()


def render(corners: list[dict], crossings: list[Crossing], rows: dict[str, tuple[str, bool]],
           core: str) -> str:
    names = [crossing.name for crossing in crossings]
    netlists = sorted({crossing.netlist for crossing in crossings})

    lines = [
        ".. ---------------------------------------------------------------------------",
        ".. crossings.rst  Figures at the crossings of the ranges",
        ".. ---------------------------------------------------------------------------",
        "",
        ".. This file is generated by lenkor/crossings.py from the runs of",
        "   make crossings. Edit the generator, not this file.",
        "",
        "Lenkor Crossings",
        "================",
        "",
        *_prose(f"The figures below come from simulations of the "
                f"{' and '.join(name[0].lower() + name[1:] for name in netlists)}, "
                f"which hold the {core}. "
                "They were made by ``make crossings``, which runs the sp, noise and bias benches "
                "once at each crossing with the commands below."),
        "::",
        "",
        *(f"   {crossing.command}" for crossing in crossings),
        "",
        "1 Crossings",
        "-----------",
        "",
        *_prose("The crossings of the supply, temperature and process ranges are defined in the "
                "following table. Nominal passives are marked typical."),
    ]
    lines += _table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"],
                    [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                      corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners])

    lines += ["", "2 Figures", "---------", "",
              *_prose("The following table gives every figure that the benches printed at each "
                      "crossing, those of runs that stopped included.")]
    body = []
    for bench in BENCHES:
        seen = []
        for crossing in crossings:
            seen += [figure for figure in crossing.runs[bench].figures if figure not in seen]
        body += [[bench, figure] + [crossing.runs[bench].figures.get(figure, "none") for crossing in crossings]
                 for figure in seen]
    lines += _table(["Bench", "Figure", *names], body) if body else ["No figure was printed."]

    lines += ["", "3 Rows", "------", "",
              *_prose("The following table gives each row's worst figure at each crossing with "
                      "the status that signoff gave it. A row marked typical is set by the "
                      "specification at the typical corner alone, so it is printed here but binds "
                      "nothing.")]
    abouts = []
    for crossing in crossings:
        abouts += [row[0] for row in crossing.rows if row[0] not in abouts]
    body = []
    for about in abouts:
        name, typical = rows.get(about, (about, False))
        limit, cells = "", []
        for crossing in crossings:
            found = [row for row in crossing.rows if row[0] == about]
            if found:
                limit = f"{found[0][1]} {found[0][3]}".strip()
                cells.append(_status(found[0][2], found[0][4]))
            else:
                cells.append("not judged")
        body.append([name + (" (typical)" if typical else ""), limit, *cells])
    lines += _table(["Row", "Limit", *names], body) if body else ["No row was judged."]

    failures = [(crossing.name, run) for crossing in crossings for run in crossing.runs.values() if run.failure]
    lines += ["", "4 Runs that stopped", "-------------------", ""]
    if failures:
        lines += _prose("The following runs gave no result or stopped with an error.")
        lines += _table(["Crossing", "Bench", "Failure"], [[name, run.bench, run.failure] for name, run in failures])
    else:
        lines.append("Every run completed.")
    return "\n".join(lines) + "\n"


def missed(crossings: list[Crossing], rows: dict[str, tuple[str, bool]]) -> list[str]:
    found = []
    for crossing in crossings:
        found += [f"{crossing.name} {run.bench}: {run.failure}" for run in crossing.runs.values() if run.failure]
        found += [f"{crossing.name}: row {rows.get(row[0], (row[0], False))[0]} is {row[4]}"
                  for row in crossing.rows
                  if not row[4].startswith("met") and "(stretch)" not in row[4]
                  and not rows.get(row[0], ("", False))[1]]
    return found


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lenkor.crossings",
                                     description="Write the crossings record from the runs of make crossings.")
    parser.add_argument("runs", nargs="?", help="folder holding one log and one signoff folder for each crossing")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--list", action="store_true", help="print the crossings' names and stop")
    arguments = parser.parse_args(argv)

    try:
        corners = crossing_corners(CONFIG)
        names = [corner["name"] for corner in corners]
        if not names:
            raise RecordError(f"{CONFIG} adds no corner")
        if arguments.list:
            print(" ".join(names))
            return 0
        if not arguments.runs:
            raise RecordError("no run folder given")
        runs = Path(arguments.runs)
        crossings = [read_crossing(name, runs / name, runs / f"{name}.log") for name in names]
    except (RecordError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    try:
        core = core_netlist(MAIN_CONFIG)
    except RecordError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    rows = row_names([LIMITS, MAIN_CONFIG])
    (ROOT / arguments.output).write_text(render(corners, crossings, rows, core))
    problems = missed(crossings, rows)
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
