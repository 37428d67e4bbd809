# ---------------------------------------------------------------------------
# common_mode_return.py  Common-mode ground-return record of lna_diff
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import hashlib
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lenkor.crossings import RecordError, Run, netlist_text, read_run, row_names
from lenkor.figures import STABILITY_RANGE, SWEEP_RANGE
from lenkor.ground_return import (CONDITION, NOMINAL, PARAMETER, RETURNS, Point, band_text, corner_conditions,
                                  corner_table, failure_section, figure_text, listed, lock_corners, nanohenry,
                                  problems, range_text, read_point, run_lines, run_tables, stability_sentence)
from lenkor.runs import (ROOT, Cells, RunError, complain, config_layouts, generated_document, prose, quoted,
                         relative, rst_table)

CONFIG        = "signoff/lenkor_diff.toml"
OUTPUT        = Path("doc/common_mode_return.rst")
RUNS          = "build/common_mode_return"
HALF_DECK     = "bench/cm_half.spice"
PACKAGE_DECK  = "bench/package.spice"
CHECK_CORNERS = ("tt", "ff_cold")
CHECK_BENCHES = ("sp_diff", "sp_cm")
HALF_BENCH    = "sp_cm"
HALF_CELLS    = ("lna_half_stack", "lna_pair")
PIN_RETURN    = "0.5n"
TOLERANCE_PCT = 2.0

# each bench's package share, 2 where both halves' currents meet in one element
PACKAGE_SHARE = {"sp_diff": "1", "sp_cm": "2"}

# figures of each bench, in the order of the tables
FIGURES = {
    "sp_diff": ("k_cc_min", "delta_cc_max", "k_cc_min_40ghz", "delta_cc_max_40ghz",
                "scc21_max_db", "cm_rejection_db"),
    "sp_cm":   ("k_min", "delta_max", "k_min_40ghz", "delta_max_40ghz",
                "s21_min_db", "s11_max_db", "s12_max_db"),
}

# four-port Kcc and the half circuit's K over each range
PAIRS = {
    STABILITY_RANGE: ("k_cc_min", "k_min"),
    SWEEP_RANGE:     ("k_cc_min_40ghz", "k_min_40ghz"),
}


@dataclass
class ModePoint(Point):
    check: bool = False

    stability_bench = HALF_BENCH

    @property
    def parameter(self) -> str:
        return PARAMETER

    @property
    def benches(self) -> tuple[str, ...]:
        return CHECK_BENCHES if self.check else (HALF_BENCH,)

    @property
    def name(self) -> str:
        """Folder of the point under the runs of make common_mode_return."""
        return f"check/{self.corner}" if self.check else f"{self.corner}/{self.value}"

    def figure_names(self, bench: str) -> tuple[str, ...]:
        return FIGURES[bench]

    def settings(self, bench: str) -> dict[str, str]:
        return {PARAMETER: self.value, "package_share": PACKAGE_SHARE[bench]}

    def read_run(self, bench: str, folder: str) -> Run:
        run = read_run(self.out, bench, folder)
        if bench == HALF_BENCH and run.folder.is_dir():
            # The half circuit is the bench's own, so its cells.spice names no
            # cell. Its netlist is taken from the deck instead.
            run.failures = [failure for failure in run.failures if not failure.startswith("netlist unknown")]
            _half_cells(run)
        return run


def _half_cells(run: Run) -> None:
    deck = run.folder / "run.sp"
    if not deck.is_file():
        run.failures.append(f"netlist unknown: {relative(deck)} is missing")
        return
    data = deck.read_bytes()
    defined = {match[1].lower() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)", data.decode("latin-1"))}
    missing = [name for name in HALF_CELLS if name not in defined]
    if missing:
        run.failures.append(f"netlist unknown: {relative(deck)} defines no {listed(missing)}")
        return
    run.cells = Cells({name: "from its schematic" for name in HALF_CELLS}, hashlib.sha256(data).hexdigest())


