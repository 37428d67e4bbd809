# ---------------------------------------------------------------------------
# records.py  Every record's calls, columns and table
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import textwrap
import tomllib
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf

from lenkor import sizing
from lenkor.figures import (BAND, COMPRESSION_DB, F0, MIN_FIT_POINTS, PRODUCTS, RS, RS_DIFF, SHARE_FREQUENCY,
                            SLOPE_TOLERANCE, STABILITY_RANGE, STEP_CYCLES, SWEEP_RANGE, TONE_CYCLES, TONE_START, TONES,
                            TWO_TONE_STEP, TWO_TONE_WINDOW, frequency_grid, iip3_diff_steps, iip3_from_steps,
                            iip3_steps, nearest_point, p1db_diff_figures, p1db_figures, p1db_steps, require_cover,
                            stepped_gain, time_axis)
from lenkor.netlist import spice_number
from lenkor.runner import (FIGURE, ROOT, Call, CallRun, Reading, RunError, compare_figures, complain,
                           config_corners, config_layouts, config_rows, corner_title, read_call, relative)
from lenkor.spice_output import MeasureError, Plot, read_plot

GENERATOR = "lenkor/records.py"
TYPICAL   = "tt"


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def prose(text: str) -> list[str]:
    # A number keeps its unit on the same line.
    joined = re.sub(r"(\d) (?=[A-Za-z]+\b)", "\\1\x00", text)
    lines = textwrap.wrap(joined, 78, break_on_hyphens=False, break_long_words=False)
    return [line.replace("\x00", " ") for line in lines] + [""]


def quoted(lines: list[str]) -> list[str]:
    return ["::", "", *(f"   {line}" if line.strip() else "" for line in lines), ""]


