# ---------------------------------------------------------------------------
# test_noise_budget.py  Output noise by block
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from helpers import run_ngspice, write_raw
from lenkor.figures import BOLTZMANN, T0
from lenkor.netlist import read_netlist
from lenkor.noise_budget import element_groups, main, noise_budget
from lenkor.spice_output import MeasureError, read_plot
from test_noise import pad_deck

FREQUENCY = np.array([2.40e9, 2.44e9, 2.48e9])

# input pair, cascode pair, cascode damping and a gate resistor
DECK = """* noise budget case
.subckt lna_core vg vcas src drn vss
xm1 mid vg src vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.35 pd=2.78 ps=2.78
xm2 drn vcas mid vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.35 as=0.35 pd=2.78 ps=2.78
xr1 vcas ndec vss sky130_fd_pr__res_high_po_5p73 l=0.51
.ends lna_core
xcore vg vcas src drn 0 lna_core
rg in vg 1
.end
"""

# Totals of 3, 1, 2 and 1 nV/rtHz: 15e-18 V^2/Hz in all, so the input
# devices carry 60 %, the damping 26.7 %, the cascode and rg 6.7 % each.
# The parts (.id, _thermal) must not be counted again.
SOURCES = {
    "onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8":    3e-9,
    "onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.id": 2.9e-9,
    "onoise.m.xcore.xm2.msky130_fd_pr__nfet_01v8":    1e-9,
    "onoise_r.xcore.xr1.x0.rbody":                    2e-9,
    "onoise_r.xcore.xr1.x0.rbody_thermal":            2e-9,
    "onoise_rg":                                      1e-9,
    "onoise_rg_thermal":                              1e-9,
}


def case(tmp_path, sources=SOURCES, excess=1.0, total=None):
    """Run folder whose noise factor less one is excess at every point."""
    (tmp_path / "run.sp").write_text(DECK)
    inoise = math.sqrt(excess * 4 * BOLTZMANN * T0 * 50)
    if total is None:
        total = math.sqrt(15e-18)
    vectors = {"frequency": FREQUENCY,
               "inoise_spectrum": np.full(3, inoise),
               "onoise_spectrum": np.full(3, total)}
    vectors.update({name: np.full(3, value) for name, value in sources.items()})
    write_raw(tmp_path / "noise.raw", vectors, "Noise Spectral Density Curves")
    return tmp_path


def budget(folder):
    plot = read_plot(folder / "noise.raw", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    return noise_budget(plot, element_groups(read_netlist(folder / "run.sp")))


def test_shares_by_hand(tmp_path):
    figure_db, rows = budget(case(tmp_path))
    assert figure_db == pytest.approx(10 * math.log10(2), abs=1e-9)
    shares = {group: share for group, share, _ in rows}
    assert shares == pytest.approx({"input devices": 60.0, "cascode damping": 200 / 7.5,
                                    "cascode devices": 100 / 15, "gate resistance estimate": 100 / 15})
    without = {group: value for group, _, value in rows}
    assert without["input devices"] == pytest.approx(10 * math.log10(1.4), abs=1e-9)
    assert [group for group, _, _ in rows][0] == "input devices"


def test_largest_first_in_both_orders(tmp_path):
    swapped = dict(SOURCES)
    swapped["onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8"] = 1e-9
    swapped["onoise.m.xcore.xm2.msky130_fd_pr__nfet_01v8"] = 3e-9
    _, rows = budget(case(tmp_path, swapped))
    assert rows[0][0] == "cascode devices"
    assert rows[0][1] == pytest.approx(60.0)


def test_enable_parts_have_groups_of_their_own(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("""* enable case
.subckt lna_core vdd iref vb en vss
xmpu iref en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd vb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends lna_core
xcore vdd iref vb en 0 lna_core
ren vdd en 1k
rref iref 0 10meg
.end
""")
    transistors, resistors = element_groups(read_netlist(deck))
    groups = {".".join(transistor.path): group for transistor, group in transistors}
    assert groups == {"xcore.xmpu": "power-down switches", "xcore.xmpd": "power-down switches",
                      "xcore.xmref": "bias devices"}
    assert resistors == {("ren",): "enable resistor of the bench", ("rref",): "reference resistor of the bench"}


def test_missing_source_fails(tmp_path):
    partial = {name: value for name, value in SOURCES.items() if not name.startswith("onoise_rg")}
    with pytest.raises(MeasureError, match="sums to"):
        budget(case(tmp_path, partial))


def test_transistor_without_noise_fails(tmp_path):
    partial = {name: value for name, value in SOURCES.items() if ".xm2." not in name}
    with pytest.raises(MeasureError, match="no noise vector"):
        budget(case(tmp_path, partial))


def test_source_outside_the_deck_fails(tmp_path):
    stray = dict(SOURCES)
    stray["onoise_rstray"] = 1e-12
    with pytest.raises(MeasureError, match="belongs to no"):
        budget(case(tmp_path, stray))


def test_plot_without_device_noise_fails(tmp_path):
    with pytest.raises(MeasureError, match="no noise vector"):
        budget(case(tmp_path, {}))


def test_missing_run_fails(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "noise_budget" in capsys.readouterr().err


def test_pad_run_by_ngspice(tmp_path):
    # The 6 dB pad at 290 K: ngspice's own names for top-level resistors.
    (tmp_path / "run.sp").write_text(pad_deck(27, "dtemp=-10.15"))
    run_ngspice(tmp_path)
    figure_db, rows = budget(tmp_path)
    assert figure_db == pytest.approx(6.0, abs=0.02)
    assert len(rows) == 1 and rows[0][1] == pytest.approx(100.0)