def check_points() -> list[ModePoint]:
    return [ModePoint(corner, NOMINAL, check=True) for corner in CHECK_CORNERS]


def sweep_points(corners: list[str]) -> list[ModePoint]:
    return [ModePoint(corner, value) for corner in corners for value in RETURNS]


def read_points(runs: Path, config: str = CONFIG) -> tuple[list[ModePoint], list[ModePoint]]:
    """The check runs and every return at every corner, as make common_mode_return left them."""
    rows, conditions = row_names(config), corner_conditions(config)
    checks = [read_point(point, runs, rows, conditions) for point in check_points()]
    sweep = [read_point(point, runs, rows, conditions) for point in sweep_points(lock_corners(config))]
    return checks, sweep


def run_list(config: str = CONFIG) -> list[str]:
    return run_lines(check_points() + sweep_points(lock_corners(config)))


# ---------------------------------------------------------------------------
# Half circuit against the four-port
# ---------------------------------------------------------------------------

@dataclass
class Comparison:
    corner: str
    limits: tuple[float, float]
    four_port: float | None
    half: float | None

    @property
    def difference(self) -> float | None:
        """Half circuit's K less the four-port's Kcc, in percent of the latter."""
        if self.four_port is None or self.half is None or self.four_port == 0:
            return None
        return 100 * (self.half - self.four_port) / abs(self.four_port)

    @property
    def within(self) -> bool | None:
        return None if self.difference is None else abs(self.difference) <= TOLERANCE_PCT


def comparisons(checks: list[ModePoint]) -> list[Comparison]:
    found = []
    for corner in CHECK_CORNERS:
        point = next((point for point in checks if point.corner == corner), None)
        for limits, (four_port, half) in PAIRS.items():
            if point is None or point.failed:
                found.append(Comparison(corner, limits, None, None))
                continue
            found.append(Comparison(corner, limits, point.figures.get(four_port), point.figures.get(half)))
    return found


def check_holds(checks: list[ModePoint]) -> bool:
    return all(comparison.within for comparison in comparisons(checks))


def _where(comparison: Comparison) -> str:
    return f"to {comparison.limits[1] / 1e9:g} GHz at {comparison.corner}"


def check_sentence(checks: list[ModePoint]) -> str:
    found = comparisons(checks)
    if all(comparison.within for comparison in found):
        largest = max(found, key=lambda comparison: abs(comparison.difference))
        return (f"The check holds. The half circuit's K is at most {abs(largest.difference):.2f}% from "
                f"the four-port's Kcc ({_where(largest)}), so the half circuit stands for the four-port "
                f"in the sweep below.")
    words = []
    outside = [comparison for comparison in found if comparison.within is False]
    unknown = [comparison for comparison in found if comparison.within is None]
    if outside:
        words.append(f"The check fails. The half circuit's K is more than {TOLERANCE_PCT:g}% from the "
                     f"four-port's Kcc " + listed([f"{_where(comparison)} ({comparison.difference:+.2f}%)"
                                                  for comparison in outside]) + ".")
    if unknown:
        corners = list(dict.fromkeys(comparison.corner for comparison in unknown))
        words.append(f"The check is not decided at {listed(corners)}, because a run there did not complete.")
        if not outside:
            words.insert(0, "The check fails.")
    words.append("The sweep below is therefore no result, and its runs are listed only as a record.")
    return " ".join(words)


# ---------------------------------------------------------------------------
# Writing the record
# ---------------------------------------------------------------------------

def _netlists(points: list[ModePoint], layouts: dict[str, str], bench: str) -> set[str]:
    runs = [point.runs[bench] for point in points if bench in point.runs]
    if not runs or not all(run.cells for run in runs):
        return set()
    return {netlist_text(run, layouts) for run in runs}


