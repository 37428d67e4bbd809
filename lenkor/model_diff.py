# ---------------------------------------------------------------------------
# model_diff.py  Differential half circuit of the small-signal model
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lenkor import model
from lenkor.figures import F0, RS_DIFF, noise_factor
from lenkor.model import GROUND, STACK_ISLAND, Branch, Circuit, FingerGroup
from lenkor.netlist import (DIFF_HALF_PAIRS, DIFF_PROBES, Island, Netlist, check_diff_islands, flatten,
                            probe_net, read_netlist)
from lenkor.spice_output import MeasureError, run_deck

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

ROOT        = Path(__file__).resolve().parents[1]
AMPLIFIER   = ROOT / "bench" / "amplifier_diff.spice"
NOISE_BENCH = ROOT / "bench" / "noise_diff.spice"

CORE        = "xcore"
VCAS        = f"{CORE}.vcas"

# half-circuit node: net of half p, its image in half n
HALF_NETS = {
    "rfin":  ("rfinp", "rfinn"),
    "ng":    ("ngp", "ngn"),
    "rfi":   ("inp", "inn"),
    "src":   ("srcp", "srcn"),
    "drn":   ("drnp", "drnn"),
    "rfout": ("rfoutp", "rfoutn"),
    "vg":    (f"{CORE}.vgp", f"{CORE}.vgn"),
    "sn":    (f"{CORE}.snp", f"{CORE}.snn"),
}

# Nets both halves share, and the nodes that the bench's sources drive.
# Each is a virtual ground in the differential mode.
SHARED = {
    "0", "vsup", "vbond", "vdd", "ctap", "iref",
    "en", "vss", "nvss", "vss_cas", "nvss_cas", "vss_out", "nvss_out",
    "vss_byp", "nvss_byp", "vss_src", "nvss_src",
    VCAS, f"{CORE}.vb", f"{CORE}.nbyp",
    f"{CORE}.xcas.ndec", f"{CORE}.xcas_ndec",
    f"{CORE}.xcas.nlow1", f"{CORE}.xcas_nlow1",
    f"{CORE}.xcas.nlow2", f"{CORE}.xcas_nlow2",
}
SOURCES = {"emf", "emfp", "emfn"}

ISLAND_SIDE = {"vgp": "p", "vgn": "n", "vb": "shared"}
PORTS       = {"rsp": model.SOURCE_PORT, "rlp": model.LOAD_PORT}
COILS       = {"lg": "xlgp", "ls": "xlsp", "ld": "xldp"}


# ---------------------------------------------------------------------------
# Halves
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Place:
    side: str                              # p, n or shared
    node: str                              # half-circuit node, ground for a shared net


class Halves:
    """Where each net of the differential netlist lands in the half circuit."""

    def __init__(self, half_nets: dict[str, tuple[str, str]], shared: set[str]):
        self.places: dict[str, Place] = {}
        for node, (positive, negative) in half_nets.items():
            self.places[positive] = Place("p", node)
            self.places[negative] = Place("n", node)
        for net in shared:
            self.places[net] = Place("shared", GROUND)

    def add_islands(self, found: list[Island]) -> None:
        for island in found:
            side = ISLAND_SIDE[island.input_gate]
            node = GROUND if side == "shared" else STACK_ISLAND
            self.places[f"{CORE}.{island.net}"] = Place(side, node)

    def add_unlabelled(self, netlist: Netlist) -> None:
        """Nets under position names that reach only shared nets through resistors and
        transistors, such as the joints of a divider split differently in the drawing,
        are shared too."""
        links: dict[str, set[str]] = {}
        for event in flatten(netlist, netlist.top, (), {}, 1.0, ()):
            if event[0] == "transistor":
                nets = [event[1].gate, event[1].drain, event[1].source, event[1].bulk]
            elif event[0] == "leaf" and event[2].name[0] != "c" and "cap_mim" not in event[2].cell:
                nets = event[3]
            else:
                continue
            for net in nets:
                links.setdefault(net, set()).update(other for other in nets if other != net)

        unplaced = {net for net in links if net not in self.places}
        changed = True
        while changed:
            changed = False
            for net in sorted(unplaced):
                reached = links[net] - {net}
                if all(other in unplaced or self.places[other].side == "shared" for other in reached) \
                        and any(other not in unplaced for other in reached):
                    self.places[net] = Place("shared", GROUND)
                    unplaced.discard(net)
                    changed = True

    def place(self, net: str, where: str = "") -> Place:
        if net not in self.places:
            raise MeasureError(f"{where + ': ' if where else ''}net {net} is in neither half and is no "
                               f"shared net, so the half circuit has no place for it")
        return self.places[net]


