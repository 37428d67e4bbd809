# ---------------------------------------------------------------------------
# model.py  Small-signal noise model of the amplifier
# ---------------------------------------------------------------------------

from __future__ import annotations

import csv
import math
import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import skrf

from lenkor.figures import BOLTZMANN, F0, RS, STABILITY_RANGE, T0, determinant, noise_factor, rollett_k
from lenkor.measure import print_figures
from lenkor.netlist import Netlist, check_islands, flatten, kit_units, probe_net, read_netlist
from lenkor.spice_output import MeasureError, read_plot, read_raw, run_deck

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

ROOT           = Path(__file__).resolve().parents[1]
AMPLIFIER      = ROOT / "bench" / "amplifier.spice"
NOISE_BENCH    = ROOT / "bench" / "noise.spice"

CORE           = "xcore"
SOURCE_PORT    = "rs"                    # the noise bench's noiseless port resistors
LOAD_PORT      = "rl"
SWEEP          = np.linspace(*STABILITY_RANGE, 991)
SWEEP_STRIDE   = 10                      # every tenth point into model_sweep.csv
NOISE_SWEEP    = (0.1e9, 10e9, 10)       # Hz, Hz, points a decade
COIL_Q         = 12.0
Q_STEP         = 0.5
Q_GRID         = np.arange(6.0, 30.5, 1.0)
SENSE_OHM      = 1.0
KELVIN         = 273.15
FLOOR          = 1e-60                   # keeps a silent generator finite in log interpolation

STACK_ISLAND   = "x"
REPLICA_ISLAND = "xrep"
GROUND         = "0"

# Nets that stay nodes of the model. Every other net is AC ground, so an
# element from it to a node becomes a shunt (divider taps, mirror gate).
# The package's pins are nodes, but vss stays AC ground, because the
# fingers' bulk is taken there.
NODES = {
    "rfin": "rfin", "ng": "ng", "rfi": "rfi", "src": "src", "drn": "drn",
    "rfout": "rfout", "vdd": "vdd", "vbond": "vbond",
    f"{CORE}.vg": "vg", f"{CORE}.vcas": "vcas", f"{CORE}.nbyp": "nbyp",
    f"{CORE}.xbias.vb": "vb", f"{CORE}.xbias_vb": "vb",
    f"{CORE}.xcas.ndec": "ndec", f"{CORE}.xcas_ndec": "ndec",
    "vss_cas": "vss_cas", "nvss_cas": "nvss_cas", "vss_out": "vss_out", "nvss_out": "nvss_out",
    "vss_byp": "vss_byp", "nvss_byp": "nvss_byp", "en": "en",
}

# The power-down switches and the enable inverter are gated by en or its
# complement, which hold still while the amplifier is on.
SWITCH_GATES = {"en", f"{CORE}.enb"}

# finger roles: gate, own terminal taken as drain, other diffusion
ROLES = {
    "input":           ("vg",   STACK_ISLAND,   "src"),
    "cascode":         ("vcas", "drn",          STACK_ISLAND),
    "replica_input":   ("vb",   REPLICA_ISLAND, GROUND),
    "replica_cascode": ("vcas", "vb",           REPLICA_ISLAND),
}
# The replica runs at the stack's current density and M1's drain voltage,
# so its fingers take the stack's small-signal model.
FINGER_OF      = {"input": "input", "replica_input": "input",
                  "cascode": "cascode", "replica_cascode": "cascode"}

# single-finger bias, terminal to the amplifier node it copies
FINGER_BIAS = {
    "input":   {"g": "vg",   "d": STACK_ISLAND, "s": "src"},
    "cascode": {"g": "vcas", "d": "drn",        "s": STACK_ISLAND},
}
TERMINALS      = ("g", "d", "s")
DRAIN_PARTS    = ("id", "1overf")
SOURCE_PART    = "rs"
DRAIN_SERIES   = "rd"
BODY_PARTS     = ("rbpb", "rbpd", "rbps", "rbsb", "rbdb")
KIT_NFET       = "sky130_fd_pr__nfet_01v8"


# ---------------------------------------------------------------------------
# Model parts
# ---------------------------------------------------------------------------