def _simulated_sentence(checks: list[ModePoint], sweep: list[ModePoint], layouts: dict[str, str]) -> str:
    four_port = _netlists(checks, layouts, "sp_diff")
    if len(four_port) == 1 and _netlists(checks + sweep, layouts, HALF_BENCH):
        return (f"The sp_diff runs simulated {four_port.pop()}, and the sp_cm runs the half circuit "
                f"around {listed(list(HALF_CELLS))} from their schematics, as the run folders' cells.spice "
                f"and run.sp give them.")
    return "The runs did not all simulate a known and common netlist, as section 2 shows."


def _opening(checks: list[ModePoint], sweep: list[ModePoint], layouts: dict[str, str]) -> list[str]:
    points = checks + sweep
    commands = [point.log.command if point.log else f"(no command logged for {point.name})" for point in points]
    return [
        *prose(f"Each ground pin of the differential amplifier (vss, vss_cas, vss_out and vss_byp) "
                f"and the source coils' centre (vss_src) return to the board through a down-bond of "
                f"the package and 0.05 ohm, each down-bond set by {PARAMETER} in {PACKAGE_DECK}. "
                f"In the common mode both halves' currents meet in every return, so the returns set "
                f"the common-mode stability."),
        *prose(f"The common-mode half circuit of {HALF_DECK} cuts the amplifier at its plane of "
                f"symmetry. It keeps the parts of one half as they are and gives every part that both "
                f"halves share, the package included, twice its L and R and half its C. Its 50 ohm "
                f"ports are the image of the four-port's 25 ohm common-mode reference, so its Rollett "
                f"K equals the four-port's common-mode K (Kcc), at about a quarter of the four-port's "
                f"cost."),
        *prose(f"The figures below were made by ``make common_mode_return`` with the commands below. "
                f"It runs the sp_diff and sp_cm benches at {listed(list(CHECK_CORNERS))} with "
                f"{nanohenry(NOMINAL)} nH on each pin, then the sp_cm bench at each corner of the "
                f"specification with {PARAMETER} set to {listed([nanohenry(value) for value in RETURNS])} "
                f"nH in turn. " + _simulated_sentence(checks, sweep, layouts) + " The differential core "
                f"is not drawn yet, so these are schematic figures with estimated wire loads."),
        *quoted(commands),
    ]


def _check_section(checks: list[ModePoint]) -> list[str]:
    lines = ["1 Half-circuit check", "--------------------", ""]
    lines += prose(f"The half circuit stands for the four-port in the sweep only where its K from "
                    f"{range_text(STABILITY_RANGE)} and from {range_text(SWEEP_RANGE)} are each within "
                    f"{TOLERANCE_PCT:g}% of the four-port's Kcc over the same range, at "
                    f"{listed(list(CHECK_CORNERS))} with {nanohenry(NOMINAL)} nH on each pin. The "
                    f"following table gives both and their difference, the half circuit's K less the "
                    f"four-port's Kcc in percent of the latter. A figure that was not read is marked none.")
    body = []
    for comparison in comparisons(checks):
        point = next((point for point in checks if point.corner == comparison.corner), None)
        four_port, half = PAIRS[comparison.limits]
        body.append([comparison.corner, range_text(comparison.limits),
                     figure_text(point, four_port) if comparison.four_port is not None else "none",
                     figure_text(point, half) if comparison.half is not None else "none",
                     "none" if comparison.difference is None else f"{comparison.difference:+.2f}"])
    lines += rst_table(["Corner", "Range", "Kcc of the four-port", "K of the half circuit", "Difference (%)"],
                       body) + [""]
    return lines + prose(check_sentence(checks))


def _label(point: ModePoint) -> list[str]:
    return [point.corner, nanohenry(point.value), " ".join(point.benches)]


def _run_section(checks: list[ModePoint], sweep: list[ModePoint], layouts: dict[str, str]) -> list[str]:
    return ["2 Runs", "------", "",
            *run_tables(checks + sweep, layouts, RUNS, "spec/sp_cm/tt_ground_return_0.3n",
                        ["Corner", "Return (nH)", "Benches"], _label)]


