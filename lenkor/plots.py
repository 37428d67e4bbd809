# ---------------------------------------------------------------------------
# plots.py  Datasheet plots from the sign-off runs
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

from lenkor.figures import (BAND, COMPRESSION_DB, F0, STABILITY_RANGE, SWEEP_RANGE, compression_point,
                            decibels, determinant, frequency_grid, noise_factor, p1db_steps,
                            range_points, rollett_k)
from lenkor.model import COIL_Q
from lenkor.runner import RunError, config_corners, read_config, run_cells
from lenkor.spice_output import MeasureError, read_plot

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

CONFIG         = "signoff/lenkor.toml"
CORE           = "lna_core"

FIGURE_SIZE    = (6.4, 4.0)               # in, 640 x 400 px
DPI            = 100
TYPICAL        = "tt"

COIL_Q_HEADER  = ("q", "nf_lg_db", "nf_ls_db", "nf_ld_db")
COILS          = {"nf_lg_db": "Lg", "nf_ls_db": "Ls", "nf_ld_db": "Ld"}
SP_VECTORS     = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
S_CURVES       = {"S21": ("s_2_1", "-"), "S11": ("s_1_1", "--"), "S22": ("s_2_2", ":")}
S_RANGE_DB     = (-60.0, 25.0)

CORNER_COLOURS = ("black", "tab:red", "tab:blue", "tab:green", "tab:purple", "tab:brown")
CORNER_STYLES  = ("-", "--", ":", "-.")
COIL_COLOURS   = ("tab:blue", "tab:orange", "tab:green")


class PlotError(Exception):
    """An input that a plot needs is missing or unreadable."""


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def config_rows() -> dict[str, dict]:
    return {row["name"]: row for text in read_config(CONFIG) for row in text.get("spec", [])}


def row_limit(rows: dict[str, dict], name: str, key: str) -> float:
    if key not in rows.get(name, {}):
        raise PlotError(f"{CONFIG} and its included files give no {key} for row {name}")
    return float(rows[name][key])


def run_folder(runs: Path, bench: str, corner: str) -> Path:
    folder = runs / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing (no {bench} run at {corner})")
    return folder


def core_source(folders: list[Path]) -> str:
    sources = set()
    for folder in folders:
        cells = run_cells(folder).sources
        if CORE not in cells:
            raise PlotError(f"{folder / 'cells.spice'} holds no {CORE}")
        sources.add("extracted core" if cells[CORE].startswith("extracted") else "schematic core")
    if len(sources) > 1:
        raise PlotError(f"runs under {folders[0].parents[1]} mix the extracted and the schematic core")
    return sources.pop()


def footer(source: str, corners: list[str]) -> str:
    return f"{source}, signoff run, {', '.join(corners)}"


def read_table(path: Path, header: tuple[str, ...]) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as stream:
        lines = [(number, row) for number, row in enumerate(csv.reader(stream), start=1) if row]
    if not lines or tuple(name.strip() for name in lines[0][1]) != header:
        raise PlotError(f"{path}: header is not {','.join(header)}")

    values = []
    for number, row in lines[1:]:
        if len(row) != len(header):
            raise PlotError(f"{path}, line {number}: {len(row)} fields, expected {len(header)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise PlotError(f"{path}, line {number}: garbled number in '{','.join(row)}'") from None
    table = np.array(values, dtype=float).reshape(-1, len(header))
    if len(table) < 2:
        raise PlotError(f"{path} holds fewer than two rows")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path} holds NaN or inf")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: {header[0]} is not strictly increasing")
    return {name: table[:, column] for column, name in enumerate(header)}


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def new_figure(title: str, source: str):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="major", color="0.85")
    figure.text(0.01, 0.012, source, fontsize=7, color="0.35")
    return figure, axes


def finish(figure):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def corner_colour(corners: list[str], corner: str) -> str:
    return CORNER_COLOURS[corners.index(corner) % len(CORNER_COLOURS)]


def style_legend(axes, styles: dict[str, str], location: str, colour: str = "0.3"):
    handles = [plt.Line2D([], [], color=colour, linestyle=style) for style in styles.values()]
    legend = axes.legend(handles, list(styles), loc=location, fontsize=8)
    axes.add_artist(legend)


