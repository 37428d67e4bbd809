# ---------------------------------------------------------------------------
# noise_budget.py  Output noise of the amplifier by block
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from lenkor.figures import F0, RS, device_noise, frequency_grid, nearest_point, noise_factor
from lenkor.netlist import Transistor, flatten, read_netlist
from lenkor.spice_output import MeasureError, read_raw

# ngspice names a resistor's total after its path, and its parts with a
# suffix (_thermal, _1overf), so only the totals are summed.
RESISTOR_TOTAL = re.compile(r"onoise_(?:r\.)?(r.+|x.+)$")
RESISTOR_PART  = re.compile(r"_(thermal|1overf)$")
SUM_TOLERANCE  = 0.01


# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------

def _net(nets: list[str], name: str) -> bool:
    return any(net == name or net.endswith("." + name) or net.endswith("_" + name) for net in nets)


def transistor_group(gate: str) -> str:
    if _net([gate], "vg"):
        return "input devices"
    if _net([gate], "vcas"):
        return "cascode devices"
    if _net([gate], "en") or _net([gate], "enb"):
        return "power-down switches"
    return "bias devices"


def resistor_group(path: tuple[str, ...], nets: list[str]) -> str:
    first = path[0]
    if first in ("xlg", "xls", "xld"):
        return f"{first[1:].capitalize()} coil loss"
    if first == "rg":
        return "gate resistance estimate"
    if first == "rref":
        return "reference resistor of the bench"
    if first == "ren":
        return "enable resistor of the bench"
    if first == "rbond" or first.startswith("rvss"):
        return "package"
    if _net(nets, "ndec"):
        return "cascode damping"
    if _net(nets, "nbyp"):
        return "bypass damping"
    if _net(nets, "vss_byp") and _net(nets, "vss"):
        return "substrate link"
    if _net(nets, "vg"):
        return "gate feed"
    return "cascode divider and other core resistors"


def element_groups(netlist) -> tuple[list[tuple[Transistor, str]], dict[tuple[str, ...], str]]:
    """Group of every transistor, and of every resistor by its path, in the
    flattened deck."""
    transistors, resistors = [], {}
    for event in flatten(netlist, netlist.top, (), {}, 1.0, ()):
        if event[0] == "transistor":
            transistor = event[1]
            transistors.append((transistor, transistor_group(transistor.gate)))
        elif event[0] == "leaf":
            path, element, nets = event[1], event[2], event[3]
            if element.name[0] == "r" or "res_" in (element.cell or "").lower():
                resistors[path] = resistor_group(path, nets[:2])
    return transistors, resistors


def owner(name: str, groups: dict[tuple[str, ...], str]) -> str:
    """Group of the resistor that a noise total belongs to, by the longest path
    of the deck that the name starts with."""
    parts = tuple(name.split("."))
    for length in range(len(parts), 0, -1):
        if parts[:length] in groups:
            return groups[parts[:length]]
    raise MeasureError(f"noise source '{name}' belongs to no resistor of the deck")


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

def noise_budget(plot, groups, frequency: float = F0,
                 resistance: float = RS) -> tuple[float, list[tuple[str, float, float]]]:
    """Noise figure at the frequency, and each group's share of the output
    noise with the noise figure that the amplifier would have without it."""
    point = nearest_point(frequency_grid(plot), frequency, "noise budget")
    total = plot.real("onoise_spectrum")[point] ** 2
    excess = noise_factor(plot.real("inoise_spectrum")[point], resistance) - 1

    transistors, resistors = groups
    powers: dict[str, float] = {}
    for transistor, group in transistors:
        values = device_noise(plot, transistor)
        if values is None:
            raise MeasureError(f"{plot.source} has no noise vector for {transistor.noise_name}")
        powers[group] = powers.get(group, 0.0) + float(np.real(values[point])) ** 2
    for name in plot.names:
        resistor = RESISTOR_TOTAL.fullmatch(name)
        if not resistor or RESISTOR_PART.search(name):
            continue

        # A kit resistor's parts sit in its own subcircuit (x0.rbody).
        source = re.sub(r"\.x0\.r(body|head)$", "", resistor[1])
        group = owner(source, resistors)
        powers[group] = powers.get(group, 0.0) + plot.real(name)[point] ** 2

    if not powers:
        raise MeasureError("the noise plot holds no device's output noise; write it with 'write ... all'")
    summed = sum(powers.values())
    if not math.isfinite(summed) or abs(summed - total) > SUM_TOLERANCE * total:
        raise MeasureError(f"device noise sums to {summed:.4g} V^2/Hz against the output's "
                           f"{total:.4g} V^2/Hz, so a source is missing or counted twice")

    figure_db = 10 * math.log10(1 + excess)
    rows = []
    for group, power in sorted(powers.items(), key=lambda item: -item[1]):
        share = power / summed
        rows.append((group, 100 * share, 10 * math.log10(1 + excess * (1 - share))))
    return figure_db, rows


def budget_table(figure_db: float, rows: list[tuple[str, float, float]]) -> str:
    width = max(len("Source"), *(len(group) for group, _, _ in rows))
    rule = f"{'=' * width} ========= ============"
    lines = [rule, f"{'Source':<{width}} Share (%) NF without (dB)", rule]
    for group, share, without in rows:
        lines.append(f"{group:<{width}} {share:9.2f} {without:12.3f}")
    lines.append(rule)
    lines.append(f"Noise figure at {F0 / 1e9:.2f} GHz: {figure_db:.3f} dB")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Output noise of a noise run by block")
    parser.add_argument("run", type=Path, help="run folder of the noise bench (noise.raw, run.sp)")
    arguments = parser.parse_args(argv)
    try:
        plots = read_raw(arguments.run / "noise.raw")
        spectra = [plot for plot in plots if "onoise_spectrum" in plot.values]
        if not spectra:
            raise MeasureError(f"{arguments.run / 'noise.raw'} holds no noise spectrum")
        groups = element_groups(read_netlist(arguments.run / "run.sp"))
        print(budget_table(*noise_budget(spectra[0], groups)))
    except (MeasureError, OSError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
