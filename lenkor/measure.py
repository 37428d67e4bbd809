# ---------------------------------------------------------------------------
# measure.py  Figures from ngspice raw files
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

BAND              = (2.40e9, 2.48e9)     # Hz
STABILITY_RANGE   = (0.1e9, 10.0e9)      # Hz
F0                = 2.44e9               # Hz
SHARE_FREQUENCY   = 2.48e9               # Hz
RS                = 50.0                 # ohm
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

BIAS_VOLTAGES     = {"vds_stack": "vds_stack_v", "vds_replica": "vds_replica_v", "viref": "iref_v"}

CORE_CELL         = "lna_core"
CASCODE_GATE      = "vcas"
CASCODE_DRAIN     = "drn"
CASCODE_WIDTH_UM  = 320.0
WIDTH_TOLERANCE   = 0.005
KIT_TRANSISTOR    = re.compile(r"sky130_fd_pr__[np]fet\w*")
KIT_PREFIX        = "sky130_"


class MeasureError(Exception):
    """A figure cannot be trusted. Figures already valid travel along."""

    def __init__(self, message: str, figures: dict[str, float] | None = None):
        super().__init__(message)
        self.figures = dict(figures or {})


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

NUMBER  = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
SPECIAL = {"nan": math.nan, "+nan": math.nan, "-nan": math.nan,
           "inf": math.inf, "+inf": math.inf, "-inf": -math.inf}


@dataclass
class Plot:
    source: str
    title: str
    name: str
    is_complex: bool
    names: list[str]
    values: dict[str, np.ndarray]

    def find(self, name: str) -> str | None:
        name = name.lower()
        for candidate in (name, f"v({name})", f"i({name})"):
            if candidate in self.values:
                return candidate
        return None

    def vector(self, name: str) -> np.ndarray:
        """Named vector, checked to be finite at every point."""
        found = self.find(name)
        if found is None:
            raise MeasureError(f"{self.source} has no vector '{name}'")
        values = self.values[found]
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"{self.source}: vector '{found}' holds NaN or inf "
                               f"at point {bad[0]} ({bad.size} points in all)")
        return values

    def real(self, name: str) -> np.ndarray:
        return np.real(self.vector(name)).astype(float)


def _number(text: str, source: str, line: int) -> float:
    if NUMBER.fullmatch(text):
        return float(text)
    special = SPECIAL.get(text.lower())
    if special is None:
        raise MeasureError(f"{source}, line {line}: garbled number '{text}'")
    return special


