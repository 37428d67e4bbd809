# ---------------------------------------------------------------------------
# ground_return.py  Package ground-return record from make ground_return
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from collections.abc import Callable
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

from lenkor.crossings import (RecordError, Run, netlist_text, read_run, row_names, simulated_sentence,
                              table_rows)
from lenkor.figures import BAND, SHARE_FREQUENCY, STABILITY_RANGE, SWEEP_RANGE
from lenkor.netlist import spice_number
from lenkor.p1db_record import TIME_FORMAT
from lenkor.runs import (Log, ROOT, RunError, complain, config_corners, config_layouts, generated_document,
                         prose, quoted, read_log, read_status, read_text, relative, rst_table)
from lenkor.spice_output import MeasureError

CONFIG      = "signoff/lenkor.toml"
OUTPUT      = Path("doc/ground_return.rst")
DECK        = "bench/package.spice"
PARAMETER   = "ground_return"
RETURNS     = ("0n", "0.1n", "0.2n", "0.3n", "0.4n", "0.5n", "1n")
NOMINAL     = "0.2n"
PIN_RETURN  = "0.5n"
PIN_CORNERS = ("tt", "ff_cold")
TYPICAL     = "tt"

# each ground pin and the parameter of its own return
PINS = {
    "vss":     "return_vss",
    "vss_cas": "return_cas",
    "vss_out": "return_out",
    "vss_byp": "return_byp",
}

# figures of each bench, in the order of the table
FIGURES = {
    "sp":    ("k_min", "delta_max", "k_min_40ghz", "delta_max_40ghz",
              "s21_min_db", "s11_max_db", "s12_max_db"),
    "noise": ("nf_max_db", "cascode_share_pct"),
}


@dataclass
class Point:
    corner: str
    value: str
    pin: str | None = None
    out: Path = Path()
    log: Log | None = None
    started: str = ""
    status: int | None = None
    missed_rows: list[str] | None = None
    runs: dict[str, Run] = field(default_factory=dict)
    figures: dict[str, float] = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)

    # bench whose K and abs(Delta) to 40 GHz judge the point, and the figures
    stability_bench   = "sp"
    stability_figures = {"k_min_40ghz": "K", "delta_max_40ghz": "abs(Delta)"}
    condition         = "K is above 1 and abs(Delta) below 1"

    @property
    def parameter(self) -> str:
        return PINS[self.pin] if self.pin else PARAMETER

    @property
    def benches(self) -> tuple[str, ...]:
        return ("sp",) if self.pin else tuple(FIGURES)

    @property
    def name(self) -> str:
        """Folder of the point under the runs of make ground_return."""
        return f"{self.corner}/{self.pin}_{self.value}" if self.pin else f"{self.corner}/{self.value}"

    @property
    def nanohenry(self) -> float:
        return spice_number(self.value, self.parameter)[0] * 1e9

    def figure_names(self, bench: str) -> tuple[str, ...]:
        return FIGURES[bench]

    def read_run(self, bench: str, folder: str) -> Run:
        return read_run(self.out, bench, folder)

    def settings(self, bench: str) -> dict[str, str]:
        """Parameters that the run's deck must set, and their values."""
        # A pin's run leaves every other pin at the package's own return.
        found = {self.parameter: self.value}
        if self.pin:
            found[PARAMETER] = NOMINAL
        return found

    @property
    def failed(self) -> bool:
        return bool(self.failures) or any(run.failures for run in self.runs.values())

    @property
    def stable(self) -> bool | None:
        """Every K above 1 and every abs(Delta) below 1 to 40 GHz, or None where the
        judging run did not complete."""
        values = {name: self.figures.get(name) for name in self.stability_figures}
        run = self.runs.get(self.stability_bench)
        if self.failures or run is None or run.failures or None in values.values():
            return None
        return all(value > 1 if name.startswith("k_") else value < 1 for name, value in values.items())

    def stability_text(self) -> str:
        return ", ".join(f"{label} {figure_text(self, name)}" for name, label in self.stability_figures.items())


def sweep_points(corners: list[str]) -> list[Point]:
    return [Point(corner, value) for corner in corners for value in RETURNS]


def pin_points() -> list[Point]:
    return [Point(corner, PIN_RETURN, pin) for corner in PIN_CORNERS for pin in PINS]


def lock_corners(config: str = CONFIG) -> list[str]:
    return [corner["name"] for corner in config_corners(config)]


