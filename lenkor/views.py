# ---------------------------------------------------------------------------
# views.py  xschem benches held to the extraction and the sp bench
# ---------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from lenkor.figures import FOUR_PORT, sp_diff_figures, sp_figures
from lenkor.netlist import read_netlist
from lenkor.runner import ROOT, RunError, read_post, relative, run_cells
from lenkor.spice_output import MeasureError, Plot, read_plot

TOLERANCE_DB   = 0.1
CORNER         = "tt"
XSCHEMRC       = ROOT / "xschem" / "xschemrc"
XSCHEM_SECONDS = 60
SPICE_SECONDS  = 600
SIGNOFF_SECONDS = 1200

PIN      = re.compile(r"^B 5 (?:\S+ ){4}\{(?:[^}]*\s)?name=(\S+?)[\s}]")
INCLUDE  = re.compile(r"^\.include\s+(\S+)", re.I)


class ViewError(Exception):
    pass


@dataclass(frozen=True)
class View:
    name: str
    schematic: str
    symbol: str
    cell: str
    config: str
    bench: str
    figure: str
    vectors: tuple[str, ...]
    figures: Callable[[Plot], dict[str, float]]

    @property
    def extracted(self) -> Path:
        return ROOT / "build" / "extracted" / f"{self.cell}.spice"


VIEWS = {
    "lna_sp": View("lna_sp", "xschem/lna_sp.sch", "xschem/lna_core.sym", "lna_core",
                   "signoff/lenkor.toml", "sp", "s21_2g44_db",
                   ("frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"), sp_figures),
    "lna_diff_sp": View("lna_diff_sp", "xschem/lna_diff_sp.sch", "xschem/lna_diff_core.sym", "lna_diff_core",
                        "signoff/lenkor_diff.toml", "sp_diff", "sdd21_2g44_db",
                        ("frequency", *FOUR_PORT), sp_diff_figures),
}


# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

def symbol_pins(path: Path) -> list[str]:
    """A symbol's pins in the order that xschem netlists them."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{relative(path)} is missing")
    pins = [match[1] for match in map(PIN.match, path.read_text().splitlines()) if match]
    if not pins:
        raise ViewError(f"{relative(path)} has no pin")
    return pins


def subckt_ports(path: Path, cell: str) -> list[str]:
    """The ports of a .subckt line and its continuation lines."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{relative(path)} is missing, run make extract")
    try:
        found = read_netlist(path).subcircuits.get(cell.lower())
    except MeasureError as error:
        raise ViewError(f"{relative(path)}: {error}") from None
    if found is None:
        raise ViewError(f"{relative(path)} has no .subckt {cell}")
    if not found.ports:
        raise ViewError(f"{relative(path)}: .subckt {cell} has no port")
    return found.ports


def check_pins(symbol: list[str], ports: list[str], what: str) -> None:
    if symbol == ports:
        return
    for index, (pin, port) in enumerate(zip(symbol, ports), start=1):
        if pin != port:
            raise ViewError(f"{what}: pin {index} is {pin} on the symbol and {port} on the .subckt line")
    raise ViewError(f"{what}: the symbol has {len(symbol)} pins and the .subckt line {len(ports)} ports")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def netlist(schematic: Path, folder: Path, name: str) -> Path:
    """The schematic netlisted by xschem in batch, with an empty HOME."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise ViewError(f"{relative(schematic)} is missing")
    if not XSCHEMRC.is_file():
        raise ViewError(f"{relative(XSCHEMRC)} is missing")
    if shutil.which("xschem") is None:
        raise ViewError("xschem is not on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{name}.spice"
    target.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory() as home:
        environment = {**os.environ, "HOME": home}
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "-o", str(folder),
                   "--netlist_filename", target.name, str(schematic)]
        try:
            result = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True, timeout=XSCHEM_SECONDS)
        except subprocess.TimeoutExpired:
            raise ViewError(f"xschem did not netlist {relative(schematic)} in {XSCHEM_SECONDS} s") from None
    (folder / "xschem.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ViewError(f"xschem exited with {result.returncode} on {relative(schematic)}, "
                        f"see {relative(folder / 'xschem.log')}")
    if not target.is_file():
        raise ViewError(f"xschem wrote no {relative(target)}")
    return target


def check_netlist(path: Path, view: View, pins: list[str]) -> None:
    """The core's instance has a node for every pin and its definition is the extraction."""
    lines = Path(path).read_text(errors="replace").splitlines()
    instances = [line.split() for line in lines
                 if line[:1].lower() == "x" and line.split()[-1].lower() == view.cell.lower()]
    if len(instances) != 1:
        raise ViewError(f"{relative(path)} holds {len(instances)} instances of {view.cell}, not one")
    nodes = instances[0][1:-1]
    if len(nodes) != len(pins):
        raise ViewError(f"{relative(path)}: {instances[0][0]} has {len(nodes)} nodes for {len(pins)} pins")

    included = [Path(match[1]) for match in map(INCLUDE.match, lines) if match]
    if not any(path.resolve() == view.extracted.resolve() for path in included if path.is_absolute()):
        raise ViewError(f"{relative(path)} does not include {relative(view.extracted)}")
    defined = [line for line in lines if line.split()[:2] == [".subckt", view.cell]]
    if defined:
        raise ViewError(f"{relative(path)} defines {view.cell} itself rather than including the extraction")


