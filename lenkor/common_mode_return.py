# ---------------------------------------------------------------------------
# common_mode_return.py  Ground-return record of the four-port lna_diff
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lenkor.crossings import RecordError, Run, row_names, simulated_sentence
from lenkor.figures import SWEEP_RANGE
from lenkor.ground_return import (NOMINAL, PARAMETER, Held, Point, corner_conditions, corner_table,
                                  failure_section, figure_text, largest_held, listed, lock_corners, nanohenry,
                                  problems, range_text, read_point, run_lines, run_tables, stability_sentence)
from lenkor.ground_return import PINS as SINGLE_ENDED_PINS
from lenkor.runs import ROOT, RunError, complain, config_layouts, generated_document, prose, quoted, relative, rst_table

CONFIG       = "signoff/lenkor_diff.toml"
OUTPUT       = Path("doc/common_mode_return.rst")
RUNS         = "build/common_mode_return"
DECK         = "bench/package.spice"
BENCH        = "sp_diff"
RETURNS      = ("0n", "0.2n", "0.3n", "0.5n", "1n")
PIN_RETURNS  = ("0.5n", "1n")
WORST_PAIR   = "measure sp_diff: worst pair of halves "

# the single-ended core's pins, and the source coils' centre on a down-bond of its own
PINS = {**SINGLE_ENDED_PINS, "vss_src": "return_src"}

# figures of the four-port to 40 GHz, in the order of the tables
FIGURES = {
    "k_dd_min_40ghz":     "Kdd",
    "delta_dd_max_40ghz": "abs(Delta_dd)",
    "k_cc_min_40ghz":     "Kcc",
    "delta_cc_max_40ghz": "abs(Delta_cc)",
}


@dataclass
class ModePoint(Point):
    stability_bench   = BENCH
    stability_figures = FIGURES
    condition         = "Kdd and Kcc are above 1 and abs(Delta) of both modes below 1"

    @property
    def parameter(self) -> str:
        return PINS[self.pin] if self.pin else PARAMETER

    @property
    def benches(self) -> tuple[str, ...]:
        return (BENCH,)

    def figure_names(self, bench: str) -> tuple[str, ...]:
        return tuple(FIGURES)

    def read_run(self, bench: str, folder: str) -> Run:
        # The post script names the worst pair of nets between the halves on a
        # line of its own, which is a note and no figure.
        run = super().read_run(bench, folder)
        run.failures = [failure for failure in run.failures if f"reads '{WORST_PAIR}" not in failure]
        return run


def sweep_points(corners: list[str]) -> list[ModePoint]:
    return [ModePoint(corner, value) for corner in corners for value in RETURNS]


def pin_points(corners: list[str]) -> list[ModePoint]:
    return [ModePoint(corner, value, pin) for corner in corners for pin in PINS for value in PIN_RETURNS]


def read_points(runs: Path, config: str = CONFIG) -> tuple[list[ModePoint], list[ModePoint]]:
    """Every pin together and each pin alone at every corner, as make common_mode_return left them."""
    rows, conditions, corners = row_names(config), corner_conditions(config), lock_corners(config)
    sweep = [read_point(point, runs, rows, conditions) for point in sweep_points(corners)]
    pins = [read_point(point, runs, rows, conditions) for point in pin_points(corners)]
    return sweep, pins


def run_list(config: str = CONFIG) -> list[str]:
    corners = lock_corners(config)
    return run_lines(sweep_points(corners) + pin_points(corners))


# ---------------------------------------------------------------------------
# Largest return of each pin
# ---------------------------------------------------------------------------

def pin_held(sweep: list[ModePoint], pins: list[ModePoint], pin: str | None) -> Held:
    """Largest return that holds at every corner on one pin alone, or on every pin with None."""
    # Every pin at the nominal return is each pin alone at that return.
    if pin is None:
        points = sweep
    else:
        points = [point for point in sweep if point.value == NOMINAL]
        points += [point for point in pins if point.pin == pin]
    return largest_held(points, list(dict.fromkeys(point.corner for point in points)))


def _next_text(held: Held) -> str:
    if held.stop is None:
        return "every return holds"
    words = []
    if held.failed:
        words += [f"{point.corner}: {point.stability_text()}" for point in held.failed]
    if held.unknown:
        words.append(f"{BENCH} run at {listed([point.corner for point in held.unknown])} did not complete")
    return "; ".join(words) if words else "not run"


def largest_sentence(sweep: list[ModePoint], pins: list[ModePoint]) -> str:
    """Largest return of each pin alone and of every pin together, smallest first."""
    groups: dict[tuple[str | None, bool], list[str]] = {}
    for pin in (*PINS, None):
        held = pin_held(sweep, pins, pin)
        groups.setdefault((held.largest, held.stop is None), []).append(pin or "every pin together")
    words = []
    for largest, last in sorted(groups, key=lambda key: (-1.0 if key[0] is None else float(nanohenry(key[0])), key[1])):
        names = groups[largest, last]
        if largest is None:
            words.append(f"With {listed(names)}, no return run holds at every corner.")
            continue
        verb = "holds" if len(names) == 1 else "hold"
        end = ", the largest return run" if last else ""
        words.append(f"Up to {nanohenry(largest)} nH{end}, {listed(names)} {verb} at every corner.")
    return " ".join(words)


# ---------------------------------------------------------------------------
# Writing the record
# ---------------------------------------------------------------------------

