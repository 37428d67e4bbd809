# ---------------------------------------------------------------------------
# crossings.py  Crossings record written from the run folders
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lenkor.runs import (Cells, ROOT, RunError, complain, config_layouts, generated_document, prose, quoted,
                         read_config, read_log, read_post, read_tail, relative, rst_table, run_cells,
                         run_folder)

CONFIG  = "crossings/lenkor_crossings.toml"
OUTPUT  = Path("doc/crossings.rst")
BENCHES = ("sp", "noise", "bias")


class RecordError(Exception):
    pass


@dataclass
class Run:
    bench: str
    folder: Path
    figures: dict[str, str] = field(default_factory=dict)
    cells: Cells | None = None
    tail: list[str] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)


@dataclass
class Crossing:
    name: str
    command: str
    runs: dict[str, Run]
    rows: list[tuple[str, str, str, str, str]]


# ---------------------------------------------------------------------------
# Reading the runs
# ---------------------------------------------------------------------------

def table_rows(table: Path) -> list[tuple[str, str, str, str, str]]:
    if not table.is_file():
        raise RecordError(f"{relative(table)} is missing, so the crossing's rows were never judged")
    rows = []
    for number, line in enumerate(table.read_text().splitlines()[2:], start=3):
        if not line.strip():
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise RecordError(f"{relative(table)}, line {number}: cannot read the row '{line.strip()[:60]}'")
        about, limit, worst, unit, _, _, _, status = cells
        rows.append((about, limit, worst, unit, status))
    return rows


def read_run(out: Path, bench: str, corner: str) -> Run:
    """A bench's figures and netlist from its run folder, or what stopped it."""
    run = Run(bench, run_folder(out, bench, corner))
    if not run.folder.is_dir():
        run.failures.append(f"{relative(run.folder)} is missing, so the bench never ran")
        return run

    try:
        run.cells = run_cells(run.folder)
    except RunError as error:
        run.failures.append(f"netlist unknown: {error}")
    try:
        run.tail = read_tail(run.folder / "run.log")
    except RunError as error:
        run.failures.append(f"{error}, so the deck never ran")

    # A deck that fails leaves no post.log, and a post that fails leaves its complaint there.
    try:
        post = read_post(run.folder)
    except RunError as error:
        run.failures.append(f"{error}, so the post script never ran")
        return run
    run.figures = post.figures
    run.failures += [f"{relative(post.path)} reads '{line.strip()}'" for line in post.other]
    if not post.figures:
        run.failures.append(f"{relative(post.path)} holds no figure")
    return run


def read_crossing(name: str, out: Path, log: Path) -> Crossing:
    try:
        command = read_log(log).command
    except RunError as error:
        raise RecordError(f"{error}, so crossing {name} was never run") from None
    runs = {bench: read_run(out, bench, name) for bench in BENCHES}
    return Crossing(name, command, runs, table_rows(Path(out) / "spec" / "table.md"))


def compare_figures(crossings: list[Crossing]) -> None:
    """A figure that a bench gave at some crossings and not at others is missing there."""
    for bench in BENCHES:
        given = {figure for crossing in crossings for figure in crossing.runs[bench].figures}
        for crossing in crossings:
            run = crossing.runs[bench]
            absent = [figure for figure in sorted(given) if figure not in run.figures]
            if absent and run.figures:
                run.failures.append(f"{relative(run.folder / 'post.log')} gives no {', '.join(absent)}, "
                                    "which other crossings give")


def crossing_corners(config: str | Path) -> list[dict]:
    """The corners that the crossings configuration adds to the included ones."""
    return tomllib.loads((ROOT / config).read_text()).get("corner", [])


def row_names(config: str | Path) -> dict[str, tuple[str, bool]]:
    """Row name and whether it is set at typical alone, by the row's about text."""
    return {row.get("about", row["name"]): (row["name"], row.get("corners") == ["tt"])
            for text in read_config(config) for row in text.get("spec", [])}


# ---------------------------------------------------------------------------
# Writing the record
# ---------------------------------------------------------------------------

def _status(value: str, status: str) -> str:
    verdict = re.sub(r" on the (schematic|extracted \S+|model)", "", status)
    return f"{value} {verdict}".strip()


def netlist_text(run: Run, layouts: dict[str, str]) -> str:
    return ", ".join(f"{name} {source}" for name, source in run.cells.described(layouts).items())


def simulated_sentence(runs: list[Run], layouts: dict[str, str], section: int) -> str:
    """What every run simulated, or where the table of the runs' cells is."""
    netlists = {netlist_text(run, layouts) for run in runs if run.cells}
    if len(netlists) == 1 and all(run.cells for run in runs):
        return f"Every run simulated {netlists.pop()}, as its cells.spice gives it."
    return f"The runs did not all simulate a known and common netlist, as section {section} shows."


def _opening(crossings: list[Crossing], layouts: dict[str, str]) -> list[str]:
    runs = [run for crossing in crossings for run in crossing.runs.values()]
    simulated = simulated_sentence(runs, layouts, 2)
    return [
        *prose("The figures below were made by ``make crossings``, which runs the sp, noise and "
                "bias benches once at each crossing with the commands below. " + simulated),
        *quoted([crossing.command for crossing in crossings]),
    ]