def rst_table(header: list[str], body: list[list[str]]) -> list[str]:
    """A simple reStructuredText table, each column as wide as its widest cell."""
    widths = [max(len(row[column]) for row in [header, *body]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    return lines + [rule, ""]


def heading(number: int, title: str) -> list[str]:
    text = f"{number} {title}"
    return [text, "-" * len(text), ""]


def listed(words: list[str]) -> str:
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def range_text(limits: tuple[float, float]) -> str:
    return f"{limits[0] / 1e9:g} to {limits[1] / 1e9:g} GHz"


def band_text() -> str:
    return f"{BAND[0] / 1e9:.2f} to {BAND[1] / 1e9:.2f} GHz"


def corner_text(corner: dict) -> str:
    passives = ""
    if corner.get("res") or corner.get("cap"):
        passives = f", res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return f"{corner['name']} (process {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives})"


def nanohenry(value: str) -> str:
    return f"{spice_number(value, 'return')[0] * 1e9:g}"


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

class Record:
    """A record: its signoff sim calls, what it reads of them and its table."""

    name        = ""
    config      = ""
    title       = ""
    description = ""
    labels: tuple[str, ...] = ("Call",)
    figures: dict[str, tuple[str, ...]] = {}
    notes: tuple[str, ...] = ()
    surroundings = ""

    def calls(self) -> list[Call]:
        raise NotImplementedError

    def reading(self, config: str | None = None) -> Reading:
        return Reading.of(config or self.config, self.notes, self.figures)

    def read(self, calls: list[Call], runs: Path) -> list[CallRun]:
        # Each call is read against its own configuration, since a record may run two.
        readings = {config: self.reading(config) for config in dict.fromkeys(call.config for call in calls)}
        results = [read_call(call, runs, readings[call.config]) for call in calls]
        compare_figures(results)
        self.measure(results)
        return results

    def measure(self, results: list[CallRun]) -> None:
        """Figures that the record reads beyond the post scripts' own."""

    # record's own parts
    def opening(self, results: list[CallRun]) -> list[str]:
        return []

    def made(self) -> str:
        commands = "the command" if len(self.calls()) == 1 else "the commands"
        return f"The figures below were made by ``make {self.name}`` with {commands} below."

    def body(self, results: list[CallRun], layouts: dict[str, str]) -> list[tuple[str, list[str]]]:
        return []

    def summary(self, results: list[CallRun]) -> list[str]:
        return []

    def problems(self, results: list[CallRun]) -> list[str]:
        return []

    # the table
    def render(self, results: list[CallRun], layouts: dict[str, str]) -> str:
        runs = [run for result in results for run in result.benches.values()]
        commands = [result.log.command if result.log else f"(no command logged for {result.call.name})"
                    for result in results]
        lines = [*self.opening(results), *prose(f"{self.made()} {simulated_sentence(runs, layouts)}"),
                 *quoted(commands)]
        sections = [("Runs", run_section(self, results, layouts)), *self.body(results, layouts),
                    ("Runs that failed", failure_section(results))]
        for number, (title, text) in enumerate(sections, start=1):
            lines += heading(number, title) + text
        return document(self.name, self.description, self.title, lines)

    def load_runs(self, calls: list[Call], runs: Path):
        """The calls' results and the configuration's layouts, or None once the
        reason is printed."""
        try:
            layouts = {}
            for config in dict.fromkeys([self.config, *(call.config for call in calls)]):
                layouts.update(config_layouts(config))
            return self.read(calls, runs), layouts
        except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
            complain(self.name, str(error))
            return None

    def write(self, calls: list[Call], runs: Path, output: Path | None = None) -> int:
        loaded = self.load_runs(calls, runs)
        if loaded is None:
            return 1
        results, layouts = loaded
        output = output or ROOT / "doc" / f"{self.name}.rst"
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(self.render(results, layouts))
        print(f"{relative(output)} written")
        for line in self.summary(results):
            print(line)

        found = [f"{result.call.name}: {failure}" for result in results for failure in result.failures]
        found += [f"{result.call.name} {run.bench}: {failure}" for result in results
                  for run in result.benches.values() for failure in run.failures]
        found += self.problems(results)
        for failure in found:
            complain(self.name, failure)
        return 1 if found else 0


def document(name: str, description: str, title: str, body: list[str]) -> str:
    """A record's text: banner, the note on its generator, title and body."""
    rule = ".. " + "-" * 75
    note = textwrap.wrap(f"This file is generated by {GENERATOR} from the runs of make {name}. Edit the "
                         "generator, not this file.", 72, initial_indent=".. ", subsequent_indent="   ")
    lines = [rule, f".. {name}.rst  {description}", rule, "", *note, "", title, "=" * len(title), "", *body]
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def simulated_sentence(runs, layouts: dict[str, str]) -> str:
    """What every run simulated, or where the table of the runs' cells is. A record
    of two amplifiers has two benches, and each is judged on its own runs."""
    netlists: dict[str, set[str]] = {}
    for run in runs:
        netlists.setdefault(run.bench, set()).add(run.cells.text(layouts) if run.cells else "")
    if not netlists or any(len(found) != 1 or "" in found for found in netlists.values()):
        return "The runs of a bench did not all simulate one known netlist, as section 1 shows."
    common = set.union(*netlists.values())
    if len(common) == 1:
        return f"Every run simulated {common.pop()}, as its cells.spice gives it."
    return "The runs of each bench simulated one netlist, as section 1 gives it."


def run_name(result: CallRun, corner: str) -> str:
    return result.call.name if len(result.call.corners) == 1 else f"{result.call.name} at {corner}"


def run_section(record: Record, results: list[CallRun], layouts: dict[str, str]) -> list[str]:
    """Each call's folder, start and status, then the cells that each bench simulated."""
    folders = relative(results[0].out.parents[len(Path(results[0].call.name).parts) - 1]) if results \
        else "the record's folder"
    lines = prose(f"The following table gives each call's folder under {folders}, its start time and "
                  f"the exit status of signoff sim. signoff sim exits with status 1 when a row of the "
                  f"specification is missed, and the rows missed are listed beside it. Each bench ran "
                  f"in spec/BENCH/CORNER of the folder, the corner followed by any parameter set.")
    body = [[*result.call.labels, result.call.name, result.started or "not known",
             "not known" if result.status is None else str(result.status),
             "not known" if result.missed is None else " ".join(result.missed) or "none"]
            for result in results]
    lines += rst_table([*record.labels, "Folder", "Started (UTC)", "Exit status", "Rows missed"], body)
    if any(row.endswith("*") for result in results for row in result.missed or []):
        lines += prose("A row marked * is set by the specification at the typical corner alone, so it "
                       "binds nothing at the other corners.")

    lines += prose(f"The following table gives the cells that each bench simulated, as its run folders' "
                   f"cells.spice gives them. {record.surroundings}")
    body = []
    for bench in dict.fromkeys(run.bench for result in results for run in result.benches.values()):
        groups: dict[tuple[str, str], list[str]] = {}
        for result in results:
            for (name, corner), run in result.benches.items():
                if name == bench:
                    key = (run.cells.text(layouts), run.cells.sha256) if run.cells else ("not known", "none")
                    groups.setdefault(key, []).append(run_name(result, corner))
        most = max(groups.values(), key=len, default=[])
        for (netlist, sha256), names in groups.items():
            where = "all" if len(groups) == 1 else "every other" if names is most else " ".join(names)
            body.append([bench, where, netlist, sha256])
    return lines + rst_table(["Bench", "Runs", "Cells", "SHA-256 of cells.spice"], body)


def failure_section(results: list[CallRun]) -> list[str]:
    failed = [result for result in results if result.failed]
    if not failed:
        return prose("Every run completed.")
    lines = prose("The following runs gave no result, stopped with an error or left part of their record "
                  "missing.")
    body = []
    for result in failed:
        body += [[result.call.name, "", failure] for failure in result.failures]
        body += [[run_name(result, run.corner), run.bench, failure]
                 for run in result.benches.values() for failure in run.failures]
    lines += rst_table(["Run", "Bench", "Failure"], body)
    for result in failed:
        if result.log is not None:
            lines += prose(f"The last lines of {relative(result.log.path)} were as follows.")
            lines += quoted(result.log.tail())
        for run in result.benches.values():
            if run.failures and run.tail:
                lines += prose(f"The last lines of {relative(run.tail_path)} were as follows.")
                lines += quoted(run.tail)
    return lines


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

class Crossings(Record):
    name        = "crossings"
    config      = "crossings/lenkor_crossings.toml"
    title       = "Lenkor Crossings"
    description = "Figures at the crossings of the ranges"
    labels      = ("Crossing",)
    benches     = ("sp", "noise", "bias")
    surroundings = "The coils, Rg_est, pads, source and load around the core are the bench's own."

    def corners(self) -> list[dict]:
        """The corners that the crossings configuration adds to the included ones."""
        corners = tomllib.loads((ROOT / self.config).read_text()).get("corner", [])
        if not corners:
            raise RunError(f"{self.config} adds no corner")
        return corners

    def calls(self) -> list[Call]:
        return [Call(corner["name"], self.config, self.benches, (corner["name"],), labels=(corner["name"],))
                for corner in self.corners()]

    def made(self) -> str:
        return (f"The figures below were made by ``make crossings``, which runs the "
                f"{listed(list(self.benches))} benches once at each crossing with the commands below.")

    def body(self, results, layouts):
        corners = self.corners()
        crossings = prose("The crossings of the supply, temperature and process ranges are defined in the "
                          "following table. Nominal passives are marked typical.")
        crossings += rst_table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"],
                               [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                                 corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners])

        figures = prose("The following table gives every figure that the benches' post scripts printed into "
                        "their run folders' post.log at each crossing, those of runs that stopped included.")
        body = []
        for bench in self.benches:
            seen = []
            for result in results:
                seen += [name for name in result.bench(bench).figures if name not in seen]
            body += [[bench, name] + [result.bench(bench).figures.get(name, "none") for result in results]
                     for name in seen]
        figures += rst_table(["Bench", "Figure", *(result.call.name for result in results)], body) if body \
            else prose("No figure was printed.")
        return [("Crossings", crossings), ("Figures", figures), ("Rows", self.row_section(results))]

    def row_section(self, results: list[CallRun]) -> list[str]:
        lines = prose("The following table gives each row's worst figure at each crossing with the status "
                      "that signoff gave it in its row table. A row marked typical is set by the "
                      "specification at the typical corner alone, so it is printed here but binds nothing.")
        names = self.reading().rows
        abouts = list(dict.fromkeys(row.about for result in results for row in result.rows or []))
        body = []
        for about in abouts:
            name, typical = names.get(about, (about, False))
            limit, cells = "", []
            for result in results:
                found = [row for row in result.rows or [] if row.about == about]
                if found:
                    limit = f"{found[0].limit} {found[0].unit}".strip()
                    verdict = re.sub(r" on the (schematic|extracted \S+|model)", "", found[0].status)
                    cells.append(f"{found[0].worst} {verdict}".strip())
                else:
                    cells.append("not judged")
            body.append([name + (" (typical)" if typical else ""), limit, *cells])
        if not body:
            return lines + prose("No row was judged.")
        return lines + rst_table(["Row", "Limit", *(result.call.name for result in results)], body)

    def problems(self, results):
        names = self.reading().rows
        return [f"{result.call.name}: row {names.get(row.about, (row.about, False))[0]} is {row.status}"
                for result in results for row in result.rows or []
                if not row.status.startswith("met") and "(stretch)" not in row.status
                and not names.get(row.about, ("", False))[1]]


# ---------------------------------------------------------------------------
# Ground returns
# ---------------------------------------------------------------------------

PARAMETER = "ground_return"
NOMINAL   = "0.2n"
DECK      = "bench/package.spice"

# each ground pin of the single-ended core and the parameter of its own return
PINS = {
    "vss":     "return_vss",
    "vss_cas": "return_cas",
    "vss_out": "return_out",
    "vss_byp": "return_byp",
}


@dataclass(frozen=True)
class Column:
    heading: str
    figure: str


@dataclass(frozen=True)
class Criterion:
    label: str
    name: str
    figure: str
    row: str
    span: str
    strict: bool = False
    unit: str = ""


@dataclass
class Limit:
    criterion: Criterion
    value: float
    least: bool

    def met(self, figure: float) -> bool:
        if self.least:
            return figure > self.value if self.criterion.strict else figure >= self.value
        return figure < self.value if self.criterion.strict else figure <= self.value

    @property
    def phrase(self) -> str:
        relation = ("above" if self.criterion.strict else "at or above") if self.least else \
                   ("below" if self.criterion.strict else "at or below")
        unit = f" {self.criterion.unit}" if self.criterion.unit else ""
        return f"{self.criterion.name} is {relation} {self.value:g}{unit} {self.criterion.span}"


@dataclass
class Held:
    largest: str | None = None
    stop: str | None = None
    failed: list[CallRun] = field(default_factory=list)
    unknown: list[CallRun] = field(default_factory=list)


class Returns(Record):
    """Every pin together on one return at each corner, then each pin alone."""

    labels      = ("Corner", "Pins", "Return (nH)")
    benches: tuple[str, ...] = ()
    pins: dict[str, str] = {}
    returns: tuple[str, ...] = ()
    pin_returns: tuple[str, ...] = ()
    columns: tuple[Column, ...] = ()
    criteria: tuple[Criterion, ...] = ()
    holding: tuple[str, ...] = ()
    about       = ""
    bench_text  = ""

    def corners(self) -> list[str]:
        return [corner["name"] for corner in config_corners(self.config)]

    def calls(self) -> list[Call]:
        corners = self.corners()
        calls = [Call(f"{corner}/{value}", self.config, self.benches, (corner,), ((PARAMETER, value),),
                      labels=(corner, "all", nanohenry(value)))
                 for corner in corners for value in self.returns]
        calls += [Call(f"{corner}/{pin}_{value}", self.config, self.benches, (corner,), ((parameter, value),),
                       held=((PARAMETER, NOMINAL),), labels=(corner, pin, nanohenry(value)))
                  for corner in corners for pin, parameter in self.pins.items() for value in self.pin_returns]
        return calls

    # judgement
    def limits(self) -> list[Limit]:
        rows = config_rows(self.config)
        found = []
        for criterion in self.criteria:
            row = rows.get(criterion.row)
            if row is None or ("min" in row) == ("max" in row):
                raise RunError(f"{self.config} has no row {criterion.row} with one limit for {criterion.label}")
            found.append(Limit(criterion, float(row.get("min", row.get("max"))), "min" in row))
        return found

    def misses(self, result: CallRun, limits: list[Limit]) -> list[str] | None:
        """Labels of the criteria that a run misses, or None where it did not complete."""
        found = []
        for limit in limits:
            value = result.value(limit.criterion.figure)
            if value is None:
                return None
            if not limit.met(value) and limit.criterion.label not in found:
                found.append(limit.criterion.label)
        return found

    def holds(self, result: CallRun, limits: list[Limit]) -> bool | None:
        missed = self.misses(result, [limit for limit in limits if limit.criterion.label in self.holding])
        return None if missed is None else not missed

    def condition(self, limits: list[Limit]) -> str:
        return listed([limit.phrase for limit in limits if limit.criterion.label in self.holding])

    def held(self, results: list[CallRun], limits: list[Limit], corners: list[str] | None = None) -> Held:
        """Largest return up to which every run holds at the corners, and what stopped it."""
        values = sorted(dict.fromkeys(result.call.settings[0][1] for result in results),
                        key=lambda value: spice_number(value, PARAMETER)[0])
        found = Held()
        for value in values:
            group = [result for result in results if result.call.settings[0][1] == value
                     and (corners is None or result.call.corners[0] in corners)]
            states = [(result, self.holds(result, limits)) for result in group]
            found.failed = [result for result, state in states if state is False]
            found.unknown = [result for result, state in states if state is None]
            if found.failed or found.unknown or not group:
                found.stop = value
                return found
            found.largest = value
        return found

    def sweep(self, results: list[CallRun]) -> list[CallRun]:
        return [result for result in results if result.call.labels[1] == "all"]

    def pin_runs(self, results: list[CallRun], pin: str | None) -> list[CallRun]:
        """Runs of one pin alone, with every pin at the nominal return standing for it there."""
        sweep = self.sweep(results)
        if pin is None:
            return sweep
        return [result for result in sweep if result.call.settings[0][1] == NOMINAL] + \
               [result for result in results if result.call.labels[1] == pin]

    def missed_text(self, result: CallRun, limits: list[Limit]) -> str:
        """The figures of a run that miss their limits, among those that decide whether it holds."""
        words = []
        for limit in limits:
            value = result.value(limit.criterion.figure)
            if limit.criterion.label in self.holding and value is not None and not limit.met(value):
                unit = f" {limit.criterion.unit}" if limit.criterion.unit else ""
                words.append(f"{limit.criterion.name} {result.text(limit.criterion.figure)}{unit}")
        return ", ".join(words)

    def next_text(self, held: Held, limits: list[Limit], corners: bool) -> str:
        if held.stop is None:
            return "every return holds"
        words = [f"{result.call.corners[0]}: {self.missed_text(result, limits)}" if corners
                 else self.missed_text(result, limits) for result in held.failed]
        if held.unknown:
            words.append(f"{self.benches[0]} run at {listed([result.call.corners[0] for result in held.unknown])} "
                         "did not complete")
        return "; ".join(words)

    # sentences
    def stability_sentence(self, results: list[CallRun], limits: list[Limit]) -> str:
        held = self.held(self.sweep(results), limits)
        if held.stop is None:
            return (f"At every corner, {self.condition(limits)} at every return run with every pin "
                    f"together, up to {nanohenry(held.largest)} nH.")
        words = ["With every pin together, no return holds at every corner." if held.largest is None else
                 f"With every pin together, the largest return that holds at every corner is "
                 f"{nanohenry(held.largest)} nH."]
        stop = nanohenry(held.stop)
        if held.failed:
            words.append(f"At {stop} nH the return fails at {listed([r.call.corners[0] for r in held.failed])}.")
        if held.unknown:
            words.append(f"At {stop} nH the {self.benches[0]} run at "
                         f"{listed([result.call.corners[0] for result in held.unknown])} did not complete, so "
                         f"the return there is not judged.")
        return " ".join(words)

    def largest_sentence(self, results: list[CallRun], limits: list[Limit]) -> str:
        """Largest return of each pin alone and of every pin together, smallest first."""
        groups: dict[tuple[str | None, bool], list[str]] = {}
        for pin in (*self.pins, None):
            held = self.held(self.pin_runs(results, pin), limits)
            groups.setdefault((held.largest, held.stop is None), []).append(pin or "every pin together")
        words = []
        for largest, last in sorted(groups, key=lambda key: (-1.0 if key[0] is None else
                                                             spice_number(key[0], PARAMETER)[0], key[1])):
            names = groups[largest, last]
            if largest is None:
                words.append(f"With {listed(names)}, no return run holds at every corner.")
                continue
            verb = "holds" if len(names) == 1 else "hold"
            end = ", the largest return run" if last else ""
            words.append(f"Up to {nanohenry(largest)} nH{end}, {listed(names)} {verb} at every corner.")
        return " ".join(words)

    # the table
    def opening(self, results):
        return prose(self.about)

    def made(self) -> str:
        return (f"The figures below were made by ``make {self.name}`` with the commands below. It runs "
                f"{self.bench_text} at each corner of the specification with {PARAMETER} set to "
                f"{listed([nanohenry(value) for value in self.returns])} nH in turn, and then with one pin's "
                f"return at {listed([nanohenry(value) for value in self.pin_returns])} nH and the others at "
                f"{nanohenry(NOMINAL)} nH.")

    def figure_rows(self, results: list[CallRun], limits: list[Limit], label) -> list[list[str]]:
        rows = []
        for result in results:
            missed = self.misses(result, limits)
            rows.append([*label(result), *(result.text(column.figure) for column in self.columns),
                         "not known" if missed is None else " ".join(missed) or "none"])
        return rows

    def body(self, results, layouts):
        limits = self.limits()
        conditions = {corner["name"]: corner_title(corner) for corner in config_corners(self.config)}
        headings = [column.heading for column in self.columns]
        sweep = self.sweep(results)

        criteria = prose("Each run is judged against the criteria in the following table. Each limit is "
                         "that of the configuration's row named beside it, and Misses in the tables below "
                         "lists the criteria that a run misses. A return holds where a run meets "
                         f"{listed(list(self.holding))}, that is where {self.condition(limits)}.")
        criteria += rst_table(["Criterion", "Figure", "Condition", "Row"],
                              [[limit.criterion.label, limit.criterion.figure, limit.phrase, limit.criterion.row]
                               for limit in limits])

        together = prose(f"The following table gives the figures that the post scripts printed into the run "
                         f"folders' post.log with every pin on the same return. {self.figure_words()} A "
                         f"figure that was not read is marked none.")
        together += rst_table(["Corner", "Return (nH)", *headings, "Misses"],
                              self.figure_rows(sweep, limits, lambda result: result.call.labels[::2]))
        together += prose("The following table gives, at each corner, the largest return up to which every "
                          "return run holds, and the figures that missed their limits at the next return.")
        body = []
        for corner in dict.fromkeys(result.call.corners[0] for result in sweep):
            held = self.held(sweep, limits, [corner])
            body.append([corner, conditions.get(corner, "not known"),
                         "none" if held.largest is None else nanohenry(held.largest),
                         "none" if held.stop is None else nanohenry(held.stop), self.next_text(held, limits, False)])
        together += rst_table(["Corner", "Conditions", "Largest return (nH)", "Next return (nH)",
                               "At the next return"], body)
        together += prose(self.stability_sentence(results, limits))

        alone = [result for result in results if result.call.labels[1] != "all"]
        alone.sort(key=lambda result: (list(self.pins).index(result.call.labels[1]),
                                       self.pin_returns.index(result.call.settings[0][1])))
        pins = prose(f"The following table gives the same figures with one pin's return raised and every other "
                     f"pin at {nanohenry(NOMINAL)} nH.")
        pins += rst_table(["Pin", "Return (nH)", "Corner", *headings, "Misses"],
                          self.figure_rows(alone, limits,
                                           lambda result: [*result.call.labels[1:], result.call.corners[0]]))

        largest = prose(f"The following table gives, for each pin alone and for every pin together, the largest "
                        f"return up to which every run holds at every corner, and the figures that missed "
                        f"their limits at the next return. A pin alone at {nanohenry(NOMINAL)} nH is the run "
                        f"with every pin at {nanohenry(NOMINAL)} nH.")
        body = []
        for pin in (*self.pins, None):
            held = self.held(self.pin_runs(results, pin), limits)
            body.append([pin or "all", "none" if held.largest is None else nanohenry(held.largest),
                         "none" if held.stop is None else nanohenry(held.stop), self.next_text(held, limits, True)])
        largest += rst_table(["Pins", "Largest return (nH)", "Next return (nH)", "At the next return"], body)
        largest += prose(self.largest_sentence(results, limits))
        return [("Criteria", criteria), ("Every pin together", together), ("One pin alone", pins),
                ("Largest return", largest)]

    def figure_words(self) -> str:
        return ""

    def summary(self, results):
        limits = self.limits()
        return [self.stability_sentence(results, limits), self.largest_sentence(results, limits)]


class GroundReturn(Returns):
    name        = "ground_return"
    config      = "signoff/lenkor.toml"
    title       = "Lenkor Package Ground Return"
    description = "Stability and noise against the package ground return"
    benches     = ("sp", "noise")
    pins        = PINS
    returns     = ("0n", "0.1n", "0.2n", "0.3n", "0.4n", "0.5n", "1n")
    pin_returns = ("0.5n", "1n")
    figures     = {"sp":    ("k_min", "delta_max", "k_min_40ghz", "delta_max_40ghz", "s21_min_db", "s11_max_db",
                             "s12_max_db"),
                   "noise": ("nf_max_db", "cascode_share_pct")}
    columns     = (Column("K to 10 GHz", "sp.k_min"), Column("abs(Delta) to 10 GHz", "sp.delta_max"),
                   Column("K to 40 GHz", "sp.k_min_40ghz"), Column("abs(Delta) to 40 GHz", "sp.delta_max_40ghz"),
                   Column("S21 (dB)", "sp.s21_min_db"), Column("S11 (dB)", "sp.s11_max_db"),
                   Column("S12 (dB)", "sp.s12_max_db"), Column("NF (dB)", "noise.nf_max_db"),
                   Column("Cascode share (%)", "noise.cascode_share_pct"))
    criteria    = (Criterion("K", "K", "sp.k_min_40ghz", "k_factor_40ghz", f"from {range_text(SWEEP_RANGE)}",
                             strict=True),
                   Criterion("K", "abs(Delta)", "sp.delta_max_40ghz", "delta_40ghz",
                             f"from {range_text(SWEEP_RANGE)}", strict=True),
                   Criterion("S11", "S11", "sp.s11_max_db", "s11", f"from {band_text()}", unit="dB"),
                   Criterion("S21", "S21", "sp.s21_min_db", "s21", f"from {band_text()}", unit="dB"))
    holding     = ("K", "S11")
    bench_text  = "the sp and noise benches"
    about       = (f"Each of the four ground pins of the IP (vss, vss_cas, vss_out and vss_byp) returns to the "
                   f"board through a down-bond of the package and 0.05 ohm. Each down-bond's inductance is a "
                   f"parameter of {DECK} ({', '.join(PINS.values())}), and every one of them follows "
                   f"{PARAMETER} unless it is set apart.")

    def figure_words(self) -> str:
        return (f"K is the least and abs(Delta) the greatest from {range_text(STABILITY_RANGE)} and from "
                f"{range_text(SWEEP_RANGE)}. S21 is the least and S11, S12 and the noise figure are the "
                f"greatest from {band_text()}. The cascode share is the cascode devices' part of the "
                f"amplifier's own output noise at {SHARE_FREQUENCY / 1e9:g} GHz.")


class CommonModeReturn(Returns):
    name        = "common_mode_return"
    config      = "signoff/lenkor_diff.toml"
    title       = "Lenkor Differential Ground Return"
    description = "Both modes' stability against the ground return"
    benches     = ("sp_diff",)
    pins        = {**PINS, "vss_src": "return_src"}
    returns     = ("0n", "0.2n", "0.3n", "0.5n", "1n")
    pin_returns = ("0.5n", "1n")
    figures     = {"sp_diff": ("k_dd_min_40ghz", "delta_dd_max_40ghz", "k_cc_min_40ghz", "delta_cc_max_40ghz")}
    columns     = (Column("Kdd", "sp_diff.k_dd_min_40ghz"), Column("abs(Delta_dd)", "sp_diff.delta_dd_max_40ghz"),
                   Column("Kcc", "sp_diff.k_cc_min_40ghz"), Column("abs(Delta_cc)", "sp_diff.delta_cc_max_40ghz"))
    criteria    = (Criterion("Kdd", "Kdd", "sp_diff.k_dd_min_40ghz", "k_factor_40ghz",
                             f"from {range_text(SWEEP_RANGE)}", strict=True),
                   Criterion("Kdd", "abs(Delta_dd)", "sp_diff.delta_dd_max_40ghz", "delta_40ghz",
                             f"from {range_text(SWEEP_RANGE)}", strict=True),
                   Criterion("Kcc", "Kcc", "sp_diff.k_cc_min_40ghz", "k_common_40ghz",
                             f"from {range_text(SWEEP_RANGE)}", strict=True),
                   Criterion("Kcc", "abs(Delta_cc)", "sp_diff.delta_cc_max_40ghz", "delta_common_40ghz",
                             f"from {range_text(SWEEP_RANGE)}", strict=True))
    holding     = ("Kdd", "Kcc")
    bench_text  = "the four-port bench sp_diff"
    # The post script names the worst pair of nets between the halves on a
    # line of its own, which is a note and no figure.
    notes       = ("measure sp_diff: worst pair of halves ",)
    about       = (f"Each ground pin of the differential amplifier (vss, vss_cas, vss_out, vss_byp) and the source "
                   f"coils' centre (vss_src) return to the board through a down-bond of the package and 0.05 ohm. "
                   f"Each down-bond's inductance is a parameter of {DECK} (return_vss, return_cas, return_out, "
                   f"return_byp, return_src), and every one of them follows {PARAMETER} unless it is set apart. "
                   f"Every pin is a virtual ground in the differential mode, while both halves' currents meet in "
                   f"each return in the common mode, so the returns set the common mode's stability above all.")

    def figure_words(self) -> str:
        return f"K is the least and abs(Delta) the greatest of each mode from {range_text(SWEEP_RANGE)}."


# ---------------------------------------------------------------------------
# Compression sweeps
# ---------------------------------------------------------------------------

def p1db_diff_steps(plot: Plot) -> tuple[list[float], list[float]]:
    out = plot.real("outp") - plot.real("outn")
    return stepped_gain(time_axis(plot), out, plot.real("emf"), RS_DIFF)


@dataclass
class Sweep:
    input_dbm: list[float] = field(default_factory=list)
    gain_db: list[float] = field(default_factory=list)
    figures: dict[str, float] = field(default_factory=dict)


class Compression(Record):
    labels = ("Corner",)
    bench  = "p1db"
    row    = "p1db_stretch"
    vectors: tuple[str, ...] = ()
    steps: Callable[[Plot], tuple[list[float], list[float]]] = staticmethod(p1db_steps)
    point: Callable[[Plot], dict[str, float]] = staticmethod(p1db_figures)
    source = ""
    load = ""
    surroundings = ""

    def __init__(self):
        self.sweeps: dict[str, Sweep] = {}

    def calls(self) -> list[Call]:
        return [Call(TYPICAL, self.config, (self.bench,), (TYPICAL,), labels=(TYPICAL,))]

    def measure(self, results):
        # The table is kept when only the compression point fails.
        self.sweeps = {}
        for result in results:
            run = result.bench(self.bench)
            sweep = self.sweeps.setdefault(result.call.name, Sweep())
            if run is None or not run.folder.is_dir():
                continue
            raw = run.folder / f"{self.bench}.raw"
            try:
                plot = read_plot(raw, list(self.vectors))
                sweep.input_dbm, sweep.gain_db = self.steps(plot)
                sweep.figures = self.point(plot)
            except MeasureError as error:
                run.failures.append(f"measurement of {relative(raw)} failed: {error}")

    def made(self) -> str:
        corners = {corner["name"]: corner for corner in config_corners(self.config)}
        where = listed([corner_text(corners[name]) if name in corners else name
                        for call in self.calls() for name in call.corners])
        return f"The sweep below was made by ``make {self.name}`` at corner {where}, with the command below."

    def body(self, results, layouts):
        result = results[0]
        sweep = self.sweeps.get(result.call.name, Sweep())
        steps = prose(f"A {F0 / 1e9:g} GHz tone from {self.source} steps up in level every {STEP_CYCLES} cycles "
                      f"from {TONE_START * 1e9:g} ns, after the power-up wait. Each step is read over its last "
                      f"{TONE_CYCLES} cycles. Input power is the power available from the source, and gain is "
                      f"the transducer gain into {self.load}. Compression is the gain's fall below that of the "
                      f"first step.")
        if sweep.gain_db:
            steps += prose("The following table gives each step as read from the run's raw file.")
            # adding 0.0 turns a rounded -0.0 into 0.0
            steps += rst_table(["Step", "Input (dBm)", "Gain (dB)", "Compression (dB)"],
                               [[str(step + 1), f"{power:.2f}", f"{gain:.3f}",
                                 f"{round(sweep.gain_db[0] - gain, 3) + 0.0:.3f}"]
                                for step, (power, gain) in enumerate(zip(sweep.input_dbm, sweep.gain_db))])
        else:
            steps += prose("No step could be read.")

        if sweep.figures:
            point = prose("The following table gives the compression point found in the steps above.")
            point += rst_table(["Figure", "Value", "Unit"], [
                ["Small-signal gain (first step)", f"{sweep.figures['gain_small_db']:.3f}", "dB"],
                [f"Input P1dB ({COMPRESSION_DB:g} dB below the first step)",
                 f"{sweep.figures['p1db_in_dbm']:.2f}", "dBm"]])
        elif sweep.gain_db:
            point = prose(f"No compression point was found. The gain fell at most "
                          f"{sweep.gain_db[0] - np.min(sweep.gain_db):.3f} dB below that of the first step, up "
                          f"to an input of {sweep.input_dbm[-1]:.2f} dBm.")
        else:
            point = prose("No compression point was found.")

        about = config_rows(self.config).get(self.row, {}).get("about", self.row)
        lines = [row.line for row in result.rows or [] if row.about == about]
        table = relative(result.out / "spec" / "table.md")
        if lines:
            point += prose(f"signoff's own line for row {self.row} in {table} reads as follows.")
            point += quoted(lines[:1])
        else:
            point += prose(f"signoff's own verdict on row {self.row} is not known, since {table} holds no "
                           "line for it.")
        return [("Sweep", steps), ("Compression point", point)]

    def summary(self, results):
        return [f"input P1dB {sweep.figures['p1db_in_dbm']:.2f} dBm, small-signal gain "
                f"{sweep.figures['gain_small_db']:.3f} dB" for sweep in self.sweeps.values() if sweep.figures]


class P1db(Compression):
    name         = "p1db"
    config       = "signoff/lenkor.toml"
    title        = "Lenkor Input Compression"
    description  = "Input compression sweep of the amplifier"
    bench        = "p1db"
    vectors      = ("time", "out", "emf")
    source       = f"a {RS:g} ohm source"
    load         = f"the {RS:g} ohm load"
    surroundings = "The coils, Rg_est, pads, source and load around the core are the bench's own."


class P1dbDiff(Compression):
    name         = "p1db_diff"
    config       = "signoff/lenkor_diff.toml"
    title        = "Lenkor Differential Input Compression"
    description  = "Input compression sweep of the differential amplifier"
    bench        = "p1db_diff"
    vectors      = ("time", "outp", "outn", "emf")
    steps        = staticmethod(p1db_diff_steps)
    point        = staticmethod(p1db_diff_figures)
    source       = f"a {RS_DIFF:g} ohm differential source, split into two opposite halves by an ideal balun,"
    load         = (f"the {RS_DIFF:g} ohm differential load ({RS:g} ohm on each output), taken on the difference "
                    "of the two outputs")
    surroundings = ("The coils, gate resistors, package, balun, source and load around the core are the bench's "
                    "own.")


# ---------------------------------------------------------------------------
# Third-order intercept
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Amplifier:
    label: str
    config: str
    bench: str
    vectors: tuple[str, ...]
    steps: Callable[[Plot], list[dict[str, float]]]


@dataclass
class Intercept:
    steps: list[dict[str, float]] = field(default_factory=list)
    figures: dict[str, float] = field(default_factory=dict)


class Iip3(Record):
    name         = "iip3"
    config       = "intercept/lenkor_iip3.toml"
    title        = "Lenkor Third-Order Intercept"
    description  = "Two-tone input intercept of both amplifiers"
    labels       = ("Amplifier", "Corner")
    amplifiers   = (Amplifier("single-ended", "intercept/lenkor_iip3.toml", "iip3", ("time", "out", "emf"),
                              iip3_steps),
                    Amplifier("differential", "intercept/lenkor_diff_iip3.toml", "iip3_diff",
                              ("time", "outp", "outn", "emf"), iip3_diff_steps))
    surroundings = ("The coils, gate resistors, package, pads, source and load around each core are the bench's "
                    "own.")

    def __init__(self):
        self.intercepts: dict[tuple[str, str], Intercept] = {}

    def corners(self) -> tuple[str, ...]:
        return tuple(corner["name"] for corner in config_corners(self.config))

    def calls(self) -> list[Call]:
        # One call a run, so that the runs share the cores evenly.
        return [Call(f"{amplifier.bench}/{corner}", amplifier.config, (amplifier.bench,), (corner,),
                     labels=(amplifier.label, corner))
                for amplifier in reversed(self.amplifiers) for corner in self.corners()]

    def amplifier(self, call: Call) -> Amplifier:
        return next(amplifier for amplifier in self.amplifiers if amplifier.bench == call.benches[0])

    def measure(self, results):
        # The steps are kept when only the fit fails.
        self.intercepts = {}
        for result in results:
            amplifier = self.amplifier(result.call)
            for corner in result.call.corners:
                found = self.intercepts.setdefault((amplifier.label, corner), Intercept())
                run = result.bench(amplifier.bench, corner)
                if run is None or not run.folder.is_dir():
                    continue
                raw = run.folder / f"{amplifier.bench}.raw"
                try:
                    found.steps = amplifier.steps(read_plot(raw, list(amplifier.vectors)))
                    found.figures = iip3_from_steps(found.steps)
                except MeasureError as error:
                    run.failures.append(f"measurement of {relative(raw)} failed: {error}")

    def worst(self, label: str) -> str | None:
        """The corner of the lowest intercept, once every corner has one."""
        found = {corner: self.intercepts.get((label, corner), Intercept()).figures for corner in self.corners()}
        if not all(found.values()):
            return None
        return min(found, key=lambda corner: found[corner]["iip3_dbm"])

    def made(self) -> str:
        return (f"The figures below were made by ``make {self.name}``, which runs each amplifier's two-tone "
                f"bench at every corner of the specification with the commands below.")

    def opening(self, results):
        return prose(
            f"Two tones of equal level at {TONES[0] / 1e9:g} and {TONES[1] / 1e9:g} GHz drive each amplifier "
            f"from its source, and the third-order products fall at {PRODUCTS[0] / 1e9:g} and "
            f"{PRODUCTS[1] / 1e9:g} GHz, inside the band. After the power-up wait the pair steps up in level "
            f"every {TWO_TONE_STEP * 1e9:g} ns from {TONE_START * 1e9:g} ns, in one transient run a corner. Each "
            f"step is read over its last {TWO_TONE_WINDOW * 1e9:g} ns, which is a whole period of the tones and "
            f"of every product, by a least-squares fit of the tones, the products up to the third order and the "
            f"in-band fifth-order ones to the simulator's own samples. Input power is the power available "
            f"from the source in each tone, and output power that of each tone or product in the load. Lines of "
            f"slope 1 and 3 are fitted to the mean output of the two tones and to each product over the longest "
            f"run of neighbouring steps in which the tones rise with slope 1 within "
            f"{SLOPE_TOLERANCE[1]:g} dB/dB and the product with slope 3 within {SLOPE_TOLERANCE[3]:g} dB/dB, at "
            f"least {MIN_FIT_POINTS} steps. The input intercept is where the two lines meet, and the amplifier's "
            f"figure is the lower of the two products' intercepts.")

    def body(self, results, layouts):
        corners = {corner["name"]: corner for corner in config_corners(self.config)}
        lines = prose("The following table gives each amplifier's intercepts at each corner. IIP3 is the lower "
                      "of the two products' input intercepts, and OIP3 the output intercept of that product. Gain "
                      "is the transducer gain of the fitted tone line, and Fit the input range of the steps fitted, "
                      "in dBm a tone. A figure that was not read is marked none.")
        body = []
        for amplifier in self.amplifiers:
            for corner in self.corners():
                figures = self.intercepts.get((amplifier.label, corner), Intercept()).figures
                if figures:
                    body.append([amplifier.label, corner, f"{figures['iip3_dbm']:.2f}",
                                 f"{figures['iip3_lower_dbm']:.2f}", f"{figures['iip3_upper_dbm']:.2f}",
                                 f"{figures['oip3_dbm']:.2f}", f"{figures['gain_two_tone_db']:.2f}",
                                 f"{figures['fit_low_dbm']:.1f} to {figures['fit_high_dbm']:.1f}",
                                 f"{figures['im3_slope_lower']:.2f} {figures['im3_slope_upper']:.2f}"])
                else:
                    body.append([amplifier.label, corner] + ["none"] * 7)
        lines += rst_table(["Amplifier", "Corner", "IIP3 (dBm)", "Lower (dBm)", "Upper (dBm)", "OIP3 (dBm)",
                            "Gain (dB)", "Fit (dBm)", "Product slopes"], body)
        lines += prose(" ".join(self.worst_sentences()))

        steps = []
        for amplifier in self.amplifiers:
            shown = dict.fromkeys(name for name in (TYPICAL, self.worst(amplifier.label)) if name)
            for corner in shown:
                found = self.intercepts.get((amplifier.label, corner), Intercept())
                title = corner_text(corners[corner]) if corner in corners else corner
                steps += prose(f"The following table gives each step of the {amplifier.label} amplifier at "
                               f"{title}, as read from the run's raw file.")
                steps += rst_table(["Step", "Input (dBm)", "Tones (dBm)", "Lower (dBm)", "Upper (dBm)"],
                                   [[str(number), f"{step['input_dbm']:.2f}", f"{step['fundamental_dbm']:.2f}",
                                     f"{step['lower_dbm']:.2f}", f"{step['upper_dbm']:.2f}"]
                                    for number, step in enumerate(found.steps, start=1)]) \
                    if found.steps else prose("No step could be read.")
        return [("Intercepts", lines), ("Steps", steps)]

    def worst_sentences(self) -> list[str]:
        words = []
        for amplifier in self.amplifiers:
            corner = self.worst(amplifier.label)
            if corner is None:
                words.append(f"The {amplifier.label} amplifier's worst corner is not known, since a corner gave no "
                             "intercept.")
                continue
            figures = self.intercepts[amplifier.label, corner].figures
            typical = self.intercepts.get((amplifier.label, TYPICAL), Intercept()).figures
            words.append(f"The {amplifier.label} amplifier's intercept is lowest at {corner}, "
                         f"{figures['iip3_dbm']:.2f} dBm" +
                         (f", against {typical['iip3_dbm']:.2f} dBm at {TYPICAL}." if typical else "."))
        return words

    def summary(self, results):
        return self.worst_sentences()


# ---------------------------------------------------------------------------
# Sizing of the differential half
# ---------------------------------------------------------------------------

@dataclass
class PointRun:
    point: sizing.Point
    figures: dict[str, float] = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)

    @property
    def complete(self) -> bool:
        return not self.failures