@dataclass
class Fold:
    """Branches of half p, elements of half n and shared elements dropped."""
    branches: list[Branch] = field(default_factory=list)
    transistors: list[tuple] = field(default_factory=list)     # (Transistor, Element, g, d, s places)
    coils: dict[str, str] = field(default_factory=dict)
    probes: dict[str, list[tuple[str, str]]] = field(default_factory=dict)
    kit_parts: dict[str, tuple[str, str]] = field(default_factory=dict)
    kit_ends: dict[str, tuple[tuple[str, str], int]] = field(default_factory=dict)


def fold_branch(name: str, kind: str, one: Place, two: Place) -> list[tuple[str, str, str, float]]:
    """The half circuit's branches for one two-terminal element, as (name, a, b, admittance factor).

    An element between a net of half p and its image in half n sees twice
    the half's voltage, so its admittance doubles to ground. Between a net of
    half p and the image of another, it couples the two half nodes with the
    sign reversed, which only a capacitor may do here."""
    sides = {one.side, two.side}
    if "p" not in sides:
        return []
    if "n" not in sides:
        if one.node == two.node:
            return []
        return [(name, one.node, two.node, 1.0)]

    positive, negative = (one, two) if one.side == "p" else (two, one)
    if positive.node == negative.node:
        return [(name, positive.node, GROUND, 2.0)]
    if kind != "c":
        raise MeasureError(f"{name} joins {positive.node} of half p to the image of {negative.node} in "
                           f"half n, which the half circuit takes only for a capacitor")
    # With its mirror image this sums to [[C, C], [C, C]] over the two nodes.
    return [(f"{name}#p", positive.node, GROUND, 1.0), (f"{name}#n", negative.node, GROUND, 1.0),
            (f"{name}#pn", positive.node, negative.node, -0.5)]


def fold_resistor_ends(folded: Fold, name: str, part: tuple[str, str], nets: list[str],
                       halves: Halves, where: str) -> None:
    """The parasitic capacitance at each end of a kit resistor, to its body."""
    if len(nets) != 3:
        raise MeasureError(f"{where}: resistor {name} has {len(nets)} nodes, expected two ends and a body")
    body = halves.place(nets[2], where)
    for end in (0, 1):
        for piece, a, b, scale in fold_branch(f"{name}#end{end}", "c", halves.place(nets[end], where), body):
            folded.kit_ends[piece] = (part, end)
            folded.branches.append(Branch(piece, a, b, scale=scale))


def fold(netlist: Netlist, halves: Halves, ports: dict[str, str] = PORTS) -> Fold:
    """Half p of the netlist with every shared net on ground and the p-n elements folded in."""
    folded = Fold()
    coil_parts: dict[tuple[str, ...], dict] = {}

    for event in flatten(netlist, netlist.top, (), {}, 1.0, ()):
        if event[0] == "instance":
            if event[2] == "coil":
                coil_parts[event[1]] = {}
            continue

        # transistors: half p's alone, n's and the shared bias dropped
        if event[0] == "transistor":
            device, element = event[1], event[2]
            where = device.where
            gate, drain, source, bulk = (halves.place(net, where) for net in
                                         (device.gate, device.drain, device.source, device.bulk))
            sides = {gate.side, drain.side, source.side}
            if bulk.side != "shared":
                raise MeasureError(f"{where}: transistor {'.'.join(device.path)} has its bulk on "
                                   f"{device.bulk}, which is no shared net")
            if "p" in sides and "n" in sides:
                raise MeasureError(f"{where}: transistor {'.'.join(device.path)} spans both halves")
            if "p" in sides:
                folded.transistors.append((device, element, gate, drain, source))
            continue

        # passives
        path, element, nets = event[1], event[2], event[3]
        kind = element.name[0]
        if kind in "vie":
            continue
        if path[:-1] in coil_parts:
            coil_parts[path[:-1]][kind] = (nets[:2], path)
            continue
        if len(nets) < 2:
            raise MeasureError(f"{element.where}: {element.name} has fewer than two nodes")
        name = ports.get(".".join(path), ".".join(path))
        is_kit = kind == "x" and element.cell.startswith(("sky130_fd_pr__cap_mim", "sky130_fd_pr__res_"))
        if is_kit:
            kind = "c" if "cap_mim" in element.cell else "r"
        pieces = fold_branch(name, kind, halves.place(nets[0], element.where),
                             halves.place(nets[1], element.where))
        if is_kit:
            part = (element.cell, " ".join(f"{key}={value}" for key, value in sorted(element.params.items())))
            for piece, a, b, scale in pieces:
                folded.kit_parts[piece] = part
                folded.branches.append(Branch(piece, a, b, scale=scale))
            if kind == "r":
                fold_resistor_ends(folded, name, part, nets, halves, element.where)
        elif kind in "rlc":
            probe, attribute = model.value_probe(path)
            noisy = element.params.get("noisy", "1").lower() not in ("0", "false")
            for piece, a, b, scale in pieces:
                folded.probes.setdefault(probe, []).append((piece, attribute))
                folded.branches.append(Branch(piece, a, b, noisy=noisy, scale=scale))
        elif pieces:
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
        pieces = fold_branch(name, "l", halves.place(ends[0], name), halves.place(ends[1], name))
        for piece, a, b, scale in pieces:
            for kind in ("l", "r"):
                probe, attribute = model.value_probe(parts[kind][1])
                folded.probes.setdefault(probe, []).append((piece, attribute))
            folded.branches.append(Branch(piece, a, b, scale=scale))
            folded.coils[name] = piece
    return folded


