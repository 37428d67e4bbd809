# ---------------------------------------------------------------------------
# netlist.py  Netlist reader and cascode-node island selection
# ---------------------------------------------------------------------------

from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from lenkor.spice_output import MeasureError

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

CORE_CELL         = "lna_core"
CASCODE_GATE      = "vcas"
CASCODE_DRAIN     = "drn"
CASCODE_WIDTH_UM  = 320.0
DIFF_CORE_CELL    = "lna_diff_core"
DIFF_DRAINS       = ("drnp", "drnn")
DIFF_WIDTH_UM     = 480.0                # 2 halves x 96 pairs x 2.5 um
DIFF_HALF_PAIRS   = 96
DIFF_INPUT_GATES  = ("vgp", "vgn", "vb")   # half p, half n, replica
WIDTH_TOLERANCE   = 0.005
KIT_TRANSISTOR    = re.compile(r"sky130_fd_pr__[np]fet\w*")
KIT_PREFIX        = "sky130_"

ISLAND_AREA_UM2   = 2.5 * 0.21
ISLAND_EDGE_UM    = 2 * 0.21
ISLAND_TOLERANCE  = 0.10
STACK_ISLANDS     = 128
REPLICA_ISLANDS   = 8

INPUT_GATES       = {"vg", "xbias.vb", "xbias_vb"}
CASCODE_GATES     = {"vcas"}
PROBES            = ("xstack.x1.x", "xstack_x1_x")
DIFF_PROBES       = ("xhalfp.x1.x", "xhalfp_x1_x")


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


def kit_units(text: str, to_um: float, what: str) -> float:
    """A length in um or an area in um2. Bare values are in the kit's um (scale 1e-6)
    unless below 1e-3, and those or values with a suffix are in metres."""
    number, suffix = spice_number(text, what)
    if suffix or number < 1e-3:
        return number * to_um
    return number


def width_um(text: str) -> float:
    return kit_units(text, 1e6, "width")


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


def cascode_devices(netlist: Netlist, cell: str = CORE_CELL, drains: tuple[str, ...] = (CASCODE_DRAIN,),
                    expected_um: float = CASCODE_WIDTH_UM) -> list[Transistor]:
    """Transistors in the one instance of cell with the gate on vcas and a diffusion on
    one of drains, checked to add up to expected_um."""
    if cell not in netlist.subcircuits:
        raise MeasureError(f"netlist defines no subcircuit {cell}")
    core = netlist.subcircuits[cell]
    for net in (CASCODE_GATE, *drains):
        if net not in core.nets():
            raise MeasureError(f"{cell} has no net {net}")

    instances = []
    for event in flatten(netlist, netlist.top, (), {}, 1.0, ()):
        if event[0] == "instance" and event[2] == cell:
            instances.append(event[1:])
    if len(instances) != 1:
        raise MeasureError(f"netlist holds {len(instances)} instances of {cell}, expected one")
    path, _, netmap, multiplier = instances[0]

    gate = _resolve(CASCODE_GATE, path, netmap, netlist.global_nets)
    drain_nets = {_resolve(drain, path, netmap, netlist.global_nets) for drain in drains}
    devices = []
    for event in flatten(netlist, core.elements, path, netmap, multiplier, (cell,)):
        if event[0] != "transistor":
            continue
        device = event[1]
        if device.gate == gate and drain_nets & {device.drain, device.source}:
            devices.append(device)

    total = sum(device.width_um for device in devices)
    if abs(total - expected_um) > WIDTH_TOLERANCE * expected_um:
        raise MeasureError(f"cascode devices (gate on {CASCODE_GATE}, diffusion on {' or '.join(drains)}) "
                           f"add up to {total:.6g} um over {len(devices)} devices, "
                           f"expected {expected_um:g} um within 0.5%")
    return devices


def diff_cascode_devices(netlist: Netlist, expected_um: float = DIFF_WIDTH_UM) -> list[Transistor]:
    """Cascode fingers of both halves of the differential core."""
    return cascode_devices(netlist, DIFF_CORE_CELL, DIFF_DRAINS, expected_um)


# ---------------------------------------------------------------------------
# Island check
# ---------------------------------------------------------------------------

@dataclass
class Terminal:
    device: str
    role: str
    gate: str
    width_um: float
    params: dict[str, str]


@dataclass
class Island:
    net: str
    area_um2: float
    edge_um: float
    devices: tuple[str, str]
    input_gate: str


def _geometry(terminal: Terminal, key: str, to_um: float) -> float:
    """Area in um2 or perimeter in um. Values below 1e-3, or with a suffix, are in metres."""
    if key not in terminal.params:
        return 0.0
    return kit_units(terminal.params[key], to_um, f"{key} of {terminal.device}")