def corner_conditions(config: str = CONFIG) -> dict[str, str]:
    """Each corner's conditions as signoff writes them in a deck's title."""
    found = {}
    for corner in config_corners(config):
        words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
        words += [f"{key} {corner[key]}" for key in ("res", "cap") if key in corner]
        found[corner["name"]] = ", ".join(words)
    return found


# ---------------------------------------------------------------------------
# Reading the runs
# ---------------------------------------------------------------------------

def point_folder(corner: str, parameter: str, value: str) -> str:
    # signoff names a run's folder after its corner and conditions, with
    # every other character turned into an underscore.
    return re.sub(r"[^\w.+-]", "_", f"{corner} {parameter}={value}")


def _read_figures(point: Point, bench: str) -> None:
    run = point.runs[bench]
    for name in point.figure_names(bench):
        text = run.figures.get(name)
        if text is None:
            if run.figures:
                run.failures.append(f"{relative(run.folder / 'post.log')} gives no {name}")
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            run.failures.append(f"{relative(run.folder / 'post.log')} gives {name} as '{text}', not a number")
            continue
        point.figures[name] = value


def _deck_value(lines: list[str], parameter: str) -> str | None:
    """The value that the deck sets last, which is the one ngspice uses."""
    line = re.compile(rf"^\.param\s+{parameter}\s*=\s*(\S+)", re.I)
    values = [match[1] for match in map(line.match, lines) if match]
    return values[-1] if values else None


def _read_deck(point: Point, run: Run, conditions: dict[str, str]) -> None:
    deck = run.folder / "run.sp"
    if not deck.is_file():
        if run.folder.is_dir():
            run.failures.append(f"{relative(deck)} is missing, so the return it ran at is not known")
        return
    lines = deck.read_text(errors="replace").splitlines()
    title = lines[0].lstrip("* ").strip() if lines else ""
    if title != f"run at {conditions.get(point.corner)}":
        run.failures.append(f"{relative(deck)} is titled '{title[:60]}', not a run at {point.corner}")

    for parameter, value in point.settings(run.bench).items():
        found = _deck_value(lines, parameter)
        if found is None:
            run.failures.append(f"{relative(deck)} sets no {parameter}")
            continue
        try:
            if spice_number(found, parameter)[0] != spice_number(value, parameter)[0]:
                run.failures.append(f"{relative(deck)} sets {parameter} to {found}, not {value}")
        except MeasureError as error:
            run.failures.append(f"{relative(deck)}: {error}")


def _read_status(point: Point, rows: dict[str, tuple[str, bool]]) -> None:
    """Exit status of signoff sim, which is 1 wherever a row is missed."""
    try:
        point.status = read_status(point.out / "status")
    except RunError as error:
        point.failures.append(str(error))
    try:
        table = table_rows(point.out / "spec" / "table.md")
    except RecordError as error:
        point.failures.append(str(error))
        return

    # A row set at typical alone binds nothing at another corner.
    point.missed_rows = []
    for about, _, _, _, status in table:
        if status.startswith("met") or "(stretch)" in status:
            continue
        name, typical_only = rows.get(about, (about, False))
        point.missed_rows.append(f"{name}*" if typical_only and point.corner != TYPICAL else name)
    if point.status and not point.missed_rows:
        point.failures.append(f"signoff sim exited with status {point.status} with no row missed")


def read_point(point: Point, runs: Path, rows: dict[str, tuple[str, bool]], conditions: dict[str, str]) -> Point:
    point.out = Path(runs) / point.name
    folder = point_folder(point.corner, point.parameter, point.value)
    try:
        point.log = read_log(point.out / "sim.log")
    except RunError as error:
        point.failures.append(f"{error}, so the run was never made")
        point.runs = {bench: Run(bench, point.out / "spec" / bench / folder) for bench in point.benches}
        return point

    try:
        point.started = read_text(point.out / "started", "start time")
        datetime.strptime(point.started, TIME_FORMAT)
    except RunError as error:
        point.failures.append(str(error))
    except ValueError:
        point.failures.append(f"{relative(point.out / 'started')} holds '{point.started[:30]}', not a UTC time")
        point.started = ""
    _read_status(point, rows)

    for bench in point.benches:
        point.runs[bench] = point.read_run(bench, folder)
        _read_deck(point, point.runs[bench], conditions)
        _read_figures(point, bench)
    return point


def read_points(runs: Path, config: str = CONFIG) -> tuple[list[Point], list[Point]]:
    """Every return at every corner, and every pin alone, as make ground_return left them."""
    rows, conditions = row_names(config), corner_conditions(config)
    sweep = [read_point(point, runs, rows, conditions) for point in sweep_points(lock_corners(config))]
    pins = [read_point(point, runs, rows, conditions) for point in pin_points()]
    return sweep, pins