def pin_sentence(sweep: list[ModePoint]) -> str:
    """Kcc to 40 GHz at the pin return, at every corner."""
    points = [point for point in sweep if point.value == PIN_RETURN]
    values = [f"{figure_text(point, 'k_min_40ghz')} at {point.corner}" if point.stable is not None
              else f"not known at {point.corner}" for point in points]
    return (f"With {nanohenry(PIN_RETURN)} nH on each pin, Kcc from {range_text(SWEEP_RANGE)}, as the "
            f"half circuit gives it, is "
            f"{listed(values)}.")


def _sweep_sections(checks: list[ModePoint], sweep: list[ModePoint], conditions: dict[str, str]) -> list[str]:
    figures = ["3 Figures", "---------", ""]
    largest = ["4 Largest return", "----------------", ""]
    if not check_holds(checks):
        figures += prose("The half circuit failed its check in section 1, so the sweep gives no figures. "
                          "Its runs are listed in section 2.")
        largest += prose("No largest return is given, because the half circuit failed its check.")
        return figures + largest

    figures += prose(f"The following table gives the figures that the sp_cm bench's post script printed "
                      f"into the run folders' post.log with every pin on the same return. K is the least "
                      f"and abs(Delta) the greatest from {range_text(STABILITY_RANGE)} and from "
                      f"{range_text(SWEEP_RANGE)}. The common-mode gain is the half circuit's S21, least "
                      f"from {band_text()}. A figure that was not read is marked none.")
    header = ["Corner", "Return (nH)"]
    for limits in (STABILITY_RANGE, SWEEP_RANGE):
        header += [f"K to {limits[1] / 1e9:g} GHz", f"abs(Delta) to {limits[1] / 1e9:g} GHz"]
    header += ["Scc21 (dB)"]
    names = ("k_min", "delta_max", "k_min_40ghz", "delta_max_40ghz", "s21_min_db")
    body = [[point.corner, nanohenry(point.value), *(figure_text(point, name) for name in names)]
            for point in sweep]
    figures += rst_table(header, body) + [""]

    largest += prose(f"A return holds where {CONDITION} from {range_text(SWEEP_RANGE)}. The following "
                      f"table gives, at each corner, the largest return up to which every return run "
                      f"holds, and what the sp_cm bench gave at the next return.")
    largest += corner_table(sweep, conditions)
    largest += prose(stability_sentence(sweep))
    largest += prose(pin_sentence(sweep))
    return figures + largest


def render(checks: list[ModePoint], sweep: list[ModePoint], layouts: dict[str, str],
           conditions: dict[str, str]) -> str:
    lines = [
        *_opening(checks, sweep, layouts),
        *_check_section(checks),
        *_run_section(checks, sweep, layouts),
        *_sweep_sections(checks, sweep, conditions),
        *failure_section(checks + sweep, 5),
    ]
    return generated_document("common_mode_return.rst", "Common-mode stability against the ground return",
                              "lenkor/common_mode_return.py", "the runs of make common_mode_return",
                              "Lenkor Differential Common-Mode Ground Return", lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lenkor.common_mode_return",
                                     description="Write the common-mode ground-return record from the runs "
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
        checks, sweep = read_points(ROOT / arguments.runs, arguments.config)
    except (RecordError, RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        complain("common_mode_return", str(error))
        return 1

    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(checks, sweep, layouts, corner_conditions(arguments.config)))
    print(f"{relative(output)} written")
    print(check_sentence(checks))
    if check_holds(checks):
        print(stability_sentence(sweep))
        print(pin_sentence(sweep))
    failures = problems(checks + sweep)
    for failure in failures:
        complain("common_mode_return", failure)
    if not check_holds(checks):
        complain("common_mode_return", "the half circuit's K is not shown equal to the four-port's Kcc")
    return 1 if failures or not check_holds(checks) else 0


if __name__ == "__main__":
    sys.exit(main())
