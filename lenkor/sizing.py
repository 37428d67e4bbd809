# ---------------------------------------------------------------------------
# sizing.py  Pair count and half current sweep, and its record
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

import numpy as np

from lenkor.figures import BAND, F0, RS, decibels, frequency_grid, nearest_point, noise_factor, range_points
from lenkor.measure import format_figures
from lenkor.model import printed_values
from lenkor.p1db_record import TIME_FORMAT
from lenkor.runs import (FIGURE, ROOT, Cells, Log, RunError, complain, config_corners, generated_document,
                         prose, quoted, read_log, read_status, read_tail, read_text, relative, rst_table,
                         run_cells, run_folder)
from lenkor.spice_output import MeasureError, read_plot, run_deck

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

CONFIG            = "sweeps/lenkor_sizing.toml"
OUTPUT            = Path("doc/sizing.rst")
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
    lines += ["xcas   vdd vcas 0 0 lna_cas_bias",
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
# Reading the runs
# ---------------------------------------------------------------------------

@dataclass
class PointRun:
    point: Point
    folder: Path
    figures: dict[str, float] = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)

    @property
    def complete(self) -> bool:
        return not self.failures


@dataclass
class CornerRun:
    corner: dict
    folder: Path
    cells: Cells | None = None
    tail: list[str] = field(default_factory=list)
    points: list[PointRun] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)

    @property
    def failed(self) -> bool:
        return bool(self.failures) or any(not run.complete for run in self.points)


@dataclass
class Sweep:
    out: Path
    log: Log | None = None
    started: str = ""
    status: int | None = None
    corners: dict[str, CornerRun] = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)

    @property
    def failed(self) -> bool:
        return bool(self.failures) or any(run.failed for run in self.corners.values())


def read_point(folder: Path, point: Point) -> PointRun:
    run = PointRun(point, Path(folder) / "points" / point.name)
    path = run.folder / "figures.txt"
    if not path.is_file():
        failure = run.folder / "failure.txt"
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

    missing = [name for name in FIGURES if name not in run.figures]
    if missing:
        run.failures.append(f"{relative(path)} gives no {', '.join(missing)}")
    elif run.figures["pairs"] != point.pairs or abs(run.figures["half_current_ma"] - point.half_ma) > 1e-9:
        run.failures.append(f"{relative(path)} holds {run.figures['pairs']:g} pairs at "
                            f"{run.figures['half_current_ma']:g} mA, not the point of its folder")
    return run


def read_corner(out: Path, corner: dict) -> CornerRun:
    run = CornerRun(corner, run_folder(out, BENCH, corner["name"]))
    if not run.folder.is_dir():
        run.failures.append(f"{relative(run.folder)} is missing, so the corner never ran")
        run.points = [PointRun(point, run.folder / "points" / point.name, failures=["never ran"])
                      for point in GRID]
        return run
    try:
        run.cells = run_cells(run.folder)
    except RunError as error:
        run.failures.append(f"netlist unknown: {error}")
    try:
        run.tail = read_tail(run.folder / "command.log")
    except RunError as error:
        run.failures.append(f"{error}, so the command never ran")
    run.points = [read_point(run.folder, point) for point in GRID]
    return run


def read_sweep(out: Path, config: str = CONFIG) -> Sweep:
    sweep = Sweep(Path(out))
    try:
        sweep.log = read_log(sweep.out / "sim.log")
    except RunError as error:
        sweep.failures.append(f"{error}, so the sweep was never run")
    try:
        sweep.started = read_text(sweep.out / "started", "start time")
        datetime.strptime(sweep.started, TIME_FORMAT)
    except RunError as error:
        sweep.failures.append(str(error))
    except ValueError:
        sweep.failures.append(f"{relative(sweep.out / 'started')} holds '{sweep.started[:30]}', not a UTC time")
        sweep.started = ""
    try:
        sweep.status = read_status(sweep.out / "status")
        if sweep.status:
            sweep.failures.append(f"signoff sim exited with status {sweep.status}")
    except RunError as error:
        sweep.failures.append(str(error))

    corners = {corner["name"]: corner for corner in config_corners(config)}
    for name in (CORNER, COMPARISON):
        if name not in corners:
            raise RunError(f"{config} has no corner {name}")
        sweep.corners[name] = read_corner(sweep.out, corners[name])
    return sweep


# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------

def shortfalls(figures: dict[str, float], point: Point) -> list[str]:
    """The bars that a point misses, its noise and gain at the sizing corner."""
    missed = []
    if figures["nf_max_db"] > NF_BUDGET_DB:
        missed.append("NF")
    if figures["ga_min_db"] < GA_BUDGET_DB:
        missed.append("G_A")
    if core_power_mw(point) > POWER_BUDGET_MW:
        missed.append("power")
    return missed


def _point_text(point: Point) -> str:
    return f"{point.pairs} pairs at {point.half_ma:.2f} mA"


def _listed(words: list[str]) -> str:
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def choice_sentences(runs: list[PointRun]) -> str:
    complete = [run for run in runs if run.complete]
    failed = len(runs) - len(complete)
    counts = {
        "NF":    sum(run.figures["nf_max_db"] <= NF_BUDGET_DB for run in complete),
        "G_A":   sum(run.figures["ga_min_db"] >= GA_BUDGET_DB for run in complete),
        "power": sum(core_power_mw(run.point) <= POWER_BUDGET_MW for run in complete),
    }
    text = (f"At {CORNER}, {counts['NF']} of the {len(runs)} points have a band maximum noise "
            f"figure of {NF_BUDGET_DB:g} dB or less, {counts['G_A']} a band minimum available gain "
            f"of {GA_BUDGET_DB:g} dB or more, and {counts['power']} a whole core at tt of "
            f"{POWER_BUDGET_MW:g} mW or less.")
    if failed == 1:
        text += " The point that failed is counted in none of these."
    elif failed:
        text += f" The {failed} points that failed are counted in none of these."

    meeting = [run for run in complete if not shortfalls(run.figures, run.point)]
    if not meeting:
        return text + " No point meets all three."
    names = _listed([_point_text(run.point) for run in meeting])
    text += f" The points that meet all three are {names}." if len(meeting) > 1 else \
            f" The one point that meets all three is {names}."
    if len(meeting) > 1:
        lowest = min(meeting, key=lambda run: (core_power_mw(run.point), run.figures["nf_max_db"]))
        quietest = min(meeting, key=lambda run: (run.figures["nf_max_db"], core_power_mw(run.point)))
        text += (f" Of these, {_point_text(lowest.point)} draws the least power "
                 f"({core_power_mw(lowest.point):.2f} mW) and {_point_text(quietest.point)} has the "
                 f"lowest noise figure ({quietest.figures['nf_max_db']:.2f} dB).")
    return text


# ---------------------------------------------------------------------------
# Writing the record
# ---------------------------------------------------------------------------

def _corner_text(corner: dict) -> str:
    passives = ""
    if corner.get("res") or corner.get("cap"):
        passives = f", res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return (f"{corner['name']} (process {corner['process']}, {corner['vdd']:g} V, "
            f"{corner['temp']:g} C{passives})")


def _opening(sweep: Sweep) -> list[str]:
    corners = _listed([_corner_text(run.corner) for run in sweep.corners.values()])
    text = ("The pair count and the current of each half of the differential amplifier are chosen "
            "together by this sweep. In the differential mode every node shared by the two halves "
            "is a virtual ground, so the differential noise figure and gain are those of one half "
            "with its shared nodes at AC ground, driven from 50 ohm. Each point of the sweep is "
            "such a half, simulated on the transistors from the schematic, with its input matched "
            "at 2.44 GHz and its output left unmatched. The figures below were made by "
            f"``make sizing`` at {corners}, the second for comparison only")
    if sweep.started:
        text += f". The run started at {sweep.started}"
    if sweep.log is None:
        return prose(text + ". The command it ran is not known.")
    return prose(text + ", with the command below.") + quoted([sweep.log.command])


