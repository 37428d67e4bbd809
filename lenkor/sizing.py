# ---------------------------------------------------------------------------
# sizing.py  Pair count and half current sweep of the differential half
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lenkor.figures import BAND, F0, RS, decibels, frequency_grid, nearest_point, noise_factor, range_points
from lenkor.measure import format_figures
from lenkor.model import printed_values
from lenkor.runner import ROOT
from lenkor.spice_output import MeasureError, read_plot, run_deck

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

CONFIG            = "sweeps/lenkor_sizing.toml"
BENCH             = "sizing"
CORNER            = "ss_hot"
COMPARISON        = "tt"

PAIRS             = (64, 80, 96, 112, 128)
HALF_CURRENTS_MA  = (2.50, 2.75, 3.00)
REPLICA_PAIRS     = 8
CORE_PAIRS        = 128                  # pairs of the extracted single-ended core
WORKERS           = 3

COIL              = ROOT / "ip" / "coil.spice"
COIL_VALUES       = ROOT / "ip" / "lna_coils.spice"
COIL_Q            = 12.0
DRAIN_COIL_NH     = 5.5
IDEAL_FARAD       = 1e-6                 # DC blocks and the AC grounds of shared nodes
OMEGA             = 2 * math.pi * F0

# wire loads of the single-ended core's extraction, scaled by pairs / 128
WIRE_LOADS_FF = {
    ("vg",  "vcas"): 68.0,
    ("vg",  "0"):    46.0,
    ("vg",  "src"):  17.0,
    ("drn", "src"):  34.0,
}

LS_GRID_NH        = (0.2, 0.4, 0.7, 1.0, 1.4, 2.0, 2.8)
MATCH_TOLERANCE   = 0.2                  # ohm, on the real part at 2.44 GHz
MATCH_ROUNDS      = 4
BAND_POINTS       = 9

# the budget's whole core at tt
TT_VDD            = 1.8                  # V
OTHER_MA          = 0.12                 # divider and reference
NF_BUDGET_DB      = 3.0
GA_BUDGET_DB      = 14.0
POWER_BUDGET_MW   = 10.5

LG_NOISE          = "onoise_r.xlg.rloss"
OP_PROBES         = ("i(vhalf)", "i(vdd)", "v(vg)", "v(vcas)", "v(src)", "v(xs1.x)", "v(drn)")

FIGURES = ("pairs", "half_current_ma", "ls_nh", "lg_nh", "match_rounds", "match_residual_ohm",
           "i_half_ma", "i_divider_ma", "vg_v", "vds_input_v", "nf_max_db", "nf_2440_db",
           "f_lg_2440", "lg_share_pct", "ga_min_db", "s21_min_db", "s11_max_db", "s22_max_db")


@dataclass(frozen=True)
class Point:
    pairs: int
    half_ma: float

    @property
    def name(self) -> str:
        return f"n{self.pairs}_i{self.half_ma:.2f}".replace(".", "p")

    @property
    def replica_ma(self) -> float:
        return self.half_ma * REPLICA_PAIRS / self.pairs


GRID = tuple(Point(pairs, current) for pairs in PAIRS for current in HALF_CURRENTS_MA)


def core_power_mw(point: Point) -> float:
    """Whole core at tt: two halves, the replica at their density, divider and reference."""
    return TT_VDD * (2 * point.half_ma + point.replica_ma + OTHER_MA)


# ---------------------------------------------------------------------------
# Half circuit
# ---------------------------------------------------------------------------