def _netlist_section(crossings: list[Crossing], layouts: dict[str, str]) -> list[str]:
    lines = ["2 Netlists", "----------", ""]
    lines += prose("The following table gives the cells that each bench simulated, as its run "
                    "folders' cells.spice gives them. The coils, Rg_est, pads, source and load "
                    "around the core are the bench's own.")
    names = [crossing.name for crossing in crossings]
    body = []
    for bench in BENCHES:
        groups: dict[tuple[str, str], list[str]] = {}
        for crossing in crossings:
            run = crossing.runs[bench]
            key = (netlist_text(run, layouts), run.cells.sha256) if run.cells else ("not known", "none")
            groups.setdefault(key, []).append(crossing.name)
        for (netlist, sha256), found in groups.items():
            where = "all" if found == names else " ".join(found)
            body.append([bench, where, netlist, sha256])
    return lines + rst_table(["Bench", "Crossings", "Cells", "SHA-256 of cells.spice"], body) + [""]


def _figure_section(crossings: list[Crossing]) -> list[str]:
    lines = ["3 Figures", "---------", ""]
    lines += prose("The following table gives every figure that the benches' post scripts printed "
                    "into their run folders' post.log at each crossing, those of runs that stopped "
                    "included.")
    body = []
    for bench in BENCHES:
        seen = []
        for crossing in crossings:
            seen += [figure for figure in crossing.runs[bench].figures if figure not in seen]
        body += [[bench, figure] + [crossing.runs[bench].figures.get(figure, "none") for crossing in crossings]
                 for figure in seen]
    if not body:
        return lines + ["No figure was printed.", ""]
    return lines + rst_table(["Bench", "Figure", *(crossing.name for crossing in crossings)], body) + [""]


def _row_section(crossings: list[Crossing], rows: dict[str, tuple[str, bool]]) -> list[str]:
    lines = ["4 Rows", "------", ""]
    lines += prose("The following table gives each row's worst figure at each crossing with the "
                    "status that signoff gave it in its row table. A row marked typical is set by "
                    "the specification at the typical corner alone, so it is printed here but binds "
                    "nothing.")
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
    if not body:
        return lines + ["No row was judged.", ""]
    return lines + rst_table(["Row", "Limit", *(crossing.name for crossing in crossings)], body) + [""]


def _failure_section(crossings: list[Crossing]) -> list[str]:
    lines = ["5 Runs that stopped", "-------------------", ""]
    stopped = [(crossing.name, run) for crossing in crossings for run in crossing.runs.values() if run.failures]
    if not stopped:
        return lines + ["Every run completed.", ""]
    lines += prose("The following runs gave no result, stopped with an error or left part of their "
                    "record missing.")
    lines += rst_table(["Crossing", "Bench", "Failure"],
                    [[name, run.bench, failure] for name, run in stopped for failure in run.failures])
    lines.append("")
    for name, run in stopped:
        if run.tail:
            lines += prose(f"The last lines of {relative(run.folder / 'run.log')} were as follows.")
            lines += quoted(run.tail)
    return lines


def render(corners: list[dict], crossings: list[Crossing], rows: dict[str, tuple[str, bool]],
           layouts: dict[str, str]) -> str:
    lines = [
        *_opening(crossings, layouts),
        "1 Crossings",
        "-----------",
        "",
        *prose("The crossings of the supply, temperature and process ranges are defined in the "
                "following table. Nominal passives are marked typical."),
    ]
    lines += rst_table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"],
                    [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                      corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners])
    lines += [
        "",
        *_netlist_section(crossings, layouts),
        *_figure_section(crossings),
        *_row_section(crossings, rows),
        *_failure_section(crossings),
    ]
    return generated_document("crossings.rst", "Figures at the crossings of the ranges",
                              "lenkor/crossings.py", "the runs of make crossings", "Lenkor Crossings", lines)


def missed(crossings: list[Crossing], rows: dict[str, tuple[str, bool]]) -> list[str]:
    found = []
    for crossing in crossings:
        found += [f"{crossing.name} {run.bench}: {failure}"
                  for run in crossing.runs.values() for failure in run.failures]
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
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--list", action="store_true", help="print the crossings' names and stop")
    arguments = parser.parse_args(argv)

    try:
        corners = crossing_corners(arguments.config)
        names = [corner["name"] for corner in corners]
        if not names:
            raise RecordError(f"{arguments.config} adds no corner")
        if arguments.list:
            print(" ".join(names))
            return 0
        if not arguments.runs:
            raise RecordError("no run folder given")
        rows = row_names(arguments.config)
        layouts = config_layouts(arguments.config)
        runs = ROOT / arguments.runs
        crossings = [read_crossing(name, runs / name, runs / f"{name}.log") for name in names]
    except (RecordError, RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        complain("crossings", str(error))
        return 1

    compare_figures(crossings)
    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(corners, crossings, rows, layouts))
    print(f"{relative(output)} written")
    problems = missed(crossings, rows)
    for problem in problems:
        complain("crossings", problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
