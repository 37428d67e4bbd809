# ---------------------------------------------------------------------------
# ground_return.py  Package ground-return record from make ground_return
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

from lenkor.crossings import (RecordError, Run, netlist_text, read_run, row_names, simulated_sentence,
                              table_rows)
from lenkor.figures import BAND, SHARE_FREQUENCY, STABILITY_RANGE, SWEEP_RANGE
from lenkor.netlist import spice_number
from lenkor.p1db_record import TIME_FORMAT
from lenkor.runs import (Log, ROOT, RunError, complain, config_layouts, generated_document, prose, quoted,
                         read_log, read_status, read_text, relative, rst_table, run_folder)
from lenkor.spice_output import MeasureError

CONFIG    = "signoff/lenkor.toml"
OUTPUT    = Path("doc/ground_return.rst")
CORNER    = "tt"
PARAMETER = "ground_return"
RETURNS   = ("0n", "0.1n", "0.2n", "0.5n", "1n")
DECK      = "bench/package.spice"

# figures of each bench, in the order of the table
FIGURES = {
    "sp":    ("k_min", "delta_max", "k_min_40ghz", "delta_max_40ghz",
              "s21_min_db", "s11_max_db", "s12_max_db"),
    "noise": ("nf_max_db", "cascode_share_pct"),
}
PARAMETER_LINE = re.compile(rf"^\.param\s+{PARAMETER}\s*=\s*(\S+)", re.I)


@dataclass
class Return:
    value: str
    out: Path
    log: Log | None = None
    started: str = ""
    status: int | None = None
    missed_rows: list[str] | None = None
    runs: dict[str, Run] = field(default_factory=dict)
    figures: dict[str, float] = field(default_factory=dict)
    titles: set[str] = field(default_factory=set)
    failures: list[str] = field(default_factory=list)

    @property
    def nanohenry(self) -> float:
        return spice_number(self.value, PARAMETER)[0] * 1e9

    @property
    def failed(self) -> bool:
        return bool(self.failures) or any(run.failures for run in self.runs.values())

    @property
    def stable(self) -> bool | None:
        """K above 1 and abs(Delta) below 1 to 40 GHz, or None where the sp run did not complete."""
        k, delta = self.figures.get("k_min_40ghz"), self.figures.get("delta_max_40ghz")
        if self.failures or self.runs["sp"].failures or k is None or delta is None:
            return None
        return k > 1 and delta < 1


# ---------------------------------------------------------------------------
# Reading the runs
# ---------------------------------------------------------------------------

def point_folder(value: str) -> str:
    # signoff names a run's folder after its corner and conditions, with
    # every other character turned into an underscore.
    return re.sub(r"[^\w.+-]", "_", f"{CORNER} {PARAMETER}={value}")


def _read_figures(found: Return, bench: str) -> None:
    run = found.runs[bench]
    for name in FIGURES[bench]:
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
        found.figures[name] = value


def _read_deck(found: Return, run: Run) -> None:
    """The return that run.sp sets last, which is the one ngspice used."""
    deck = run.folder / "run.sp"
    if not deck.is_file():
        if run.folder.is_dir():
            run.failures.append(f"{relative(deck)} is missing, so the return it ran at is not known")
        return
    lines = deck.read_text(errors="replace").splitlines()
    if lines:
        found.titles.add(lines[0].lstrip("* ").strip())
    values = [match[1] for match in map(PARAMETER_LINE.match, lines) if match]
    if not values:
        run.failures.append(f"{relative(deck)} sets no {PARAMETER}")
        return
    try:
        if spice_number(values[-1], PARAMETER)[0] != spice_number(found.value, PARAMETER)[0]:
            run.failures.append(f"{relative(deck)} sets {PARAMETER} to {values[-1]}, not {found.value}")
    except MeasureError as error:
        run.failures.append(f"{relative(deck)}: {error}")


def _read_status(found: Return, rows: dict[str, tuple[str, bool]]) -> None:
    """Exit status of signoff sim, which is 1 wherever a row is missed."""
    try:
        found.status = read_status(found.out / "status")
    except RunError as error:
        found.failures.append(str(error))
    try:
        table = table_rows(found.out / "spec" / "table.md")
    except RecordError as error:
        found.failures.append(str(error))
        return
    found.missed_rows = [rows.get(about, (about, False))[0] for about, _, _, _, status in table
                         if not status.startswith("met") and "(stretch)" not in status]
    if found.status and not found.missed_rows:
        found.failures.append(f"signoff sim exited with status {found.status} with no row missed")


