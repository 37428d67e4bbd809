# ---------------------------------------------------------------------------
# test_cascode_node.py  Cascode-node bench and node capacitance
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from helpers import ROOT, write_raw
from lenkor.cascode_node import capacitance_ff, measure
from lenkor.figures import F0
from lenkor.spice_output import MeasureError

# ---------------------------------------------------------------------------
# Bench inputs
# ---------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(MeasureError, match="netlist .* is missing"):
        measure(tmp_path, header, tmp_path / "cells.spice")


def test_command_without_netlist_prints_nothing(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    result = subprocess.run([sys.executable, "-m", "lenkor.cascode_node"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "is missing" in result.stderr


# ---------------------------------------------------------------------------
# Capacitance from the node voltage
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("conductance, capacitance", [(0.05, 3.6e-15), (0.002, 460e-15)])
def test_capacitance_of_a_known_node(tmp_path, conductance, capacitance):
    omega = 2 * math.pi * F0
    voltage = 1 / complex(conductance, omega * capacitance)
    write_raw(tmp_path / "node.raw", {"frequency": np.array([F0], dtype=complex),
                                      "v(xcore.xstack.x1.x)": np.array([voltage])}, "AC Analysis")
    assert capacitance_ff(tmp_path / "node.raw", "xstack.x1.x") == pytest.approx(capacitance * 1e15, rel=1e-9)


def test_capacitance_needs_its_node(tmp_path):
    write_raw(tmp_path / "node.raw", {"frequency": np.array([F0], dtype=complex),
                                      "v(xcore.xstack_x1_x)": np.array([1 + 1j])}, "AC Analysis")
    with pytest.raises(MeasureError, match="no vector"):
        capacitance_ff(tmp_path / "node.raw", "xstack.x1.x")


def test_capacitance_refuses_a_garbled_run(tmp_path):
    (tmp_path / "node.raw").write_text("Title: cut\n")
    with pytest.raises(MeasureError):
        capacitance_ff(tmp_path / "node.raw", "xstack.x1.x")
