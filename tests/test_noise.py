# ---------------------------------------------------------------------------
# test_noise.py  Noise figure and cascode share
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil

import numpy as np
import pytest

from helpers import CASES, parse_figures, run_measure, run_ngspice
from lenkor.figures import noise_figures
from lenkor.measure import measure_noise
from lenkor.netlist import cascode_devices, read_netlist, width_um
from lenkor.spice_output import MeasureError, read_plot

KIT_ROOT   = os.environ.get("PDK_ROOT")
assert KIT_ROOT, "PDK_ROOT is not set, so the kit's install folder is unknown"

# The case decks hold a marker for the kit's folder, written out in each copy.
STUB_KIT   = CASES / "stub_kit"
KIT_MARK   = ".lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt"
KIT_LIB    = KIT_MARK.replace("$PDK_ROOT", KIT_ROOT)
NFET_NOISE = re.compile(r"m\.xdut\.xcore\.xstack\.x(\d+)\.xm2\.msky130_fd_pr__nfet_01v8")

# exact 6 dB matched pi pad in 50 ohm
PAD_RATIO  = 10 ** (6 / 20)
PAD_SHUNT  = 50 * (PAD_RATIO + 1) / (PAD_RATIO - 1)
PAD_SERIES = 50 * (PAD_RATIO ** 2 - 1) / (2 * PAD_RATIO)


# ---------------------------------------------------------------------------
# Noise figure of a resistive pad
# ---------------------------------------------------------------------------

def pad_deck(circuit_celsius, pad_option):
    return f"""6 dB resistive pad, noise
.options temp={circuit_celsius}
Vsrc  emf 0   dc 0 ac 1
Rsrc  emf in  50 noisy=0
R1    in  0   {PAD_SHUNT!r} {pad_option}
R2    in  out {PAD_SERIES!r} {pad_option}
R3    out 0   {PAD_SHUNT!r} {pad_option}
Rload out 0   50 noisy=0
.control
set num_threads=1
set filetype=ascii
noise v(out) Vsrc lin 9 2.4e9 2.48e9 1
setplot noise1
write noise.raw all
.endc
.end
"""


# The pad is held at 290 K by dtemp=-10.15 on a 27 C circuit, because ngspice takes
# resistor noise at the circuit temperature plus dtemp, while an instance temp=16.85
# puts it at 300.15 K plus 16.85 whatever the circuit temperature.
@pytest.mark.parametrize("circuit_celsius, pad_option, expected_db", [
    (27,  "dtemp=-10.15", 6.00),
    (105, "",             6.89),
    (27,  "",             6.11),
])
def test_pad_noise_figure(tmp_path, circuit_celsius, pad_option, expected_db):
    (tmp_path / "run.sp").write_text(pad_deck(circuit_celsius, pad_option))
    run_ngspice(tmp_path)
    figures = noise_figures(read_plot(tmp_path / "noise.raw", ["frequency", "inoise_spectrum"]))
    assert figures["nf_max_db"] == pytest.approx(expected_db, abs=0.02)
    assert figures["nf_2440_db"] == pytest.approx(expected_db, abs=0.02)


def test_noise_grid_must_cover_band(tmp_path):
    (tmp_path / "run.sp").write_text(pad_deck(27, "").replace("lin 9 2.4e9 2.48e9", "lin 9 2.4e9 2.46e9"))
    run_ngspice(tmp_path)
    with pytest.raises(MeasureError, match="does not cover"):
        noise_figures(read_plot(tmp_path / "noise.raw", ["frequency", "inoise_spectrum"]))


# ---------------------------------------------------------------------------
# Cascode selection from the netlist
# ---------------------------------------------------------------------------

def extracted_cascodes(cells_text):
    """Flat scan of the extracted core: gate on vcas, a diffusion on drn."""
    names = set()
    for line in cells_text.splitlines():
        tokens = line.lower().split()
        if tokens and tokens[0].startswith("x") and len(tokens) > 5:
            if tokens[2] == "vcas" and "drn" in (tokens[1], tokens[3]):
                names.add(f"m.xdut.xcore.{tokens[0]}.msky130_fd_pr__nfet_01v8")
    return names


def copy_case(tmp_path, form):
    folder = tmp_path / form
    shutil.copytree(CASES / form, folder)
    run = folder / "run.sp"
    text = run.read_text()
    assert KIT_MARK in text
    run.write_text(text.replace(KIT_MARK, KIT_LIB))
    return folder


def edit_cells(folder, old, new, count=1):
    cells = folder / "cells.spice"
    text = cells.read_text()
    assert old in text
    cells.write_text(text.replace(old, new, count))


def test_schematic_selection(tmp_path):
    devices = cascode_devices(read_netlist(copy_case(tmp_path, "schematic") / "run.sp"))
    expected = {f"m.xdut.xcore.xstack.x{index}.xm2.msky130_fd_pr__nfet_01v8" for index in range(128)}
    assert {device.noise_name for device in devices} == expected
    assert sum(device.width_um for device in devices) == pytest.approx(320.0)


