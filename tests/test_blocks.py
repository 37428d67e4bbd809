# ---------------------------------------------------------------------------
# test_blocks.py  Block netlists against the architecture
# ---------------------------------------------------------------------------

import pytest

from helpers import ROOT
from lenkor.measure import read_netlist

NETLIST     = read_netlist(ROOT / "ip" / "lna.spice")
CORE_BLOCKS = {"lna_core", "lna_stack", "lna_pair", "lna_bias", "lna_cas_bias"}
KIT_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
               "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"}
TRANSISTORS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
ISLAND_UM2  = 2.5 * 0.21


def elements(cells):
    for name in sorted(cells):
        yield from NETLIST.subcircuits[name].elements


def test_stack_is_128_written_out_pairs():
    stack = NETLIST.subcircuits["lna_stack"]
    assert [element.name for element in stack.elements] == [f"x{index}" for index in range(1, 129)]
    for element in stack.elements:
        assert element.cell == "lna_pair"
        assert element.nodes == ["g1", "s1", "vcas", "d2", "vss"]
        assert element.params == {}


def test_pair_island_joins_one_finger_each_and_carries_its_area_once():
    pair = NETLIST.subcircuits["lna_pair"]
    first, second = pair.elements
    assert "x" not in pair.ports
    assert first.nodes[0] == "x" and second.nodes[2] == "x"
    assert float(first.params["ad"]) == pytest.approx(ISLAND_UM2)
    assert float(second.params["as"]) == 0


def test_core_holds_kit_devices_and_wire_loads_only():
    for element in elements(CORE_BLOCKS):
        if element.name.startswith("x"):
            assert element.cell in KIT_DEVICES | CORE_BLOCKS, element.where
        else:
            assert element.name.startswith("cw"), element.where


def test_every_transistor_gives_junction_geometry():
    found = 0
    for element in elements(CORE_BLOCKS):
        if element.cell in TRANSISTORS:
            found += 1
            assert {"ad", "as", "pd", "ps"} <= set(element.params), element.where
    assert found == 4    # two in the pair, two in the mirror


def test_no_multiplier_on_own_cells():
    for element in elements(NETLIST.subcircuits):
        if element.cell in NETLIST.subcircuits:
            assert "m" not in element.params, element.where