# ---------------------------------------------------------------------------
# Largest return held
# ---------------------------------------------------------------------------

@dataclass
class Held:
    largest: str | None
    stop: str | None = None
    failed: list[Point] = field(default_factory=list)
    unknown: list[Point] = field(default_factory=list)


def returns_of(points: list[Point]) -> list[str]:
    """Return values of the points, smallest first."""
    return sorted(dict.fromkeys(point.value for point in points), key=lambda value: spice_number(value, PARAMETER)[0])


def largest_held(sweep: list[Point], corners: list[str]) -> Held:
    """Largest return up to which every return run holds at the corners, and what stopped it."""
    held = Held(None)
    for value in returns_of(sweep):
        points = [point for point in sweep if point.value == value and point.corner in corners]
        held.failed = [point for point in points if point.stable is False]
        held.unknown = [point for point in points if point.stable is None]
        if held.failed or held.unknown or not points:
            held.stop = value
            return held
        held.largest = value
    return held


# ---------------------------------------------------------------------------
# Writing the record
# ---------------------------------------------------------------------------

CONDITION = Point.condition


def range_text(limits: tuple[float, float]) -> str:
    return f"{limits[0] / 1e9:g} to {limits[1] / 1e9:g} GHz"


def band_text() -> str:
    return f"{BAND[0] / 1e9:.2f} to {BAND[1] / 1e9:.2f} GHz"


def nanohenry(value: str) -> str:
    return f"{spice_number(value, PARAMETER)[0] * 1e9:g}"


def listed(words: list[str]) -> str:
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def sweep_corners(sweep: list[Point]) -> list[str]:
    return list(dict.fromkeys(point.corner for point in sweep))


def stability_sentence(sweep: list[Point]) -> str:
    held = largest_held(sweep, sweep_corners(sweep))
    condition = sweep[0].condition if sweep else CONDITION
    if held.stop is None:
        return (f"At every corner, {condition} from {range_text(SWEEP_RANGE)} at every return run, up to "
                f"{nanohenry(held.largest)} nH.")
    if held.largest is None:
        words = ["No return holds at every corner."]
    else:
        words = [f"The largest return that holds at every corner is {nanohenry(held.largest)} nH."]
    stop = nanohenry(held.stop)
    if held.failed:
        words.append(f"At {stop} nH the return fails at {listed([point.corner for point in held.failed])}.")
    if held.unknown:
        words.append(f"At {stop} nH the {held.unknown[0].stability_bench} run at "
                     f"{listed([point.corner for point in held.unknown])} "
                     f"did not complete, so stability there is not known.")
    if not held.failed and not held.unknown:
        words.append(f"The {stop} nH return was not run.")
    return " ".join(words)


def next_return(held: Held) -> str:
    if held.stop is None:
        return "every return holds"
    if held.failed:
        return held.failed[0].stability_text()
    return f"{held.unknown[0].stability_bench} run did not complete" if held.unknown else "not run"


def _opening(sweep: list[Point], pins: list[Point], layouts: dict[str, str]) -> list[str]:
    points = sweep + pins
    runs = [run for point in points for run in point.runs.values()]
    commands = [point.log.command if point.log else f"(no command logged for {point.name})" for point in points]
    return [
        *prose(f"Each of the four ground pins of the IP (vss, vss_cas, vss_out and vss_byp) "
                f"returns to the board through a down-bond of the package and 0.05 ohm. Each "
                f"down-bond's inductance is a parameter of {DECK} ({', '.join(PINS.values())}), "
                f"and every one of them follows {PARAMETER} unless it is set apart."),
        *prose(f"The figures below were made by ``make ground_return`` with the commands below. It "
                f"runs the sp and noise benches at each corner of the specification with "
                f"{PARAMETER} set to {listed([nanohenry(value) for value in RETURNS])} nH in "
                f"turn. It then runs the sp bench at {listed(list(PIN_CORNERS))} with one pin's "
                f"return at {nanohenry(PIN_RETURN)} nH and the others at {nanohenry(NOMINAL)} nH. "
                + simulated_sentence(runs, layouts, 1)),
        *quoted(commands),
    ]


def _label(point: Point) -> list[str]:
    return [point.corner, point.pin or "all", nanohenry(point.value)]


