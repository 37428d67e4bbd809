# ---------------------------------------------------------------------------
# figures.py  Amplifier figures from simulated plots
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import re

import numpy as np
import skrf

from lenkor.netlist import Transistor
from lenkor.spice_output import MeasureError, Plot

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

BAND              = (2.40e9, 2.48e9)     # Hz
STABILITY_RANGE   = (0.1e9, 10.0e9)      # Hz
SWEEP_RANGE       = (0.1e9, 40.0e9)      # Hz
F0                = 2.44e9               # Hz
SHARE_FREQUENCY   = 2.48e9               # Hz
RS                = 50.0                 # ohm
RS_DIFF           = 100.0                # ohm, differential reference
T0                = 290.0                # K
BOLTZMANN         = 1.380649e-23         # J/K, exact in SI
GRID_TOLERANCE    = 1e3                  # Hz
NEAREST_TOLERANCE = 1e6                  # Hz

SETTLE_WINDOW     = (550e-9, 600e-9)     # s
TONE_START        = 600e-9               # s
TONE_CYCLES       = 40
SAMPLES_PER_CYCLE = 64
STEP_CYCLES       = 100
MIN_STEPS         = 4
DRIFT_LIMIT_MV    = 1.0
COMPRESSION_DB    = 1.0
TIME_TOLERANCE    = 1e-13                # s
DB_FLOOR          = -200.0               # dB
HARMONIC_COUNT    = 10

BIAS_VOLTAGES     = {"vds_stack": "vds_stack_v", "vds_replica": "vds_replica_v", "viref": "iref_v"}


# ---------------------------------------------------------------------------
# Frequency grids
# ---------------------------------------------------------------------------

def frequency_grid(plot: Plot) -> np.ndarray:
    frequency = plot.real("frequency")
    if frequency.size == 0:
        raise MeasureError(f"{plot.source} holds no points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{plot.source}: frequency is not strictly increasing")
    return frequency


def require_cover(frequency: np.ndarray, low: float, high: float, what: str) -> None:
    if frequency[0] > low + GRID_TOLERANCE or frequency[-1] < high - GRID_TOLERANCE:
        raise MeasureError(f"{what}: grid {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz "
                           f"does not cover {low / 1e9:.6g} to {high / 1e9:.6g} GHz")


def range_points(frequency: np.ndarray, low: float, high: float, what: str) -> np.ndarray:
    """Grid points from low to high inclusive, after checking the cover."""
    require_cover(frequency, low, high, what)
    inside = (frequency >= low - GRID_TOLERANCE) & (frequency <= high + GRID_TOLERANCE)
    if not inside.any():
        raise MeasureError(f"{what}: no grid point inside {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    return inside


def nearest_point(frequency: np.ndarray, target: float, what: str) -> int:
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > NEAREST_TOLERANCE:
        raise MeasureError(f"{what}: nearest grid point to {target / 1e9:.6g} GHz is "
                           f"{frequency[index] / 1e9:.6g} GHz, more than 1 MHz away")
    return index


# ---------------------------------------------------------------------------
# Two-port
# ---------------------------------------------------------------------------

def determinant(s11, s12, s21, s22):
    return np.asarray(s11) * s22 - np.asarray(s12) * s21


def rollett_k(s11, s12, s21, s22):
    delta = determinant(s11, s12, s21, s22)
    with np.errstate(divide="ignore", invalid="ignore"):
        return ((1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2)
                / (2 * np.abs(np.asarray(s12) * s21)))


def decibels(magnitude):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(magnitude))


def floored_decibels(magnitude):
    return np.maximum(decibels(magnitude), DB_FLOOR)


def sp_figures(plot: Plot) -> dict[str, float]:
    frequency = frequency_grid(plot)
    s11, s12, s21, s22 = (plot.vector(name) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))

    band = range_points(frequency, *BAND, "sp band")
    stability = range_points(frequency, *STABILITY_RANGE, "sp stability range")
    sweep = range_points(frequency, *SWEEP_RANGE, "sp sweep")
    centre = nearest_point(frequency, F0, "sp")

    k = rollett_k(s11, s12, s21, s22)
    delta = np.abs(determinant(s11, s12, s21, s22))
    if not np.all(np.isfinite(k[sweep])):
        raise MeasureError(f"{plot.source}: Rollett K is not finite (S12 S21 is zero)")

    return {
        "s21_min_db":      float(np.min(decibels(s21[band]))),
        "s21_2g44_db":     float(decibels(s21[centre])),
        "s11_max_db":      float(np.max(decibels(s11[band]))),
        "k_min":           float(np.min(k[stability])),
        "delta_max":       float(np.max(delta[stability])),
        "s12_max_db":      float(np.max(decibels(s12[band]))),
        "k_min_40ghz":     float(np.min(k[sweep])),
        "delta_max_40ghz": float(np.max(delta[sweep])),
    }


# ---------------------------------------------------------------------------
# Four-port in mixed mode
# ---------------------------------------------------------------------------