def read_point(folder: Path, point: sizing.Point) -> PointRun:
    run = PointRun(point)
    path = Path(folder) / "points" / point.name / "figures.txt"
    if not path.is_file():
        failure = path.with_name("failure.txt")
        if failure.is_file() and failure.read_text(errors="replace").strip():
            run.failures.append(failure.read_text(errors="replace").strip())
        else:
            run.failures.append(f"{relative(path)} is missing")
        return run

    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            run.failures.append(f"{relative(path)}, line {number}: garbled figure '{line.strip()[:50]}'")
            continue
        run.figures[match[1]] = value

    missing = [name for name in sizing.FIGURES if name not in run.figures]
    if missing:
        run.failures.append(f"{relative(path)} gives no {', '.join(missing)}")
    elif run.figures["pairs"] != point.pairs or abs(run.figures["half_current_ma"] - point.half_ma) > 1e-9:
        run.failures.append(f"{relative(path)} holds {run.figures['pairs']:g} pairs at "
                            f"{run.figures['half_current_ma']:g} mA, not the point of its folder")
    return run


def shortfalls(figures: dict[str, float], point: sizing.Point) -> list[str]:
    """The bars that a point misses, its noise and gain at the sizing corner."""
    missed = []
    if figures["nf_max_db"] > sizing.NF_BUDGET_DB:
        missed.append("NF")
    if figures["ga_min_db"] < sizing.GA_BUDGET_DB:
        missed.append("G_A")
    if sizing.core_power_mw(point) > sizing.POWER_BUDGET_MW:
        missed.append("power")
    return missed