@dataclass
class Branch:
    """R + jwL in series, or a capacitance, between two nodes."""
    name: str
    a: str
    b: str
    resistance: float = 0.0
    inductance: float = 0.0
    capacitance: float = 0.0
    noisy: bool = True
    scale: float = 1.0                    # admittance factor, for a branch folded into a half circuit

    def admittance(self, frequency: float) -> complex:
        omega = 2 * math.pi * frequency
        if self.capacitance:
            return 1j * omega * self.capacitance * self.scale
        return self.scale / complex(self.resistance, omega * self.inductance)


@dataclass
class Finger:
    """One finger over (g, d, s) with the bulk at ground: Y = G + jwC and its noise."""
    conductance: np.ndarray
    capacitance: np.ndarray
    noise_frequency: np.ndarray
    drain_noise: np.ndarray               # A2/Hz, channel and flicker, drain to source
    source_noise: np.ndarray              # V2/Hz, in series with the source
    drain_series_noise: np.ndarray        # V2/Hz, in series with the drain
    gamma: float = 0.0
    shares: dict[str, float] = field(default_factory=dict)

    @property
    def gm(self) -> float:
        return float(self.conductance[1, 0])

    @property
    def gds(self) -> float:
        return float(self.conductance[1, 1])

    @property
    def cgs(self) -> float:
        return float(-self.capacitance[0, 2])

    @property
    def cgd(self) -> float:
        return float(-self.capacitance[0, 1])

    def admittance(self, frequency: float) -> np.ndarray:
        return self.conductance + 2j * math.pi * frequency * self.capacitance

    def noise(self, frequency: float) -> np.ndarray:
        """Short-circuit noise currents over (g, d, s), A2/Hz."""
        def at(density):
            log_f = np.log(self.noise_frequency)
            return float(np.exp(np.interp(math.log(frequency), log_f, np.log(np.maximum(density, FLOOR)))))

        y = self.admittance(frequency)
        channel = np.array([0, 1, -1], dtype=complex)
        return (at(self.drain_noise) * np.outer(channel, channel)
                + at(self.source_noise) * np.outer(y[:, 2], y[:, 2].conj())
                + at(self.drain_series_noise) * np.outer(y[:, 1], y[:, 1].conj()))


@dataclass
class FingerGroup:
    role: str
    count: int
    gate: str
    drain: str
    source: str


@dataclass
class Amplifier:
    branches: list[Branch]
    groups: list[FingerGroup]
    fingers: dict[str, Finger]
    temperature: float                     # K, of every resistor
    coils: dict[str, str]                  # lg, ls, ld to branch name

    def nodes(self) -> list[str]:
        found = {node for branch in self.branches for node in (branch.a, branch.b)}
        found |= {node for group in self.groups for node in (group.gate, group.drain, group.source)}
        found.discard(GROUND)
        return sorted(found)

    def with_q(self, coil: str, quality: float) -> Amplifier:
        """Copy with one coil's loss R = w0 L / Q at 2.44 GHz."""
        name = self.coils[coil]
        branches = [replace(branch, resistance=2 * math.pi * F0 * branch.inductance / quality)
                    if branch.name == name else branch for branch in self.branches]
        return replace(self, branches=branches)


# ---------------------------------------------------------------------------
# Nodal equations
# ---------------------------------------------------------------------------

def incidence(nodes: list[str], terminals: tuple[str, ...]) -> np.ndarray:
    """Columns that place terminal quantities on the nodes, ground dropped."""
    matrix = np.zeros((len(nodes), len(terminals)))
    for column, node in enumerate(terminals):
        if node != GROUND:
            matrix[nodes.index(node), column] = 1
    return matrix


def nodal_matrix(amplifier: Amplifier, nodes: list[str], frequency: float, ports: bool) -> np.ndarray:
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
    branch_pair = np.array([[1, -1], [-1, 1]])

    for branch in amplifier.branches:
        if not ports and branch.name in (SOURCE_PORT, LOAD_PORT):
            continue
        place = incidence(nodes, (branch.a, branch.b))
        matrix += place @ (branch.admittance(frequency) * branch_pair) @ place.T

    for group in amplifier.groups:
        place = incidence(nodes, (group.gate, group.drain, group.source))
        finger = amplifier.fingers[FINGER_OF[group.role]]
        matrix += place @ (group.count * finger.admittance(frequency)) @ place.T
    return matrix


