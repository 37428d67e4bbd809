# ---------------------------------------------------------------------------
# p1db_record.py  Compression sweep records of make p1db and p1db_diff
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path
from typing import Callable

import numpy as np

from lenkor.figures import (COMPRESSION_DB, F0, RS, RS_DIFF, STEP_CYCLES, TONE_CYCLES, TONE_START,
                            p1db_diff_figures, p1db_figures, p1db_steps, stepped_gain, time_axis)
from lenkor.runs import (Cells, Log, ROOT, RunError, complain, config_corners, config_layouts,
                         generated_document, prose, quoted, read_log, relative, row_about, rst_table,
                         run_cells, run_folder, table_line)
from lenkor.spice_output import MeasureError, Plot, read_plot

BENCH        = "p1db"
ROW          = "p1db_stretch"
TIME_FORMAT  = "%Y-%m-%dT%H:%M:%SZ"


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def p1db_diff_steps(plot: Plot) -> tuple[list[float], list[float]]:
    out = plot.real("outp") - plot.real("outn")
    return stepped_gain(time_axis(plot), out, plot.real("emf"), RS_DIFF)


@dataclass(frozen=True)
class Sweep:
    bench: str
    config: str
    vectors: list[str]
    steps: Callable[[Plot], tuple[list[float], list[float]]]
    figures: Callable[[Plot], dict[str, float]]
    title: str
    description: str
    source: str
    load: str
    surroundings: str

    @property
    def raw(self) -> str:
        return f"{self.bench}.raw"

    @property
    def target(self) -> str:
        return f"make {self.bench}"


SWEEPS = {
    "p1db": Sweep(
        bench        = "p1db",
        config       = "signoff/lenkor.toml",
        vectors      = ["time", "out", "emf"],
        steps        = p1db_steps,
        figures      = p1db_figures,
        title        = "Lenkor Input Compression",
        description  = "Input compression sweep of the amplifier",
        source       = f"a {RS:g} ohm source",
        load         = f"the {RS:g} ohm load",
        surroundings = "The coils, Rg_est, pads, source and load around the core are the bench's own."),
    "p1db_diff": Sweep(
        bench        = "p1db_diff",
        config       = "signoff/lenkor_diff.toml",
        vectors      = ["time", "outp", "outn", "emf"],
        steps        = p1db_diff_steps,
        figures      = p1db_diff_figures,
        title        = "Lenkor Differential Input Compression",
        description  = "Input compression sweep of the differential amplifier",
        source       = (f"a {RS_DIFF:g} ohm differential source, split into two opposite halves "
                        "by an ideal balun,"),
        load         = (f"the {RS_DIFF:g} ohm differential load ({RS:g} ohm on each output), "
                        "taken on the difference of the two outputs"),
        surroundings = ("The coils, gate resistors, package, balun, source and load around the core "
                        "are the bench's own.")),
}


@dataclass
class Record:
    sweep: Sweep
    runs: Path
    log_path: Path
    started: str
    status: int
    log: Log | None = None
    corner: dict | None = None
    layouts: dict[str, str] = field(default_factory=dict)
    folder: Path | None = None
    cells: Cells | None = None
    input_dbm: list[float] = field(default_factory=list)
    gain_db: list[float] = field(default_factory=list)
    figures: dict[str, float] = field(default_factory=dict)
    table: Path | None = None
    verdict: str | None = None
    verdict_missing: str = ""
    failures: list[str] = field(default_factory=list)


# ---------------------------------------------------------------------------
# Reading the run
# ---------------------------------------------------------------------------

def _find_corner(record: Record, corners: list[dict]) -> None:
    """The one corner that the run folder holds a run of."""
    bench = record.sweep.bench
    bench_folder = Path(record.runs) / "spec" / bench
    found = [corner for corner in corners
             if run_folder(record.runs, bench, corner["name"]).is_dir()]
    if len(found) == 1:
        record.corner = found[0]
        record.folder = run_folder(record.runs, bench, found[0]["name"])
    elif found:
        names = ", ".join(corner["name"] for corner in found)
        record.failures.append(f"{relative(bench_folder)} holds runs at several corners ({names})")
    else:
        record.failures.append(f"{relative(bench_folder)} holds no run at a corner of the configuration")