def _opening(sweep: list[ModePoint], pins: list[ModePoint], layouts: dict[str, str]) -> list[str]:
    points = sweep + pins
    runs = [run for point in points for run in point.runs.values()]
    commands = [point.log.command if point.log else f"(no command logged for {point.name})" for point in points]
    return [
        *prose(f"Each ground pin of the differential amplifier ({', '.join(list(PINS)[:-1])}) and the "
                f"source coils' centre (vss_src) return to the board through a down-bond of the package "
                f"and 0.05 ohm. Each down-bond's inductance is a parameter of {DECK} "
                f"({', '.join(PINS.values())}), and every one of them follows {PARAMETER} unless it is "
                f"set apart. Every pin is a virtual ground in the differential mode, while both halves' "
                f"currents meet in each return in the common mode, so the returns set the common mode's "
                f"stability above all."),
        *prose(f"The figures below were made by ``make common_mode_return`` with the commands below. It "
                f"runs the four-port bench {BENCH} at each corner of the specification with {PARAMETER} "
                f"set to {listed([nanohenry(value) for value in RETURNS])} nH in turn, and then with one "
                f"pin's return at {listed([nanohenry(value) for value in PIN_RETURNS])} nH and the others "
                f"at {nanohenry(NOMINAL)} nH. " + simulated_sentence(runs, layouts, 1)),
        *quoted(commands),
    ]


def _label(point: ModePoint) -> list[str]:
    return [point.corner, point.pin or "all", nanohenry(point.value)]


def _run_section(sweep: list[ModePoint], pins: list[ModePoint], layouts: dict[str, str]) -> list[str]:
    return ["1 Runs", "------", "",
            *run_tables(sweep + pins, layouts, RUNS, f"spec/{BENCH}/tt_return_vss_0.5n",
                        ["Corner", "Pins", "Return (nH)"], _label)]


def _figure_rows(points: list[ModePoint], label) -> list[list[str]]:
    return [[*label(point), *(figure_text(point, name) for name in FIGURES)] for point in points]


def _every_pin_section(sweep: list[ModePoint], conditions: dict[str, str]) -> list[str]:
    lines = ["2 Every pin together", "--------------------", ""]
    lines += prose(f"The following table gives the figures that the {BENCH} bench's post script printed "
                    f"into the run folders' post.log with every pin on the same return. K is the least and "
                    f"abs(Delta) the greatest of each mode from {range_text(SWEEP_RANGE)}. A figure that "
                    f"was not read is marked none.")
    lines += rst_table(["Corner", "Return (nH)", *FIGURES.values()],
                       _figure_rows(sweep, lambda point: [point.corner, nanohenry(point.value)])) + [""]
    lines += prose(f"A return holds where {ModePoint.condition} from {range_text(SWEEP_RANGE)}. The "
                    f"following table gives, at each corner, the largest return up to which every return "
                    f"run holds, and what the {BENCH} bench gave at the next return.")
    lines += corner_table(sweep, conditions)
    return lines + prose(stability_sentence(sweep))


def _pin_section(sweep: list[ModePoint], pins: list[ModePoint]) -> list[str]:
    lines = ["3 One pin alone", "---------------", ""]
    lines += prose(f"The following table gives the same figures with one pin's return raised and every "
                    f"other pin at {nanohenry(NOMINAL)} nH.")
    ordered = sorted(pins, key=lambda point: (list(PINS).index(point.pin), PIN_RETURNS.index(point.value)))
    lines += rst_table(["Pin", "Return (nH)", "Corner", *FIGURES.values()],
                       _figure_rows(ordered, lambda point: [point.pin, nanohenry(point.value), point.corner]))
    return lines + [""]


def _largest_section(sweep: list[ModePoint], pins: list[ModePoint]) -> list[str]:
    lines = ["4 Largest return", "----------------", ""]
    lines += prose(f"The following table gives, for each pin alone and for every pin together, the "
                    f"largest return up to which every run holds at every corner, and what the {BENCH} "
                    f"bench gave at the next return where it did not hold. A pin alone at "
                    f"{nanohenry(NOMINAL)} nH is the run with every pin at {nanohenry(NOMINAL)} nH.")
    body = []
    for pin in (*PINS, None):
        held = pin_held(sweep, pins, pin)
        body.append([pin or "all", "none" if held.largest is None else nanohenry(held.largest),
                     "none" if held.stop is None else nanohenry(held.stop), _next_text(held)])
    lines += rst_table(["Pins", "Largest return (nH)", "Next return (nH)", "At the next return"], body) + [""]
    return lines + prose(largest_sentence(sweep, pins))


def render(sweep: list[ModePoint], pins: list[ModePoint], layouts: dict[str, str],
           conditions: dict[str, str]) -> str:
    lines = [
        *_opening(sweep, pins, layouts),
        *_run_section(sweep, pins, layouts),
        *_every_pin_section(sweep, conditions),
        *_pin_section(sweep, pins),
        *_largest_section(sweep, pins),
        *failure_section(sweep + pins, 5),
    ]
    return generated_document("common_mode_return.rst", "Both modes' stability against the ground return",
                              "lenkor/common_mode_return.py", "the runs of make common_mode_return",
                              "Lenkor Differential Ground Return", lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lenkor.common_mode_return",
                                     description="Write the differential ground-return record from the runs "
                                                 "of make common_mode_return.")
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
        complain("common_mode_return", str(error))
        return 1

    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(sweep, pins, layouts, corner_conditions(arguments.config)))
    print(f"{relative(output)} written")
    print(stability_sentence(sweep))
    print(largest_sentence(sweep, pins))
    failures = problems(sweep + pins)
    for failure in failures:
        complain("common_mode_return", failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