def _parse_plot(lines: list[str], position: int, source: str) -> tuple[Plot, int]:
    # header
    header: dict[str, str] = {}
    first = position
    while True:
        if position >= len(lines):
            raise MeasureError(f"{source} is truncated inside the header")
        line = lines[position]
        position += 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise MeasureError(f"{source}, line {position}: unexpected text '{line.strip()[:40]}'")
        if position - 1 == first and key != "title":
            raise MeasureError(f"{source}, line {position}: expected 'Title:', found '{line.strip()[:40]}'")
        if key == "variables":
            break
        if key in ("values", "binary"):
            raise MeasureError(f"{source}, line {position}: no variable list before the values")
        header[key] = value.strip()

    for key in ("flags", "no. variables", "no. points"):
        if key not in header:
            raise MeasureError(f"{source}: header has no '{key}' line")
    flags = header["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise MeasureError(f"{source}: unknown flags '{header['flags']}'")
    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except ValueError:
        raise MeasureError(f"{source}: garbled variable or point count in the header") from None
    if variable_count < 1 or point_count < 0:
        raise MeasureError(f"{source}: bad variable or point count in the header")

    # variables
    names: list[str] = []
    for index in range(variable_count):
        if position >= len(lines):
            raise MeasureError(f"{source} is truncated inside the variable list")
        fields = lines[position].split()
        position += 1
        if len(fields) < 3 or fields[0] != str(index):
            raise MeasureError(f"{source}, line {position}: bad variable line '{lines[position - 1].strip()}'")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise MeasureError(f"{source}: repeated variable names")

    while position < len(lines) and not lines[position].strip():
        position += 1
    marker = lines[position].strip().lower() if position < len(lines) else ""
    if marker.startswith("binary:"):
        raise MeasureError(f"{source} is a binary raw file, the benches must set filetype=ascii")
    if marker != "values:":
        raise MeasureError(f"{source}, line {position + 1}: expected 'Values:'")
    position += 1

    # values
    flat = np.empty((point_count, variable_count), dtype=complex if is_complex else float)
    for point in range(point_count):
        for variable in range(variable_count):
            while position < len(lines) and not lines[position].strip():
                position += 1
            if position >= len(lines):
                raise MeasureError(f"{source} is truncated: {point} of {point_count} points")
            fields = lines[position].split()
            position += 1
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise MeasureError(f"{source}, line {position}: expected point {point}, "
                                       f"found '{lines[position - 1].strip()[:40]}'")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise MeasureError(f"{source}, line {position}: expected one value, "
                                       f"found '{lines[position - 1].strip()[:40]}'")
                text = fields[0]
            if is_complex:
                parts = text.split(",")
                if len(parts) != 2:
                    raise MeasureError(f"{source}, line {position}: garbled complex value '{text}'")
                flat[point, variable] = complex(_number(parts[0], source, position),
                                                _number(parts[1], source, position))
            else:
                flat[point, variable] = _number(text, source, position)

    values = {name: flat[:, column].copy() for column, name in enumerate(names)}
    plot = Plot(source=source, title=header.get("title", ""), name=header.get("plotname", ""),
                is_complex=is_complex, names=names, values=values)
    return plot, position


def parse_raw(text: str, source: str = "raw file") -> list[Plot]:
    """Every plot of an ASCII raw file, in file order."""
    if not text.strip():
        raise MeasureError(f"{source} is empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{source} is truncated (its last line is cut)")
    lines = text.split("\n")
    plots = []
    position = 0
    while True:
        while position < len(lines) and not lines[position].strip():
            position += 1
        if position >= len(lines):
            return plots
        plot, position = _parse_plot(lines, position, source)
        plots.append(plot)


def read_raw(path: str | Path) -> list[Plot]:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return parse_raw(path.read_bytes().decode("latin-1"), str(path))


def read_plot(path: str | Path, names: list[str]) -> Plot:
    """First plot of the file holding every named vector."""
    plots = read_raw(path)
    for plot in plots:
        if all(plot.find(name) for name in names):
            return plot
    missing = [name for name in names if not plots[0].find(name)]
    raise MeasureError(f"{path} has no vector {', '.join(repr(name) for name in missing)}")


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


def sp_figures(plot: Plot) -> dict[str, float]:
    frequency = frequency_grid(plot)
    s11, s12, s21, s22 = (plot.vector(name) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))

    band = range_points(frequency, *BAND, "sp band")
    stability = range_points(frequency, *STABILITY_RANGE, "sp stability range")

    k = rollett_k(s11[stability], s12[stability], s21[stability], s22[stability])
    delta = np.abs(determinant(s11[stability], s12[stability], s21[stability], s22[stability]))
    if not np.all(np.isfinite(k)):
        raise MeasureError(f"{plot.source}: Rollett K is not finite (S12 S21 is zero)")

    return {
        "s21_min_db": float(np.min(decibels(s21[band]))),
        "s11_max_db": float(np.max(decibels(s11[band]))),
        "k_min":      float(np.min(k)),
        "delta_max":  float(np.max(delta)),
    }


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def noise_factor(inoise):
    """Noise factor from input noise referred to the source EMF."""
    return 1 + np.asarray(inoise) ** 2 / (4 * BOLTZMANN * T0 * RS)


def noise_figures(plot: Plot) -> dict[str, float]:
    frequency = frequency_grid(plot)
    inoise = plot.real("inoise_spectrum")
    figure_db = 10 * np.log10(noise_factor(inoise))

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
# Netlist
# ---------------------------------------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Element:
    name: str
    nodes: list[str]
    cell: str
    params: dict[str, str]
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    elements: list[Element] = field(default_factory=list)
    where: str = ""

    def nets(self) -> set[str]:
        found = set(self.ports)
        for element in self.elements:
            found.update(element.nodes)
        return found


