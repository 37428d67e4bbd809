# ---------------------------------------------------------------------------
# cascode_node.py  Cascode-node capacitance per pair
# ---------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

from lenkor.figures import F0
from lenkor.measure import print_figures
from lenkor.netlist import PROBES, check_islands, probe_net, read_netlist
from lenkor.spice_output import MeasureError, read_plot, run_deck

# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

ROOT              = Path(__file__).resolve().parents[1]
AMPLIFIER         = ROOT / "bench" / "amplifier.spice"


# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------

def deck_text(title: str, includes: list[Path], probe: str) -> str:
    lines = [title]
    lines += [f'.include "{path}"' for path in includes]
    lines += [
        "",
        "Vdd   vsup 0 {vdd}",
        "Iref  iref vss 20u",
        "Rref  iref vss 10meg",
        "Ren   vdd en 1k",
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
    raw = folder / "node.raw"
    raw.unlink(missing_ok=True)
    run_deck(folder, name, text)
    return capacitance_ff(raw, probe)


def measure(folder: Path, header: Path, netlist_path: Path) -> dict[str, float]:
    for path, what in ((header, "header"), (netlist_path, "netlist")):
        if not path.is_file():
            raise MeasureError(f"the run's {what} {path} is missing")
    probe = probe_net(check_islands(read_netlist(netlist_path)))

    netlist_deck = deck_text("Cascode node, run netlist", [header, netlist_path, AMPLIFIER], probe)
    schematic_deck = deck_text("Cascode node, schematic", [header, AMPLIFIER], PROBES[0])
    return {"cx_pair_ff":           simulate(folder, "node_run", netlist_deck, probe),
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