def gigahertz(frequency):
    return np.asarray(frequency) / 1e9


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def sp_curves(folders: list[Path], corners: list[str], span: tuple[float, float]):
    for corner, folder in zip(corners, folders):
        plot = read_plot(folder / "sp.raw", SP_VECTORS)
        frequency = frequency_grid(plot)
        inside = range_points(frequency, *span, str(folder / "sp.raw"))
        yield corner, frequency[inside], {name: plot.vector(name)[inside] for name in SP_VECTORS[1:]}


def s_parameter_plot(runs: Path, corners: list[str], rows: dict) -> plt.Figure:
    folders = [run_folder(runs, "sp", corner) for corner in corners]
    figure, axes = new_figure("S-parameters between 50 ohm ports",
                              footer(core_source(folders), corners))
    axes.axvspan(*gigahertz(BAND), color="0.8", zorder=0)

    for corner, frequency, s in sp_curves(folders, corners, STABILITY_RANGE):
        for name, (vector, style) in S_CURVES.items():
            axes.plot(gigahertz(frequency), decibels(s[vector]), color=corner_colour(corners, corner),
                      linestyle=style, linewidth=1.0, label=corner if name == "S21" else None)

    axes.set_xlim(*gigahertz(STABILITY_RANGE))
    axes.set_ylim(S_RANGE_DB)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Magnitude (dB)")
    style_legend(axes, {name: style for name, (_, style) in S_CURVES.items()}, "lower left")
    axes.legend(loc="lower right", fontsize=8, ncol=2)
    return finish(figure)


def noise_figure_plot(runs: Path, corners: list[str], rows: dict) -> plt.Figure:
    folders = [run_folder(runs, "noise", corner) for corner in corners]
    figure, axes = new_figure("Noise figure, 50 ohm source at 290 K",
                              footer(core_source(folders), corners))

    for corner, folder in zip(corners, folders):
        plot = read_plot(folder / "noise.raw", ["frequency", "inoise_spectrum"])
        frequency = frequency_grid(plot)
        band = range_points(frequency, *BAND, str(folder / "noise.raw"))
        figure_db = 10 * np.log10(noise_factor(plot.real("inoise_spectrum")[band]))
        axes.plot(gigahertz(frequency[band]), figure_db, color=corner_colour(corners, corner),
                  marker="o", markersize=3, linewidth=1.0, label=corner)

    limit = row_limit(rows, "nf", "max")
    typical = row_limit(rows, "nf_typical", "max")
    axes.axhline(limit, color="tab:red", linewidth=1.2)
    axes.axhline(typical, color="tab:red", linewidth=1.2, linestyle="--")
    axes.text(BAND[0] / 1e9, limit, f" limit {limit:g} dB", va="bottom", fontsize=8, color="tab:red")
    axes.text(BAND[0] / 1e9, typical, f" limit {typical:g} dB at {TYPICAL}", va="bottom", fontsize=8,
              color="tab:red")

    axes.set_xlim(*gigahertz(BAND))
    axes.set_ylim(0, limit + 0.6)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.legend(loc="lower right", fontsize=8, ncol=len(corners))
    return finish(figure)


def stability_plot(runs: Path, corners: list[str], rows: dict) -> plt.Figure:
    folders = [run_folder(runs, "sp", corner) for corner in corners]
    figure, axes = new_figure("Stability, Rollett K and |Delta|", footer(core_source(folders), corners))

    for corner, frequency, s in sp_curves(folders, corners, SWEEP_RANGE):
        two_port = (s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])
        colour = corner_colour(corners, corner)
        axes.plot(gigahertz(frequency), rollett_k(*two_port), color=colour, linewidth=1.0, label=corner)
        axes.plot(gigahertz(frequency), np.abs(determinant(*two_port)), color=colour, linewidth=1.0,
                  linestyle="--")

    # edge of the specification's rows
    edge = STABILITY_RANGE[1] / 1e9
    axes.axhline(1.0, color="tab:red", linewidth=1.2)
    axes.axvline(edge, color="0.5", linewidth=0.8, linestyle="--")
    axes.text(edge, 0.98, f"specification's rows end at {edge:g} GHz ", fontsize=8, color="0.4",
              ha="right", va="top", transform=axes.get_xaxis_transform())
    axes.set_xscale("log")
    axes.set_yscale("log")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_locator(LogLocator(subs=(1, 2, 5)))
        axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.set_minor_formatter(NullFormatter())
    axes.set_xlim(*gigahertz(SWEEP_RANGE))
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("K, |Delta|")
    style_legend(axes, {"K": "-", "|Delta|": "--"}, "lower right")
    axes.legend(loc="lower left", fontsize=8, ncol=len(corners))
    return finish(figure)