def simulate(deck: Path, view: View) -> float:
    """The bench's figure from an ngspice run of the netlist, in its own folder."""
    raw = deck.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    try:
        with log.open("w") as stream:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=SPICE_SECONDS).returncode
    except subprocess.TimeoutExpired:
        raise ViewError(f"ngspice did not finish {relative(deck)} in {SPICE_SECONDS} s") from None
    except OSError as error:
        raise ViewError(f"ngspice: {error}") from None
    if status != 0:
        raise ViewError(f"ngspice exited with {status} on {relative(deck)}, see {relative(log)}")
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if line.lower().startswith("error")]
    if errors:
        raise ViewError(f"ngspice reported '{errors[0][:80]}' on {relative(deck)}, see {relative(log)}")
    if not raw.is_file():
        raise ViewError(f"ngspice wrote no {relative(raw)}, see {relative(log)}")
    try:
        return view.figures(read_plot(raw, list(view.vectors)))[view.figure]
    except MeasureError as error:
        raise ViewError(f"{relative(raw)}: {error}") from None


# ---------------------------------------------------------------------------
# Reference from signoff sim
# ---------------------------------------------------------------------------

def run_signoff(view: View, out: Path, cores: int) -> None:
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", "-j", str(cores), "--out", relative(out), view.config, view.bench,
               "--corner", CORNER]
    log = out.parent / f"{out.name}.log"
    try:
        with log.open("w") as stream:
            stream.write(f"$ {' '.join(command)}\n")
            stream.flush()
            subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stream,
                           stderr=subprocess.STDOUT, timeout=SIGNOFF_SECONDS)
    except subprocess.TimeoutExpired:
        raise ViewError(f"signoff sim {view.bench} did not finish in {SIGNOFF_SECONDS} s") from None
    except OSError as error:
        raise ViewError(f"signoff: {error}") from None


def reference(view: View, out: Path) -> tuple[float, list[str]]:
    """The bench's figure that signoff sim's post printed at tt, and the post's complaints.

    A row missed elsewhere in the run leaves the figure valid, so the exit
    status of signoff sim is not read. The run must have simulated the
    extracted core.
    """
    folder = Path(out) / "spec" / view.bench / CORNER
    if not folder.is_dir():
        raise ViewError(f"{relative(folder)} is missing, so the {view.bench} bench never ran at {CORNER}")
    try:
        source = run_cells(folder).sources.get(view.cell, "")
    except RunError as error:
        raise ViewError(str(error)) from None
    if not source.startswith("extracted"):
        raise ViewError(f"{relative(folder / 'cells.spice')} gives {view.cell} {source or 'not at all'}, "
                        "not extracted")

    post = folder / "post.log"
    if not post.is_file():
        raise ViewError(f"{relative(post)} is missing, so the post script never ran")
    figures, complaints = read_post(post)
    if view.figure not in figures:
        raise ViewError(f"{relative(post)} gives no {view.figure}")
    try:
        return float(figures[view.figure]), complaints
    except ValueError:
        raise ViewError(f"{relative(post)} gives {view.figure} as '{figures[view.figure]}'") from None


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

@dataclass
class Agreement:
    view: View
    pins: int
    schematic_db: float
    bench_db: float
    complaints: list[str]

    @property
    def difference_db(self) -> float:
        return self.schematic_db - self.bench_db

    @property
    def agrees(self) -> bool:
        return abs(self.difference_db) <= TOLERANCE_DB


def check_view(view: View, folder: Path, cores: int = 1, signoff_run: Path | None = None) -> Agreement:
    """One view netlisted, held to the extraction and simulated against the bench."""
    pins = symbol_pins(ROOT / view.symbol)
    check_pins(pins, subckt_ports(view.extracted, view.cell),
               f"{view.symbol} against {relative(view.extracted)}")

    if folder.exists():
        shutil.rmtree(folder)
    deck = netlist(ROOT / view.schematic, folder, view.name)
    check_netlist(deck, view, pins)
    schematic_db = simulate(deck, view)

    if signoff_run is None:
        signoff_run = folder / "signoff"
        run_signoff(view, signoff_run, cores)
    bench_db, complaints = reference(view, signoff_run)
    return Agreement(view, len(pins), schematic_db, bench_db, complaints)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lenkor.views",
                                     description="Netlist the xschem benches and hold them to the sp benches.")
    parser.add_argument("views", nargs="*", help=f"views to check (default: {' '.join(VIEWS)})")
    parser.add_argument("-j", dest="cores", type=int, default=1, help="cores of each signoff sim call")
    parser.add_argument("--out", default="build/views", help="folder of the runs")
    arguments = parser.parse_args(argv)

    unknown = [name for name in arguments.views if name not in VIEWS]
    if unknown:
        parser.error(f"no view {', '.join(unknown)}")

    failed = False
    for name in arguments.views or list(VIEWS):
        view = VIEWS[name]
        try:
            found = check_view(view, ROOT / arguments.out / name, arguments.cores)
        except ViewError as error:
            print(f"views {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name}: {found.pins} pins of {view.symbol} match .subckt {view.cell} of "
              f"{relative(view.extracted)}")
        for complaint in found.complaints:
            print(f"{name}: note, the {view.bench} bench's post also printed '{complaint}'")
        verdict = "agree" if found.agrees else "disagree"
        print(f"{name}: {view.figure} at {CORNER} {found.schematic_db:.4f} dB from the schematic, "
              f"{found.bench_db:.4f} dB from signoff sim {view.bench}, {verdict} "
              f"({found.difference_db:+.4f} dB, tolerance {TOLERANCE_DB:g} dB)")
        failed = failed or not found.agrees
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