def test_extracted_selection(tmp_path):
    devices = cascode_devices(read_netlist(copy_case(tmp_path, "extracted") / "run.sp"))
    expected = extracted_cascodes((CASES / "extracted" / "cells.spice").read_text())
    assert len(expected) == 128
    assert {device.noise_name for device in devices} == expected
    assert sum(device.width_um for device in devices) == pytest.approx(320.0)

    # drain and source are written both ways round
    assert {device.drain == "xdut.drn" for device in devices} == {True, False}
    assert all("xdut.drn" in (device.drain, device.source) for device in devices)


def replica_line(folder):
    for line in (folder / "cells.spice").read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and len(tokens) > 5:
            if tokens[2] == "vcas" and "drn" not in (tokens[1], tokens[3]):
                return line
    raise AssertionError("no replica device in the extracted core")


def cascode_line(folder):
    for line in (folder / "cells.spice").read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and len(tokens) > 5 and tokens[2] == "vcas" and tokens[1] == "drn":
            return line
    raise AssertionError("no cascode device in the extracted core")


@pytest.mark.parametrize("form, damage, total", [
    ("schematic", "pair missing", "317.5"),
    ("schematic", "replica on drn", "322.5"),
    ("extracted", "pair missing", "317.5"),
    ("extracted", "replica on drn", "322.5"),
])
def test_wrong_cascode_width_fails(tmp_path, form, damage, total):
    folder = copy_case(tmp_path, form)
    if form == "schematic" and damage == "pair missing":
        edit_cells(folder, "x77 g1 s1 vcas d2 vss lna_pair\n", "")
    elif form == "schematic":
        edit_cells(folder, "XM4 drep vcas xr vss", "XM4 drn vcas xr vss")
    elif damage == "pair missing":
        edit_cells(folder, cascode_line(folder) + "\n", "")
    else:
        line = replica_line(folder)
        tokens = line.split()
        edit_cells(folder, line, " ".join([tokens[0], "drn"] + tokens[2:]))
    with pytest.raises(MeasureError, match=rf"add up to {total} um"):
        cascode_devices(read_netlist(folder / "run.sp"))


def test_core_must_be_instantiated_once(tmp_path):
    folder = copy_case(tmp_path, "schematic")
    edit_cells(folder, "Ls    src  vss   0.3n", "Ls    src  vss   0.3n\nxspare vdd vss iref rfi src drn rfout lna_core")
    with pytest.raises(MeasureError, match="2 instances of lna_core"):
        cascode_devices(read_netlist(folder / "run.sp"))


# Sign-off decks carry a second copy of the core's child cells after cells.spice,
# and ngspice keeps the first definition of a name.
def test_later_definition_is_ignored(tmp_path):
    folder = copy_case(tmp_path, "schematic")
    run = folder / "run.sp"
    text = run.read_text()
    copy = """.subckt lna_pair g1 s1 vcas d2 vss
XM1 x g1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
XM2 d2 vcas x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends lna_pair
"""
    run.write_text(text.replace(".include cells.spice\n", ".include cells.spice\n" + copy))
    devices = cascode_devices(read_netlist(run))
    assert sum(device.width_um for device in devices) == pytest.approx(320.0)


def test_unknown_kit_cell_fails(tmp_path):
    folder = copy_case(tmp_path, "schematic")
    edit_cells(folder, "XM2 d2 vcas x vss sky130_fd_pr__nfet_01v8", "XM2 d2 vcas x vss nokit_nfet_01v8")
    with pytest.raises(MeasureError, match="nokit_nfet_01v8 is not defined"):
        cascode_devices(read_netlist(folder / "run.sp"))


def test_missing_include_fails(tmp_path):
    folder = copy_case(tmp_path, "schematic")
    (folder / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="cells.spice is missing"):
        cascode_devices(read_netlist(folder / "run.sp"))


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MeasureError, match="PDK_ROOT is not set"):
        read_netlist(CASES / "schematic" / "run.sp")


@pytest.mark.parametrize("text, expected", [
    ("2.5", 2.5), ("2.5u", 2.5), ("2.5e-6", 2.5), ("2500n", 2.5), ("'2.5'", 2.5), ("{10}", 10.0),
])
def test_width_units(text, expected):
    assert width_um(text) == pytest.approx(expected)


def test_width_expression_is_refused():
    with pytest.raises(MeasureError, match="cannot read width"):
        width_um("{wf*2}")


# ---------------------------------------------------------------------------
# Cascode share from ngspice runs
# ---------------------------------------------------------------------------

def stub_run(tmp_path, form):
    """The case netlist run by ngspice on BSIM4 stand-ins for the kit."""
    folder = copy_case(tmp_path, form)
    run = folder / "run.sp"
    text = run.read_text()
    assert KIT_LIB in text
    run.write_text(text.replace(KIT_LIB, f".include {STUB_KIT / 'transistors.spice'}"))
    run_ngspice(folder)
    return folder


def share_from_names(folder, names):
    plot = read_plot(folder / "noise.raw", ["frequency", "onoise_spectrum"])
    index = int(np.argmin(np.abs(plot.real("frequency") - 2.48e9)))
    power = sum(plot.real(f"onoise.{name}")[index] ** 2 for name in names)
    return 100 * power / plot.real("onoise_spectrum")[index] ** 2