def _circuit_section() -> list[str]:
    lines = ["1 Half circuit", "--------------", ""]
    lines += prose(f"The stack is N instances of lna_pair, one a pair, and the replica is "
                   f"{REPLICA_PAIRS} more, diode-connected. An ideal reference current of the half "
                   f"current times {REPLICA_PAIRS}/N into the replica's gate is a bench fixture, so "
                   f"every point sits at its intended current density. The supply, the cascode "
                   f"gate, the replica's gate and every ground pin are ideal grounds in band. The "
                   f"following table gives the other elements.")
    loads = ", ".join(f"{a} to {'vss' if b == '0' else b} {load:g} fF" for (a, b), load in WIRE_LOADS_FF.items())
    body = [
        ["Gate feed Rfeed", "res_high_po, 0.69 by 31 um (15 kohm)"],
        ["DC block Cblk", "2 cap_mim_m3_1 of 27.5 by 27.5 um (3 pF)"],
        ["Cascode gate divider", "lna_cas_bias, at three quarters of VDD"],
        ["Gate resistance", "Rg_est of one finger over N fingers"],
        ["Wire loads", f"{loads}, each times N/{CORE_PAIRS}"],
        ["Lg, Ls", f"coil, Q of {COIL_Q:g}, values from the input match"],
        ["Ld", f"coil, {DRAIN_COIL_NH:g} nH, Q of {COIL_Q:g}, drain to AC ground"],
        ["Output port", f"50 ohm at the drain through an ideal {IDEAL_FARAD * 1e6:g} uF DC block"],
    ]
    lines += rst_table(["Element", "Value"], body) + [""]
    lines += prose(f"The input is matched at {F0 / 1e9:g} GHz by ngspice AC runs. The impedance "
                   f"behind Lg is simulated at Ls from {LS_GRID_NH[0]:g} to {LS_GRID_NH[-1]:g} nH, "
                   f"Ls is interpolated to where its real part and the loss of the Lg that cancels "
                   f"its reactance add to 50 ohm, and the interpolation is repeated with each new "
                   f"run until the sum is within {MATCH_TOLERANCE:g} ohm of 50 ohm, in at most "
                   f"{MATCH_ROUNDS} rounds. The available gain G_A is abs(S21)^2 / (1 - abs(S22)^2) "
                   f"with the 50 ohm source, which a lossless output match reaches. The noise figure "
                   f"comes from .noise with noiseless port resistors and the source counted at "
                   f"290 K. F-1 from Lg is the part of F-1 at {F0 / 1e9:g} GHz that Lg's loss "
                   f"resistor makes.")
    return lines


def _runs_section(sweep: Sweep) -> list[str]:
    lines = ["2 Runs", "------", ""]
    lines += prose("The following table gives each corner's run folder, the cells simulated, as "
                   "its cells.spice gives them, and the points that completed.")
    body = []
    for name, run in sweep.corners.items():
        cells = ", ".join(f"{cell} {source}" for cell, source in run.cells.sources.items()) \
            if run.cells else "not known"
        done = sum(point.complete for point in run.points)
        body.append([name, relative(run.folder), cells, f"{done} of {len(run.points)}"])
    lines += rst_table(["Corner", "Run folder", "Cells", "Points completed"], body) + [""]
    status = "not known" if sweep.status is None else str(sweep.status)
    return lines + prose(f"signoff sim exited with status {status}.")


def _figure_table(run: CornerRun, judged: bool) -> list[str]:
    header = ["Pairs", "Set (mA)", "Half (mA)", "Lg (nH)", "Ls (nH)", "NF (dB)", "F-1 from Lg",
              "Lg share (%)", "G_A (dB)", "S11 (dB)", "Core at tt (mW)"]
    if judged:
        header.append("Misses")
    body = []
    for point_run in run.points:
        point = point_run.point
        cells = [str(point.pairs), f"{point.half_ma:.2f}"]
        if point_run.complete:
            figures = point_run.figures
            cells += [f"{figures['i_half_ma']:.3f}", f"{figures['lg_nh']:.2f}", f"{figures['ls_nh']:.3f}",
                      f"{figures['nf_max_db']:.2f}", f"{figures['f_lg_2440']:.3f}",
                      f"{figures['lg_share_pct']:.1f}", f"{figures['ga_min_db']:.2f}",
                      f"{figures['s11_max_db']:.1f}"]
        else:
            cells += ["failed"] + ["none"] * 7
        cells.append(f"{core_power_mw(point):.2f}")
        if judged:
            cells.append(" ".join(shortfalls(point_run.figures, point)) or "none"
                         if point_run.complete else "not known")
        body.append(cells)
    return rst_table(header, body) + [""]


