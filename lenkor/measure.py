# ---------------------------------------------------------------------------
# measure.py  Post scripts of the amplifier benches
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

from lenkor.figures import (BIAS_VOLTAGES, DIFF_STACK_TERMINALS, FOUR_PORT, STACK_TERMINALS, balance_figures,
                            bias_diff_figures, bias_figures, cascode_share, iip3_diff_figures, iip3_figures,
                            noise_diff_figures, noise_figures, off_figures, p1db_diff_figures, p1db_figures,
                            power_diff_figures, power_figures, sp_diff_figures, sp_figures, symmetry_figures,
                            terminal_vectors, tran_diff_figures, tran_figures, wake_diff_figures,
                            wake_single_figures, wiring_figures)
from lenkor.netlist import (CORE_CELL, DIFF_WIDTH_UM, cascode_devices, core_capacitances,
                            diff_cascode_devices, read_netlist)
from lenkor.spice_output import MeasureError, read_plot

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def measure_sp(folder: Path, pdk_root: str | Path | None = None) -> dict[str, float]:
    folder = Path(folder)
    figures = sp_figures(read_plot(folder / "sp.raw", ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]))

    # The wiring figures are read from the netlist that this run simulated.
    try:
        wiring = wiring_figures(core_capacitances(read_netlist(folder / "run.sp", pdk_root), CORE_CELL))
    except MeasureError as error:
        raise MeasureError(str(error), {**figures, **error.figures}) from error
    return {**figures, **wiring}