FOUR_PORT       = [f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
MODE_REFERENCES = np.array([2 * RS, 2 * RS, RS / 2, RS / 2])     # ohm, d1, d2, c1, c2


def mixed_mode(plot: Plot) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and mixed-mode S (differential 1, 2, then common 1, 2) of ports
    rfinp 1, rfinn 2, rfoutp 3, rfoutn 4."""
    frequency = frequency_grid(plot)
    single = np.empty((frequency.size, 4, 4), dtype=complex)
    for row in range(4):
        for column in range(4):
            single[:, row, column] = plot.vector(f"s_{row + 1}_{column + 1}")

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=single, z0=RS)
    references = np.broadcast_to(MODE_REFERENCES, (frequency.size, 4))
    network.se2gmm(p=2, z0_mm=references)
    return frequency, network.s


def mode_two_port(s: np.ndarray, mode: str) -> tuple[np.ndarray, ...]:
    """S11, S12, S21, S22 of the differential ("dd") or common ("cc") mode."""
    base = {"dd": 0, "cc": 2}[mode]
    return (s[:, base, base], s[:, base, base + 1], s[:, base + 1, base], s[:, base + 1, base + 1])


def sp_diff_figures(plot: Plot) -> dict[str, float]:
    frequency, s = mixed_mode(plot)
    band = range_points(frequency, *BAND, "sp_diff band")
    stability = range_points(frequency, *STABILITY_RANGE, "sp_diff stability range")
    sweep = range_points(frequency, *SWEEP_RANGE, "sp_diff sweep")
    centre = nearest_point(frequency, F0, "sp_diff")

    sdd11, sdd12, sdd21, sdd22 = mode_two_port(s, "dd")
    scc21 = s[:, 3, 2]
    scc22 = s[:, 3, 3]
    sdc21 = s[:, 1, 2]
    scd21 = s[:, 3, 0]

    # An exactly symmetric schematic converts no mode, so Sdc21 and Scd21 are zero or
    # rounding. Every magnitude in dB is floored at -200 dB rather than failing.
    figures = {
        "sdd21_min_db":    float(np.min(floored_decibels(sdd21[band]))),
        "sdd21_2g44_db":   float(floored_decibels(sdd21[centre])),
        "sdd11_max_db":    float(np.max(floored_decibels(sdd11[band]))),
        "sdd22_max_db":    float(np.max(floored_decibels(sdd22[band]))),
        "sdd12_max_db":    float(np.max(floored_decibels(sdd12[band]))),
        "scc21_max_db":    float(np.max(floored_decibels(scc21[band]))),
        "scc22_max_db":    float(np.max(floored_decibels(scc22[band]))),
        "cm_rejection_db": float(np.min(floored_decibels(sdd21[band]) - floored_decibels(scc21[band]))),
        "sdc21_max_db":    float(np.max(floored_decibels(sdc21[band]))),
        "scd21_max_db":    float(np.max(floored_decibels(scd21[band]))),
    }

    # mode conversion
    # On the symmetric schematic both conversions sit at the floor, so the
    # margin reads about 217 dB there rather than failing.
    conversion = np.maximum(floored_decibels(sdc21[band]), floored_decibels(scd21[band]))
    figures["mode_conversion_db"] = float(np.min(floored_decibels(sdd21[band]) - conversion))

    # stability of each mode
    k, delta = {}, {}
    for mode in ("dd", "cc"):
        two_port = mode_two_port(s, mode)
        k[mode] = rollett_k(*two_port)
        delta[mode] = np.abs(determinant(*two_port))
        if not np.all(np.isfinite(k[mode][sweep])):
            raise MeasureError(f"{plot.source}: Rollett K of mode {mode} is not finite "
                               f"(S12 S21 is zero)")

    for points, suffix in ((stability, ""), (sweep, "_40ghz")):
        for mode in ("dd", "cc"):
            figures[f"k_{mode}_min{suffix}"] = float(np.min(k[mode][points]))
            figures[f"delta_{mode}_max{suffix}"] = float(np.max(delta[mode][points]))
    return figures


# ---------------------------------------------------------------------------
# Single-ended wiring
# ---------------------------------------------------------------------------

STACK_DRAIN_SOURCE = ("drn", "src")
GATE_NET           = "vg"

# The gate bus's AC grounds are the ground pins, the supply and the cascode
# and replica gates, which their decoupling holds at ground in band. src is
# left out because it follows the gate through Ls, so its coupling adds to
# Cgs, and rfi is left out because it carries Cblk's own plate overlap.
AC_GROUNDS = {"vss", "vss_cas", "vss_out", "vss_byp", "vdd", "vcas", "xbias.vb", "xbias_vb"}


def wiring_figures(capacitances: dict[tuple[str, str], float]) -> dict[str, float]:
    """Drain-source coupling of the stack and the gate bus's capacitance to AC
    grounds, from capacitances in fF between pairs of the core's nets."""
    drain, source = STACK_DRAIN_SOURCE
    pair = tuple(sorted(STACK_DRAIN_SOURCE))
    if pair not in capacitances:
        raise MeasureError(f"no capacitor couples {drain} and {source}, so the netlist carries "
                           f"no wiring of the stack")
    figures = {"drain_source_ff": capacitances[pair]}

    grounds = {other: value for (first, second), value in capacitances.items()
               for net, other in ((first, second), (second, first))
               if net == GATE_NET and other in AC_GROUNDS}
    if not grounds:
        raise MeasureError(f"no capacitor couples {GATE_NET} to an AC ground "
                           f"({', '.join(sorted(AC_GROUNDS))}), so the netlist carries no gate bus",
                           figures)
    figures["gate_bus_ff"] = sum(grounds.values())
    return figures


# ---------------------------------------------------------------------------
# Layout symmetry
# ---------------------------------------------------------------------------

# nets of half p and their images in half n
HALF_NETS         = {"vgp": "vgn", "inp": "inn", "srcp": "srcn", "drnp": "drnn", "outp": "outn", "snp": "snn"}
HALF_PREFIXES     = {"xhalfp": "xhalfn"}
DRAIN_SOURCE      = {"p": ("drnp", "srcp"), "n": ("drnn", "srcn")}
SYMMETRY_SHARE    = 0.02
SYMMETRY_FLOOR_FF = 1.0                  # fF
POSITION_NAME     = re.compile(r"(?:^|[./])[a-z]+(?:_n?\d+){2,4}#?$")
UNLABELLED        = "(unlabelled)"


def net_image(net: str) -> str | None:
    """The net's image in the other half, itself for a shared net, None for a
    net named by its position alone."""
    images = {**HALF_NETS, **{n: p for p, n in HALF_NETS.items()}}
    if net in images:
        return images[net]
    if net == UNLABELLED:
        return net
    for first, second in (*HALF_PREFIXES.items(), *((n, p) for p, n in HALF_PREFIXES.items())):
        for separator in "._/":
            if net.startswith(first + separator):
                return second + net[len(first):]
    if "#" in net or POSITION_NAME.search(net):
        return None
    return net


def symmetry_figures(capacitances: dict[tuple[str, str], float]) -> tuple[dict[str, float], str]:
    """Drain-source coupling of each half and the A against B comparison of every
    pair of nets, from capacitances in fF between pairs of the core's nets, with
    the worst pair in words."""
    figures = {}
    for half, pair in DRAIN_SOURCE.items():
        key = tuple(sorted(pair))
        if key not in capacitances:
            raise MeasureError(f"no capacitor couples {pair[0]} and {pair[1]}, so the netlist "
                               f"carries no wiring of half {half}", figures)
        figures[f"drain_source_{half}_ff"] = capacitances[key]
    figures["drain_source_max_ff"] = max(figures["drain_source_p_ff"], figures["drain_source_n_ff"])

    unmapped = {net for pair in capacitances for net in pair if net_image(net) is None}
    figures["ab_unmapped_nets"] = float(len(unmapped))

    # Nets under position names (the islands of an extraction) are pooled, so
    # that each named net's coupling to them all is compared with its image's.
    pooled: dict[tuple[str, str], float] = {}
    for pair, value in capacitances.items():
        first, second = (UNLABELLED if net in unmapped else net for net in pair)
        if first != second:
            key = (first, second) if first < second else (second, first)
            pooled[key] = pooled.get(key, 0.0) + value
    capacitances = pooled

    # each pair against its image, once
    compared, missing = [], []
    seen = set()
    for pair, value in sorted(capacitances.items()):
        if pair in seen:
            continue
        image = tuple(sorted(net_image(net) for net in pair))
        if image == pair:
            continue
        seen.update((pair, image))
        if image not in capacitances:
            missing.append(f"{pair[0]}-{pair[1]} ({value:.4g} fF) against {image[0]}-{image[1]}")
            continue
        other = capacitances[image]
        allowance = max(SYMMETRY_SHARE * max(value, other), SYMMETRY_FLOOR_FF)
        compared.append((abs(value - other) / allowance, value - other, pair, image))

    if missing:
        raise MeasureError(f"{len(missing)} capacitances have no image in the other half, first "
                           f"{', '.join(missing[:3])}", figures)
    if not compared:
        raise MeasureError("no pair of nets with an image in the other half carries a capacitor, "
                           "so the halves cannot be compared", figures)
    ratio, difference, pair, image = max(compared, key=lambda item: item[0])
    figures["ab_capacitance_ratio"] = ratio
    figures["ab_capacitance_difference_ff"] = abs(difference)
    worst = (f"{pair[0]}-{pair[1]} {capacitances[pair]:.4g} fF against "
             f"{image[0]}-{image[1]} {capacitances[image]:.4g} fF")
    return figures, worst


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def noise_factor(inoise, resistance: float = RS):
    """Noise factor from input noise referred to the source EMF."""
    return 1 + np.asarray(inoise) ** 2 / (4 * BOLTZMANN * T0 * resistance)


def noise_figures(plot: Plot, resistance: float = RS) -> dict[str, float]:
    frequency = frequency_grid(plot)
    inoise = plot.real("inoise_spectrum")
    figure_db = 10 * np.log10(noise_factor(inoise, resistance))

    band = range_points(frequency, *BAND, "noise band")
    centre = nearest_point(frequency, F0, "noise")
    return {
        "nf_max_db":  float(np.max(figure_db[band])),
        "nf_2440_db": float(figure_db[centre]),
    }


def device_noise(plot: Plot, device: Transistor) -> np.ndarray | None:
    """Output noise of one device. BSIM devices use a dot, older models an underscore."""
    for name in (f"onoise.{device.noise_name}", f"onoise_{device.noise_name}"):
        if name in plot.values:
            return plot.vector(name)
    return None


def cascode_share(plot: Plot, devices: list[Transistor]) -> float:
    """Percentage of the output noise power at 2.48 GHz from the given devices."""
    frequency = frequency_grid(plot)
    index = nearest_point(frequency, SHARE_FREQUENCY, "cascode share")
    total = plot.real("onoise_spectrum")[index] ** 2
    if total <= 0:
        raise MeasureError(f"{plot.source}: output noise at 2.48 GHz is zero")

    missing = []
    power = 0.0
    for device in devices:
        values = device_noise(plot, device)
        if values is None:
            missing.append(f"onoise.{device.noise_name}")
            continue
        power += float(np.real(values[index])) ** 2
    if missing:
        raise MeasureError(f"{plot.source} has no noise vector for {len(missing)} cascode devices, "
                           f"first {missing[0]}")
    return 100 * power / total


# ---------------------------------------------------------------------------
# Time domain
# ---------------------------------------------------------------------------

def time_axis(plot: Plot) -> np.ndarray:
    time = plot.real("time")
    if time.size < 2:
        raise MeasureError(f"{plot.source} holds fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{plot.source}: time runs backwards")
    return time


def require_span(time: np.ndarray, start: float, stop: float, what: str) -> None:
    if time[0] > start + TIME_TOLERANCE or time[-1] < stop - TIME_TOLERANCE:
        raise MeasureError(f"{what}: run spans {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns, "
                           f"needs {start * 1e9:.4f} to {stop * 1e9:.4f} ns")


def window(time: np.ndarray, values: np.ndarray, start: float, stop: float):
    """Samples inside [start, stop] with interpolated end points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, values)


def drift_mv(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    _, samples = window(time, values, start, stop)
    return float(np.ptp(samples) * 1e3)


def tone(time: np.ndarray, values: np.ndarray, frequency: float, start: float, cycles: int) -> complex:
    """Complex amplitude at one frequency over whole cycles from start."""
    count = cycles * SAMPLES_PER_CYCLE
    steps = np.arange(count)
    grid = start + steps / (SAMPLES_PER_CYCLE * frequency)
    samples = np.interp(grid, time, values)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * steps / SAMPLES_PER_CYCLE)))


def transducer_gain_db(out: complex, emf: complex) -> float:
    if abs(emf) == 0:
        raise MeasureError("no tone on emf")
    if abs(out) == 0:
        raise MeasureError("no tone on out")
    return 20 * math.log10(2 * abs(out) / abs(emf))


def available_power_dbm(emf: complex, resistance: float = RS) -> float:
    if abs(emf) == 0:
        raise MeasureError("no tone on emf")
    return 10 * math.log10(abs(emf) ** 2 / (8 * resistance) / 1e-3)


def fitted_tones(time: np.ndarray, values: np.ndarray, start: float, stop: float, frequencies,
                 needed: int, what: str) -> np.ndarray:
    """Complex amplitudes of the frequencies over [start, stop], fitted together with a
    constant by least squares, from at least `needed` samples."""
    # Fitted to the simulator's own samples rather than to interpolated ones, because linear
    # interpolation alone puts a second harmonic near -140 dBc on a clean sine.
    inside = (time >= start - TIME_TOLERANCE) & (time <= stop + TIME_TOLERANCE)
    phase = 2 * np.pi * np.outer(time[inside] - start, frequencies)
    basis = np.column_stack([np.ones(phase.shape[0]), np.cos(phase), np.sin(phase)])
    if phase.shape[0] < needed:
        raise MeasureError(f"{phase.shape[0]} samples from {start * 1e9:.4f} to {stop * 1e9:.4f} ns are too "
                           f"few to fit {what}, which needs {needed}")

    solution, _, rank, _ = np.linalg.lstsq(basis, values[inside], rcond=None)
    if rank != basis.shape[1]:
        raise MeasureError(f"samples from {start * 1e9:.4f} to {stop * 1e9:.4f} ns cannot separate {what}")
    count = len(frequencies)
    return solution[1:1 + count] - 1j * solution[1 + count:]


def harmonics(time: np.ndarray, values: np.ndarray, start: float, cycles: int) -> np.ndarray:
    """Complex amplitudes of harmonics 1 to HARMONIC_COUNT of F0 over whole cycles from start."""
    orders = np.arange(1, HARMONIC_COUNT + 1)
    return fitted_tones(time, values, start, start + cycles / F0, F0 * orders,
                        (2 * HARMONIC_COUNT + 1) * cycles, f"{HARMONIC_COUNT} harmonics")


def harmonic_dbc(time: np.ndarray, values: np.ndarray, start: float, what: str) -> float:
    """Second harmonic against the fundamental over TONE_CYCLES from start, floored."""
    amplitudes = np.abs(harmonics(time, values, start, TONE_CYCLES))
    if amplitudes[0] == 0:
        raise MeasureError(f"no tone on {what}")
    return float(floored_decibels(amplitudes[1] / amplitudes[0]))


def named_drifts(time, signals: dict[str, np.ndarray]) -> dict[str, float]:
    start, stop = SETTLE_WINDOW
    return {f"{name}_drift_mv": drift_mv(time, values, start, stop) for name, values in signals.items()}


def settle_drifts(time, vg, vcas) -> dict[str, float]:
    return named_drifts(time, {"vg": vg, "vcas": vcas})


def require_settled(drifts: dict[str, float], withheld: str) -> None:
    high = [f"{name} = {value:.4g}" for name, value in drifts.items() if value > DRIFT_LIMIT_MV]
    if high:
        raise MeasureError(f"bias still moving from 550 to 600 ns ({', '.join(high)}, "
                           f"limit {DRIFT_LIMIT_MV:g} mV), so {withheld} is withheld", drifts)


def compression_point(input_dbm, gain_db) -> float:
    """Input power where the gain has fallen 1 dB below the first step's."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    drop = gain_db[0] - np.asarray(gain_db, dtype=float)
    for step in range(1, len(drop)):
        if drop[step] >= COMPRESSION_DB:
            fraction = (COMPRESSION_DB - drop[step - 1]) / (drop[step] - drop[step - 1])
            return float(input_dbm[step - 1] + fraction * (input_dbm[step] - input_dbm[step - 1]))
    raise MeasureError(f"gain falls at most {np.max(drop):.3f} dB over {len(drop)} steps, "
                       f"never by {COMPRESSION_DB:g} dB")


def tran_figures(plot: Plot) -> dict[str, float]:
    time = time_axis(plot)
    vg, vcas, out, emf = (plot.real(name) for name in ("vg", "vcas", "out", "emf"))

    period = 1 / F0
    require_span(time, SETTLE_WINDOW[0], TONE_START + TONE_CYCLES * period, "tran")
    figures = settle_drifts(time, vg, vcas)
    require_settled(figures, "gain_db")

    start = time[-1] - TONE_CYCLES * period
    figures["gain_db"] = transducer_gain_db(tone(time, out, F0, start, TONE_CYCLES),
                                            tone(time, emf, F0, start, TONE_CYCLES))
    return figures


def power_figures(plot: Plot) -> dict[str, float]:
    time = time_axis(plot)
    vg, vcas, vsup, isup = (plot.real(name) for name in ("vg", "vcas", "vsup", "isup"))

    start, stop = SETTLE_WINDOW
    require_span(time, start, stop, "power")
    figures = settle_drifts(time, vg, vcas)
    require_settled(figures, "power_mw")

    figures["power_mw"] = supply_power_mw(time, vsup, isup)
    return figures


def supply_power_mw(time, vsup, isup) -> float:
    start, stop = SETTLE_WINDOW
    points, voltage = window(time, vsup, start, stop)
    _, current = window(time, isup, start, stop)
    return float(np.trapezoid(voltage * current, points) / (stop - start) * 1e3)


def bias_figures(plot: Plot) -> dict[str, float]:
    time = time_axis(plot)
    vg, vcas = plot.real("vg"), plot.real("vcas")

    start, stop = SETTLE_WINDOW
    require_span(time, start, stop, "bias")
    figures = settle_drifts(time, vg, vcas)
    require_settled(figures, "every bias voltage")

    for name, figure in BIAS_VOLTAGES.items():
        figures[figure] = float(np.interp(stop, time, plot.real(name)))
    return figures


def p1db_steps(plot: Plot) -> tuple[list[float], list[float]]:
    """Available input power (dBm) and transducer gain (dB) of each step of the sweep."""
    time = time_axis(plot)
    return stepped_gain(time, plot.real("out"), plot.real("emf"), RS)


def stepped_gain(time, out, emf, resistance: float) -> tuple[list[float], list[float]]:
    period = 1 / F0
    step_length = STEP_CYCLES * period
    steps = math.floor((time[-1] - TONE_START) / step_length + 1e-6) if time[-1] > TONE_START else 0
    if steps < MIN_STEPS:
        raise MeasureError(f"p1db: run ends at {time[-1] * 1e9:.4f} ns, {steps} whole steps "
                           f"of {STEP_CYCLES} cycles, needs at least {MIN_STEPS}")
    require_span(time, TONE_START, TONE_START + steps * step_length, "p1db")

    input_dbm, gain_db = [], []
    for step in range(steps):
        start = TONE_START + (step + 1) * step_length - TONE_CYCLES * period
        emf_tone = tone(time, emf, F0, start, TONE_CYCLES)
        out_tone = tone(time, out, F0, start, TONE_CYCLES)
        input_dbm.append(available_power_dbm(emf_tone, resistance))
        gain_db.append(transducer_gain_db(out_tone, emf_tone))
    return input_dbm, gain_db


def p1db_figures(plot: Plot) -> dict[str, float]:
    input_dbm, gain_db = p1db_steps(plot)
    return {"p1db_in_dbm":   compression_point(input_dbm, gain_db),
            "gain_small_db": gain_db[0]}


# ---------------------------------------------------------------------------
# Two tones
# ---------------------------------------------------------------------------

TONES             = (2.43e9, 2.45e9)     # Hz
PRODUCTS          = (2.41e9, 2.47e9)     # Hz, 2 f1 - f2 and 2 f2 - f1
TWO_TONE_STEP     = 150e-9               # s
TWO_TONE_WINDOW   = 100e-9               # s, common period of the tones and products
SLOPE_TOLERANCE   = {1: 0.1, 3: 0.3}     # dB/dB about each order's slope
MIN_FIT_POINTS    = 3

# Every product up to the third order, and the fifth in band, is fitted
# together with the tones, so none of them leaks into another's amplitude.
FITTED = tuple(sorted({*TONES, *PRODUCTS, 2.39e9, 2.49e9, 20e6, 40e6, 4.86e9, 4.88e9, 4.90e9,
                       7.29e9, 7.31e9, 7.33e9, 7.35e9}))


def spectrum(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> dict[float, complex]:
    """Complex amplitudes of the FITTED frequencies over [start, stop]."""
    amplitudes = fitted_tones(time, values, start, stop, FITTED, 4 * (2 * len(FITTED) + 1),
                              f"{len(FITTED)} frequencies")
    return {frequency: complex(amplitude) for frequency, amplitude in zip(FITTED, amplitudes)}


def power_dbm(amplitude: complex, resistance: float) -> float:
    """Power of a peak amplitude into a resistance."""
    if abs(amplitude) == 0:
        raise MeasureError("a tone or product has zero amplitude")
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * resistance) / 1e-3)