def noise_currents(amplifier: Amplifier, nodes: list[str], frequency: float) -> np.ndarray:
    """Correlation matrix of the noise currents into the nodes, A2/Hz."""
    noise = np.zeros((len(nodes), len(nodes)), dtype=complex)
    branch_pair = np.array([[1, -1], [-1, 1]])

    # resistors and coil losses: 4kT Re(Y)
    for branch in amplifier.branches:
        if not branch.noisy or branch.capacitance:
            continue
        place = incidence(nodes, (branch.a, branch.b))
        density = 4 * BOLTZMANN * amplifier.temperature * branch.admittance(frequency).real
        noise += place @ (density * branch_pair) @ place.T

    # fingers, uncorrelated with each other
    for group in amplifier.groups:
        place = incidence(nodes, (group.gate, group.drain, group.source))
        finger = amplifier.fingers[FINGER_OF[group.role]]
        noise += place @ (group.count * finger.noise(frequency)) @ place.T
    return noise


def two_port(amplifier: Amplifier, frequencies: np.ndarray) -> skrf.Network:
    """S-parameters from rfin to rfout in 50 ohm, inner nodes eliminated."""
    nodes = amplifier.nodes()
    ports = [nodes.index("rfin"), nodes.index("rfout")]
    inner = [position for position in range(len(nodes)) if position not in ports]
    y = np.zeros((len(frequencies), 2, 2), dtype=complex)
    for point, frequency in enumerate(frequencies):
        matrix = nodal_matrix(amplifier, nodes, frequency, ports=False)
        y_pp = matrix[np.ix_(ports, ports)]
        y_pi = matrix[np.ix_(ports, inner)]
        y_ip = matrix[np.ix_(inner, ports)]
        y_ii = matrix[np.ix_(inner, inner)]
        y[point] = y_pp - y_pi @ np.linalg.solve(y_ii, y_ip)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"),
                        s=skrf.network.y2s(y, z0=RS), z0=RS)


def noise_figure_db(amplifier: Amplifier, frequency: float) -> float:
    """F = 1 + output noise of the amplifier's sources / output noise of a 290 K source."""
    nodes = amplifier.nodes()
    impedance = np.linalg.inv(nodal_matrix(amplifier, nodes, frequency, ports=True))
    transfer = impedance[nodes.index("rfout")]
    own = float(np.real(transfer.conj() @ noise_currents(amplifier, nodes, frequency) @ transfer))
    source = abs(transfer[nodes.index("rfin")]) ** 2 * 4 * BOLTZMANN * T0 / RS
    if source <= 0:
        raise MeasureError(f"the model's source does not reach rfout at {frequency / 1e9:g} GHz")
    return 10 * math.log10(1 + own / source)


def node_capacitance_ff(amplifier: Amplifier, node: str, frequency: float = F0) -> float:
    """Capacitance of one node with every other node held at AC ground."""
    nodes = amplifier.nodes()
    matrix = nodal_matrix(amplifier, nodes, frequency, ports=True)
    position = nodes.index(node)
    return float(matrix[position, position].imag / (2 * math.pi * frequency) * 1e15)


# ---------------------------------------------------------------------------
# Netlist into model parts
# ---------------------------------------------------------------------------

@dataclass
class Circuit:
    branches: list[Branch]
    groups: list[FingerGroup]
    coils: dict[str, str]
    probes: dict[str, list[tuple[str, str]]]   # ngspice value probe to branches and attribute
    kit_parts: dict[str, tuple[str, str]]  # branch to kit cell and its parameters
    island: str                            # labelled island net, for the bias
    geometry: dict[str, str]               # single-finger size and junctions
    kit_ends: dict[str, tuple[tuple[str, str], int]] = field(default_factory=dict)   # shunt branch to
                                           # a kit resistor and the end (0 or 1) whose capacitance it takes


def value_probe(path: tuple[str, ...]) -> tuple[str, str]:
    """ngspice's name for the value of a plain R, L or C, and the attribute it sets."""
    name = path[-1]
    attribute = {"r": "resistance", "l": "inductance", "c": "capacitance"}[name[0]]
    if len(path) == 1:
        return f"@{name}[{attribute}]", attribute
    return f"@{name[0]}.{'.'.join(path)}[{attribute}]", attribute