def coil_q_plot(runs: Path, corners: list[str], rows: dict) -> plt.Figure:
    present = [corner for corner in corners
               if corner == TYPICAL or (runs / "model" / corner).is_dir()]
    tables = {corner: read_table(run_folder(runs, "model", corner) / "coil_q.csv", COIL_Q_HEADER)
              for corner in present}
    figure, axes = new_figure(f"Model noise figure at {F0 / 1e9:g} GHz against coil Q",
                              footer("model", present))

    styles = {corner: CORNER_STYLES[index % len(CORNER_STYLES)] for index, corner in enumerate(present)}
    for corner, table in tables.items():
        for colour, (column, coil) in zip(COIL_COLOURS, COILS.items()):
            axes.plot(table["q"], table[column], color=colour, linestyle=styles[corner], linewidth=1.0,
                      label=coil if corner == present[0] else None)

    axes.axvline(COIL_Q, color="0.5", linewidth=0.8)
    axes.text(COIL_Q, 0.02, f" other coils at Q {COIL_Q:g}", fontsize=8, color="0.4",
              va="bottom", transform=axes.get_xaxis_transform())
    axes.set_xlabel("Coil Q")
    axes.set_ylabel("Noise figure (dB)")
    style_legend(axes, styles, "upper right")
    axes.legend(loc="upper center", fontsize=8)
    return finish(figure)


def compression_plot(runs: Path, corners: list[str], rows: dict) -> plt.Figure:
    folder = run_folder(runs, "p1db", TYPICAL)
    plot = read_plot(folder / "p1db.raw", ["time", "out", "emf"])
    input_dbm, gain_db = p1db_steps(plot)
    p1db_dbm = compression_point(input_dbm, gain_db)
    compressed_db = gain_db[0] - COMPRESSION_DB

    figure, axes = new_figure(f"Transducer gain at {F0 / 1e9:g} GHz against input power",
                              footer(core_source([folder]), [TYPICAL]))
    axes.plot(input_dbm, gain_db, color=corner_colour(corners, TYPICAL), marker="o", markersize=3,
              linewidth=1.0, label=TYPICAL)
    axes.axhline(compressed_db, color="0.5", linewidth=0.8, linestyle="--")
    axes.plot([p1db_dbm], [compressed_db], marker="x", markersize=9, color="tab:red", linestyle="none",
              label=f"P1dB {p1db_dbm:.1f} dBm")

    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Transducer gain (dB)")
    axes.legend(loc="lower left", fontsize=8)
    return finish(figure)


PLOTS = {
    "s_parameters.png": s_parameter_plot,
    "noise_figure.png": noise_figure_plot,
    "stability.png":    stability_plot,
    "coil_q.png":       coil_q_plot,
    "compression.png":  compression_plot,
}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lenkor.plots",
                                     description="Draw the datasheet plots from sign-off runs.")
    parser.add_argument("runs", type=Path, help="spec folder of a signoff run")
    parser.add_argument("outdir", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    if not arguments.runs.is_dir():
        print(f"plots: {arguments.runs} is missing", file=sys.stderr)
        return 1
    try:
        corners = [corner["name"] for corner in config_corners(CONFIG)]
        rows = config_rows()
    except (RunError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    plt.style.use("default")
    arguments.outdir.mkdir(parents=True, exist_ok=True)

    # An old picture is removed first, so a failed plot leaves no stale file.
    failed = []
    for name, draw in PLOTS.items():
        target = arguments.outdir / name
        target.unlink(missing_ok=True)
        try:
            figure = draw(arguments.runs, corners, rows)
        except (PlotError, RunError, MeasureError, OSError) as error:
            plt.close("all")
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        figure.savefig(target, dpi=DPI)
        plt.close(figure)
        print(target)

    if failed:
        print(f"plots: {len(failed)} of {len(PLOTS)} not drawn ({', '.join(failed)})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