def _read_verdict(record: Record, config: str) -> None:
    record.table = Path(record.runs) / "spec" / "table.md"
    try:
        record.verdict = table_line(record.table, row_about(config, ROW))
    except RunError as error:
        record.verdict_missing = str(error)
        return
    if record.verdict is None:
        record.verdict_missing = f"{relative(record.table)} holds no line for row {ROW}"


def read_record(runs: Path, log: Path, started: str, status: int, config: str | None = None,
                bench: str = BENCH) -> Record:
    if bench not in SWEEPS:
        raise RunError(f"no compression sweep is known for bench {bench}")
    record = Record(SWEEPS[bench], Path(runs), Path(log), started, status)
    config = config or record.sweep.config
    try:
        record.log = read_log(record.log_path)
    except RunError as error:
        record.failures.append(f"command unknown: {error}")
    if status != 0:
        record.failures.append(f"signoff sim exited with status {status}")

    try:
        corners = config_corners(config)
        record.layouts = config_layouts(config)
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        record.failures.append(f"configuration unreadable: {error}")
        return record
    _find_corner(record, corners)
    _read_verdict(record, config)
    if record.folder is None:
        return record

    try:
        record.cells = run_cells(record.folder)
    except RunError as error:
        record.failures.append(f"netlist unknown: {error}")

    # The table is kept when only the compression point fails.
    raw = record.folder / record.sweep.raw
    try:
        plot = read_plot(raw, record.sweep.vectors)
        record.input_dbm, record.gain_db = record.sweep.steps(plot)
        record.figures = record.sweep.figures(plot)
    except MeasureError as error:
        record.failures.append(f"measurement of {relative(raw)} failed: {error}")
    return record


# ---------------------------------------------------------------------------
# Writing the record
# ---------------------------------------------------------------------------

def _corner_text(corner: dict) -> str:
    passives = ""
    if corner.get("res") or corner.get("cap"):
        passives = (f", resistors {corner.get('res', 'typical')} and capacitors "
                    f"{corner.get('cap', 'typical')}")
    return (f"{corner['name']} (process {corner['process']}, {corner['vdd']:g} V, "
            f"{corner['temp']:g} C{passives})")


def _opening(record: Record) -> list[str]:
    where = f"at corner {_corner_text(record.corner)}" if record.corner else "at a corner not known"
    text = (f"The sweep below was made by ``{record.sweep.target}`` {where}. "
            f"The run started at {record.started}")
    if record.folder is not None:
        text += f" and ran in {relative(record.folder)}"
    if record.log is None:
        return prose(text + f". The command it ran is not known, since {relative(record.log_path)} "
                             "does not give it.")
    return prose(text + ", with the command below.") + quoted([record.log.command])


def _netlist_section(record: Record) -> list[str]:
    lines = ["1 Netlist", "---------", ""]
    if record.folder is None:
        return lines + prose("No run folder was found, so the cells that were simulated are not known.")
    if record.cells is None:
        return lines + prose(f"The cells.spice of {relative(record.folder)} could not be read, so the "
                              "cells that were simulated are not known.")
    body = [[name, source] for name, source in record.cells.described(record.layouts).items()]
    lines += prose("The cells in the following table were simulated as the run folder's "
                    f"cells.spice gives them. {record.sweep.surroundings}")
    lines += rst_table(["Cell", "Netlist"], body)
    lines += ["",
              f":Run folder: {relative(record.folder)}",
              f":SHA-256 of cells.spice: {record.cells.sha256}",
              ""]
    return lines


def _sweep_section(record: Record) -> list[str]:
    lines = ["2 Sweep", "-------", ""]
    lines += prose(f"A {F0 / 1e9:g} GHz tone from {record.sweep.source} steps up in level every "
                    f"{STEP_CYCLES} cycles from {TONE_START * 1e9:g} ns, after the power-up wait. "
                    f"Each step is read over its last {TONE_CYCLES} cycles. Input power is the power "
                    f"available from the source, and gain is the transducer gain into "
                    f"{record.sweep.load}. Compression is the gain's fall below that of the first step.")
    if not record.gain_db:
        return lines + prose("No step could be read.")
    lines += prose("The following table gives each step as read from the run's raw file.")
    # adding 0.0 turns a rounded -0.0 into 0.0
    body = [[str(step + 1), f"{power:.2f}", f"{gain:.3f}", f"{round(record.gain_db[0] - gain, 3) + 0.0:.3f}"]
            for step, (power, gain) in enumerate(zip(record.input_dbm, record.gain_db))]
    return lines + rst_table(["Step", "Input (dBm)", "Gain (dB)", "Compression (dB)"], body) + [""]