def _mean(values: list[float], what: str) -> float:
    if not values:
        raise MeasureError(f"the netlist has no {what}")
    return sum(values) / len(values)


def finger_geometry(fingers: dict[str, list], stack: list) -> dict[str, str]:
    """Size of each role's finger, its strip junction and the island's summed junction."""
    geometry = {}
    for role in ("input", "cascode"):
        if not fingers[role]:
            raise MeasureError(f"the netlist has no {role} fingers")
        sizes = {(element.params.get("w"), element.params.get("l")) for element, _ in fingers[role]}
        if len(sizes) != 1:
            raise MeasureError(f"the {role} fingers differ in size: {sorted(sizes)}")
        geometry[f"{role}_w"], geometry[f"{role}_l"] = sizes.pop()

        # the strip is the diffusion away from the island, on src or drn
        areas, perimeters = [], []
        for element, island_on_drain in fingers[role]:
            key = "s" if island_on_drain else "d"
            areas.append(kit_units(element.params.get("a" + key, "0"), 1e12, "junction area"))
            perimeters.append(kit_units(element.params.get("p" + key, "0"), 1e6, "junction perimeter"))
        geometry[f"{role}_strip_area"] = _mean(areas, f"{role} junctions")
        geometry[f"{role}_strip_perimeter"] = _mean(perimeters, f"{role} junctions")

    geometry["island_area"] = _mean([island.area_um2 for island in stack], "stack islands")
    geometry["island_edge"] = _mean([island.edge_um for island in stack], "stack islands")
    return geometry


def read_circuit(netlist: Netlist) -> Circuit:
    found = check_islands(netlist)
    island_nodes = {f"{CORE}.{island.net}": STACK_ISLAND if island.input_gate == "vg" else REPLICA_ISLAND
                    for island in found}

    def node(net: str) -> str:
        return NODES.get(net) or island_nodes.get(net) or GROUND

    branches, groups, probes, kit_parts = [], {}, {}, {}
    coils, coil_parts = {}, {}
    fingers = {"input": [], "cascode": []}

    for event in flatten(netlist, netlist.top, (), {}, 1.0, ()):
        if event[0] == "instance":
            if event[2] == "coil":
                coils[event[1][-1][1:]] = ".".join(event[1])
                coil_parts[event[1]] = {}
            continue

        # transistors
        if event[0] == "transistor":
            device, element = event[1], event[2]
            name = ".".join(device.path)
            # The PMOS mirror feeds vb, which Cvb holds at AC ground, so it is left out.
            if device.cell.startswith("sky130_fd_pr__pfet"):
                continue
            if device.gate in SWITCH_GATES:
                continue
            gate, drain, source = node(device.gate), node(device.drain), node(device.source)
            for role, (role_gate, own, other) in ROLES.items():
                if gate == role_gate and {drain, source} == {own, other}:
                    break
            else:
                raise MeasureError(f"{device.where}: transistor {name} with gate on {device.gate} and "
                                   f"diffusions on {device.drain} and {device.source} is no finger "
                                   f"of the stack or the replica")
            group = groups.setdefault(role, FingerGroup(role, 0, gate, own, other))
            group.count += 1
            if role in fingers:
                fingers[role].append((element, drain == STACK_ISLAND))
            continue

        # passives
        path, element, nets = event[1], event[2], event[3]
        kind = element.name[0]
        if kind in "vi":
            continue
        if path[:-1] in coil_parts:
            coil_parts[path[:-1]][kind] = (nets[:2], path)
            continue
        a, b = node(nets[0]), node(nets[1])
        if a == b:
            continue
        name = ".".join(path)
        if kind == "x" and element.cell.startswith(("sky130_fd_pr__cap_mim", "sky130_fd_pr__res_")):
            kit_parts[name] = (element.cell, " ".join(f"{key}={value}"
                                                      for key, value in sorted(element.params.items())))
            branches.append(Branch(name, a, b))
        elif kind in "rlc":
            probe, attribute = value_probe(path)
            probes[probe] = [(name, attribute)]
            noisy = element.params.get("noisy", "1").lower() not in ("0", "false")
            branches.append(Branch(name, a, b, noisy=noisy))
        else:
            raise MeasureError(f"{element.where}: the model has no part for {element.name} "
                               f"({element.cell or 'plain element'})")

    # coils as one series branch each
    for owner, parts in coil_parts.items():
        if set(parts) != {"l", "r"}:
            raise MeasureError(f"coil {'.'.join(owner)} is not one inductor and one resistor")
        ends = parts["l"][0] + parts["r"][0]
        ends = [net for net in ends if ends.count(net) == 1]
        name = ".".join(owner)
        if len(ends) != 2:
            raise MeasureError(f"coil {name} is not an inductor in series with a resistor")
        for kind in ("l", "r"):
            probe, attribute = value_probe(parts[kind][1])
            probes[probe] = [(name, attribute)]
        branches.append(Branch(name, node(ends[0]), node(ends[1])))

    stack = [island for island in found if island.input_gate == "vg"]
    return Circuit(branches, list(groups.values()), coils, probes, kit_parts, probe_net(found),
                   finger_geometry(fingers, stack))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def bench_body(bench: Path = NOISE_BENCH) -> list[str]:
    """The noise bench's sources, ports and pads, without its includes and control block."""
    if not bench.is_file():
        raise MeasureError(f"the noise bench {bench} is missing")
    body = []
    for line in bench.read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            break
        if word.startswith((".include", ".end")):
            continue
        body.append(line)
    return body


