# ---------------------------------------------------------------------------
# test_lef_pins.py  LEF pins against the subcircuit's ports
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

from helpers import CASES, ROOT
from lenkor.lef_pins import LefError, check

LEF     = CASES / "lef" / "core.lef"
NETLIST = CASES / "lef" / "core.spice"
PIN_EN  = """  PIN en
    PORT
      LAYER met2 ;
        RECT 0.000 6.000 1.000 6.300 ;
    END
  END en
"""
PIN_VB  = """  PIN xbias/vb
    PORT
      LAYER met2 ;
        RECT 5.000 6.000 8.000 6.300 ;
    END
  END xbias/vb
"""


def changed(tmp_path, old, new):
    text = LEF.read_text()
    assert old in text
    path = tmp_path / "core.lef"
    path.write_text(text.replace(old, new))
    return path


def run(lef):
    return subprocess.run([sys.executable, "-m", "lenkor.lef_pins", str(lef), str(NETLIST), "core"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_pins_equal_to_ports_pass():
    assert check(LEF, NETLIST, "core") == ["vdd", "vss", "in", "out", "en"]
    assert run(LEF).returncode == 0


def test_internal_label_as_pin_fails(tmp_path):
    lef = changed(tmp_path, PIN_EN, PIN_EN + PIN_VB)
    with pytest.raises(LefError, match="no port xbias/vb"):
        check(lef, NETLIST, "core")
    result = run(lef)
    assert result.returncode == 1
    assert "xbias/vb" in result.stderr


def test_missing_pin_fails(tmp_path):
    with pytest.raises(LefError, match="ports with no pin en"):
        check(changed(tmp_path, PIN_EN, ""), NETLIST, "core")


def test_pins_out_of_order_fail(tmp_path):
    lef = changed(tmp_path, PIN_EN, "")
    text = lef.read_text().replace("  PIN vdd\n", PIN_EN + "  PIN vdd\n", 1)
    lef.write_text(text)
    with pytest.raises(LefError, match="order"):
        check(lef, NETLIST, "core")


def test_pin_without_shape_fails(tmp_path):
    lef = changed(tmp_path, "        RECT 0.000 6.000 1.000 6.300 ;\n", "")
    with pytest.raises(LefError, match="without a shape: en"):
        check(lef, NETLIST, "core")


def test_other_macro_fails(tmp_path):
    lef = changed(tmp_path, "MACRO core", "MACRO other")
    with pytest.raises(LefError, match="no MACRO core"):
        check(lef, NETLIST, "core")


def test_missing_lef_fails(tmp_path):
    result = run(tmp_path / "none.lef")
    assert result.returncode == 1
    assert "is missing" in result.stderr
