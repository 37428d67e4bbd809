# ---------------------------------------------------------------------------
# test_measure.py  Bench post scripts on the command line
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from helpers import (CASES, SP_GRID, STABLE, STABLE_K, parse_figures, raw_text, run_measure, sp_vectors,
                     write_raw, write_sp)

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_cli_prints_figures_from_signoff_dir(tmp_path):
    write_sp(tmp_path, SP_GRID, *STABLE, netlist=CASES / "wiring")
    result = run_measure("sp", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["s21_min_db", "s21_2g44_db", "s11_max_db", "k_min", "delta_max", "s12_max_db", "k_min_40ghz",
                             "delta_max_40ghz", "drain_source_ff", "gate_bus_ff"]
    assert figures["k_min"] == pytest.approx(STABLE_K, rel=1e-5)


def damaged_sp(tmp_path, damage):
    text = raw_text(sp_vectors(SP_GRID, *STABLE), "SP Analysis")
    lines = text.split("\n")
    if damage == "truncated":
        text = "\n".join(lines[:-40]) + "\n"
    elif damage == "cut":
        text = text[:text.rfind("\n", 0, len(text) - 200) + 9]
    elif damage == "garbled":
        lines[500] = "\t3.0000000x0000000e-01,0.000000000000000e+00"
        text = "\n".join(lines)
    elif damage == "nan":
        lines[500] = "\tnan,0.000000000000000e+00"
        text = "\n".join(lines)
    elif damage == "empty":
        text = ""
    (tmp_path / "sp.raw").write_text(text)


@pytest.mark.parametrize("damage, message", [
    ("missing", "missing"),
    ("empty", "empty"),
    ("truncated", "truncated"),
    ("cut", "cut"),
    ("garbled", "garbled"),
    ("nan", "NaN"),
])
def test_cli_refuses_damaged_file(tmp_path, damage, message):
    if damage != "missing":
        damaged_sp(tmp_path, damage)
    result = run_measure("sp", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_refuses_grid_missing_band(tmp_path):
    write_sp(tmp_path, np.arange(0.1e9, 2.3e9, 10e6), *STABLE)
    result = run_measure("sp", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not cover" in result.stderr


def test_cli_refuses_missing_vector(tmp_path):
    vectors = sp_vectors(SP_GRID, *STABLE)
    del vectors["s_1_2"]
    write_raw(tmp_path / "sp.raw", vectors)
    result = run_measure("sp", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "s_1_2" in result.stderr