@dataclass
class Netlist:
    top: list[Element]
    subcircuits: dict[str, Subcircuit]
    global_nets: set[str]


@dataclass
class Transistor:
    path: tuple[str, ...]
    cell: str
    is_kit: bool
    drain: str
    gate: str
    source: str
    bulk: str
    width_um: float
    where: str

    @property
    def noise_name(self) -> str:
        """Device name as ngspice writes it in the noise plot."""
        if self.is_kit:
            return "m." + ".".join(self.path) + ".m" + self.cell
        if len(self.path) == 1:
            return self.path[0]
        return "m." + ".".join(self.path[:-1]) + "." + self.path[-1]


def split_tokens(text: str) -> list[str]:
    """Whitespace split that keeps quoted and braced values whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    tokens, current = [], []
    quote, depth = "", 0
    for character in text:
        if quote:
            current.append(character)
            if character == quote:
                quote = ""
            continue
        if character in "'\"":
            quote = character
        elif character == "{":
            depth += 1
        elif character == "}":
            depth = max(depth - 1, 0)
        elif character.isspace() and depth == 0:
            if current:
                tokens.append("".join(current))
                current = []
            continue
        current.append(character)
    if current:
        tokens.append("".join(current))
    return tokens


def spice_number(text: str, what: str) -> tuple[float, str]:
    """Number and scale suffix of a SPICE value."""
    value = text.strip("'\"{} ").lower()
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", value)
    if not match:
        raise MeasureError(f"cannot read {what} '{text}'")
    number, suffix = float(match[1]), match[2]
    if not suffix:
        return number, ""
    for key in ("meg", "mil", suffix[0]):
        if suffix.startswith(key) and key in SCALE:
            return number * SCALE[key], key
    raise MeasureError(f"cannot read {what} '{text}'")


def width_um(text: str) -> float:
    """Width in um. Bare values are um (kit scale 1e-6) unless below 1e-3, which are metres."""
    number, suffix = spice_number(text, "width")
    if suffix or number < 1e-3:
        return number * 1e6
    return number


def _strip_comment(line: str) -> str:
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    line = re.split(r"\s\$", line, maxsplit=1)[0]
    return line.strip()


def _under(path: Path, root: Path) -> bool:
    try:
        Path(os.path.normpath(path)).relative_to(os.path.normpath(root))
        return True
    except ValueError:
        return False


def _netlist_lines(path: Path, pdk_root: Path, stack: tuple[Path, ...],
                   is_deck: bool, section: str = ""):
    """Logical lines of one file, includes expanded, control blocks dropped."""
    if not path.is_file():
        raise MeasureError(f"netlist file {path} is missing")
    if path.resolve() in stack:
        raise MeasureError(f"netlist file {path} includes itself")
    stack = stack + (path.resolve(),)

    # join continuations
    logical: list[tuple[str, int]] = []
    for number, raw in enumerate(path.read_text(encoding="latin-1").splitlines(), start=1):
        if is_deck and number == 1:
            continue
        text = _strip_comment(raw)
        if not text:
            continue
        if text.startswith("+"):
            if not logical:
                raise MeasureError(f"{path}, line {number}: continuation with no line to continue")
            logical[-1] = (logical[-1][0] + " " + text[1:], logical[-1][1])
        else:
            logical.append((text, number))

    in_control = False
    in_section = ""
    for text, number in logical:
        tokens = split_tokens(text)
        word = tokens[0].lower()
        where = f"{path}:{number}"

        if word == ".control":
            in_control = True
            continue
        if word == ".endc":
            in_control = False
            continue
        if in_control:
            continue

        # library sections
        if word == ".lib" and len(tokens) == 2:
            in_section = tokens[1].lower()
            continue
        if word == ".endl":
            in_section = ""
            continue
        if in_section != section:
            continue

        if word in (".include", ".inc", ".lib"):
            if len(tokens) < 2:
                raise MeasureError(f"{where}: {word} without a file")
            target = Path(tokens[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            elif _under(target, pdk_root):
                continue
            wanted = tokens[2].lower() if word == ".lib" else ""
            if word == ".lib" and len(tokens) != 3:
                raise MeasureError(f"{where}: .lib needs a file and a section")
            yield from _netlist_lines(target, pdk_root, stack, False, wanted)
            continue
        if word == ".end":
            return
        yield text.lower(), where


def parse_netlist(lines) -> Netlist:
    top: list[Element] = []
    subcircuits: dict[str, Subcircuit] = {}
    global_nets = {"0"}
    open_cells: list[Subcircuit] = []

    for text, where in lines:
        tokens = split_tokens(text)
        word = tokens[0]

        if word == ".subckt":
            if len(tokens) < 2:
                raise MeasureError(f"{where}: .subckt without a name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            # A later definition of the same name is read and dropped, as ngspice does.
            cell = Subcircuit(tokens[1], ports, where=where)
            subcircuits.setdefault(cell.name, cell)
            open_cells.append(cell)
            continue
        if word == ".ends":
            if not open_cells:
                raise MeasureError(f"{where}: .ends with no open subcircuit")
            open_cells.pop()
            continue
        if word == ".global":
            global_nets.update(tokens[1:])
            continue
        if word.startswith("."):
            continue

        params = {}
        positional = []
        for token in tokens[1:]:
            if token == "params:":
                continue
            if "=" in token:
                key, _, value = token.partition("=")
                params[key] = value
            else:
                positional.append(token)

        if word[0] == "x":
            if len(positional) < 1:
                raise MeasureError(f"{where}: instance {word} names no subcircuit")
            element = Element(word, positional[:-1], positional[-1], params, where)
        elif word[0] == "m":
            if len(positional) < 5:
                raise MeasureError(f"{where}: MOSFET {word} needs four nodes and a model")
            element = Element(word, positional[:4], positional[4], params, where)
        else:
            element = Element(word, positional, "", params, where)
        (open_cells[-1].elements if open_cells else top).append(element)

    if open_cells:
        raise MeasureError(f"subcircuit {open_cells[-1].name} is never closed with .ends")
    return Netlist(top, subcircuits, global_nets)


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's model files cannot be told "
                           "from the project's netlist")
    return Path(root)


def read_netlist(path: str | Path, pdk_root: str | Path | None = None) -> Netlist:
    """Parse a deck. Includes under the PDK root (the kit models) are skipped."""
    if pdk_root is None:
        pdk_root = kit_root()
    path = Path(path)
    return parse_netlist(_netlist_lines(path, Path(pdk_root), (), True))


def _multiplier(element: Element, keys: tuple[str, ...]) -> float:
    value = 1.0
    for key in keys:
        if key in element.params:
            number, _ = spice_number(element.params[key], f"multiplier of {element.name}")
            value *= number
    return value


def _resolve(net: str, path: tuple[str, ...], netmap: dict[str, str], global_nets: set[str]) -> str:
    if net == "gnd":
        return "0"
    if net in netmap:
        return netmap[net]
    if net in global_nets:
        return net
    return ".".join(path + (net,))


def flatten(netlist: Netlist, elements: list[Element], path: tuple[str, ...],
            netmap: dict[str, str], multiplier: float, ancestry: tuple[str, ...]):
    """Flatten: yields ("instance", path, cell, netmap, multiplier), ("transistor", Transistor,
    Element) and ("leaf", path, Element, nets) for every other element."""
    for element in elements:
        kind = element.name[0]
        nets = [_resolve(node, path, netmap, netlist.global_nets) for node in element.nodes]
        if kind not in "xm":
            yield ("leaf", path + (element.name,), element, nets)
            continue
        cell = netlist.subcircuits.get(element.cell) if kind == "x" else None

        if cell is not None:
            if cell.name in ancestry:
                raise MeasureError(f"{element.where}: subcircuit {cell.name} instantiates itself")
            if len(nets) != len(cell.ports):
                raise MeasureError(f"{element.where}: {element.name} connects {len(nets)} nets "
                                   f"to {cell.name}, which has {len(cell.ports)} ports")
            child_path = path + (element.name,)
            child_map = dict(zip(cell.ports, nets))
            child_multiplier = multiplier * _multiplier(element, ("m",))
            yield ("instance", child_path, cell.name, child_map, child_multiplier)
            yield from flatten(netlist, cell.elements, child_path, child_map,
                               child_multiplier, ancestry + (cell.name,))
            continue

        if kind == "x":
            if not KIT_TRANSISTOR.fullmatch(element.cell):
                if element.cell.startswith(KIT_PREFIX):
                    yield ("leaf", path + (element.name,), element, nets)
                    continue
                raise MeasureError(f"{element.where}: subcircuit {element.cell} is not defined")
            if len(nets) != 4:
                raise MeasureError(f"{element.where}: transistor {element.name} needs four nodes")

        if "w" not in element.params:
            raise MeasureError(f"{element.where}: transistor {element.name} has no width")
        width = width_um(element.params["w"]) * multiplier * _multiplier(element, ("m", "mult"))
        yield ("transistor", Transistor(path + (element.name,), element.cell, kind == "x",
                                        *nets, width, element.where), element)


def cascode_devices(netlist: Netlist) -> list[Transistor]:
    """Transistors in lna_core with the gate on vcas and a diffusion on drn."""
    if CORE_CELL not in netlist.subcircuits:
        raise MeasureError(f"netlist defines no subcircuit {CORE_CELL}")
    core = netlist.subcircuits[CORE_CELL]
    for net in (CASCODE_GATE, CASCODE_DRAIN):
        if net not in core.nets():
            raise MeasureError(f"{CORE_CELL} has no net {net}")

    instances = []
    for event in flatten(netlist, netlist.top, (), {}, 1.0, ()):
        if event[0] == "instance" and event[2] == CORE_CELL:
            instances.append(event[1:])
    if len(instances) != 1:
        raise MeasureError(f"netlist holds {len(instances)} instances of {CORE_CELL}, expected one")
    path, _, netmap, multiplier = instances[0]

    gate = _resolve(CASCODE_GATE, path, netmap, netlist.global_nets)
    drain = _resolve(CASCODE_DRAIN, path, netmap, netlist.global_nets)
    devices = []
    for event in flatten(netlist, core.elements, path, netmap, multiplier, (CORE_CELL,)):
        if event[0] != "transistor":
            continue
        device = event[1]
        if device.gate == gate and drain in (device.drain, device.source):
            devices.append(device)

    total = sum(device.width_um for device in devices)
    if abs(total - CASCODE_WIDTH_UM) > WIDTH_TOLERANCE * CASCODE_WIDTH_UM:
        raise MeasureError(f"cascode devices (gate on {CASCODE_GATE}, diffusion on {CASCODE_DRAIN}) "
                           f"add up to {total:.6g} um over {len(devices)} devices, "
                           f"expected {CASCODE_WIDTH_UM:g} um within 0.5%")
    return devices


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


def available_power_dbm(emf: complex) -> float:
    if abs(emf) == 0:
        raise MeasureError("no tone on emf")
    return 10 * math.log10(abs(emf) ** 2 / (8 * RS) / 1e-3)


def settle_drifts(time, vg, vcas) -> dict[str, float]:
    start, stop = SETTLE_WINDOW
    return {"vg_drift_mv":   drift_mv(time, vg, start, stop),
            "vcas_drift_mv": drift_mv(time, vcas, start, stop)}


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

    points, voltage = window(time, vsup, start, stop)
    _, current = window(time, isup, start, stop)
    figures["power_mw"] = float(np.trapezoid(voltage * current, points) / (stop - start) * 1e3)
    return figures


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


def p1db_figures(plot: Plot) -> dict[str, float]:
    time = time_axis(plot)
    out, emf = plot.real("out"), plot.real("emf")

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
        input_dbm.append(available_power_dbm(emf_tone))
        gain_db.append(transducer_gain_db(out_tone, emf_tone))

    return {"p1db_in_dbm":   compression_point(input_dbm, gain_db),
            "gain_small_db": gain_db[0]}


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def measure_sp(folder: Path) -> dict[str, float]:
    return sp_figures(read_plot(Path(folder) / "sp.raw",
                                ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]))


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


BENCHES = {
    "sp":    measure_sp,
    "noise": measure_noise,
    "tran":  measure_tran,
    "power": measure_power,
    "bias":  measure_bias,
    "p1db":  measure_p1db,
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