def read_return(value: str, out: Path, rows: dict[str, tuple[str, bool]]) -> Return:
    found = Return(value, Path(out))
    try:
        found.log = read_log(found.out / "sim.log")
    except RunError as error:
        found.failures.append(f"{error}, so the return was never run")
        found.runs = {bench: Run(bench, run_folder(found.out, bench, point_folder(value)))
                      for bench in FIGURES}
        return found

    try:
        found.started = read_text(found.out / "started", "start time")
        datetime.strptime(found.started, TIME_FORMAT)
    except RunError as error:
        found.failures.append(str(error))
    except ValueError:
        found.failures.append(f"{relative(found.out / 'started')} holds '{found.started[:30]}', not a UTC time")
        found.started = ""
    _read_status(found, rows)

    for bench in FIGURES:
        found.runs[bench] = read_run(found.out, bench, point_folder(value))
        _read_deck(found, found.runs[bench])
        _read_figures(found, bench)
    return found


def read_returns(runs: Path, config: str = CONFIG) -> list[Return]:
    rows = row_names(config)
    return [read_return(value, Path(runs) / value, rows) for value in RETURNS]


# ---------------------------------------------------------------------------
# Writing the record
# ---------------------------------------------------------------------------

def _range(limits: tuple[float, float]) -> str:
    return f"{limits[0] / 1e9:g} to {limits[1] / 1e9:g} GHz"


def _band() -> str:
    return f"{BAND[0] / 1e9:.2f} to {BAND[1] / 1e9:.2f} GHz"


def _nanohenry(found: Return) -> str:
    return f"{found.nanohenry:g}"


def _listed(words: list[str]) -> str:
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def stability_sentence(returns: list[Return]) -> str:
    condition = f"K is above 1 and abs(Delta) below 1 from {_range(SWEEP_RANGE)}"
    known = [found for found in returns if found.stable is not None]
    stable = [found for found in known if found.stable]
    largest = _nanohenry(max(stable, key=lambda found: found.nanohenry)) if stable else ""
    unknown = [_nanohenry(found) for found in returns if found.stable is None]

    if not known:
        return f"No sp run completed, so the largest return at which {condition} is not known."
    if not unknown:
        if not stable:
            return f"{condition} at none of the returns."
        if len(stable) == len(returns):
            return f"{condition} at every return, up to {largest} nH."
        return f"The largest return at which {condition} is {largest} nH."

    missing = f" The sp run at {_listed(unknown)} nH did not complete, so stability there is not known."
    if not stable:
        return f"{condition} at none of the returns whose sp run completed.{missing}"
    return (f"Of the returns whose sp run completed, the largest at which {condition} is "
            f"{largest} nH.{missing}")


def _opening(returns: list[Return], layouts: dict[str, str]) -> list[str]:
    runs = [run for found in returns for run in found.runs.values()]
    simulated = simulated_sentence(runs, layouts, 1)
    titles = set().union(*(found.titles for found in returns))
    where = f"at {titles.pop().removeprefix('run at ')}" if len(titles) == 1 else f"at corner {CORNER}"
    commands = [found.log.command if found.log else f"(no command logged for {found.value})"
                for found in returns]
    return [
        *prose(f"Each of the four ground pins of the IP (vss, vss_cas, vss_out and vss_byp) "
                f"returns to the board through a down-bond of the package and 0.05 ohm. The "
                f"down-bond's inductance is the parameter {PARAMETER} of {DECK}, which is set to "
                f"{_listed([_nanohenry(found) for found in returns])} nH in turn. The figures "
                f"below were made by ``make ground_return``, which runs the sp and noise benches once {where} "
                f"for each return with the commands below. " + simulated),
        *quoted(commands),
    ]


def _run_section(returns: list[Return], layouts: dict[str, str]) -> list[str]:
    lines = ["1 Runs", "------", ""]
    lines += prose("The following table gives each return's start time and the exit status of "
                    "signoff sim. signoff sim exits with status 1 when a row of the specification "
                    "is missed, and the rows missed are listed beside it.")
    body = [[_nanohenry(found), found.started or "not known",
             "not known" if found.status is None else str(found.status),
             "not known" if found.missed_rows is None else " ".join(found.missed_rows) or "none"]
            for found in returns]
    lines += rst_table(["Return (nH)", "Started (UTC)", "Exit status", "Rows missed"], body) + [""]

    lines += prose("The following table gives the run folder of each bench and the cells it "
                    "simulated, as the folder's cells.spice gives them.")
    body = [[_nanohenry(found), bench, relative(run.folder),
             netlist_text(run, layouts) if run.cells else "not known"]
            for found in returns for bench, run in found.runs.items()]
    return lines + rst_table(["Return (nH)", "Bench", "Run folder", "Cells"], body) + [""]