def _figure_section(sweep: Sweep) -> list[str]:
    run = sweep.corners[CORNER]
    lines = [f"3 Figures at {CORNER}", "-" * len(f"3 Figures at {CORNER}"), ""]
    lines += prose(f"The following table gives every point's figures at {_corner_text(run.corner)}, "
                   f"as the point's figures.txt in the run folder gives them. Set is the half "
                   f"current that the reference sets and Half the current that the half draws at "
                   f"the operating point. NF is the band maximum and G_A the band minimum from "
                   f"{BAND[0] / 1e9:.2f} to {BAND[1] / 1e9:.2f} GHz, and S11 is the band maximum "
                   f"after the input match. Core at tt is {TT_VDD:g} V times the current of two "
                   f"halves at the set current, the replica at their current density and "
                   f"{OTHER_MA:g} mA for the divider and the reference. Misses names the bars "
                   f"missed: NF above {NF_BUDGET_DB:g} dB, G_A below {GA_BUDGET_DB:g} dB, and the "
                   f"core above {POWER_BUDGET_MW:g} mW.")
    return lines + _figure_table(run, judged=True)


def _comparison_section(sweep: Sweep) -> list[str]:
    run = sweep.corners[COMPARISON]
    title = f"4 Figures at {COMPARISON}"
    lines = [title, "-" * len(title), ""]
    lines += prose(f"The following table gives the same figures at {_corner_text(run.corner)}, "
                   f"each point matched again at this corner. They are for comparison and judge "
                   f"no bar.")
    return lines + _figure_table(run, judged=False)


def _failure_section(sweep: Sweep) -> list[str]:
    lines = ["5 Runs that failed", "------------------", ""]
    if not sweep.failed:
        return lines + prose("Every point completed at both corners.")
    lines += prose("The following table gives each run or point that gave no result, with its cause.")
    body = [["", "", failure] for failure in sweep.failures]
    for name, run in sweep.corners.items():
        body += [[name, "", failure] for failure in run.failures]
        body += [[name, point.point.name, failure] for point in run.points for failure in point.failures]
    lines += rst_table(["Corner", "Point", "Failure"], body) + [""]
    for name, run in sweep.corners.items():
        if run.failed and run.tail:
            lines += prose(f"The last lines of {relative(run.folder / 'command.log')} were as follows.")
            lines += quoted(run.tail)
    if sweep.log is not None and sweep.failures:
        lines += prose(f"The last lines of {relative(sweep.log.path)} were as follows.")
        lines += quoted(sweep.log.tail())
    return lines


def _choice_section(sweep: Sweep) -> list[str]:
    lines = ["6 Points that meet", "------------------", ""]
    return lines + prose(choice_sentences(sweep.corners[CORNER].points))


def render(sweep: Sweep) -> str:
    lines = [*_opening(sweep), *_circuit_section(), *_runs_section(sweep), *_figure_section(sweep),
             *_comparison_section(sweep), *_failure_section(sweep), *_choice_section(sweep)]
    return generated_document("sizing.rst", "Pair count and half current of the differential half",
                              "lenkor/sizing.py", "the run of make sizing",
                              "Lenkor Differential Half Sizing", lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lenkor.sizing",
                                     description="Run the sizing sweep at one corner, or write its record.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run", help="simulate every point, from a signoff command bench")
    record = commands.add_parser("record", help="write the record from the --out folder of signoff sim")
    record.add_argument("runs")
    record.add_argument("--config", default=CONFIG)
    record.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args(argv)

    if arguments.command == "run":
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            print(f"sizing: {', '.join(missing)} not set, so there is no run to simulate", file=sys.stderr)
            return 2
        return run_sweep(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                         Path(os.environ["SIGNOFF_NETLIST"]))

    try:
        sweep = read_sweep(ROOT / arguments.runs, arguments.config)
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        complain("sizing", str(error))
        return 1
    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(sweep))
    print(f"{relative(output)} written")
    print(choice_sentences(sweep.corners[CORNER].points))
    for failure in sweep.failures:
        complain("sizing", failure)
    for name, run in sweep.corners.items():
        for failure in run.failures:
            complain(f"sizing {name}", failure)
        for point in run.points:
            for failure in point.failures:
                complain(f"sizing {name} {point.point.name}", failure)
    return 1 if sweep.failed else 0


if __name__ == "__main__":
    sys.exit(main())