def islands(netlist: Netlist, cell: str = CORE_CELL, input_gates=INPUT_GATES) -> list[Island]:
    """Nets joining one input finger's diffusion to one cascode finger's and touching nothing else."""
    if cell not in netlist.subcircuits:
        raise MeasureError(f"netlist defines no subcircuit {cell}")
    ports = set(netlist.subcircuits[cell].ports)

    touches: dict[str, list[Terminal | None]] = {}
    for event in flatten(netlist, netlist.subcircuits[cell].elements, (), {port: port for port in ports},
                         1.0, (cell,)):
        if event[0] == "leaf" and event[2].name[0] != "c":
            for net in event[3]:
                touches.setdefault(net, []).append(None)
        elif event[0] == "transistor":
            device, element = event[1], event[2]
            name = ".".join(device.path)
            touches.setdefault(device.drain, []).append(
                Terminal(name, "d", device.gate, device.width_um, element.params))
            touches.setdefault(device.source, []).append(
                Terminal(name, "s", device.gate, device.width_um, element.params))
            touches.setdefault(device.gate, []).append(None)
            touches.setdefault(device.bulk, []).append(None)

    found = []
    for net, terminals in touches.items():
        if net in ports or len(terminals) != 2 or None in terminals:
            continue
        inputs = [terminal for terminal in terminals if terminal.gate in input_gates]
        cascodes = [terminal for terminal in terminals if terminal.gate in CASCODE_GATES]
        if len(inputs) != 1 or len(cascodes) != 1:
            continue
        area = edge = 0.0
        for terminal in terminals:
            area += _geometry(terminal, "a" + terminal.role, 1e12)
            edge += _geometry(terminal, "p" + terminal.role, 1e6) - terminal.width_um
        found.append(Island(net, area, edge, (inputs[0].device, cascodes[0].device), inputs[0].gate))
    return found


def check_islands(netlist: Netlist, stack: int = STACK_ISLANDS, replica: int = REPLICA_ISLANDS) -> list[Island]:
    """Every island carries its area and outer perimeter, summed over its two terminals."""
    found = islands(netlist)
    in_stack = sum(island.input_gate == "vg" for island in found)
    if (in_stack, len(found) - in_stack) != (stack, replica):
        raise MeasureError(f"{CORE_CELL} has {in_stack} island nets in the stack and "
                           f"{len(found) - in_stack} in the replica, expected {stack} and {replica}")
    return _require_junctions(found)


def check_diff_islands(netlist: Netlist, half: int = DIFF_HALF_PAIRS,
                       replica: int = REPLICA_ISLANDS) -> list[Island]:
    """Islands of both halves and the replica of the differential core, with their junctions."""
    found = islands(netlist, DIFF_CORE_CELL, DIFF_INPUT_GATES)
    counts = [sum(island.input_gate == gate for island in found) for gate in DIFF_INPUT_GATES]
    if counts != [half, half, replica]:
        raise MeasureError(f"{DIFF_CORE_CELL} has {counts[0]} island nets in half p, {counts[1]} in half n "
                           f"and {counts[2]} in the replica, expected {half}, {half} and {replica}")
    return _require_junctions(found)


def _require_junctions(found: list[Island]) -> list[Island]:
    bad = []
    for island in found:
        area_off = abs(island.area_um2 - ISLAND_AREA_UM2) > ISLAND_TOLERANCE * ISLAND_AREA_UM2
        edge_off = abs(island.edge_um - ISLAND_EDGE_UM) > ISLAND_TOLERANCE * ISLAND_EDGE_UM
        if area_off or edge_off:
            bad.append(island)
    if bad:
        first = bad[0]
        raise MeasureError(f"{len(bad)} of {len(found)} islands lack their junction geometry, first "
                           f"{first.net} with {first.area_um2:.4g} um2 and {first.edge_um:.4g} um of "
                           f"outer perimeter, expected {ISLAND_AREA_UM2:.4g} um2 and "
                           f"{ISLAND_EDGE_UM:.4g} um within 10%")
    return found


def probe_net(found: list[Island], probes: tuple[str, ...] = PROBES) -> str:
    nets = {island.net for island in found}
    for probe in probes:
        if probe in nets:
            return probe
    raise MeasureError(f"no island is named {' or '.join(probes)}, so the labelled island "
                       f"of the first pair cannot be probed")


# ---------------------------------------------------------------------------
# Wiring capacitance
# ---------------------------------------------------------------------------

def core_capacitances(netlist: Netlist, cell: str = DIFF_CORE_CELL) -> dict[tuple[str, str], float]:
    """Capacitance in fF between every pair of the cell's nets, summed over its capacitors
    and named as inside the cell (ports by their own names, inner nets by their path)."""
    if cell not in netlist.subcircuits:
        raise MeasureError(f"netlist defines no subcircuit {cell}")
    core = netlist.subcircuits[cell]
    ports = {port: port for port in core.ports}

    found: dict[tuple[str, str], float] = {}
    for event in flatten(netlist, core.elements, (), ports, 1.0, (cell,)):
        if event[0] != "leaf" or event[2].name[0] != "c":
            continue
        element, nets = event[2], event[3]

        # A kit capacitor written as a C line is a device, like the X instances.
        if len(element.nodes) == 3 and element.nodes[2].startswith(KIT_PREFIX):
            continue
        unknown = set(element.params) - {"m"}
        if len(element.nodes) != 3 or unknown:
            raise MeasureError(f"{element.where}: capacitor {element.name} is not read as "
                               f"two nodes and a value")
        value, _ = spice_number(element.nodes[2], f"value of capacitor {element.name}")
        value *= _multiplier(element, ("m",))
        first, second = nets[0], nets[1]
        if first == second:
            continue
        pair = (first, second) if first < second else (second, first)
        found[pair] = found.get(pair, 0.0) + value * 1e15
    return found