def two_tone_steps(time, out, emf, resistance: float, start: float = TONE_START) -> list[dict[str, float]]:
    """Each step's available power a tone and the output power of the tones and
    of both third-order products, in dBm."""
    steps = math.floor((time[-1] - start) / TWO_TONE_STEP + 1e-6) if time[-1] > start else 0
    if steps < MIN_FIT_POINTS:
        raise MeasureError(f"iip3: run ends at {time[-1] * 1e9:.4f} ns, {steps} whole steps of "
                           f"{TWO_TONE_STEP * 1e9:g} ns, needs at least {MIN_FIT_POINTS}")
    require_span(time, start, start + steps * TWO_TONE_STEP, "iip3")

    found = []
    for step in range(steps):
        stop = start + (step + 1) * TWO_TONE_STEP
        source = spectrum(time, emf, stop - TWO_TONE_WINDOW, stop)
        output = spectrum(time, out, stop - TWO_TONE_WINDOW, stop)
        found.append({
            "input_dbm":       float(np.mean([available_power_dbm(source[tone], resistance) for tone in TONES])),
            "fundamental_dbm": float(np.mean([power_dbm(output[tone], resistance) for tone in TONES])),
            "lower_dbm":       power_dbm(output[PRODUCTS[0]], resistance),
            "upper_dbm":       power_dbm(output[PRODUCTS[1]], resistance),
        })
    return found


