# ---------------------------------------------------------------------------
# test_netlist.py  Island selection from the netlist
# ---------------------------------------------------------------------------

import shutil

import pytest

from helpers import CASES, ROOT
from lenkor.netlist import check_islands, probe_net, read_netlist
from lenkor.spice_output import MeasureError

SMALL     = CASES / "islands" / "cells.spice"
SCHEMATIC = ROOT / "bench" / "amplifier.spice"


def small_copy(tmp_path, old=None, new=None):
    copy = tmp_path / "cells.spice"
    shutil.copy(SMALL, copy)
    if old is not None:
        text = copy.read_text()
        assert text.count(old) == 1
        copy.write_text(text.replace(old, new))
    return copy


# ---------------------------------------------------------------------------
# Islands
# ---------------------------------------------------------------------------

def test_small_extraction_passes():
    found = check_islands(read_netlist(SMALL), stack=4, replica=2)
    assert len(found) == 6
    for island in found:
        assert island.area_um2 == pytest.approx(0.525)
        assert island.edge_um == pytest.approx(0.42)
    assert probe_net(found) == "xstack_x1_x"


def test_schematic_passes():
    found = check_islands(read_netlist(SCHEMATIC))
    assert len(found) == 136
    assert probe_net(found) == "xstack.x1.x"
    assert {island.net for island in found} >= {"xstack.x128.x", "xbias.xrep8.x"}


# One terminal alone carries half of the island, which must not pass.
@pytest.mark.parametrize("old, new, message", [
    ("X3 a_610_44# vg src vss sky130_fd_pr__nfet_01v8 ad=0.2625 pd=2.71 ",
     "X3 a_610_44# vg src vss sky130_fd_pr__nfet_01v8 pd=2.71 ", "0.2625 um2"),
    ("X10 xbias_vb vcas a_2440_44# vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=3.1 as=0.2625 ps=2.71",
     "X10 xbias_vb vcas a_2440_44# vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=3.1 as=0.2625 ps=2.5", "0.21 um"),
])
def test_small_extraction_without_geometry_fails(tmp_path, old, new, message):
    with pytest.raises(MeasureError, match=rf"1 of 6 islands .* {message}"):
        check_islands(read_netlist(small_copy(tmp_path, old, new)), stack=4, replica=2)


def test_schematic_without_island_area_fails(tmp_path):
    for name in ("lna_pair.spice", "lna_stack.spice", "lna_core.spice", "lna_bias.spice",
                 "lna_cas_bias.spice", "lna_enable.spice", "coil.spice", "lna_coils.spice"):
        shutil.copy(ROOT / "ip" / name, tmp_path / name)
    (tmp_path / "bench").mkdir()
    shutil.copy(ROOT / "bench" / "package.spice", tmp_path / "bench" / "package.spice")
    amplifier = tmp_path / "bench" / "amplifier.spice"
    amplifier.write_text(SCHEMATIC.read_text().replace("../ip/", "../"))
    pair = tmp_path / "lna_pair.spice"
    text = pair.read_text()
    assert "ad=0.525 " in text
    pair.write_text(text.replace("ad=0.525 ", ""))
    with pytest.raises(MeasureError, match="136 of 136 islands"):
        check_islands(read_netlist(amplifier))


def test_island_touching_another_device_is_not_counted(tmp_path):
    copy = small_copy(tmp_path, "X18 vcas vss", "X18 a_1830_44# vss")
    with pytest.raises(MeasureError, match="3 island nets in the stack and 2 in the replica"):
        check_islands(read_netlist(copy), stack=4, replica=2)
