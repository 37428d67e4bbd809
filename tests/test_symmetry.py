# ---------------------------------------------------------------------------
# test_symmetry.py  Wiring capacitance of the halves and their comparison
# ---------------------------------------------------------------------------

import shutil

import pytest

from helpers import CASES, SP_GRID, STABLE, parse_figures, run_measure, uncoupled_halves, write_four_port
from lenkor.figures import net_image, symmetry_figures
from lenkor.measure import measure_sp_diff
from lenkor.netlist import core_capacitances, read_netlist
from lenkor.spice_output import MeasureError

SYMMETRY = CASES / "symmetry"


def core_copy(tmp_path, old=None, new=None):
    """The symmetric case in a folder of its own, with one line of its cells changed."""
    folder = tmp_path / "core"
    shutil.copytree(SYMMETRY, folder)
    if old is not None:
        cells = folder / "cells.spice"
        text = cells.read_text()
        assert text.count(old) == 1
        cells.write_text(text.replace(old, new))
    return folder


def capacitances(folder):
    return core_capacitances(read_netlist(folder / "run.sp"))


# ---------------------------------------------------------------------------
# Capacitance between nets
# ---------------------------------------------------------------------------

def test_capacitors_are_summed_by_pair_of_nets(tmp_path):
    found = capacitances(core_copy(tmp_path, "Cwcas  vcas vss  20f", "Cwcas  vcas vss  20f\nCwcas2 vss vcas 5f"))
    assert found["vcas", "vss"] == pytest.approx(25.0)
    assert found["drnp", "srcp"] == pytest.approx(25.0)
    assert found["drnp", "outp"] == pytest.approx(2000.0)
    assert found["vss", "xhalfp.x2.x"] == pytest.approx(0.4)

    # kit capacitors and other devices are no wiring
    assert ("inp", "vgp") not in found
    assert all(net != "0" for pair in found for net in pair)


def test_symmetric_core_passes():
    figures, worst = symmetry_figures(capacitances(SYMMETRY))
    assert figures == {"drain_source_p_ff": 25.0, "drain_source_n_ff": 25.0, "drain_source_max_ff": 25.0,
                       "ab_unmapped_nets": 0.0, "ab_capacitance_ratio": 0.0, "ab_capacitance_difference_ff": 0.0}
    assert " fF against " in worst


def test_inner_nets_of_a_half_map_to_the_other():
    assert net_image("xhalfp.x1.x") == "xhalfn.x1.x"
    assert net_image("xhalfn_x2_x") == "xhalfp_x2_x"
    assert net_image("vcas") == "vcas"
    assert net_image("a_120_n40#") is None


# ---------------------------------------------------------------------------
# One half against the other
# ---------------------------------------------------------------------------

def test_one_sided_slip_of_20ff_fails(tmp_path):
    folder = core_copy(tmp_path, "Cwvgsp vgp  vss  34f", "Cwvgsp vgp  vss  54f")
    figures, worst = symmetry_figures(capacitances(folder))
    # 20 fF against an allowance of 2% of 54 fF, at least 1 fF
    assert figures["ab_capacitance_ratio"] == pytest.approx(20 / 1.08)
    assert figures["ab_capacitance_difference_ff"] == pytest.approx(20.0)
    assert worst == "vgn-vss 34 fF against vgp-vss 54 fF"


@pytest.mark.parametrize("old, new, ratio", [
    ("Cwvgsp vgp  vss  34f", "Cwvgsp vgp  vss  34.9f", 0.9),       # 1 fF floor on a small net
    ("Cwvgsp vgp  vss  34f", "Cwvgsp vgp  vss  35.1f", 1.1),
    ("Cop  drnp outp 2p", "Cop  drnp outp 2.03p", 30 / 40.6),     # 2% of a large one
    ("Cop  drnp outp 2p", "Cop  drnp outp 2.05p", 50 / 41.0),
])
def test_allowance_is_two_percent_or_one_ff(tmp_path, old, new, ratio):
    figures, _ = symmetry_figures(capacitances(core_copy(tmp_path, old, new)))
    assert figures["ab_capacitance_ratio"] == pytest.approx(ratio)


