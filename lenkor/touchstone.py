# ---------------------------------------------------------------------------
# touchstone.py  Touchstone files of the amplifier at each corner
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf

from lenkor.figures import F0, RS, SWEEP_RANGE, frequency_grid, nearest_point, require_cover
from lenkor.runs import (ROOT, RunError, complain, config_corners, config_layouts, read_log, read_status,
                         read_text, relative, run_cells, run_folder)
from lenkor.spice_output import MeasureError, read_plot

CONFIG     = "signoff/lenkor.toml"
BENCH      = "sp"
PARAMETERS = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")


class CornerError(Exception):
    """A corner's run failed, with the last lines of its log."""

    def __init__(self, message: str, tail: list[str]):
        super().__init__(message)
        self.tail = tail


# ---------------------------------------------------------------------------
# Reading a corner's run
# ---------------------------------------------------------------------------

def read_network(raw: Path, name: str) -> skrf.Network:
    plot = read_plot(raw, ["frequency", *PARAMETERS])
    frequency = frequency_grid(plot)
    require_cover(frequency, *SWEEP_RANGE, str(raw))

    s11, s12, s21, s22 = (plot.vector(parameter) for parameter in PARAMETERS)
    matrix = np.empty((frequency.size, 2, 2), dtype=complex)
    matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1] = s11, s12, s21, s22

    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrix, z0=RS, name=name)


def write_corner(runs: Path, corner: str, target: Path, layouts: dict[str, str] | None = None) -> None:
    """The corner's Touchstone file from its folder under runs, or CornerError."""
    out = Path(runs) / corner
    log = None
    try:
        status = read_status(out / "status")
        log = read_log(out / "sim.log")
        if status != 0:
            raise RunError(f"signoff sim exited with status {status}")
        started = read_text(out / "started", "start time")

        folder = run_folder(out, BENCH, corner)
        cells = run_cells(folder)
        network = read_network(folder / "sp.raw", f"lenkor_{corner}")
    except (RunError, MeasureError, OSError, ValueError) as error:
        raise CornerError(str(error), log.tail() if log else []) from None

    netlist = ", ".join(f"{name} {source}" for name, source in cells.described(layouts).items())
    network.frequency.unit = "GHz"
    network.comments = "\n".join([
        f" Lenkor amplifier S-parameters at corner {corner}, 50 ohm ports with 100 fF pads",
        f" Netlist: {netlist}",
        f" cells.spice sha256 {cells.sha256}",
        f" Run folder: {relative(folder)}",
        f" Command: {log.command}",
        f" Run started {started}",
    ])
    target.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(str(target), form="ma", skrf_comment=True)


def s21_db(path: Path, frequency: float) -> float:
    network = skrf.Network(str(path))
    index = nearest_point(network.f, frequency, str(path))
    return float(network.s_db[index, 1, 0])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lenkor.touchstone",
                                     description="Write Touchstone files from the sp runs of make touchstone.")
    parser.add_argument("output", nargs="?",
                        help="folder for the files, holding runs/CORNER from signoff sim --out")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--list", action="store_true", help="print the corners' names and stop")
    arguments = parser.parse_args(argv)

    try:
        corners = [corner["name"] for corner in config_corners(arguments.config)]
        layouts = config_layouts(arguments.config)
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        complain("touchstone", str(error))
        return 1
    if arguments.list:
        print(" ".join(corners))
        return 0
    if not arguments.output:
        complain("touchstone", "no output folder given")
        return 1

    output = ROOT / arguments.output
    written, failed = {}, []
    for corner in corners:
        target = output / f"lenkor_{corner}.s2p"
        target.unlink(missing_ok=True)
        try:
            write_corner(output / "runs", corner, target, layouts)
            written[target] = s21_db(target, F0)
        except (CornerError, MeasureError, OSError, ValueError) as error:
            target.unlink(missing_ok=True)
            failed.append(corner)
            complain("touchstone", f"{corner}: {error}")
            for line in getattr(error, "tail", []):
                print(f"    {line}", file=sys.stderr)

    for target, gain in written.items():
        print(f"{relative(target)}: S21 {gain:.3f} dB at {F0 / 1e9:g} GHz")
    if failed:
        complain("touchstone", f"no Touchstone file for {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