def amplifier_deck(header: Path, netlist_path: Path, control: list[str],
                   amplifier: Path = AMPLIFIER, bench: Path = NOISE_BENCH) -> str:
    lines = ["Model, amplifier noise at 2.44 GHz",
             f'.include "{header}"', f'.include "{netlist_path}"', f'.include "{amplifier}"']
    lines += bench_body(bench)
    if control:
        lines += [".control", "set num_threads=1"] + control + [".endc"]
    return "\n".join(lines + [".end"]) + "\n"


def element_deck(header: Path, parts: list[tuple[str, str]], ended: tuple = ()) -> str:
    """Each kit passive alone, driven by 1 A at 2.44 GHz, and the resistors of ended
    also from their second end."""
    lines = ["Model, kit passives at 2.44 GHz", f'.include "{header}"', ""]
    probes = []
    for number, (cell, params) in enumerate(parts):
        ground = "0 0" if "__res_" in cell else "0"
        lines += [f"X{number} e{number} {ground} {cell} {params}",
                  f"I{number} 0 e{number} dc 0 ac 1"]
        probes.append(f"v(e{number})")
        if (cell, params) in ended:
            lines += [f"X{number}r 0 e{number}r 0 {cell} {params}",
                      f"I{number}r 0 e{number}r dc 0 ac 1"]
            probes.append(f"v(e{number}r)")
    probes = " ".join(probes)
    lines += ["", ".control", "set num_threads=1", "set filetype=ascii",
              f"ac lin 1 {F0:g} {F0:g}", f"write elements.raw {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def finger_lines(kind: str, bias: dict[str, float], size: str, junctions: str) -> list[str]:
    """Three copies, each driven on one terminal, and a copy whose drain current is sensed."""
    lines = [f"* {kind} finger"]
    for drive in TERMINALS:
        copy = f"{kind}_{drive}"
        for terminal in TERMINALS:
            ac = " ac 1" if terminal == drive else ""
            lines.append(f"V{copy}_{terminal} {copy}_{terminal} 0 dc {bias[terminal]:.6g}{ac}")
        lines.append(f"X{copy} {copy}_d {copy}_g {copy}_s 0 {KIT_NFET} {size} {junctions}")

    copy = f"{kind}_noise"
    lines += [f"V{copy}_g {copy}_g 0 dc {bias['g']:.6g} ac 1",
              f"V{copy}_d {copy}_supply 0 dc {bias['d']:.6g}",
              f"R{copy}_sense {copy}_supply {copy}_d {SENSE_OHM:g} noisy=0",
              f"V{copy}_s {copy}_s 0 dc {bias['s']:.6g}",
              f"X{copy} {copy}_d {copy}_g {copy}_s 0 {KIT_NFET} {size} {junctions}", ""]
    return lines


def finger_deck(header: Path, biases: dict[str, dict[str, float]], geometry: dict[str, str]) -> str:
    # Half of each island goes on each finger, as Magic splits it. The
    # junction is linear in area and perimeter, so the sum is the island's.
    half_area = geometry["island_area"] / 2
    island_side = {"input": "d", "cascode": "s"}
    lines = ["Model, one finger's admittance and noise", f'.include "{header}"', ""]
    for kind in ("input", "cascode"):
        width = float(geometry[f"{kind}_w"])
        island = island_side[kind]
        strip = "s" if island == "d" else "d"
        junctions = (f"a{island}={half_area:.6g} p{island}={geometry['island_edge'] / 2 + width:.6g} "
                     f"a{strip}={geometry[f'{kind}_strip_area']:.6g} "
                     f"p{strip}={geometry[f'{kind}_strip_perimeter']:.6g}")
        size = f"w={geometry[f'{kind}_w']} l={geometry[f'{kind}_l']}"
        lines += finger_lines(kind, biases[kind], size, junctions)

    currents = " ".join(f"i(v{kind}_{drive}_{terminal})" for kind in ("input", "cascode")
                        for drive in TERMINALS for terminal in TERMINALS)
    start, stop, points = NOISE_SWEEP
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              f"ac lin 1 {F0:g} {F0:g}", f"write finger_ac.raw {currents}",
              f"noise v(input_noise_d, input_noise_supply) vinput_noise_g dec {points} {start:g} {stop:g} 1",
              "setplot noise1", "write finger_input_noise.raw all",
              f"noise v(cascode_noise_d, cascode_noise_supply) vcascode_noise_g dec {points} {start:g} {stop:g} 1",
              "setplot noise3", "write finger_cascode_noise.raw all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs read back
# ---------------------------------------------------------------------------

VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def printed_values(log: str, names: list[str], source: str) -> dict[str, float]:
    found = {name.lower(): value for name, value in VALUE_LINE.findall(log)}
    values = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise MeasureError(f"{source} printed no value for {name}")
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasureError(f"{source}: garbled value '{text}' for {name}") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{source}: {name} is {text}")
    return values


def read_finger(folder: Path, kind: str, temperature: float) -> Finger:
    # admittance: current into terminal i with terminal j driven
    names = [f"i(v{kind}_{drive}_{terminal})" for drive in TERMINALS for terminal in TERMINALS]
    ac = read_plot(folder / "finger_ac.raw", ["frequency"] + names)
    y = np.zeros((3, 3), dtype=complex)
    for j, drive in enumerate(TERMINALS):
        for i, terminal in enumerate(TERMINALS):
            y[i, j] = -complex(ac.vector(f"i(v{kind}_{drive}_{terminal})")[0])
    conductance, capacitance = y.real, y.imag / (2 * math.pi * F0)

    # generators read apart at the sensed drain
    plots = read_raw(folder / f"finger_{kind}_noise.raw")
    if len(plots) != 1:
        raise MeasureError(f"finger_{kind}_noise.raw holds {len(plots)} plots, expected one")
    plot = plots[0]
    device = f"onoise.m.x{kind}_noise.m{KIT_NFET}"
    frequency = plot.real("frequency")
    power = {part: plot.real(f"{device}.{part}") ** 2
             for part in DRAIN_PARTS + (SOURCE_PART, DRAIN_SERIES) + BODY_PARTS}
    total = plot.real(device) ** 2

    # sensed voltage v = i R / (1 + R Ydd); a series source e gives i = Y[:, t] e
    y_sweep = np.array([conductance + 2j * math.pi * point * capacitance for point in frequency])
    sense = np.abs(1 + SENSE_OHM * y_sweep[:, 1, 1]) ** 2 / SENSE_OHM ** 2
    drain = sum(power[part] for part in DRAIN_PARTS) * sense
    source = power[SOURCE_PART] * sense / np.abs(y_sweep[:, 1, 2]) ** 2
    drain_series = power[DRAIN_SERIES] * sense / np.abs(y_sweep[:, 1, 1]) ** 2

    centre = int(np.argmin(np.abs(frequency - F0)))
    if abs(frequency[centre] - F0) > 0.15 * F0 or total[centre] <= 0:
        raise MeasureError(f"finger_{kind}_noise.raw has no noise near 2.44 GHz")
    gamma = float(power["id"][centre] * sense[centre] / (4 * BOLTZMANN * temperature * conductance[1, 0]))
    shares = {part: float(100 * power[part][centre] / total[centre]) for part in power}
    shares["body"] = sum(shares.pop(part) for part in BODY_PARTS)
    return Finger(conductance, capacitance, frequency, drain, source, drain_series, gamma, shares)


def read_elements(folder: Path, parts: list[tuple[str, str]],
                  ended: tuple = ()) -> dict[tuple[tuple[str, str], int], complex]:
    """Admittance of each part driven at its first end (0), and at its second (1) for ended."""
    names = {(part, 0): f"v(e{number})" for number, part in enumerate(parts)}
    names.update({(part, 1): f"v(e{number}r)" for number, part in enumerate(parts) if part in ended})
    plot = read_plot(folder / "elements.raw", list(names.values()))
    values = {}
    for key, name in names.items():
        voltage = complex(plot.vector(name)[0])
        if voltage == 0:
            raise MeasureError(f"elements.raw: {key[0][0]} shows no impedance")
        values[key] = 1 / voltage
    return values


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def agreement(nf_model: float, nf_transistor: float) -> dict[str, float]:
    """The row judges the absolute difference, so a model that reads low fails too."""
    return {"nf_model_db": nf_model, "nf_transistor_db": nf_transistor,
            "nf_error_db": abs(nf_model - nf_transistor), "nf_model_offset_db": nf_model - nf_transistor}


def stability(amplifier: Amplifier) -> tuple[np.ndarray, np.ndarray]:
    s = two_port(amplifier, SWEEP).s
    k = rollett_k(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
    delta = np.abs(determinant(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]))
    return np.asarray(k, dtype=float), delta


def q_sensitivity(amplifier: Amplifier, coil: str) -> float:
    """dNF/dQ at Q = 12, dB per unit of Q."""
    upper = noise_figure_db(amplifier.with_q(coil, COIL_Q + Q_STEP), F0)
    lower = noise_figure_db(amplifier.with_q(coil, COIL_Q - Q_STEP), F0)
    return (upper - lower) / (2 * Q_STEP)


def write_curves(folder: Path, amplifier: Amplifier, k: np.ndarray, delta: np.ndarray) -> None:
    with open(folder / "coil_q.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["q", "nf_lg_db", "nf_ls_db", "nf_ld_db"])
        for quality in Q_GRID:
            writer.writerow([f"{quality:g}"] + [f"{noise_figure_db(amplifier.with_q(coil, quality), F0):.6g}"
                                                for coil in ("lg", "ls", "ld")])

    with open(folder / "model_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "nf_db", "k", "delta"])
        for point in range(0, len(SWEEP), SWEEP_STRIDE):
            writer.writerow([f"{SWEEP[point]:.6g}", f"{noise_figure_db(amplifier, SWEEP[point]):.6g}",
                             f"{k[point]:.6g}", f"{delta[point]:.6g}"])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def check_inputs(header: Path, netlist_path: Path) -> None:
    for path, what in ((header, "header"), (netlist_path, "netlist")):
        if not path.is_file():
            raise MeasureError(f"the run's {what} {path} is missing")


def fill_values(folder: Path, header: Path, circuit: Circuit, values: dict[str, float]) -> None:
    """Plain values from the amplifier run, and each kit passive simulated alone."""
    branches = {branch.name: branch for branch in circuit.branches}
    for probe, targets in circuit.probes.items():
        for name, attribute in targets:
            setattr(branches[name], attribute, values[probe])

    parts = sorted(set(circuit.kit_parts.values()))
    if not parts:
        return
    ended = tuple(sorted({part for part, _ in circuit.kit_ends.values()}))
    run_deck(folder, "model_elements", element_deck(header, parts, ended))
    admittances = read_elements(folder, parts, ended)
    for name, part in circuit.kit_parts.items():
        if "cap_mim" in part[0]:
            branches[name].capacitance = admittances[part, 0].imag / (2 * math.pi * F0)
        else:
            branches[name].resistance = 1 / admittances[part, 0].real

    # A kit resistor's parasitic to its body sits at each end, and its series part is real.
    for name, (part, end) in circuit.kit_ends.items():
        branches[name].capacitance = admittances[part, end].imag / (2 * math.pi * F0)
    silent = {name for name in circuit.kit_ends if branches[name].capacitance == 0}
    circuit.branches[:] = [branch for branch in circuit.branches if branch.name not in silent]


def finger_models(folder: Path, header: Path, biases: dict[str, dict[str, float]],
                  geometry: dict[str, str], temperature: float) -> dict[str, Finger]:
    """One finger of each kind at the amplifier's own bias."""
    run_deck(folder, "model_finger", finger_deck(header, biases, geometry))
    return {kind: read_finger(folder, kind, temperature) for kind in FINGER_BIAS}


def model_figures(folder: Path, amplifier: Amplifier) -> dict[str, float]:
    """K, the cascode node, the coils' Q sensitivities and the input fingers, beside the noise figure."""
    k, delta = stability(amplifier)
    write_curves(folder, amplifier, k, delta)

    result = {"k_model_min": float(np.min(k)), "delta_model_max": float(np.max(delta)),
              "cx_ff": node_capacitance_ff(amplifier, STACK_ISLAND)}
    result.update({f"nf_per_q_{coil}_db": q_sensitivity(amplifier, coil) for coil in ("lg", "ls", "ld")})
    inputs = next(group.count for group in amplifier.groups if group.role == "input")
    fingers = amplifier.fingers
    result.update({"gm_input_ms": 1e3 * inputs * fingers["input"].gm,
                   "gamma_input": fingers["input"].gamma,
                   "flicker_input_pct": fingers["input"].shares["1overf"]})
    return result


def measure(folder: Path, header: Path, netlist_path: Path, temperature_c: float) -> dict[str, float]:
    check_inputs(header, netlist_path)
    temperature = temperature_c + KELVIN

    # netlist read through the deck that will run
    deck = folder / "model_amplifier.sp"
    deck.write_text(amplifier_deck(header, netlist_path, []))
    circuit = read_circuit(read_netlist(deck))

    # amplifier: operating point, element values, transistor noise at 2.44 GHz
    voltages = {"vg": f"v({CORE}.vg)", "src": "v(src)", STACK_ISLAND: f"v({CORE}.{circuit.island})",
                "drn": "v(drn)", "vcas": f"v({CORE}.vcas)"}
    printed = list(voltages.values()) + list(circuit.probes)
    control = ["op"] + [f"print {name}" for name in printed]
    control += [f"noise v(rfout) vs lin 1 {F0:g} {F0:g} 1", "setplot noise1", "print inoise_spectrum"]
    log = run_deck(folder, "model_amplifier", amplifier_deck(header, netlist_path, control))
    values = printed_values(log, printed + ["inoise_spectrum"], "model_amplifier.log")
    nf_transistor = 10 * math.log10(float(noise_factor(values["inoise_spectrum"])))

    return model_result(folder, header, circuit, values, voltages, temperature, nf_transistor)


def model_result(folder: Path, header: Path, circuit: Circuit, values: dict[str, float],
                 voltages: dict[str, str], temperature: float, nf_transistor: float) -> dict[str, float]:
    """The model at the run's bias and element values, against the transistors' noise figure."""
    fill_values(folder, header, circuit, values)
    biases = {kind: {terminal: values[voltages[net]] for terminal, net in bias.items()}
              for kind, bias in FINGER_BIAS.items()}
    fingers = finger_models(folder, header, biases, circuit.geometry, temperature)

    amplifier = Amplifier(circuit.branches, circuit.groups, fingers, temperature, circuit.coils)
    result = agreement(noise_figure_db(amplifier, F0), nf_transistor)
    result.update(model_figures(folder, amplifier))
    return result


def bench_main(bench: str, measure_run) -> int:
    """A command bench's entry: the run that signoff describes in its environment, measured."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"{bench}: {', '.join(missing)} not set, so there is no run to model", file=sys.stderr)
        return 2
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        print(f"{bench}: SIGNOFF_TEMP '{os.environ['SIGNOFF_TEMP']}' is no temperature", file=sys.stderr)
        return 2
    return print_figures(bench, lambda: measure_run(Path(os.environ["SIGNOFF_DIR"]),
                                                    Path(os.environ["SIGNOFF_HEADER"]),
                                                    Path(os.environ["SIGNOFF_NETLIST"]), temperature))


def main() -> int:
    return bench_main("model", measure)


if __name__ == "__main__":
    sys.exit(main())
