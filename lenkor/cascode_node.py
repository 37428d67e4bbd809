# ---------------------------------------------------------------------------
# cascode_node.py  Cascode-node islands and capacitance per pair
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from lenkor.measure import (CORE_CELL, F0, MeasureError, Netlist, flatten, print_figures,
                            read_netlist, read_plot, spice_number)

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

ROOT              = Path(__file__).resolve().parents[1]
AMPLIFIER         = ROOT / "bench" / "amplifier.spice"

ISLAND_AREA_UM2   = 2.5 * 0.21
ISLAND_EDGE_UM    = 2 * 0.21
ISLAND_TOLERANCE  = 0.10
STACK_ISLANDS     = 128
REPLICA_ISLANDS   = 8

INPUT_GATES       = {"vg", "xbias.vb", "xbias_vb"}
CASCODE_GATES     = {"vcas"}
PROBES            = ("xstack.x1.x", "xstack_x1_x")
SIMULATOR_ERROR   = re.compile(r"(?im)^\s*(error\b|fatal\b|.*simulation\(s\) aborted|"
                               r".*timestep too small|.*unable to open input file)")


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


# ---------------------------------------------------------------------------
# Island check
# ---------------------------------------------------------------------------

def _geometry(terminal: Terminal, key: str, to_um: float) -> float:
    """Area in um2 or perimeter in um. Values below 1e-3, or with a suffix, are in metres."""
    if key not in terminal.params:
        return 0.0
    number, suffix = spice_number(terminal.params[key], f"{key} of {terminal.device}")
    if suffix or number < 1e-3:
        return number * to_um
    return number


def islands(netlist: Netlist) -> list[Island]:
    """Nets joining one input finger's diffusion to one cascode finger's and touching nothing else."""
    if CORE_CELL not in netlist.subcircuits:
        raise MeasureError(f"netlist defines no subcircuit {CORE_CELL}")
    ports = set(netlist.subcircuits[CORE_CELL].ports)

    touches: dict[str, list[Terminal | None]] = {}
    for event in flatten(netlist, netlist.subcircuits[CORE_CELL].elements, (), {port: port for port in ports},
                         1.0, (CORE_CELL,)):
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
        inputs = [terminal for terminal in terminals if terminal.gate in INPUT_GATES]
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


def probe_net(found: list[Island]) -> str:
    nets = {island.net for island in found}
    for probe in PROBES:
        if probe in nets:
            return probe
    raise MeasureError(f"no island is named {' or '.join(PROBES)}, so the labelled island "
                       f"of the first pair cannot be probed")


# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------

def deck_text(title: str, includes: list[Path], probe: str) -> str:
    lines = [title]
    lines += [f'.include "{path}"' for path in includes]
    lines += [
        "",
        "Vdd   vsup 0 {vdd}",
        "Lbond vsup vbond 1n",
        "Rbond vbond vdd 0.2",
        "Iref  iref 0 20u",
        "Rref  iref 0 10meg",
        "Rs    rfin  0 50",
        "Rl    rfout 0 50",
        "Cpin  rfin  0 100f",
        "Cpout rfout 0 100f",
        f"Iinj  0 xcore.{probe} dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"ac lin 1 {F0:g} {F0:g}",
        f"write node.raw v(xcore.{probe})",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitance_ff(raw: Path, probe: str) -> float:
    """Node capacitance from the imaginary part of the admittance seen by a 1 A injection."""
    plot = read_plot(raw, ["frequency", f"xcore.{probe}"])
    frequency = plot.real("frequency")
    voltage = plot.vector(f"xcore.{probe}")
    if frequency.size != 1 or abs(frequency[0] - F0) > 1e3:
        raise MeasureError(f"{raw}: expected one point at {F0 / 1e9:g} GHz")
    if voltage[0] == 0:
        raise MeasureError(f"{raw}: the node does not move under the injected current")
    admittance = 1 / complex(voltage[0])
    return admittance.imag / (2 * math.pi * F0) * 1e15


def simulate(folder: Path, name: str, text: str, probe: str) -> float:
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    raw = folder / "node.raw"
    raw.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = SIMULATOR_ERROR.findall(result.stdout + result.stderr)
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}), see {name}.log")
    return capacitance_ff(raw, probe)


def measure(folder: Path, header: Path, netlist_path: Path) -> dict[str, float]:
    for path, what in ((header, "header"), (netlist_path, "netlist")):
        if not path.is_file():
            raise MeasureError(f"the run's {what} {path} is missing")
    probe = probe_net(check_islands(read_netlist(netlist_path)))

    run_deck = deck_text("Cascode node, run netlist", [header, netlist_path, AMPLIFIER], probe)
    schematic_deck = deck_text("Cascode node, schematic", [header, AMPLIFIER], PROBES[0])
    return {"cx_pair_ff":           simulate(folder, "node_run", run_deck, probe),
            "cx_pair_schematic_ff": simulate(folder, "node_schematic", schematic_deck, PROBES[0])}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main() -> int:
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"cascode node: {', '.join(missing)} not set, so there is no run to measure", file=sys.stderr)
        return 2

    return print_figures("cascode node", lambda: measure(Path(os.environ["SIGNOFF_DIR"]),
                                                        Path(os.environ["SIGNOFF_HEADER"]),
                                                        Path(os.environ["SIGNOFF_NETLIST"])))


if __name__ == "__main__":
    sys.exit(main())