def fit_points(input_dbm, fundamental_dbm, product_dbm) -> list[int]:
    """The longest run of points where each step's fundamental rises with slope
    1 and its product with slope 3, the lowest levels on a tie."""
    best: list[int] = []
    run: list[int] = []
    for index in range(len(input_dbm) - 1):
        rise = input_dbm[index + 1] - input_dbm[index]
        if rise <= 0:
            raise MeasureError("iip3: input power does not rise from step to step")
        first = (fundamental_dbm[index + 1] - fundamental_dbm[index]) / rise
        third = (product_dbm[index + 1] - product_dbm[index]) / rise
        if abs(first - 1) <= SLOPE_TOLERANCE[1] and abs(third - 3) <= SLOPE_TOLERANCE[3]:
            run = (run or [index]) + [index + 1]
        else:
            run = []
        if len(run) > len(best):
            best = list(run)
    return best


def intercept(input_dbm, fundamental_dbm, product_dbm, what: str) -> dict[str, float]:
    """Input and output intercepts of lines of slope 1 and 3 fitted where the
    points rise with those slopes."""
    points = fit_points(input_dbm, fundamental_dbm, product_dbm)
    if len(points) < MIN_FIT_POINTS:
        slopes = [f"{(product_dbm[i + 1] - product_dbm[i]) / (input_dbm[i + 1] - input_dbm[i]):.2f}"
                  for i in range(len(input_dbm) - 1)]
        raise MeasureError(f"iip3: {what} rises with slope 3 and the tones with slope 1 at {len(points)} "
                           f"neighbouring points, needs {MIN_FIT_POINTS} (product slopes {', '.join(slopes)})")
    power = np.asarray(input_dbm)[points]
    gain = float(np.mean(np.asarray(fundamental_dbm)[points] - power))
    offset = float(np.mean(np.asarray(product_dbm)[points] - 3 * power))
    found = (gain - offset) / 2
    return {"iip3_dbm": found, "oip3_dbm": found + gain, "gain_db": gain,
            "slope": float(np.polyfit(power, np.asarray(product_dbm)[points], 1)[0]),
            "low_dbm": float(power[0]), "high_dbm": float(power[-1]), "points": float(len(points))}