def _result_section(record: Record) -> list[str]:
    lines = ["3 Compression point", "-------------------", ""]
    if record.figures:
        lines += prose("The following table gives the compression point found in the steps above.")
        lines += rst_table(["Figure", "Value", "Unit"], [
            ["Small-signal gain (first step)", f"{record.figures['gain_small_db']:.3f}", "dB"],
            [f"Input P1dB ({COMPRESSION_DB:g} dB below the first step)",
             f"{record.figures['p1db_in_dbm']:.2f}", "dBm"],
        ])
        lines.append("")
    elif record.gain_db:
        drop = record.gain_db[0] - np.min(record.gain_db)
        lines += prose(f"No compression point was found. The gain fell at most {drop:.3f} dB below "
                        f"that of the first step, up to an input of {record.input_dbm[-1]:.2f} dBm.")
    else:
        lines += prose("No compression point was found.")

    if record.verdict is not None:
        lines += prose(f"signoff's own line for row {ROW} in {relative(record.table)} reads as "
                        "follows.")
        lines += quoted([record.verdict])
    else:
        lines += prose(f"signoff's own verdict on row {ROW} is not known, since "
                        f"{record.verdict_missing}.")
    return lines


def _failure_section(record: Record) -> list[str]:
    lines = ["4 Failures", "----------", ""]
    if not record.failures:
        return lines + prose("The run and the measurement completed.")
    lines += prose("The run or its measurement failed. Each failure is given below with its cause.")
    lines += [f"- {failure}" for failure in record.failures] + [""]
    if record.log is not None:
        lines += prose(f"The last lines of {relative(record.log_path)} were as follows.")
        lines += quoted(record.log.tail())
    return lines


def render(record: Record, output: Path) -> str:
    lines = [
        *_opening(record),
        *_netlist_section(record),
        *_sweep_section(record),
        *_result_section(record),
        *_failure_section(record),
    ]
    sweep = record.sweep
    return generated_document(output.name, sweep.description, "lenkor/p1db_record.py",
                              f"the run of {sweep.target}", sweep.title, lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _time(text: str) -> str:
    try:
        datetime.strptime(text, TIME_FORMAT)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a UTC time such as 2026-01-01T00:00:00Z")
    return text


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lenkor.p1db_record",
                                     description="Write a compression sweep record from a run of make p1db "
                                                 "or make p1db_diff.")
    parser.add_argument("--runs", required=True, help="the --out folder of signoff sim")
    parser.add_argument("--log", required=True, help="the run's log, its first line the command")
    parser.add_argument("--started", required=True, type=_time, help="start time, UTC")
    parser.add_argument("--status", required=True, type=int, help="exit status of signoff sim")
    parser.add_argument("--bench", default=BENCH, choices=sorted(SWEEPS))
    parser.add_argument("--config", help="the bench's configuration (default: its own)")
    parser.add_argument("--output", help="the record (default: doc/BENCH.rst)")
    arguments = parser.parse_args(argv)

    record = read_record(ROOT / arguments.runs, ROOT / arguments.log, arguments.started,
                         arguments.status, arguments.config, arguments.bench)
    output = ROOT / (arguments.output or f"doc/{arguments.bench}.rst")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(record, output))
    print(f"{relative(output)} written")

    if record.figures:
        print(f"input P1dB {record.figures['p1db_in_dbm']:.2f} dBm, "
              f"small-signal gain {record.figures['gain_small_db']:.3f} dB")
    for failure in record.failures:
        complain("p1db_record", failure)
    return 1 if record.failures else 0


if __name__ == "__main__":
    sys.exit(main())
