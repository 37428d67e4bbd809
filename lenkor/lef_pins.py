# ---------------------------------------------------------------------------
# lef_pins.py  LEF abstract's pins against the subcircuit's ports
# ---------------------------------------------------------------------------
# Run as: python3 -m lenkor.lef_pins LEF NETLIST CELL

from __future__ import annotations

import sys
from pathlib import Path

from lenkor.netlist import read_netlist

# ---------------------------------------------------------------------------
# LEF reading
# ---------------------------------------------------------------------------

class LefError(Exception):
    """The LEF cannot be read, or its pins are not the subcircuit's ports."""


def macro_pins(text: str, cell: str) -> list[str]:
    """Pins of the macro named cell, in the order written, each with its shapes."""
    pins: list[str] = []
    shapes: dict[str, int] = {}
    macro = None
    pin = None
    found = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == "MACRO":
            if len(words) < 2:
                raise LefError(f"line {number}: MACRO without a name")
            macro = words[1]
            found = found or macro == cell
        elif macro != cell:
            continue
        elif keyword == "PIN":
            if len(words) < 2:
                raise LefError(f"line {number}: PIN without a name")
            pin = words[1]
            pins.append(pin)
            shapes.setdefault(pin, 0)
        elif keyword in ("RECT", "POLYGON") and pin is not None:
            shapes[pin] += 1
        elif keyword == "END" and len(words) > 1:
            if words[1] == pin:
                pin = None
            elif words[1] == cell:
                macro = None
    if not found:
        raise LefError(f"no MACRO {cell}")
    if macro == cell or pin is not None:
        raise LefError(f"MACRO {cell} is not closed")
    bare = [name for name in pins if shapes[name] == 0]
    if bare:
        raise LefError(f"pins without a shape: {' '.join(bare)}")
    return pins


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def check(lef: Path, netlist: Path, cell: str) -> list[str]:
    """The LEF's pins, which must be exactly the .subckt line's ports in its order."""
    for path in (lef, netlist):
        if not path.is_file():
            raise LefError(f"{path} is missing")
    subcircuits = read_netlist(netlist).subcircuits
    if cell not in subcircuits:
        raise LefError(f"{netlist} has no .subckt {cell}")
    ports = subcircuits[cell].ports
    pins = macro_pins(lef.read_text(), cell)

    repeated = sorted({name for name in pins if pins.count(name) > 1})
    extra = [name for name in pins if name not in ports]
    missing = [name for name in ports if name not in pins]
    problems = []
    if repeated:
        problems.append(f"repeated pins {' '.join(repeated)}")
    if extra:
        problems.append(f"pins that are no port {' '.join(extra)}")
    if missing:
        problems.append(f"ports with no pin {' '.join(missing)}")
    if not problems and pins != ports:
        problems.append(f"pins in the order {' '.join(pins)}, ports in the order {' '.join(ports)}")
    if problems:
        raise LefError(f"{lef}: " + "; ".join(problems))
    return pins


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("lef_pins: give LEF NETLIST CELL", file=sys.stderr)
        return 2
    lef, netlist, cell = argv
    try:
        pins = check(Path(lef), Path(netlist), cell)
    except LefError as error:
        print(f"lef_pins: {error}", file=sys.stderr)
        return 1
    print(f"{cell} pins = {len(pins)}, the ports of {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