def test_missing_image_fails(tmp_path):
    folder = core_copy(tmp_path, "Cwdrcn drnn vcas 16f\n", "")
    with pytest.raises(MeasureError, match="1 capacitances have no image in the other half, first "
                                           "drnp-vcas \\(16 fF\\) against drnn-vcas") as error:
        symmetry_figures(capacitances(folder))
    assert error.value.figures["drain_source_max_ff"] == 25.0


@pytest.mark.parametrize("line, half, pair", [
    ("Cwdrsp drnp srcp 25f\n", "p", "drnp and srcp"),
    ("Cwdrsn drnn srcn 25f\n", "n", "drnn and srcn"),
])
def test_no_drain_source_capacitor_fails(tmp_path, line, half, pair):
    folder = core_copy(tmp_path, line, "")
    with pytest.raises(MeasureError, match=f"no capacitor couples {pair}, so the netlist carries no wiring "
                                           f"of half {half}"):
        symmetry_figures(capacitances(folder))


def test_position_names_are_counted_and_left_out(tmp_path):
    folder = core_copy(tmp_path, "Cwcas  vcas vss  20f", "Cwcas  vcas vss  20f\nCisl a_120_n40# vss 3f")
    figures, _ = symmetry_figures(capacitances(folder))
    assert figures["ab_unmapped_nets"] == 1.0
    assert figures["ab_capacitance_ratio"] == 0.0


@pytest.mark.parametrize("name", ["a_120_n40#", "net_28_86_15_34", "net_n55_39_n125_575"])
def test_position_names_are_left_to_no_half(name):
    assert net_image(name) is None


def test_unlabelled_nets_are_compared_pooled(tmp_path):
    islands = "Cwcas  vcas vss  20f\nCip net_1_2_3_4 drnp 3f\nCin net_5_6_7_8 drnn 3f"
    figures, _ = symmetry_figures(capacitances(core_copy(tmp_path, "Cwcas  vcas vss  20f", islands)))
    assert figures["ab_unmapped_nets"] == 2.0
    assert figures["ab_capacitance_ratio"] == 0.0

    slip = islands.replace("drnn 3f", "drnn 3f\nCjn net_9_9_9_9 drnn 2f")
    figures, worst = symmetry_figures(capacitances(core_copy(tmp_path / "slip", "Cwcas  vcas vss  20f", slip)))
    assert figures["ab_capacitance_ratio"] == pytest.approx(2.0)
    assert worst == "(unlabelled)-drnn 5 fF against (unlabelled)-drnp 3 fF"


def test_core_without_wiring_fails():
    with pytest.raises(MeasureError, match="no capacitor couples drnp and srcp"):
        symmetry_figures({})


def test_netlist_without_the_core_fails(tmp_path):
    folder = core_copy(tmp_path)
    (folder / "cells.spice").write_text((folder / "cells.spice").read_text().replace("lna_diff_core", "other_core"))
    (folder / "run.sp").write_text((folder / "run.sp").read_text().replace("lna_diff_core", "other_core"))
    with pytest.raises(MeasureError, match="netlist defines no subcircuit lna_diff_core"):
        capacitances(folder)


# ---------------------------------------------------------------------------
# Through the sp_diff bench's post script
# ---------------------------------------------------------------------------

def test_slip_reaches_the_bench_figures(tmp_path):
    folder = core_copy(tmp_path, "Cwvgsp vgp  vss  34f", "Cwvgsp vgp  vss  54f")
    write_four_port(folder, SP_GRID, uncoupled_halves(STABLE, STABLE), netlist=None)
    result = run_measure("sp_diff", folder)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["ab_capacitance_ratio"] > 1
    assert "worst pair of halves vgn-vss 34 fF against vgp-vss 54 fF" in result.stderr


def test_bench_without_drain_source_wiring_fails_and_keeps_its_s_figures(tmp_path):
    folder = core_copy(tmp_path, "Cwdrsn drnn srcn 25f\n", "")
    write_four_port(folder, SP_GRID, uncoupled_halves(STABLE, STABLE), netlist=None)
    with pytest.raises(MeasureError, match="no capacitor couples drnn and srcn") as error:
        measure_sp_diff(folder)
    assert error.value.figures["drain_source_p_ff"] == 25.0
    assert "k_cc_min_40ghz" in error.value.figures

    result = run_measure("sp_diff", folder)
    assert result.returncode != 0
    assert "no capacitor couples drnn and srcn" in result.stderr