def run_tables(points: list[Point], layouts: dict[str, str], runs: str, example: str,
               labels: list[str], label: Callable[[Point], list[str]]) -> list[str]:
    """Each run's folder, start and status, then the cells that each bench simulated."""
    lines = prose(f"The following table gives each run's folder under {runs}, its "
                  f"start time and the exit status of signoff sim. signoff sim exits with status 1 "
                  f"when a row of the specification is missed, and the rows missed are listed "
                  f"beside it. Each bench ran in spec/BENCH/CORNER_PARAMETER_VALUE of the folder "
                  f"(for example {example}).")
    body = [[*label(point), point.name, point.started or "not known",
             "not known" if point.status is None else str(point.status),
             "not known" if point.missed_rows is None else " ".join(point.missed_rows) or "none"]
            for point in points]
    lines += rst_table([*labels, "Folder", "Started (UTC)", "Exit status", "Rows missed"], body) + [""]
    if any(row.endswith("*") for point in points for row in point.missed_rows or []):
        lines += prose("A row marked * is set by the specification at the typical corner alone, so "
                        "it binds nothing at the other corners.")

    lines += prose("The following table gives the cells that each bench simulated, as its run "
                    "folders' cells.spice gives them.")
    body = []
    for bench in dict.fromkeys(bench for point in points for bench in point.benches):
        groups: dict[str, list[str]] = {}
        for point in points:
            run = point.runs.get(bench)
            if run is not None:
                groups.setdefault(netlist_text(run, layouts) if run.cells else "not known", []).append(point.name)
        most = max(groups.values(), key=len, default=[])
        for netlist, names in groups.items():
            where = " ".join(names) if names is not most else "all" if len(groups) == 1 else "every other"
            body.append([bench, where, netlist])
    return lines + rst_table(["Bench", "Runs", "Cells"], body) + [""]


def _run_section(sweep: list[Point], pins: list[Point], layouts: dict[str, str]) -> list[str]:
    return ["1 Runs", "------", "",
            *run_tables(sweep + pins, layouts, "build/ground_return", "spec/sp/tt_ground_return_0.3n",
                        ["Corner", "Pins", "Return (nH)"], _label)]


def figure_text(point: Point, name: str) -> str:
    for run in point.runs.values():
        if name in run.figures and name in point.figures:
            return run.figures[name]
    return "none"


def _figure_section(sweep: list[Point]) -> list[str]:
    lines = ["2 Figures", "---------", ""]
    lines += prose(f"The following table gives the figures that the benches' post scripts printed "
                    f"into the run folders' post.log with every pin on the same return. K is the "
                    f"least and abs(Delta) the greatest from {range_text(STABILITY_RANGE)} and from "
                    f"{range_text(SWEEP_RANGE)}. S21 is the least and S11, S12 and the noise figure are "
                    f"the greatest from {band_text()}. The cascode share is the cascode devices' part of "
                    f"the amplifier's own output noise at {SHARE_FREQUENCY / 1e9:g} GHz. A figure "
                    f"that was not read is marked none.")
    header = ["Corner", "Return (nH)"]
    for limits in (STABILITY_RANGE, SWEEP_RANGE):
        header += [f"K to {limits[1] / 1e9:g} GHz", f"abs(Delta) to {limits[1] / 1e9:g} GHz"]
    header += ["S21 (dB)", "S11 (dB)", "S12 (dB)", "NF (dB)", "Cascode share (%)"]
    body = [[point.corner, nanohenry(point.value)] +
            [figure_text(point, name) for names in FIGURES.values() for name in names]
            for point in sweep]
    return lines + rst_table(header, body) + [""]


def _stability_section(sweep: list[Point], pins: list[Point], conditions: dict[str, str]) -> list[str]:
    lines = ["3 Largest return", "----------------", ""]
    lines += prose(f"A return holds where {CONDITION} from {range_text(SWEEP_RANGE)}. The following table "
                    f"gives, at each corner, the largest return up to which every return run holds, "
                    f"and what the sp bench gave at the next return.")
    lines += corner_table(sweep, conditions)
    lines += prose(stability_sentence(sweep))

    lines += prose(f"The following table gives K and abs(Delta) from {range_text(SWEEP_RANGE)} with one "
                    f"pin's return at {nanohenry(PIN_RETURN)} nH and the others at "
                    f"{nanohenry(NOMINAL)} nH.")
    header, body = ["Pin"], []
    for corner in PIN_CORNERS:
        header += [f"K at {corner}", f"abs(Delta) at {corner}"]
    for pin in PINS:
        cells = [pin]
        for corner in PIN_CORNERS:
            point = next(point for point in pins if point.pin == pin and point.corner == corner)
            cells += [figure_text(point, "k_min_40ghz"), figure_text(point, "delta_max_40ghz")]
        body.append(cells)
    lines += rst_table(header, body) + [""]
    lines += prose(pin_sentence(pins))
    return lines


