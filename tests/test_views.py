# ---------------------------------------------------------------------------
# test_views.py  xschem symbols, schematics and their check
# ---------------------------------------------------------------------------

import shutil

import pytest

from helpers import ROOT
from lenkor import views
from lenkor.views import (VIEWS, ViewError, check_netlist, check_pins, check_view, netlist, reference,
                          subckt_ports, symbol_pins)

SINGLE = VIEWS["lna_sp"]
DIFF   = VIEWS["lna_diff_sp"]


# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("view, source", [(SINGLE, "ip/lna_core.spice"), (DIFF, "ip/lna_diff_core.spice")])
def test_symbol_pins_follow_the_core(view, source):
    assert symbol_pins(ROOT / view.symbol) == subckt_ports(ROOT / source, view.cell)
    assert symbol_pins(ROOT / view.symbol)[-1] == "en"


def test_continuation_lines_are_ports():
    ports = subckt_ports(ROOT / "ip/lna_diff_core.spice", "lna_diff_core")
    assert ports[9:] == ["srcn", "drnp", "drnn", "outp", "outn", "ctap", "en"]


def test_parameters_are_not_ports():
    assert subckt_ports(ROOT / "ip/coil.spice", "coil") == ["a", "b"]


def test_swapped_pins_fail(tmp_path):
    text = (ROOT / SINGLE.symbol).read_text()
    swapped = tmp_path / "lna_core.sym"
    swapped.write_text(text.replace("{name=rfi ", "{name=TEMP ").replace("{name=src ", "{name=rfi ")
                       .replace("{name=TEMP ", "{name=src "))
    with pytest.raises(ViewError, match="pin 7 is src on the symbol and rfi"):
        check_pins(symbol_pins(swapped), subckt_ports(ROOT / "ip/lna_core.spice", "lna_core"), "test")


def test_missing_pin_fails(tmp_path):
    lines = (ROOT / SINGLE.symbol).read_text().splitlines()
    short = tmp_path / "lna_core.sym"
    short.write_text("\n".join(line for line in lines if "{name=en " not in line) + "\n")
    with pytest.raises(ViewError, match="10 pins and the .subckt line 11 ports"):
        check_pins(symbol_pins(short), subckt_ports(ROOT / "ip/lna_core.spice", "lna_core"), "test")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(ViewError, match="missing, run make extract"):
        subckt_ports(tmp_path / "lna_core.spice", "lna_core")


def test_other_cell_fails():
    with pytest.raises(ViewError, match="has no .subckt lna_diff_core"):
        subckt_ports(ROOT / "ip/lna_core.spice", "lna_diff_core")


def test_symbol_without_pins_fails(tmp_path):
    empty = tmp_path / "empty.sym"
    empty.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit}\n")
    with pytest.raises(ViewError, match="has no pin"):
        symbol_pins(empty)


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("view", [SINGLE, DIFF])
def test_schematic_netlists_with_empty_home(view, tmp_path):
    deck = netlist(ROOT / view.schematic, tmp_path, view.name)
    text = deck.read_text()
    check_netlist(deck, view, symbol_pins(ROOT / view.symbol))
    assert f".include {ROOT}/bench/package.spice" in text
    assert "sky130.lib.spice tt" in text
    assert "set num_threads=1" in text


def test_core_from_elsewhere_fails(tmp_path):
    deck = netlist(ROOT / SINGLE.schematic, tmp_path, SINGLE.name)
    deck.write_text(deck.read_text().replace(str(SINGLE.extracted), str(ROOT / "ip/lna_core.spice")))
    with pytest.raises(ViewError, match="does not include build/extracted/lna_core.spice"):
        check_netlist(deck, SINGLE, symbol_pins(ROOT / SINGLE.symbol))


def test_short_instance_fails(tmp_path):
    deck = netlist(ROOT / SINGLE.schematic, tmp_path, SINGLE.name)
    deck.write_text(deck.read_text().replace(" rfout en lna_core", " rfout lna_core"))
    with pytest.raises(ViewError, match="10 nodes for 11 pins"):
        check_netlist(deck, SINGLE, symbol_pins(ROOT / SINGLE.symbol))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(ViewError, match="is missing"):
        netlist(tmp_path / "none.sch", tmp_path, "none")


# ---------------------------------------------------------------------------
# Reference figure
# ---------------------------------------------------------------------------

def reference_folder(tmp_path, post: str, cell: str = "* lna_core, extracted by Magic"):
    folder = tmp_path / "spec" / "sp" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* The cells of bench sp\n{cell}\n.subckt lna_core a b\n.ends\n")
    (folder / "post.log").write_text(post)
    return tmp_path


def test_reference_reads_the_figure(tmp_path):
    out = reference_folder(tmp_path, "s21_min_db = 14.4\ns21_2g44_db = 14.5532\n")
    assert reference(SINGLE, out) == (pytest.approx(14.5532), [])


def test_reference_keeps_complaints(tmp_path):
    out = reference_folder(tmp_path, "s21_2g44_db = 14.5\nmeasure sp: something else failed\n")
    assert reference(SINGLE, out)[1] == ["measure sp: something else failed"]


def test_reference_without_figure_fails(tmp_path):
    out = reference_folder(tmp_path, "s21_min_db = 14.4\n")
    with pytest.raises(ViewError, match="gives no s21_2g44_db"):
        reference(SINGLE, out)


def test_reference_on_schematic_fails(tmp_path):
    out = reference_folder(tmp_path, "s21_2g44_db = 14.5\n", cell="* lna_core")
    with pytest.raises(ViewError, match="not extracted"):
        reference(SINGLE, out)


def test_reference_never_run_fails(tmp_path):
    with pytest.raises(ViewError, match="never ran at tt"):
        reference(SINGLE, tmp_path)


def test_disagreement_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(views, "simulate", lambda deck, view: 14.70)
    out = reference_folder(tmp_path / "signoff", "s21_2g44_db = 14.55\n")
    found = check_view(SINGLE, tmp_path / "view", signoff_run=out)
    assert not found.agrees
    assert found.difference_db == pytest.approx(0.15)


# ---------------------------------------------------------------------------
# Whole check on the extraction
# ---------------------------------------------------------------------------

# The extraction's S21 (Sdd21) at 2.44 GHz from the xschem bench must agree
# with the sp bench's own figure from signoff sim at tt.
@pytest.mark.parametrize("view", [SINGLE, DIFF])
def test_view_agrees_with_sp_bench(view):
    assert shutil.which("signoff"), "signoff is not on PATH"
    found = check_view(view, ROOT / "build" / "views" / "test" / view.name, cores=2)
    assert found.agrees, f"{found.schematic_db:.4f} dB against {found.bench_db:.4f} dB"