def test_share_on_schematic_run(tmp_path):
    folder = stub_run(tmp_path, "schematic")
    figures = measure_noise(folder, pdk_root=STUB_KIT)

    plot = read_plot(folder / "noise.raw", ["frequency"])
    names = [name[len("onoise."):] for name in plot.names
             if name.startswith("onoise.") and NFET_NOISE.fullmatch(name[len("onoise."):])]
    assert len(names) == 128
    assert figures["cascode_share_pct"] == pytest.approx(share_from_names(folder, names), rel=1e-9)
    assert 0 < figures["cascode_share_pct"] < 100

    result = run_measure("noise", signoff_dir=folder, environment={"PDK_ROOT": str(STUB_KIT)})
    assert result.returncode == 0, result.stderr
    printed = parse_figures(result.stdout)
    assert list(printed) == ["nf_max_db", "nf_2440_db", "cascode_share_pct"]
    for name, value in figures.items():
        assert printed[name] == pytest.approx(value, rel=1e-5)


def test_share_on_extracted_run(tmp_path):
    folder = stub_run(tmp_path, "extracted")
    figures = measure_noise(folder, pdk_root=STUB_KIT)
    names = extracted_cascodes((folder / "cells.spice").read_text())
    assert figures["cascode_share_pct"] == pytest.approx(share_from_names(folder, names), rel=1e-9)


def test_share_fails_without_device_vectors(tmp_path):
    folder = stub_run(tmp_path, "schematic")
    raw = folder / "noise.raw"
    raw.write_text(raw.read_text().replace("xstack.x5.xm2.msky130_fd_pr__nfet_01v8\t",
                                           "xstack.x5.xm2.msky130_fd_pr__nfet_01v8.total\t"))
    result = run_measure("noise", folder, environment={"PDK_ROOT": str(STUB_KIT)})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "x5.xm2" in result.stderr


# ---------------------------------------------------------------------------
# Plain MOSFET lines
# ---------------------------------------------------------------------------

PLAIN_CELLS = """* plain MOSFET netlist
.model nb4 nmos level=54 version=4.5
.model nl1 nmos level=1 kp=200u vto=0.45

.subckt lna_pair g1 s1 vcas d2 vss
M1 x g1 s1 vss nb4 w=5u l=0.15u
M2 d2 vcas x vss nb4 w=2.5u l=0.15u m=2
.ends

.subckt lna_pair_wide g1 s1 vcas d2 vss
M1 x g1 s1 vss nb4 w=10u l=0.15u
M2 d2 vcas x vss nl1 w=1e-5 l=1.5e-7
.ends

.subckt lna_stack g1 s1 vcas d2 vss
{pairs}
.ends

.subckt lna_core vdd vss iref rfi src drn rfo
xstack rfi src vcas drn vss lna_stack
R1 vdd vcas 12k
R2 vcas vss 24k
Rg vgb rfi 5k
Vgb vgb vss 0.6
M4 drep vcas xr vss nb4 w=2.5u l=0.15u
M3 xr vgb vss vss nb4 w=2.5u l=0.15u
Rrep vdd drep 20k
Riref iref vss 10k
Rd vdd drn 150
Ld vdd drn 3n
Cout drn rfo 2p
.ends

.subckt lna rfin rfout vdd vss iref
Cin rfin rfi 5p
xcore vdd vss iref rfi src drn rfout lna_core
Ls src vss 0.3n
.ends
"""


def test_plain_mosfet_names_and_multipliers(tmp_path):
    # 16 x 5 um, 8 x 10 um and 8 x 2 x 10 um add up to 320 um
    pairs = [f"x{index} g1 s1 vcas d2 vss lna_pair" for index in range(16)]
    pairs += [f"xw{index} g1 s1 vcas d2 vss lna_pair_wide" for index in range(8)]
    pairs += [f"xd{index} g1 s1 vcas d2 vss lna_pair_wide m=2" for index in range(8)]
    (tmp_path / "cells.spice").write_text(PLAIN_CELLS.format(pairs="\n".join(pairs)))
    run = (CASES / "schematic" / "run.sp").read_text().replace(KIT_MARK, "")
    (tmp_path / "run.sp").write_text(run.replace("Iref  iref 0  50u", ""))
    run_ngspice(tmp_path)

    devices = cascode_devices(read_netlist(tmp_path / "run.sp"))
    assert len(devices) == 32
    assert sum(device.width_um for device in devices) == pytest.approx(320.0)
    assert "m.xdut.xcore.xstack.x3.m2" in {device.noise_name for device in devices}

    # level 1 devices name their noise with an underscore, BSIM4 devices with a dot
    plot = read_plot(tmp_path / "noise.raw", ["frequency"])
    assert "onoise.m.xdut.xcore.xstack.x3.m2" in plot.values
    assert "onoise_m.xdut.xcore.xstack.xw3.m2" in plot.values
    share = measure_noise(tmp_path)["cascode_share_pct"]
    assert 0 < share < 100 and math.isfinite(share)