def iip3_from_steps(steps: list[dict[str, float]]) -> dict[str, float]:
    columns = {name: [step[name] for step in steps] for name in steps[0]}
    sides = {side: intercept(columns["input_dbm"], columns["fundamental_dbm"], columns[f"{side}_dbm"],
                             f"the {side} product")
             for side in ("lower", "upper")}
    worse = min(sides.values(), key=lambda side: side["iip3_dbm"])
    return {
        "iip3_dbm":         worse["iip3_dbm"],
        "oip3_dbm":         worse["oip3_dbm"],
        "iip3_lower_dbm":   sides["lower"]["iip3_dbm"],
        "iip3_upper_dbm":   sides["upper"]["iip3_dbm"],
        "im3_slope_lower":  sides["lower"]["slope"],
        "im3_slope_upper":  sides["upper"]["slope"],
        "gain_two_tone_db": worse["gain_db"],
        "fit_low_dbm":      worse["low_dbm"],
        "fit_high_dbm":     worse["high_dbm"],
        "fit_points":       worse["points"],
    }


def iip3_steps(plot: Plot) -> list[dict[str, float]]:
    return two_tone_steps(time_axis(plot), plot.real("out"), plot.real("emf"), RS)


def iip3_figures(plot: Plot) -> dict[str, float]:
    return iip3_from_steps(iip3_steps(plot))