def _figure_section(returns: list[Return]) -> list[str]:
    lines = ["2 Figures", "---------", ""]
    lines += prose(f"The following table gives the figures that the benches' post scripts printed "
                    f"into the run folders' post.log of section 1. K is the least and abs(Delta) "
                    f"the greatest from {_range(STABILITY_RANGE)} and from {_range(SWEEP_RANGE)}. "
                    f"S21 is the least and S11, S12 and the noise figure are the greatest from "
                    f"{_band()}. The cascode share is the cascode devices' part of the "
                    f"amplifier's own output noise at {SHARE_FREQUENCY / 1e9:g} GHz. A figure "
                    f"that was not read is marked none.")
    header = ["Return (nH)"]
    for limits in (STABILITY_RANGE, SWEEP_RANGE):
        header += [f"K to {limits[1] / 1e9:g} GHz", f"abs(Delta) to {limits[1] / 1e9:g} GHz"]
    header += ["S21 (dB)", "S11 (dB)", "S12 (dB)", "NF (dB)", "Cascode share (%)"]
    body = []
    for found in returns:
        cells = [_nanohenry(found)]
        for bench, names in FIGURES.items():
            run = found.runs[bench]
            cells += [run.figures[name] if name in found.figures else "none" for name in names]
        body.append(cells)
    return lines + rst_table(header, body) + [""] + prose(stability_sentence(returns))


def _failure_section(returns: list[Return]) -> list[str]:
    lines = ["3 Runs that failed", "------------------", ""]
    failed = [found for found in returns if found.failed]
    if not failed:
        return lines + prose("Every run completed.")
    lines += prose("The following returns gave no result, stopped with an error or left part of "
                    "their record missing.")
    body = []
    for found in failed:
        body += [[_nanohenry(found), "", failure] for failure in found.failures]
        body += [[_nanohenry(found), bench, failure]
                 for bench, run in found.runs.items() for failure in run.failures]
    lines += rst_table(["Return (nH)", "Bench", "Failure"], body) + [""]
    for found in failed:
        if found.log is not None:
            lines += prose(f"The last lines of {relative(found.log.path)} were as follows.")
            lines += quoted(found.log.tail())
        for run in found.runs.values():
            if run.failures and run.tail:
                lines += prose(f"The last lines of {relative(run.folder / 'run.log')} were as follows.")
                lines += quoted(run.tail)
    return lines


def render(returns: list[Return], layouts: dict[str, str]) -> str:
    lines = [
        *_opening(returns, layouts),
        *_run_section(returns, layouts),
        *_figure_section(returns),
        *_failure_section(returns),
    ]
    return generated_document("ground_return.rst", "Stability and noise against the package ground return",
                              "lenkor/ground_return.py", "the runs of make ground_return",
                              "Lenkor Package Ground Return", lines)


def problems(returns: list[Return]) -> list[str]:
    found = [f"{item.value}: {failure}" for item in returns for failure in item.failures]
    found += [f"{item.value} {bench}: {failure}" for item in returns
              for bench, run in item.runs.items() for failure in run.failures]
    return found


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lenkor.ground_return",
                                     description="Write the ground-return record from the runs of make ground_return.")
    parser.add_argument("runs", nargs="?", help="folder holding one signoff folder for each return")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--list", action="store_true", help="print the returns and stop")
    arguments = parser.parse_args(argv)

    if arguments.list:
        print(" ".join(RETURNS))
        return 0
    try:
        if not arguments.runs:
            raise RecordError("no run folder given")
        layouts = config_layouts(arguments.config)
        returns = read_returns(ROOT / arguments.runs, arguments.config)
    except (RecordError, RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        complain("ground_return", str(error))
        return 1

    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(returns, layouts))
    print(f"{relative(output)} written")
    print(stability_sentence(returns))
    failures = problems(returns)
    for failure in failures:
        complain("ground_return", failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