# ---------------------------------------------------------------------------
# Half circuit of the amplifier
# ---------------------------------------------------------------------------

# finger roles of half p: gate, own terminal taken as drain, other diffusion
HALF_ROLES = {
    "input":   ("vg", STACK_ISLAND, "src"),
    "cascode": (GROUND, "drn", STACK_ISLAND),
}


def read_half_circuit(netlist: Netlist) -> Circuit:
    found = check_diff_islands(netlist)
    halves = Halves(HALF_NETS, SHARED | SOURCES)
    halves.add_islands(found)
    halves.add_unlabelled(netlist)
    folded = fold(netlist, halves)

    groups = {role: FingerGroup(role, 0, *nodes) for role, nodes in HALF_ROLES.items()}
    fingers = {role: [] for role in HALF_ROLES}
    for device, element, gate, drain, source in folded.transistors:
        for role, (role_gate, own, other) in HALF_ROLES.items():
            on_vcas = device.gate == VCAS
            if gate.node == role_gate and (role_gate != GROUND or on_vcas) \
                    and {drain.node, source.node} == {own, other}:
                break
        else:
            raise MeasureError(f"{device.where}: transistor {'.'.join(device.path)} with gate on {device.gate} "
                               f"and diffusions on {device.drain} and {device.source} is no finger of half p")
        groups[role].count += 1
        fingers[role].append((element, drain.node == STACK_ISLAND))

    for role, group in groups.items():
        if group.count != DIFF_HALF_PAIRS:
            raise MeasureError(f"half p has {group.count} {role} fingers, expected {DIFF_HALF_PAIRS}")
    names = {branch.name for branch in folded.branches}
    for port in PORTS.values():
        if port not in names:
            raise MeasureError(f"the half circuit has no port resistor {port}")
    coils = {}
    for coil, owner in COILS.items():
        if owner not in folded.coils:
            raise MeasureError(f"the half circuit has no coil {owner}")
        coils[coil] = folded.coils[owner]

    stack = [island for island in found if island.input_gate == "vgp"]
    return Circuit(folded.branches, list(groups.values()), coils, folded.probes, folded.kit_parts,
                   probe_net(found, DIFF_PROBES), model.finger_geometry(fingers, stack), folded.kit_ends)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def transistor_nf_db(log: str) -> float:
    """Differential noise figure of the transistors' run, 100 ohm at 290 K."""
    inoise = model.printed_values(log, ["inoise_spectrum"], "model_diff_amplifier.log")["inoise_spectrum"]
    if inoise <= 0:
        raise MeasureError(f"model_diff_amplifier.log: inoise_spectrum is {inoise:g}")
    return 10 * math.log10(float(noise_factor(inoise, RS_DIFF)))


def amplifier_deck(header: Path, netlist_path: Path, control: list[str]) -> str:
    text = model.amplifier_deck(header, netlist_path, control, AMPLIFIER, NOISE_BENCH)
    return text.replace("Model, amplifier noise", "Model, differential amplifier noise", 1)


def measure(folder: Path, header: Path, netlist_path: Path, temperature_c: float) -> dict[str, float]:
    model.check_inputs(header, netlist_path)
    temperature = temperature_c + model.KELVIN

    # netlist read through the deck that will run
    deck = folder / "model_diff_amplifier.sp"
    deck.write_text(amplifier_deck(header, netlist_path, []))
    circuit = read_half_circuit(read_netlist(deck))

    # whole amplifier: operating point, element values, transistor noise at 2.44 GHz
    voltages = {"vg": f"v({CORE}.vgp)", "src": "v(srcp)", STACK_ISLAND: f"v({CORE}.{circuit.island})",
                "drn": "v(drnp)", "vcas": f"v({VCAS})"}
    printed = list(voltages.values()) + list(circuit.probes)
    control = ["op"] + [f"print {name}" for name in printed]
    control += [f"noise v(rfoutp,rfoutn) vs lin 1 {F0:g} {F0:g} 1", "setplot noise1", "print inoise_spectrum"]
    log = run_deck(folder, "model_diff_amplifier", amplifier_deck(header, netlist_path, control))
    values = model.printed_values(log, printed, "model_diff_amplifier.log")
    nf_transistor = transistor_nf_db(log)

    # half p at its own bias
    return model.model_result(folder, header, circuit, values, voltages, temperature, nf_transistor)


def main() -> int:
    return model.bench_main("model_diff", measure)


if __name__ == "__main__":
    sys.exit(main())