def iip3_diff_steps(plot: Plot) -> list[dict[str, float]]:
    out = plot.real("outp") - plot.real("outn")
    return two_tone_steps(time_axis(plot), out, plot.real("emf"), RS_DIFF)


def iip3_diff_figures(plot: Plot) -> dict[str, float]:
    return iip3_from_steps(iip3_diff_steps(plot))


# ---------------------------------------------------------------------------
# Differential benches
# ---------------------------------------------------------------------------

DIFF_DRIFTS = ("vgp", "vgn", "vcas")


def diff_drifts(plot: Plot, time: np.ndarray) -> dict[str, float]:
    return named_drifts(time, {name: plot.real(name) for name in DIFF_DRIFTS})


def noise_diff_figures(plot: Plot) -> dict[str, float]:
    return noise_figures(plot, RS_DIFF)


def tran_diff_figures(plot: Plot) -> dict[str, float]:
    time = time_axis(plot)
    outp, outn, emf = (plot.real(name) for name in ("outp", "outn", "emf"))

    period = 1 / F0
    require_span(time, SETTLE_WINDOW[0], TONE_START + TONE_CYCLES * period, "tran_diff")
    figures = diff_drifts(plot, time)
    require_settled(figures, "every tone figure")

    start = time[-1] - TONE_CYCLES * period
    out = outp - outn
    figures["gain_db"] = transducer_gain_db(tone(time, out, F0, start, TONE_CYCLES),
                                            tone(time, emf, F0, start, TONE_CYCLES))
    figures["h2_dbc"] = harmonic_dbc(time, out, start, "outp - outn")
    figures["h2_single_dbc"] = harmonic_dbc(time, outp, start, "outp")
    return figures


def power_diff_figures(plot: Plot) -> dict[str, float]:
    time = time_axis(plot)
    require_span(time, *SETTLE_WINDOW, "power_diff")
    figures = diff_drifts(plot, time)
    require_settled(figures, "power_mw")

    figures["power_mw"] = supply_power_mw(time, plot.real("vsup"), plot.real("isup"))
    return figures


def bias_diff_figures(plot: Plot) -> dict[str, float]:
    time = time_axis(plot)
    stop = SETTLE_WINDOW[1]
    require_span(time, *SETTLE_WINDOW, "bias_diff")
    figures = diff_drifts(plot, time)
    require_settled(figures, "every bias voltage")

    at_stop = {name: float(np.interp(stop, time, plot.real(name)))
               for name in ("vds_stack_p", "vds_stack_n", "vds_replica", "viref")}
    figures["vds_stack_v"] = min(at_stop["vds_stack_p"], at_stop["vds_stack_n"])
    figures["vds_replica_v"] = at_stop["vds_replica"]
    figures["iref_v"] = at_stop["viref"]
    return figures


def p1db_diff_figures(plot: Plot) -> dict[str, float]:
    time = time_axis(plot)
    out = plot.real("outp") - plot.real("outn")
    input_dbm, gain_db = stepped_gain(time, out, plot.real("emf"), RS_DIFF)
    return {"p1db_in_dbm":   compression_point(input_dbm, gain_db),
            "gain_small_db": gain_db[0]}