def measure_noise(folder: Path, pdk_root: str | Path | None = None) -> dict[str, float]:
    folder = Path(folder)
    plot = read_plot(folder / "noise.raw", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    figures = noise_figures(plot)
    devices = cascode_devices(read_netlist(folder / "run.sp", pdk_root))
    figures["cascode_share_pct"] = cascode_share(plot, devices)
    return figures


def measure_tran(folder: Path) -> dict[str, float]:
    return tran_figures(read_plot(Path(folder) / "tran.raw", ["time", "vg", "vcas", "out", "emf"]))


def measure_power(folder: Path) -> dict[str, float]:
    return power_figures(read_plot(Path(folder) / "power.raw", ["time", "vg", "vcas", "vsup", "isup"]))


def measure_bias(folder: Path) -> dict[str, float]:
    return bias_figures(read_plot(Path(folder) / "power.raw", ["time", "vg", "vcas", *BIAS_VOLTAGES]))


def measure_p1db(folder: Path) -> dict[str, float]:
    return p1db_figures(read_plot(Path(folder) / "p1db.raw", ["time", "out", "emf"]))


def measure_off(folder: Path) -> dict[str, float]:
    return off_figures(read_plot(Path(folder) / "off.raw", ["time", "isup"]))


def report_worst(bench: str, compute, plot) -> dict[str, float]:
    figures, worst = compute(plot)
    print(f"measure {bench}: largest terminal voltage {worst}", file=sys.stderr)
    return figures


def measure_wake(folder: Path) -> dict[str, float]:
    names = ["time", "enable", "vsup", "out", "emf", *terminal_vectors(STACK_TERMINALS)]
    return report_worst("wake", wake_single_figures, read_plot(Path(folder) / "wake.raw", names))


def measure_iip3(folder: Path) -> dict[str, float]:
    return iip3_figures(read_plot(Path(folder) / "iip3.raw", ["time", "out", "emf"]))


# ---------------------------------------------------------------------------
# Differential benches
# ---------------------------------------------------------------------------

DIFF_BIAS = ["time", "vgp", "vgn", "vcas"]


def measure_sp_diff(folder: Path, pdk_root: str | Path | None = None) -> dict[str, float]:
    folder = Path(folder)
    figures = sp_diff_figures(read_plot(folder / "sp_diff.raw", ["frequency", *FOUR_PORT]))

    # The wiring figures are read from the netlist that this run simulated.
    try:
        symmetry, worst = symmetry_figures(core_capacitances(read_netlist(folder / "run.sp", pdk_root)))
    except MeasureError as error:
        raise MeasureError(str(error), {**figures, **error.figures}) from error
    print(f"measure sp_diff: worst pair of halves {worst}", file=sys.stderr)
    return {**figures, **symmetry}


def measure_noise_diff(folder: Path, pdk_root: str | Path | None = None,
                       cascode_um: float = DIFF_WIDTH_UM) -> dict[str, float]:
    folder = Path(folder)
    plot = read_plot(folder / "noise_diff.raw", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    figures = noise_diff_figures(plot)
    devices = diff_cascode_devices(read_netlist(folder / "run.sp", pdk_root), cascode_um)
    figures["cascode_share_pct"] = cascode_share(plot, devices)
    return figures


def measure_tran_diff(folder: Path) -> dict[str, float]:
    return tran_diff_figures(read_plot(Path(folder) / "tran_diff.raw",
                                       ["time", "vgp", "vgn", "vcas", "outp", "outn", "emf"]))


def measure_power_diff(folder: Path) -> dict[str, float]:
    return power_diff_figures(read_plot(Path(folder) / "power_diff.raw", [*DIFF_BIAS, "vsup", "isup"]))


def measure_bias_diff(folder: Path) -> dict[str, float]:
    return bias_diff_figures(read_plot(Path(folder) / "power_diff.raw",
                                       [*DIFF_BIAS, "vds_stack_p", "vds_stack_n", "vds_replica", "viref"]))


def measure_p1db_diff(folder: Path) -> dict[str, float]:
    return p1db_diff_figures(read_plot(Path(folder) / "p1db_diff.raw", ["time", "outp", "outn", "emf"]))


def measure_iip3_diff(folder: Path) -> dict[str, float]:
    return iip3_diff_figures(read_plot(Path(folder) / "iip3_diff.raw", ["time", "outp", "outn", "emf"]))


def measure_balance(folder: Path) -> dict[str, float]:
    return balance_figures(read_plot(Path(folder) / "balance.raw", ["frequency", "outp", "outn"]))


def measure_off_diff(folder: Path) -> dict[str, float]:
    return off_figures(read_plot(Path(folder) / "off_diff.raw", ["time", "isup"]))


def measure_wake_diff(folder: Path) -> dict[str, float]:
    names = ["time", "enable", "vsup", "outp", "outn", "emf", *terminal_vectors(DIFF_STACK_TERMINALS)]
    return report_worst("wake_diff", wake_diff_figures, read_plot(Path(folder) / "wake_diff.raw", names))


BENCHES = {
    "sp":         measure_sp,
    "noise":      measure_noise,
    "tran":       measure_tran,
    "power":      measure_power,
    "bias":       measure_bias,
    "p1db":       measure_p1db,
    "off":        measure_off,
    "wake":       measure_wake,
    "iip3":       measure_iip3,
    "sp_diff":    measure_sp_diff,
    "noise_diff": measure_noise_diff,
    "tran_diff":  measure_tran_diff,
    "power_diff": measure_power_diff,
    "bias_diff":  measure_bias_diff,
    "p1db_diff":  measure_p1db_diff,
    "iip3_diff":  measure_iip3_diff,
    "balance":    measure_balance,
    "off_diff":   measure_off_diff,
    "wake_diff":  measure_wake_diff,
}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def format_figures(figures: dict[str, float]) -> list[str]:
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite ({value})")
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lenkor.measure",
                                     description="Print figures of one bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"measure {arguments.bench}: no run folder, give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    return print_figures(f"measure {arguments.bench}", lambda: BENCHES[arguments.bench](Path(folder)))


def print_figures(what: str, compute) -> int:
    """Print the figures of compute(), or the valid ones and the error."""
    # Everything is computed before the first line is printed, so a failure prints no wrong figure.
    try:
        lines = format_figures(compute())
    except MeasureError as error:
        try:
            partial = format_figures(error.figures)
        except MeasureError:
            partial = []
        for line in partial:
            print(line)
        print(f"{what}: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
