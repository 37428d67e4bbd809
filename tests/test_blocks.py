# ---------------------------------------------------------------------------
# test_blocks.py  Block netlists against the architecture
# ---------------------------------------------------------------------------

import pytest

from helpers import ROOT
from lenkor.netlist import read_netlist

NETLIST     = read_netlist(ROOT / "ip" / "lna.spice")
CORE_BLOCKS = {"lna_core", "lna_stack", "lna_pair", "lna_bias", "lna_cas_bias", "lna_enable"}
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


def test_core_holds_kit_devices_only():
    # an ideal element fails LVS against the drawn core
    for element in elements(CORE_BLOCKS):
        assert element.name.startswith("x"), element.where
        assert element.cell in KIT_DEVICES | CORE_BLOCKS, element.where


def test_input_block_bottom_plate_on_rfi():
    blocks = [element for element in NETLIST.subcircuits["lna_core"].elements
              if element.name.startswith("xcblk")]
    assert len(blocks) == 2
    assert all(element.nodes == ["vg", "rfi"] for element in blocks)


def test_divider_is_four_equal_units():
    units = [element for element in NETLIST.subcircuits["lna_cas_bias"].elements
             if element.name.startswith("xr") and not element.name.startswith("xrdec")]
    assert [element.nodes[:2] for element in units] == [["vdd", "vcas"], ["vcas", "nlow1"],
                                                        ["nlow1", "nlow2"], ["nlow2", "nfoot"]]
    assert {(element.params["w"], element.params["l"]) for element in units} == {("1.41", "18.6")}


def test_power_down_switches_take_en_and_its_complement():
    def device(cell, name):
        return next(element for element in NETLIST.subcircuits[cell].elements if element.name == name)

    # drain, gate, source, bulk
    assert device("lna_cas_bias", "xmfoot").nodes == ["nfoot", "en", "vss", "vss"]
    assert device("lna_bias", "xmpu").nodes == ["iref", "en", "vdd", "vdd"]
    assert device("lna_bias", "xmpd").nodes == ["vb", "enb", "vss", "vss"]
    assert device("lna_enable", "xminvp").nodes == ["enb", "en", "vdd", "vdd"]
    assert device("lna_enable", "xminvn").nodes == ["enb", "en", "vss", "vss"]

    core = NETLIST.subcircuits["lna_core"]
    assert core.ports[-1] == "en"
    instances = {element.name: element.nodes for element in core.elements}
    assert instances["xen"] == ["vdd", "en", "enb", "vss"]
    assert instances["xbias"][-2:] == ["en", "enb"]
    assert instances["xcas"][-1] == "en"


def test_cascode_decoupling_is_damped_on_its_own_pin():
    cells = NETLIST.subcircuits["lna_cas_bias"]
    assert cells.ports == ["vdd", "vcas", "vss", "vss_cas", "en"]
    damping = [element for element in cells.elements if element.name.startswith("xrdec")]
    capacitors = [element for element in cells.elements if element.name.startswith("xcdec")]
    assert len(damping) == 2 and len(capacitors) == 3
    assert all(element.nodes == ["vcas", "ndec", "vss"] for element in damping)
    assert all(element.nodes == ["ndec", "vss_cas"] for element in capacitors)


def test_ground_pins_keep_their_returns_apart():
    core = NETLIST.subcircuits["lna_core"]
    assert core.ports[:5] == ["vdd", "vss", "vss_cas", "vss_out", "vss_byp"]
    shunt = [element for element in core.elements if element.name == "xcsh"]
    assert len(shunt) == 1 and shunt[0].nodes == ["rfo", "vss_out"]
    for name, cell in NETLIST.subcircuits.items():
        for element in cell.elements:
            assert "0" not in element.nodes, element.where


def test_damping_is_parallel_units_of_a_kit_width():
    units = [element for element in NETLIST.subcircuits["lna_core"].elements
             if element.name.startswith("xrdamp")]
    assert len(units) == 14
    assert len({element.params["l"] for element in units}) == 1
    for element in units:
        assert element.nodes == ["nbyp", "vss_byp", "vss"]
        assert element.params["w"] == "5.73"


def test_bench_surroundings_repeat_the_amplifier():
    inside = {element.name: element for element in NETLIST.subcircuits["lna"].elements}
    bench = read_netlist(ROOT / "bench" / "amplifier.spice")
    for element in bench.top:
        if "package.spice" in element.where:
            continue
        twin = inside.pop(element.name)
        # the source coil returns to the board on its own
        assert [node if node != "vss_src" else "0" for node in twin.nodes] == element.nodes, element.where
        assert twin.cell == element.cell
        assert twin.params == element.params
    assert inside == {}


def test_every_transistor_gives_junction_geometry():
    found = 0
    for element in elements(CORE_BLOCKS):
        if element.cell in TRANSISTORS:
            found += 1
            assert {"ad", "as", "pd", "ps"} <= set(element.params), element.where
    # two in the pair, two in the mirror, three switches and the inverter's two
    assert found == 9


def test_no_multiplier_on_own_cells():
    for element in elements(NETLIST.subcircuits):
        if element.cell in NETLIST.subcircuits:
            assert "m" not in element.params, element.where