def balance_figures(plot: Plot) -> dict[str, float]:
    frequency = frequency_grid(plot)
    band = range_points(frequency, *BAND, "balance band")
    outp, outn = plot.vector("outp")[band], plot.vector("outn")[band]
    if np.any(outn == 0) or np.any(outp == 0):
        raise MeasureError(f"{plot.source}: outp or outn is zero in the band")

    ratio = outp / outn
    return {
        "gain_imbalance_db": float(np.max(np.abs(decibels(ratio)))),
        "phase_error_deg":   float(np.max(np.degrees(np.abs(np.angle(-ratio))))),
    }


# ---------------------------------------------------------------------------
# Power-down
# ---------------------------------------------------------------------------

OFF_WINDOW        = (19.9e-6, 20e-6)     # s
OFF_REFERENCE     = (9.9e-6, 10e-6)      # s
WAKE_CYCLES       = 20
WAKE_TOLERANCE_DB = 0.5
WAKE_DRIFT_SPAN   = 50e-9                # s
TONE_LEVEL_SHARE  = 1e-3
RIPPLE_DELAY      = 50e-9                # s
RIPPLE_CYCLES     = 5
SUPPLY_STEADY     = 1e-3                 # share of VDD
OFF_STATE_MV      = 10.0
OFF_GUARD         = 2e-9                 # s, more than half of en's edge

# terminals of each device of the stack's first pair: gate, source, drain, bulk
STACK_TERMINALS = {
    "m1": ("vg", "source", "island", "ground"),
    "m2": ("vcas", "island", "drain", "ground"),
}
DIFF_STACK_TERMINALS = {
    "m1p": ("vgp", "source_p", "island_p", "ground"),
    "m2p": ("vcas", "island_p", "drain_p", "ground"),
    "m1n": ("vgn", "source_n", "island_n", "ground"),
    "m2n": ("vcas", "island_n", "drain_n", "ground"),
}


def terminal_vectors(devices: dict[str, tuple[str, ...]]) -> list[str]:
    return sorted({name for terminals in devices.values() for name in terminals})


def window_mean(time, values, start: float, stop: float) -> float:
    points, samples = window(time, values, start, stop)
    return float(np.trapezoid(samples, points) / (stop - start))


def off_figures(plot: Plot) -> dict[str, float]:
    """Mean supply current over OFF_WINDOW, and its change from OFF_REFERENCE in percent.
    The change is a row of its own, so that a current still moving at the end of the run
    fails sign-off and still shows how far over its limit it is."""
    time = time_axis(plot)
    require_span(time, OFF_REFERENCE[0], OFF_WINDOW[1], "off")
    isup = plot.real("isup")
    current = window_mean(time, isup, *OFF_WINDOW)
    earlier = window_mean(time, isup, *OFF_REFERENCE)
    drift = abs(current - earlier) / max(abs(current), abs(earlier))
    return {"ioff_drift_pct": drift * 100, "ioff_ua": current * 1e6}


def enable_edges(time: np.ndarray, enable: np.ndarray, vdd: float) -> tuple[float, float]:
    """Times at which en crosses half of VDD, rising once and then falling once."""
    high = enable > vdd / 2
    changes = np.flatnonzero(high[1:] != high[:-1])
    if high[0] or changes.size != 2:
        raise MeasureError(f"en must start low, rise once and fall once; it crosses half of "
                           f"{vdd:.4g} V {changes.size} times, starting {'high' if high[0] else 'low'}")
    edges = []
    for index in changes:
        fraction = (vdd / 2 - enable[index]) / (enable[index + 1] - enable[index])
        edges.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return edges[0], edges[1]