def point_text(point: sizing.Point) -> str:
    return f"{point.pairs} pairs at {point.half_ma:.2f} mA"


def choice_sentences(runs: list[PointRun]) -> str:
    complete = [run for run in runs if run.complete]
    failed = len(runs) - len(complete)
    power = sizing.core_power_mw
    counts = {
        "NF":    sum(run.figures["nf_max_db"] <= sizing.NF_BUDGET_DB for run in complete),
        "G_A":   sum(run.figures["ga_min_db"] >= sizing.GA_BUDGET_DB for run in complete),
        "power": sum(power(run.point) <= sizing.POWER_BUDGET_MW for run in complete),
    }
    text = (f"At {sizing.CORNER}, {counts['NF']} of the {len(runs)} points have a band maximum noise figure of "
            f"{sizing.NF_BUDGET_DB:g} dB or less, {counts['G_A']} a band minimum available gain of "
            f"{sizing.GA_BUDGET_DB:g} dB or more, and {counts['power']} a whole core at tt of "
            f"{sizing.POWER_BUDGET_MW:g} mW or less.")
    if failed == 1:
        text += " The point that failed is counted in none of these."
    elif failed:
        text += f" The {failed} points that failed are counted in none of these."

    meeting = [run for run in complete if not shortfalls(run.figures, run.point)]
    if not meeting:
        return text + " No point meets all three."
    names = listed([point_text(run.point) for run in meeting])
    text += f" The points that meet all three are {names}." if len(meeting) > 1 else \
            f" The one point that meets all three is {names}."
    if len(meeting) > 1:
        lowest = min(meeting, key=lambda run: (power(run.point), run.figures["nf_max_db"]))
        quietest = min(meeting, key=lambda run: (run.figures["nf_max_db"], power(run.point)))
        text += (f" Of these, {point_text(lowest.point)} draws the least power ({power(lowest.point):.2f} mW) "
                 f"and {point_text(quietest.point)} has the lowest noise figure "
                 f"({quietest.figures['nf_max_db']:.2f} dB).")
    return text


