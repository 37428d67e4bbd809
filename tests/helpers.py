# ---------------------------------------------------------------------------
# helpers.py  Raw files, ngspice and command-line runs for tests
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def raw_text(vectors: dict, plotname: str = "Test Plot") -> str:
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])

    def number(value):
        if is_complex:
            value = complex(value)
            return f"{value.real:.15e},{value.imag:.15e}"
        return f"{float(value):.15e}"

    lines = [
        "Title: * lenkor test data",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{number(columns[0][point])}")
        lines += [f"\t{number(column[point])}" for column in columns[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def write_raw(path, vectors: dict, plotname: str = "Test Plot") -> Path:
    path = Path(path)
    path.write_text(raw_text(vectors, plotname))
    return path


# ---------------------------------------------------------------------------
# S-parameter runs
# ---------------------------------------------------------------------------

SP_GRID = np.linspace(0.1e9, 40e9, 3991)

# stable: S11 = 0.3, S12 = 0.1, S21 = 2j, S22 = -0.4
#   Delta = 0.3 * -0.4 - 0.1 * 2j = -0.12 - 0.2j
#   |Delta|^2 = 0.0144 + 0.04 = 0.0544, |Delta| = 0.233238075794
#   K = (1 - 0.09 - 0.16 + 0.0544) / (2 * 0.1 * 2) = 0.8044 / 0.4 = 2.011
STABLE       = (0.3, 0.1, 2j, -0.4)
STABLE_K     = 2.011
STABLE_DELTA = 0.233238075794

# unstable: S11 = 0.9, S12 = 0.2, S21 = 3, S22 = 0.5j
#   Delta = 0.9 * 0.5j - 0.2 * 3 = -0.6 + 0.45j
#   |Delta|^2 = 0.36 + 0.2025 = 0.5625, |Delta| = 0.75
#   K = (1 - 0.81 - 0.25 + 0.5625) / (2 * 0.2 * 3) = 0.5025 / 1.2 = 0.41875
UNSTABLE       = (0.9, 0.2, 3.0, 0.5j)
UNSTABLE_K     = 0.41875
UNSTABLE_DELTA = 0.75

# low margin, still stable: S11 = 0.5j, S12 = 0.1, S21 = 2.5, S22 = 0.6j
#   Delta = 0.5j * 0.6j - 0.1 * 2.5 = -0.3 - 0.25 = -0.55, |Delta| = 0.55
#   K = (1 - 0.25 - 0.36 + 0.3025) / (2 * 0.1 * 2.5) = 0.6925 / 0.5 = 1.385
LOW_MARGIN       = (0.5j, 0.1, 2.5, 0.6j)
LOW_MARGIN_K     = 1.385
LOW_MARGIN_DELTA = 0.55

# active output: S11 = 0.3, S12 = 0.02, S21 = 0.5, S22 = 1.004
#   Delta = 0.3 * 1.004 - 0.02 * 0.5 = 0.3012 - 0.01 = 0.2912, |Delta|^2 = 0.08479744
#   K = (1 - 0.09 - 1.008016 + 0.08479744) / (2 * 0.02 * 0.5) = -0.01321856 / 0.02 = -0.660928
ACTIVE_OUTPUT       = (0.3, 0.02, 0.5, 1.004)
ACTIVE_OUTPUT_K     = -0.660928
ACTIVE_OUTPUT_DELTA = 0.2912


def sp_vectors(frequency, s11, s12, s21, s22):
    size = len(frequency)
    return {"frequency": np.asarray(frequency, dtype=complex),
            **{name: np.broadcast_to(np.asarray(value, dtype=complex), (size,))
               for name, value in (("s_1_1", s11), ("s_1_2", s12), ("s_2_1", s21), ("s_2_2", s22))}}


def write_sp(folder, frequency, *two_port, netlist=None):
    """A two-port raw file and, for the sp bench's post, which reads the wiring from the
    run's deck, a netlist beside it."""
    if netlist is not None:
        for part in ("run.sp", "cells.spice"):
            shutil.copy(Path(netlist) / part, Path(folder) / part)
    return write_raw(folder / "sp.raw", sp_vectors(frequency, *two_port), "SP Analysis")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_ngspice(folder, deck_name="run.sp"):
    # A missing simulator must fail the test, never skip it.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result


def run_measure(bench, folder=None, signoff_dir=None, environment=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, "-m", "lenkor.measure", bench]
    if folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def parse_figures(stdout: str) -> dict:
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"stray output line {line!r}"
        figures[match[1]] = float(match[2])
    return figures


# ---------------------------------------------------------------------------
# Four-port runs
# ---------------------------------------------------------------------------

# single-ended ports rfinp 1, rfinn 2, rfoutp 3, rfoutn 4 to modes d1, d2, c1, c2
MIXED_MODE = np.array([[1, -1, 0, 0],
                       [0, 0, 1, -1],
                       [1, 1, 0, 0],
                       [0, 0, 1, 1]]) / np.sqrt(2)


def two_port_matrix(two_port):
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in two_port)
    return np.moveaxis(np.array([[s11, s12], [s21, s22]]), (0, 1), (-2, -1))


def uncoupled_halves(half_p, half_n):
    """Four-port of two separate two-ports, p from rfinp to rfoutp and n from rfinn to rfoutn."""
    p, n = two_port_matrix(half_p), two_port_matrix(half_n)
    s = np.zeros(np.broadcast_shapes(p.shape, n.shape)[:-2] + (4, 4), dtype=complex)
    for half, (first, second) in ((p, (0, 2)), (n, (1, 3))):
        ports = [first, second]
        for row in range(2):
            for column in range(2):
                s[..., ports[row], ports[column]] = half[..., row, column]
    return s


def from_mixed_mode(dd, cc, dc=None, cd=None):
    """Single-ended four-port of the given mixed-mode blocks (2 x 2 each, or stacks of them)."""
    dd, cc = np.asarray(dd, dtype=complex), np.asarray(cc, dtype=complex)
    shape = np.broadcast_shapes(dd.shape, cc.shape)
    zero = np.zeros(shape, dtype=complex)
    dc = zero if dc is None else np.broadcast_to(np.asarray(dc, dtype=complex), shape)
    cd = zero if cd is None else np.broadcast_to(np.asarray(cd, dtype=complex), shape)
    mixed = np.block([[np.broadcast_to(dd, shape), dc], [cd, np.broadcast_to(cc, shape)]])
    return MIXED_MODE.T @ mixed @ MIXED_MODE


def four_port_vectors(frequency, s):
    size = len(frequency)
    s = np.broadcast_to(np.asarray(s, dtype=complex), (size, 4, 4))
    vectors = {"frequency": np.asarray(frequency, dtype=complex)}
    for row in range(4):
        for column in range(4):
            vectors[f"s_{row + 1}_{column + 1}"] = s[:, row, column]
    return vectors


def write_four_port(folder, frequency, s, name="sp_diff.raw", netlist=CASES / "symmetry"):
    """A four-port raw file and, since the bench reads the wiring from the run's deck, the
    netlist of a symmetric core beside it."""
    if netlist is not None:
        for part in ("run.sp", "cells.spice"):
            shutil.copy(Path(netlist) / part, Path(folder) / part)
    return write_raw(Path(folder) / name, four_port_vectors(frequency, s), "SP Analysis")


# ---------------------------------------------------------------------------
# Calls of the records
# ---------------------------------------------------------------------------

TITLES = {"tt": "tt, 1.8 V, 27 C", "ss_hot": "ss, 1.62 V, 105 C, res high, cap high",
          "ss_cold": "ss, 1.62 V, -40 C, res high, cap high", "ff_cold": "ff, 1.98 V, -40 C, res low, cap low"}
CELLS_TEXT = "* The cells of bench {bench}\n* {cell}, extracted by Magic\n.subckt {cell} vdd vss\n.ends {cell}\n"
ROW_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
PACKAGE    = (".param ground_return=0.2n\n"
              ".param return_vss={ground_return} return_cas={ground_return} return_out={ground_return}\n"
              ".param return_byp={ground_return} return_src={ground_return}\n")


def write_call(runs, call, figures, titles=TITLES, rows=(), status=None, cell="lna_core",
               started="2026-01-01T00:00:00Z", commands=()):
    """A call's folder as the runner and signoff sim leave it, without raw files.

    figures maps each bench to the lines of its post.log, rows are the lines of
    spec/table.md, and a bench in commands is a command bench."""
    out = Path(runs) / call.name
    (out / "spec").mkdir(parents=True)
    (out / "spec" / "table.md").write_text(ROW_HEADER + "".join(f"{row}\n" for row in rows))
    missed = [row for row in rows if "| met" not in row and "(stretch)" not in row]
    (out / "sim.log").write_text(f"$ {' '.join(call.command(out, 1))}\nNot a sign-off.\n")
    (out / "started").write_text(f"{started}\n")
    (out / "status").write_text(f"{int(bool(missed)) if status is None else status}\n")
    settings = "".join(f".param {parameter}={value}\n" for parameter, value in call.settings)
    for corner in call.corners:
        for bench in call.benches:
            folder = out / "spec" / bench / call.folder(corner)
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(CELLS_TEXT.format(bench=bench, cell=cell))
            if bench in commands:
                (folder / "command.log").write_text("sweep done\n")
                continue
            (folder / "run.log").write_text(f"Circuit: * run at {titles[corner]}\n\nNo. of Data Rows : 3991\n")
            (folder / "run.sp").write_text(f"* run at {titles[corner]}\n{settings}{PACKAGE}.include cells.spice\n"
                                           f"{settings}.end\n")
            lines = figures[bench] if isinstance(figures[bench], (list, tuple)) else \
                [f"{name} = {value}" for name, value in figures[bench].items()]
            (folder / "post.log").write_text("".join(f"{line}\n" for line in lines))
    return out


def bench_folder(runs, call, bench, corner=None):
    return Path(runs) / call.name / "spec" / bench / call.folder(corner or call.corners[0])


def remove_tree(path):
    shutil.rmtree(path)