def window_gains(time, out, emf, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    """Start and transducer gain of each whole window of WAKE_CYCLES from start to stop,
    up to the first window where the tone on emf has left its level."""
    length = WAKE_CYCLES / F0
    count = math.floor((stop - start) / length + 1e-9)
    starts, gains = [], []
    level = None
    for begin in start + length * np.arange(count):
        source = tone(time, emf, F0, begin, WAKE_CYCLES)
        level = abs(source) if level is None else level
        if abs(abs(source) - level) > TONE_LEVEL_SHARE * level:
            break
        starts.append(begin)
        gains.append(transducer_gain_db(tone(time, out, F0, begin, WAKE_CYCLES), source))
    return np.array(starts), np.array(gains)


def wake_time(starts: np.ndarray, gains: np.ndarray, rise: float) -> float:
    """Time from rise to the start of the first window after which every gain stays
    within WAKE_TOLERANCE_DB of the last window's."""
    outside = np.flatnonzero(np.abs(gains - gains[-1]) > WAKE_TOLERANCE_DB)
    first = outside[-1] + 1 if outside.size else 0
    return float(starts[first] - rise)


def cycle_means(time, values, start: float, stop: float) -> np.ndarray:
    """Mean over each whole tone cycle from start to stop, which holds the bias without the tone."""
    count = math.floor((stop - start) * F0 + 1e-9)
    grid = start + np.arange(count * SAMPLES_PER_CYCLE) / (SAMPLES_PER_CYCLE * F0)
    return np.interp(grid, time, values).reshape(count, SAMPLES_PER_CYCLE).mean(axis=1)


def moving_cycle_mean(time, values, start: float) -> tuple[np.ndarray, np.ndarray]:
    """Mean over one tone cycle, sliding by a sample, from start to the end of the run."""
    count = math.floor((time[-1] - start) * F0 * SAMPLES_PER_CYCLE + 1e-6) + 1
    grid = start + np.arange(count) / (SAMPLES_PER_CYCLE * F0)
    kernel = np.ones(SAMPLES_PER_CYCLE) / SAMPLES_PER_CYCLE
    return grid[SAMPLES_PER_CYCLE - 1:], np.convolve(np.interp(grid, time, values), kernel, mode="valid")


def terminal_stress(time, signals: dict[str, np.ndarray], devices: dict[str, tuple[str, ...]],
                    start: float) -> tuple[float, str]:
    """Largest voltage across any two terminals of the given devices from start, with
    the device, the pair and the time in words."""
    # The tone's own swing at the drain is the amplifier at work and takes the
    # drain above VDD by its amplitude, so each terminal is averaged over one
    # tone cycle and the figure is the mode change's stress.
    averaged = {}
    for name in terminal_vectors(devices):
        grid, averaged[name] = moving_cycle_mean(time, signals[name], start)

    worst = (-1.0, "")
    for device, terminals in devices.items():
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                across = np.abs(averaged[terminals[first]] - averaged[terminals[second]])
                index = int(np.argmax(across))
                if across[index] > worst[0]:
                    worst = (float(across[index]), f"{device} {terminals[first]} to {terminals[second]} "
                                                   f"at {grid[index] * 1e9:.2f} ns")
    return worst


def ripple_mv(time, values, start: float) -> float:
    """Peak-to-peak over RIPPLE_CYCLES tone cycles from start, less a straight line
    through them, so that the drain's slow return to VDD is not counted."""
    points, samples = window(time, values, start, start + RIPPLE_CYCLES / F0)
    line = np.polyval(np.polyfit(points - start, samples, 1), points - start)
    return float(np.ptp(samples - line) * 1e3)


def require_off_state(time, signals: dict[str, np.ndarray], gates: tuple[str, ...], vdd: float,
                      rise: float, what: str) -> None:
    """Cycle means up to OFF_GUARD before en crosses half of VDD: vcas at VDD and every
    input gate at ground."""
    count = math.floor((rise - OFF_GUARD) * F0 + 1e-9)
    if count < 1:
        raise MeasureError(f"{what}: en rises at {rise * 1e9:.4f} ns, leaving no whole tone cycle of "
                           f"the off state before it")
    stop = count / F0
    errors = {"vcas": float(np.max(np.abs(cycle_means(time, signals["vcas"], 0.0, stop) - vdd)))}
    errors.update({gate: float(np.max(np.abs(cycle_means(time, signals[gate], 0.0, stop)))) for gate in gates})
    high = [f"{name} off by {error * 1e3:.4g} mV" for name, error in errors.items()
            if error * 1e3 > OFF_STATE_MV]
    if high:
        raise MeasureError(f"{what}: no off state before en rises, where vcas must sit at VDD and the "
                           f"input gates at ground within {OFF_STATE_MV:g} mV ({', '.join(high)})")


def wake_figures(plot: Plot, out: np.ndarray, drains: list[str], gates: tuple[str, ...],
                 devices: dict[str, tuple[str, ...]], what: str) -> tuple[dict[str, float], str]:
    """Wake-up time, drain ripple and stack stress of a wake bench, with the worst
    terminal pair in words."""
    time = time_axis(plot)
    vsup = plot.real("vsup")
    vdd = float(vsup[-1])
    if vdd <= 0 or np.ptp(vsup) > SUPPLY_STEADY * vdd:
        raise MeasureError(f"{what}: the supply must be up and steady from the start; it runs from "
                           f"{np.min(vsup):.4g} to {np.max(vsup):.4g} V")
    rise, fall = enable_edges(time, plot.real("enable"), vdd)
    require_span(time, 0.0, fall + RIPPLE_DELAY + RIPPLE_CYCLES / F0, what)
    signals = {name: plot.real(name) for name in terminal_vectors(devices)}
    require_off_state(time, signals, gates, vdd, rise, what)

    # stress and ripple
    stress, worst = terminal_stress(time, signals, devices, 0.0)
    figures = {"terminal_max_v": stress, "terminal_over_vdd": stress / vdd,
               "drain_ripple_fall_mv": max(ripple_mv(time, plot.real(name), fall) for name in drains),
               "drain_ripple_mv": max(ripple_mv(time, plot.real(name), fall + RIPPLE_DELAY) for name in drains)}

    # The bench fades the tone out before en falls, and the gain windows end there.
    starts, gains = window_gains(time, out, plot.real("emf"), rise, fall)
    last = starts[-1] if starts.size else rise
    if last - WAKE_DRIFT_SPAN < rise:
        raise MeasureError(f"{what}: en is high for {(fall - rise) * 1e9:.4f} ns, too short for "
                           f"{WAKE_DRIFT_SPAN * 1e9:g} ns of settled bias before the last gain window",
                           figures)

    # settled bias before the last window
    drift_names = ("vcas", *gates)
    for name in drift_names:
        means = cycle_means(time, plot.real(name), last - WAKE_DRIFT_SPAN, last)
        figures[f"{name}_drift_mv"] = float(np.ptp(means) * 1e3)
    high = [f"{name} = {figures[f'{name}_drift_mv']:.4g}" for name in drift_names
            if figures[f"{name}_drift_mv"] > DRIFT_LIMIT_MV]
    if high:
        raise MeasureError(f"{what}: bias still moving over the {WAKE_DRIFT_SPAN * 1e9:g} ns before "
                           f"the last gain window ({', '.join(high)}, limit {DRIFT_LIMIT_MV:g} mV), "
                           f"so wake_us is withheld", figures)

    figures["gain_settled_db"] = float(gains[-1])
    figures["wake_us"] = wake_time(starts, gains, rise) * 1e6
    return figures, worst


def wake_single_figures(plot: Plot) -> tuple[dict[str, float], str]:
    return wake_figures(plot, plot.real("out"), ["drain"], ("vg",), STACK_TERMINALS, "wake")


def wake_diff_figures(plot: Plot) -> tuple[dict[str, float], str]:
    out = plot.real("outp") - plot.real("outn")
    return wake_figures(plot, out, ["drain_p", "drain_n"], ("vgp", "vgn"), DIFF_STACK_TERMINALS,
                        "wake_diff")