class Sizing(Record):
    name        = "sizing"
    config      = sizing.CONFIG
    title       = "Lenkor Differential Half Sizing"
    description = "Pair count and half current of the differential half"
    labels      = ("Corners",)

    def __init__(self):
        self.points: dict[str, list[PointRun]] = {}

    def calls(self) -> list[Call]:
        # The bench runs its own pool of ngspice workers, so the call takes one core.
        corners = (sizing.CORNER, sizing.COMPARISON)
        return [Call("sweep", self.config, (sizing.BENCH,), corners, cores=1, labels=(" ".join(corners),))]

    def measure(self, results):
        self.points = {}
        for result in results:
            for (_, corner), run in result.benches.items():
                if run.folder.is_dir():
                    self.points[corner] = [read_point(run.folder, point) for point in sizing.GRID]
                else:
                    self.points[corner] = [PointRun(point, failures=["never ran"]) for point in sizing.GRID]
                run.failures += [f"{point.point.name}: {failure}"
                                 for point in self.points[corner] for failure in point.failures]

    def opening(self, results):
        corners = {corner["name"]: corner for corner in config_corners(self.config)}
        return prose("The pair count and the current of each half of the differential amplifier are chosen "
                     "together by this sweep. In the differential mode every node shared by the two halves is a "
                     "virtual ground, so the differential noise figure and gain are those of one half with its "
                     "shared nodes at AC ground, driven from 50 ohm. Each point of the sweep is such a half, "
                     "simulated on the transistors from the schematic, with its input matched at 2.44 GHz and "
                     f"its output left unmatched. The sweep runs at "
                     f"{listed([corner_text(corners[name]) for name in (sizing.CORNER, sizing.COMPARISON)])}, "
                     "the second for comparison only.")

    def body(self, results, layouts):
        corners = {corner["name"]: corner for corner in config_corners(self.config)}
        judged = prose(f"The following table gives every point's figures at {corner_text(corners[sizing.CORNER])}, "
                       f"as the point's figures.txt in the run folder gives them. Set is the half current that the "
                       f"reference sets and Half the current that the half draws at the operating point. NF is the "
                       f"band maximum and G_A the band minimum from {band_text()}, and S11 is the band maximum "
                       f"after the input match. Core at tt is {sizing.TT_VDD:g} V times the current of two halves "
                       f"at the set current, the replica at their current density and {sizing.OTHER_MA:g} mA for "
                       f"the divider and the reference. Misses names the bars missed: NF above "
                       f"{sizing.NF_BUDGET_DB:g} dB, G_A below {sizing.GA_BUDGET_DB:g} dB, and the core above "
                       f"{sizing.POWER_BUDGET_MW:g} mW.")
        judged += self.point_table(self.points.get(sizing.CORNER, []), True)
        compared = prose(f"The following table gives the same figures at "
                         f"{corner_text(corners[sizing.COMPARISON])}, each point matched again at this corner. "
                         f"They are for comparison and judge no bar.")
        compared += self.point_table(self.points.get(sizing.COMPARISON, []), False)
        return [("Half circuit", self.circuit()), (f"Figures at {sizing.CORNER}", judged),
                (f"Figures at {sizing.COMPARISON}", compared),
                ("Points that meet", prose(choice_sentences(self.points.get(sizing.CORNER, []))))]

    def circuit(self) -> list[str]:
        lines = prose(f"The stack is N instances of lna_pair, one a pair, and the replica is "
                      f"{sizing.REPLICA_PAIRS} more, diode-connected. An ideal reference current of the half "
                      f"current times {sizing.REPLICA_PAIRS}/N into the replica's gate is a bench fixture, so "
                      f"every point sits at its intended current density. The supply, the cascode gate, the "
                      f"replica's gate and every ground pin are ideal grounds in band. The following table gives "
                      f"the other elements.")
        loads = ", ".join(f"{a} to {'vss' if b == '0' else b} {load:g} fF"
                          for (a, b), load in sizing.WIRE_LOADS_FF.items())
        lines += rst_table(["Element", "Value"], [
            ["Gate feed Rfeed", "res_high_po, 0.69 by 31 um (15 kohm)"],
            ["DC block Cblk", "2 cap_mim_m3_1 of 27.5 by 27.5 um (3 pF)"],
            ["Cascode gate divider", "lna_cas_bias, at three quarters of VDD"],
            ["Gate resistance", "Rg_est of one finger over N fingers"],
            ["Wire loads", f"{loads}, each times N/{sizing.CORE_PAIRS}"],
            ["Lg, Ls", f"coil, Q of {sizing.COIL_Q:g}, values from the input match"],
            ["Ld", f"coil, {sizing.DRAIN_COIL_NH:g} nH, Q of {sizing.COIL_Q:g}, drain to AC ground"],
            ["Output port", f"50 ohm at the drain through an ideal {sizing.IDEAL_FARAD * 1e6:g} uF DC block"]])
        return lines + prose(
            f"The input is matched at {F0 / 1e9:g} GHz by ngspice AC runs. The impedance behind Lg is simulated "
            f"at Ls from {sizing.LS_GRID_NH[0]:g} to {sizing.LS_GRID_NH[-1]:g} nH, Ls is interpolated to where "
            f"its real part and the loss of the Lg that cancels its reactance add to 50 ohm, and the "
            f"interpolation is repeated with each new run until the sum is within {sizing.MATCH_TOLERANCE:g} ohm "
            f"of 50 ohm, in at most {sizing.MATCH_ROUNDS} rounds. The available gain G_A is abs(S21)^2 / "
            f"(1 - abs(S22)^2) with the 50 ohm source, which a lossless output match reaches. The noise figure "
            f"comes from .noise with noiseless port resistors and the source counted at 290 K. F-1 from Lg is the "
            f"part of F-1 at {F0 / 1e9:g} GHz that Lg's loss resistor makes.")

    def point_table(self, runs: list[PointRun], judged: bool) -> list[str]:
        header = ["Pairs", "Set (mA)", "Half (mA)", "Lg (nH)", "Ls (nH)", "NF (dB)", "F-1 from Lg",
                  "Lg share (%)", "G_A (dB)", "S11 (dB)", "Core at tt (mW)"] + (["Misses"] if judged else [])
        body = []
        for run in runs:
            point, figures = run.point, run.figures
            cells = [str(point.pairs), f"{point.half_ma:.2f}"]
            if run.complete:
                cells += [f"{figures['i_half_ma']:.3f}", f"{figures['lg_nh']:.2f}", f"{figures['ls_nh']:.3f}",
                          f"{figures['nf_max_db']:.2f}", f"{figures['f_lg_2440']:.3f}",
                          f"{figures['lg_share_pct']:.1f}", f"{figures['ga_min_db']:.2f}",
                          f"{figures['s11_max_db']:.1f}"]
            else:
                cells += ["failed"] + ["none"] * 7
            cells.append(f"{sizing.core_power_mw(point):.2f}")
            if judged:
                cells.append(" ".join(shortfalls(figures, point)) or "none" if run.complete else "not known")
            body.append(cells)
        return rst_table(header, body)

    def summary(self, results):
        return [choice_sentences(self.points.get(sizing.CORNER, []))]