def half_deck(title: str, header: Path, netlist: Path, point: Point, ls_nh: float, lg_nh: float | None,
              ports: str, control: list[str]) -> str:
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{COIL}"',
             f'.include "{COIL_VALUES}"', "",
             f".param pairs={point.pairs}", f".param ls_half={ls_nh:.9g}n", ""]

    # stack
    lines += [f"xs{index} vg src vcas drn 0 lna_pair" for index in range(1, point.pairs + 1)]
    lines.append("")

    # replica at the stack's current density
    lines += [f"xr{index} vb 0 vcas vb 0 lna_pair" for index in range(1, REPLICA_PAIRS + 1)]
    lines += [f"Iref   vdd vb {point.replica_ma:.9g}m",
              f"Cvb    vb 0 {IDEAL_FARAD:g}", ""]

    # gate feed, DC block and gate resistance
    lines += ["XRfeed vb vg 0 sky130_fd_pr__res_high_po w=0.69 l=31",
              "XCblk1 vg rfi sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5",
              "XCblk2 vg rfi sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5",
              "Rg     ng rfi {rg_finger/pairs}", ""]

    # cascode gate
    lines += ["xcas   vdd vcas 0 0 vdd lna_cas_bias",
              f"Ccas   vcas 0 {IDEAL_FARAD:g}", ""]

    # wire loads
    lines += [f"Cw_{a}_{b} {a} {b} {{{load:g}f*pairs/{CORE_PAIRS}}}" for (a, b), load in WIRE_LOADS_FF.items()]
    lines.append("")

    # coils and supplies
    lines += ["xls    src 0 coil l={ls_half}",
              f"xld    vhalf drn coil l={DRAIN_COIL_NH:g}n",
              "Vdd    vdd 0 {vdd}",
              "Vhalf  vhalf 0 {vdd}", ""]

    # ports
    if ports == "match":
        lines += ["Vin    ng 0 dc 0 ac 1"]
    else:
        lines += [f"xlg    rfin ng coil l={lg_nh:.9g}n",
                  f"Cout   drn rfout {IDEAL_FARAD:g}"]
        if ports == "sp":
            lines += ["V1     rfin 0 dc 0 ac 1 portnum 1 z0 50",
                      "V2     rfout 0 dc 0 ac 0 portnum 2 z0 50"]
        else:
            lines += ["Vs     emf 0 dc 0 ac 1",
                      "Rs     emf rfin 50 noisy=0",
                      "Rl     rfout 0 50 noisy=0"]
    lines += ["", ".control", "set num_threads=1", "set filetype=ascii", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Input match
# ---------------------------------------------------------------------------

def residual(impedance: complex) -> float:
    """Real part left over once Lg cancels the reactance with its own loss, against 50 ohm."""
    return impedance.real - impedance.imag / COIL_Q - RS


def gate_coil_nh(impedance: complex) -> float:
    if impedance.imag >= 0:
        raise MeasureError(f"the input is not capacitive ({impedance:.4g} ohm), so no Lg cancels it")
    return -impedance.imag / OMEGA * 1e9


def next_source_coil(samples: list[tuple[float, complex]]) -> float:
    """Ls at the residual's zero, interpolated between the nearest samples either side."""
    ordered = sorted(samples, key=lambda sample: sample[0])
    for (low, z_low), (high, z_high) in zip(ordered, ordered[1:]):
        r_low, r_high = residual(z_low), residual(z_high)
        if r_low == 0:
            return low
        if r_low * r_high < 0:
            return low + (high - low) * r_low / (r_low - r_high)
    if ordered and residual(ordered[-1][1]) == 0:
        return ordered[-1][0]
    span = ", ".join(f"{ls:g} nH: {residual(z):+.3g} ohm" for ls, z in ordered)
    raise MeasureError(f"no Ls brings the input to 50 ohm between the samples ({span})")


def match_run(folder: Path, name: str, header: Path, netlist: Path, point: Point,
              values: list[float]) -> list[tuple[float, complex]]:
    control = []
    raws = []
    for index, ls_nh in enumerate(values):
        raw = folder / f"{name}_{index}.raw"
        raw.unlink(missing_ok=True)
        raws.append(raw)
        control += [f"alterparam ls_half={ls_nh:.9g}n", "reset",
                    f"ac lin 1 {F0:g} {F0:g}", f"write {raw.name} i(vin)"]
    deck = half_deck(f"Sizing {point.name}, input impedance", header, netlist, point, values[0], None,
                     "match", control)
    run_deck(folder, name, deck)

    samples = []
    for ls_nh, raw in zip(values, raws):
        plot = read_plot(raw, ["frequency", "i(vin)"])
        frequency = plot.real("frequency")
        if frequency.size != 1 or abs(frequency[0] - F0) > 1e3:
            raise MeasureError(f"{raw}: expected one point at {F0 / 1e9:g} GHz")
        current = complex(plot.vector("i(vin)")[0])
        if current == 0:
            raise MeasureError(f"{raw}: no current flows into the input")
        samples.append((ls_nh, -1 / current))
    return samples


def match(folder: Path, header: Path, netlist: Path, point: Point) -> dict[str, float]:
    samples = match_run(folder, "match_grid", header, netlist, point, list(LS_GRID_NH))
    for round_number in range(1, MATCH_ROUNDS + 1):
        ls_nh = next_source_coil(samples)
        found = match_run(folder, f"match_{round_number}", header, netlist, point, [ls_nh])[0]
        samples.append(found)
        if abs(residual(found[1])) <= MATCH_TOLERANCE:
            return {"ls_nh": ls_nh, "lg_nh": gate_coil_nh(found[1]), "match_rounds": round_number,
                    "match_residual_ohm": residual(found[1])}
    raise MeasureError(f"the input match left {residual(samples[-1][1]):+.3g} ohm after {MATCH_ROUNDS} "
                       f"rounds, more than {MATCH_TOLERANCE:g} ohm")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def available_gain_db(s21, s22) -> np.ndarray:
    """Gain from a 50 ohm source into a lossless match of the output."""
    reflected = np.abs(np.asarray(s22)) ** 2
    if np.any(reflected >= 1):
        raise MeasureError("abs(S22) reaches 1, so the output has no available gain")
    return 10 * np.log10(np.abs(np.asarray(s21)) ** 2 / (1 - reflected))


def sp_point_figures(plot) -> dict[str, float]:
    frequency = frequency_grid(plot)
    s11, s21, s22 = (plot.vector(name) for name in ("s_1_1", "s_2_1", "s_2_2"))
    band = range_points(frequency, *BAND, "sizing sp band")
    return {"ga_min_db":  float(np.min(available_gain_db(s21[band], s22[band]))),
            "s21_min_db": float(np.min(decibels(s21[band]))),
            "s11_max_db": float(np.max(decibels(s11[band]))),
            "s22_max_db": float(np.max(decibels(s22[band])))}


def noise_point_figures(plot) -> dict[str, float]:
    frequency = frequency_grid(plot)
    factor = noise_factor(plot.real("inoise_spectrum"))
    total = plot.real("onoise_spectrum")
    gate_coil = plot.real(LG_NOISE)
    band = range_points(frequency, *BAND, "sizing noise band")
    centre = nearest_point(frequency, F0, "sizing noise")
    if total[centre] <= 0:
        raise MeasureError(f"{plot.source}: the output noise at {F0 / 1e9:g} GHz is zero")
    share = (gate_coil[centre] / total[centre]) ** 2
    return {"nf_max_db":    float(np.max(10 * np.log10(factor[band]))),
            "nf_2440_db":   float(10 * np.log10(factor[centre])),
            "f_lg_2440":    float(share * (factor[centre] - 1)),
            "lg_share_pct": float(100 * share)}


def operating_figures(values: dict[str, float], point: Point) -> dict[str, float]:
    half = -values["i(vhalf)"] * 1e3
    if half <= 0:
        raise MeasureError(f"the half draws {half:.4g} mA from its supply, so it is off")
    return {"i_half_ma":    half,
            "i_divider_ma": -values["i(vdd)"] * 1e3 - point.replica_ma,
            "vg_v":         values["v(vg)"],
            "vds_input_v":  values["v(xs1.x)"] - values["v(src)"]}


# ---------------------------------------------------------------------------
# One point
# ---------------------------------------------------------------------------

def measure_point(folder: Path, header: Path, netlist: Path, point: Point) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    figures = {"pairs": float(point.pairs), "half_current_ma": point.half_ma}
    figures.update(match(folder, header, netlist, point))
    ls_nh, lg_nh = figures["ls_nh"], figures["lg_nh"]
    band = f"lin {BAND_POINTS} {BAND[0]:g} {BAND[1]:g}"

    # operating point and S-parameters
    for stale in ("sp.raw", "noise.raw"):
        (folder / stale).unlink(missing_ok=True)
    control = ["op", *(f"print {probe}" for probe in OP_PROBES),
               f"sp {band}", "write sp.raw frequency s_1_1 s_1_2 s_2_1 s_2_2"]
    log = run_deck(folder, "sp", half_deck(f"Sizing {point.name}, sp", header, netlist, point,
                                           ls_nh, lg_nh, "sp", control))
    figures.update(operating_figures(printed_values(log, list(OP_PROBES), f"{folder}/sp.log"), point))
    figures.update(sp_point_figures(read_plot(folder / "sp.raw", ["frequency", "s_1_1", "s_2_1", "s_2_2"])))

    # noise, port resistors noiseless
    control = [f"noise v(rfout) vs {band} 1", "setplot noise1",
               f"write noise.raw inoise_spectrum onoise_spectrum {LG_NOISE}"]
    run_deck(folder, "noise", half_deck(f"Sizing {point.name}, noise", header, netlist, point,
                                        ls_nh, lg_nh, "noise", control))
    figures.update(noise_point_figures(read_plot(folder / "noise.raw",
                                                 ["frequency", "inoise_spectrum", "onoise_spectrum", LG_NOISE])))
    return figures


def run_point(out: Path, header: Path, netlist: Path, point: Point) -> tuple[Point, dict[str, float] | None, str]:
    folder = out / "points" / point.name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lines = format_figures(measure_point(folder, header, netlist, point))
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        (folder / "failure.txt").write_text(f"{error}\n")
        return point, None, str(error)
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    return point, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}, ""


def run_sweep(out: Path, header: Path, netlist: Path) -> int:
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not path.is_file():
            print(f"sizing: the run's {what} {path} is missing", file=sys.stderr)
            return 1
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda point: run_point(out, header, netlist, point), GRID))

    status = 0
    for point, figures, error in results:
        if figures is None:
            print(f"sizing {point.name}: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value in figures.items():
            print(f"{point.name}_{name} = {value:.6g}")
    return status


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lenkor.sizing",
                                     description="Run the sizing sweep at one corner, from a signoff command bench.")
    parser.add_argument("command", choices=["run"], help="simulate every point")
    parser.parse_args(argv)
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"sizing: {', '.join(missing)} not set, so there is no run to simulate", file=sys.stderr)
        return 2
    return run_sweep(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                     Path(os.environ["SIGNOFF_NETLIST"]))


if __name__ == "__main__":
    sys.exit(main())