def corner_table(sweep: list[Point], conditions: dict[str, str]) -> list[str]:
    """Largest return held at each corner and what stopped it."""
    body = []
    for corner in sweep_corners(sweep):
        held = largest_held(sweep, [corner])
        body.append([corner, conditions.get(corner, "not known"),
                     "none" if held.largest is None else nanohenry(held.largest),
                     "none" if held.stop is None else nanohenry(held.stop), next_return(held)])
    return rst_table(["Corner", "Conditions", "Largest return (nH)", "Next return (nH)", "At the next return"],
                     body) + [""]


def pin_sentence(pins: list[Point]) -> str:
    states = {pin: [point.stable for point in pins if point.pin == pin] for pin in PINS}
    failing = [pin for pin, found in states.items() if False in found]
    holding = [pin for pin, found in states.items() if found and all(found)]
    unknown = [f"{point.pin} at {point.corner}" for point in pins if point.stable is None]
    words = []
    if failing:
        words.append(f"A return of {nanohenry(PIN_RETURN)} nH on one pin alone fails on {listed(failing)}.")
    if holding:
        words.append(f"It holds on {listed(holding)} at {listed(list(PIN_CORNERS))}.")
    if unknown:
        words.append(f"The sp run of {listed(unknown)} did not complete.")
    return " ".join(words)


def failure_section(points: list[Point], number: int) -> list[str]:
    heading = f"{number} Runs that failed"
    lines = [heading, "-" * len(heading), ""]
    failed = [point for point in points if point.failed]
    if not failed:
        return lines + prose("Every run completed.")
    lines += prose("The following runs gave no result, stopped with an error or left part of their "
                    "record missing.")
    body = []
    for point in failed:
        body += [[point.name, "", failure] for failure in point.failures]
        body += [[point.name, bench, failure] for bench, run in point.runs.items() for failure in run.failures]
    lines += rst_table(["Run", "Bench", "Failure"], body) + [""]
    for point in failed:
        if point.log is not None:
            lines += prose(f"The last lines of {relative(point.log.path)} were as follows.")
            lines += quoted(point.log.tail())
        for run in point.runs.values():
            if run.failures and run.tail:
                lines += prose(f"The last lines of {relative(run.folder / 'run.log')} were as follows.")
                lines += quoted(run.tail)
    return lines


def render(sweep: list[Point], pins: list[Point], layouts: dict[str, str], conditions: dict[str, str]) -> str:
    lines = [
        *_opening(sweep, pins, layouts),
        *_run_section(sweep, pins, layouts),
        *_figure_section(sweep),
        *_stability_section(sweep, pins, conditions),
        *failure_section(sweep + pins, 4),
    ]
    return generated_document("ground_return.rst", "Stability and noise against the package ground return",
                              "lenkor/ground_return.py", "the runs of make ground_return",
                              "Lenkor Package Ground Return", lines)


def problems(points: list[Point]) -> list[str]:
    found = [f"{point.name}: {failure}" for point in points for failure in point.failures]
    found += [f"{point.name} {bench}: {failure}" for point in points
              for bench, run in point.runs.items() for failure in run.failures]
    return found


def run_lines(points: list[Point]) -> list[str]:
    """One run a line for make: folder, corner, setting and benches."""
    return [f"{point.name} {point.corner} {point.parameter}={point.value} {' '.join(point.benches)}"
            for point in points]


def run_list(config: str = CONFIG) -> list[str]:
    return run_lines(sweep_points(lock_corners(config)) + pin_points())


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lenkor.ground_return",
                                     description="Write the ground-return record from the runs of make ground_return.")
    parser.add_argument("runs", nargs="?", help="folder holding one signoff folder for each run")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--list", action="store_true", help="print the runs to make and stop")
    arguments = parser.parse_args(argv)

    try:
        if arguments.list:
            print("\n".join(run_list(arguments.config)))
            return 0
        if not arguments.runs:
            raise RecordError("no run folder given")
        layouts = config_layouts(arguments.config)
        sweep, pins = read_points(ROOT / arguments.runs, arguments.config)
    except (RecordError, RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        complain("ground_return", str(error))
        return 1

    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(sweep, pins, layouts, corner_conditions(arguments.config)))
    print(f"{relative(output)} written")
    print(stability_sentence(sweep))
    print(pin_sentence(pins))
    failures = problems(sweep + pins)
    for failure in failures:
        complain("ground_return", failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