# ---------------------------------------------------------------------------
# Touchstone files
# ---------------------------------------------------------------------------

PARAMETERS = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")


def read_network(raw: Path, name: str) -> skrf.Network:
    plot = read_plot(raw, ["frequency", *PARAMETERS])
    frequency = frequency_grid(plot)
    require_cover(frequency, *SWEEP_RANGE, str(raw))
    matrix = np.empty((frequency.size, 2, 2), dtype=complex)
    for index, parameter in enumerate(PARAMETERS):
        matrix[:, index // 2, index % 2] = plot.vector(parameter)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrix, z0=RS, name=name)


def s21_db(path: Path, frequency: float) -> float:
    network = skrf.Network(str(path))
    return float(network.s_db[nearest_point(network.f, frequency, str(path)), 1, 0])


class Touchstone(Record):
    """S-parameters at each corner as Touchstone files, in place of a table."""

    name   = "touchstone"
    config = "signoff/lenkor.toml"
    bench  = "sp"

    def calls(self) -> list[Call]:
        return [Call(corner["name"], self.config, (self.bench,), (corner["name"],))
                for corner in config_corners(self.config)]

    def write(self, calls, runs, output=None) -> int:
        loaded = self.load_runs(calls, runs)
        if loaded is None:
            return 1
        results, layouts = loaded
        folder = output or Path(runs)
        written, failed = {}, []
        for result in results:
            corner = result.call.name
            target = folder / f"lenkor_{corner}.s2p"
            target.unlink(missing_ok=True)
            run = result.bench(self.bench)
            try:
                if result.status != 0 or result.failures or run.failures:
                    raise RunError("; ".join(result.failures + run.failures) or
                                   f"signoff sim exited with status {result.status}")
                network = read_network(run.folder / f"{self.bench}.raw", f"lenkor_{corner}")
                network.frequency.unit = "GHz"
                network.comments = "\n".join([
                    f" Lenkor amplifier S-parameters at corner {corner}, 50 ohm ports with 100 fF pads",
                    f" Netlist: {run.cells.text(layouts)}",
                    f" cells.spice sha256 {run.cells.sha256}",
                    f" Run folder: {relative(run.folder)}",
                    f" Command: {result.log.command}",
                    f" Run started {result.started}"])
                target.parent.mkdir(parents=True, exist_ok=True)
                network.write_touchstone(str(target), form="ma", skrf_comment=True)
                written[target] = s21_db(target, F0)
            except (RunError, MeasureError, OSError, ValueError) as error:
                target.unlink(missing_ok=True)
                failed.append(corner)
                complain(self.name, f"{corner}: {error}")
                for line in result.log.tail() if result.log else []:
                    complain(self.name, f"    {line}")

        for target, gain in written.items():
            print(f"{relative(target)}: S21 {gain:.3f} dB at {F0 / 1e9:g} GHz")
        if failed:
            complain(self.name, f"no Touchstone file for {', '.join(failed)}")
            return 1
        return 0


RECORDS = {record.name: record for record in (Crossings(), GroundReturn(), CommonModeReturn(), P1db(), P1dbDiff(),
                                              Iip3(), Sizing(), Touchstone())}
