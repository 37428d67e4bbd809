# ---------------------------------------------------------------------------
# test_model_diff.py  Differential half circuit against known answers
# ---------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from helpers import CASES, ROOT, run_ngspice
from lenkor import model, model_diff
from lenkor.figures import F0, RS_DIFF, T0, noise_factor
from lenkor.model import GROUND, Amplifier
from lenkor.model_diff import Halves, fold
from lenkor.netlist import read_netlist
from lenkor.spice_output import MeasureError, read_plot

HALF_CASES = CASES / "half_circuit"
LIMITS     = ROOT / "signoff" / "lenkor_diff.limits.toml"
LOSS       = 2 * 3.14159265 * F0 * 10.8e-9 / 12        # the coil's Q-12 loss, as coil.sp writes it

TEST_HALVES = {"rfin": ("rfinp", "rfinn"), "mid": ("midp", "midn"), "rfout": ("rfoutp", "rfoutn"),
               "a": ("a", "a_n"), "b": ("b", "b_n")}
TEST_SHARED = {"0", "emf", "ep", "en", "vdd", "vss"}


def folded_case(name, halves=None):
    halves = halves or Halves(TEST_HALVES, TEST_SHARED)
    return fold(read_netlist(HALF_CASES / name), halves)


def assign(folded, values):
    """Plain values by probe, as the amplifier run prints them."""
    assert set(folded.probes) == set(values)
    branches = {branch.name: branch for branch in folded.branches}
    for probe, targets in folded.probes.items():
        for name, attribute in targets:
            setattr(branches[name], attribute, values[probe])
    return branches


def branches_between(folded, a, b):
    return [branch for branch in folded.branches if {branch.a, branch.b} == {a, b}]


# ---------------------------------------------------------------------------
# Noise figure of the half circuit
# ---------------------------------------------------------------------------

# A matched 6 dB pad at 290 K reads its loss, F = 4, and the shunt arm
# between the halves only reads so at half its value to ground.
PADS = {"@r1p[resistance]": 50 / 3, "@r3p[resistance]": 50 / 3, "@rsh[resistance]": 400 / 3,
        "@rsp[resistance]": 50.0, "@rlp[resistance]": 50.0}

# The coil's loss in series with the source gives F = 1 + R / 50 a half.
COIL = {"@l.xlgp.lcoil[inductance]": 10.8e-9, "@r.xlgp.rloss[resistance]": LOSS,
        "@rsp[resistance]": 50.0, "@rl[resistance]": 100.0}


@pytest.mark.parametrize("deck, values, expected_db", [
    ("pads.sp", PADS, 10 * math.log10(4)),
    ("coil.sp", COIL, 10 * math.log10(1 + LOSS / 50)),
])
def test_half_circuit_reads_the_hand_figure(tmp_path, deck, values, expected_db):
    assert expected_db == pytest.approx(6.0206 if deck == "pads.sp" else 1.0584, abs=1e-4)
    folded = folded_case(deck)
    assign(folded, values)
    half = Amplifier(folded.branches, [], {}, T0, {})
    assert model.noise_figure_db(half, F0) == pytest.approx(expected_db, abs=1e-9)

    # the whole differential deck in ngspice gives the same
    shutil.copy(HALF_CASES / deck, tmp_path / deck)
    run_ngspice(tmp_path, deck)
    plot = read_plot(tmp_path / deck.replace(".sp", ".raw"), ["frequency", "inoise_spectrum"])
    transistors_db = 10 * math.log10(float(noise_factor(plot.real("inoise_spectrum")[0], RS_DIFF)))
    assert transistors_db == pytest.approx(expected_db, abs=1e-4)


def test_shunt_arm_at_full_value_would_read_otherwise():
    folded = folded_case("pads.sp")
    branches = assign(folded, PADS)
    branches["rsh"].scale = 1.0
    half = Amplifier(folded.branches, [], {}, T0, {})
    assert abs(model.noise_figure_db(half, F0) - 10 * math.log10(4)) > 0.3


def test_source_and_load_ports_stay_noiseless():
    folded = folded_case("pads.sp")
    ports = {branch.name: branch for branch in folded.branches if branch.name in ("rs", "rl")}
    assert set(ports) == {"rs", "rl"}
    assert not any(branch.noisy for branch in ports.values())
    assert (ports["rs"].a, ports["rs"].b) == (GROUND, "rfin")


# ---------------------------------------------------------------------------
# Places of the p and n images
# ---------------------------------------------------------------------------

def test_capacitor_to_its_image_doubles_to_ground():
    [branch] = branches_between(folded_case("coupling.sp"), "a", GROUND)[:1]
    assert branch.name == "cimage" and branch.scale == 2.0


def test_resistor_to_its_image_halves_to_ground():
    folded = folded_case("coupling.sp")
    branches = assign(folded, {probe: 1.0 for probe in folded.probes})
    assert branches["rimage"].b == GROUND and branches["rimage"].scale == 2.0
    branches["rimage"].resistance = 400
    assert branches["rimage"].admittance(F0) == pytest.approx(1 / 200)


def test_capacitor_to_a_shared_net_goes_to_ground():
    folded = folded_case("coupling.sp")
    shared = [branch for branch in folded.branches if branch.name == "cshared"]
    assert len(shared) == 1 and (shared[0].a, shared[0].b, shared[0].scale) == ("a", GROUND, 1.0)
    to_ground = [branch.name for branch in branches_between(folded, "b", GROUND) if branch.name[0] == "r"]
    assert to_ground == ["rimage", "rshared"]


def test_half_n_and_shared_elements_leave():
    names = {branch.name.split("#")[0] for branch in folded_case("coupling.sp").branches}
    assert names == {"cimage", "ccross1", "ccross2", "cshared", "cinside", "rimage", "rshared"}


# Between a and the image of b, the pair of capacitors adds C (va + vb) to
# each node's current, so over (a, b) the half circuit holds jwC [[1, 1], [1, 1]].
def test_crossed_capacitors_couple_with_the_sign_reversed():
    folded = folded_case("coupling.sp")
    assign(folded, {probe: 1.0 for probe in folded.probes})
    crossed = [branch for branch in folded.branches if branch.name.startswith("ccross")]
    for branch in crossed:
        branch.capacitance = 3e-15
    half = Amplifier(crossed, [], {}, T0, {})
    nodes = half.nodes()
    matrix = model.nodal_matrix(half, nodes, F0, ports=True)
    assert nodes == ["a", "b"]
    assert matrix == pytest.approx(2j * math.pi * F0 * 3e-15 * np.ones((2, 2)), rel=1e-12)


def test_unknown_net_fails(tmp_path):
    deck = tmp_path / "coupling.sp"
    deck.write_text((HALF_CASES / "coupling.sp").read_text().replace("Cshared a    vdd", "Cshared a    vdd2"))
    with pytest.raises(MeasureError, match="net vdd2 is in neither half"):
        fold(read_netlist(deck), Halves(TEST_HALVES, TEST_SHARED))


def test_resistor_to_another_image_fails(tmp_path):
    deck = tmp_path / "coupling.sp"
    deck.write_text((HALF_CASES / "coupling.sp").read_text().replace("Rimage  b    b_n", "Rimage  a    b_n"))
    with pytest.raises(MeasureError, match="only for a capacitor"):
        fold(read_netlist(deck), Halves(TEST_HALVES, TEST_SHARED))


# ---------------------------------------------------------------------------
# The project's netlists
# ---------------------------------------------------------------------------

def amplifier_deck(tmp_path, cells=None, bench=None):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    if cells is None:
        cells = tmp_path / "cells.spice"
        cells.write_text("* schematic cells come through the amplifier\n")
    deck = tmp_path / "model_diff_amplifier.sp"
    text = model_diff.amplifier_deck(header, cells, [])
    if bench is not None:
        text = text.replace(f'.include "{model_diff.AMPLIFIER}"', f'.include "{bench / "amplifier_diff.spice"}"')
    deck.write_text(text)
    return deck


def test_schematic_folds_into_half_p(tmp_path):
    circuit = model_diff.read_half_circuit(read_netlist(amplifier_deck(tmp_path)))
    counts = {group.role: (group.count, group.gate, group.drain, group.source) for group in circuit.groups}
    assert counts == {"input": (96, "vg", "x", "src"), "cascode": (96, GROUND, "drn", "x")}
    assert circuit.coils == {"lg": "xlgp", "ls": "xlsp", "ld": "xldp"}
    assert circuit.island == "xhalfp.x1.x"
    assert circuit.geometry["island_area"] == pytest.approx(0.525)

    # the drawn core's schematic carries no wire loads
    names = {branch.name: branch for branch in circuit.branches}
    assert not [name for name in names if name.startswith("xcore.cw")]
    assert (names["xldp"].a, names["xldp"].b) == (GROUND, "drn")
    assert not [name for name in names if "xrdamp" in name or "xrcm" in name or "xcas" in name]

    # the feed's end on vb is shared, so only its end on vg keeps its parasitic
    feed = circuit.kit_parts["xcore.xrfeedp"]
    assert circuit.kit_ends["xcore.xrfeedp#end1"] == (feed, 1)
    assert (names["xcore.xrfeedp#end1"].a, names["xcore.xrfeedp#end1"].b) == ("vg", GROUND)
    assert "xcore.xrfeedp#end0" not in names


def test_extracted_core_folds(tmp_path):
    cells = tmp_path / "cells.spice"
    shutil.copy(CASES / "extracted_diff" / "cells.spice", cells)
    circuit = model_diff.read_half_circuit(read_netlist(amplifier_deck(tmp_path, cells)))
    assert circuit.island == "xhalfp_x1_x"
    assert {group.role: group.count for group in circuit.groups} == {"input": 96, "cascode": 96}

    # c26 joins vgp to vgn, c28 vgp to drnn, c36 outp to vcas
    names = {branch.name: branch for branch in circuit.branches}
    assert circuit.probes["@c.xcore.c26[capacitance]"] == [("xcore.c26", "capacitance")]
    assert (names["xcore.c26"].a, names["xcore.c26"].b, names["xcore.c26"].scale) == ("vg", GROUND, 2.0)
    assert (names["xcore.c28#pn"].a, names["xcore.c28#pn"].b, names["xcore.c28#pn"].scale) == ("vg", "drn", -0.5)
    assert (names["xcore.c36"].a, names["xcore.c36"].b) == ("rfout", GROUND)
    assert circuit.kit_parts["xcore.x413"] == ("sky130_fd_pr__res_high_po_0p69", "l=31")
    assert not [name for name in names if name in ("xcore.x441", "xcore.x455")]


def test_unlabelled_divider_joints_are_shared(tmp_path):
    cells = tmp_path / "cells.spice"
    text = (CASES / "extracted_diff" / "cells.spice").read_text()
    cells.write_text(text.replace("xcas_nlow1", "net_n55_39_n125_575").replace("xcas_nlow2", "net_n57_28_n146_175")
                     .replace("xcas_nfoot", "net_n58_10_n160_925"))
    circuit = model_diff.read_half_circuit(read_netlist(amplifier_deck(tmp_path, cells)))
    assert {group.role: group.count for group in circuit.groups} == {"input": 96, "cascode": 96}


def test_unlabelled_net_of_a_half_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    text = (CASES / "extracted_diff" / "cells.spice").read_text()
    cells.write_text(text.replace("X405 vcas xcas_nlow1", "X405 vgp xcas_nlow1").replace("xcas_nlow1", "net_n55_39_n125_575"))
    with pytest.raises(MeasureError, match="net_n55_39_n125_575 is in neither half"):
        model_diff.read_half_circuit(read_netlist(amplifier_deck(tmp_path, cells)))


def test_core_with_a_pair_missing_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    text = (CASES / "extracted_diff" / "cells.spice").read_text()
    lines = [line for line in text.splitlines() if not line.startswith(("X2 ", "X3 "))]
    cells.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="95 island nets in half p"):
        model_diff.read_half_circuit(read_netlist(amplifier_deck(tmp_path, cells)))


# ---------------------------------------------------------------------------
# Agreement row and inputs
# ---------------------------------------------------------------------------

def row_limit(name):
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1
    return rows[0]["max"]


@pytest.mark.parametrize("nf_model, sign", [(2.9, -1), (4.1, 1)])
def test_model_off_by_0p6_fails_either_way(nf_model, sign):
    figures = model.agreement(nf_model, 3.5)
    assert figures["nf_error_db"] == pytest.approx(0.6)
    assert figures["nf_error_db"] > row_limit("model_nf")
    assert figures["nf_model_offset_db"] == pytest.approx(sign * 0.6)


def test_transistor_figure_read_from_the_run():
    inoise = math.sqrt(4 * 1.380649e-23 * T0 * RS_DIFF)
    assert model_diff.transistor_nf_db(f"inoise_spectrum = {inoise:.10e}\n") == \
        pytest.approx(10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("log, message", [
    ("", "no value for inoise_spectrum"),
    ("inoise_spectrum = 1.2e-9x\n", "garbled"),
    ("inoise_spectrum = nan\n", "is nan"),
    ("inoise_spectrum = 0\n", "inoise_spectrum is 0"),
])
def test_missing_or_garbled_transistor_figure_fails(log, message):
    with pytest.raises(MeasureError, match=message):
        model_diff.transistor_nf_db(log)


@pytest.mark.parametrize("missing", ["header", "netlist"])
def test_missing_input_fails(tmp_path, missing):
    paths = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    for what, path in paths.items():
        if what != missing:
            path.write_text("* present\n")
    with pytest.raises(MeasureError, match=f"the run's {missing}"):
        model_diff.measure(tmp_path, paths["header"], paths["netlist"], 27.0)


def run_bench(tmp_path, environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "lenkor.model_diff"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def test_bench_without_a_run_exits_non_zero(tmp_path):
    result = run_bench(tmp_path, {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr and "nf_error_db" not in result.stdout


# A header without the kit's models leaves every transistor without a model.
def test_failed_simulation_exits_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.temp 27\n.param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* schematic cells come through the amplifier\n")
    result = run_bench(tmp_path, {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                                  "SIGNOFF_NETLIST": str(cells), "SIGNOFF_TEMP": "27"})
    assert result.returncode == 1, result.stderr
    assert "ngspice failed" in result.stderr and "nf_error_db" not in result.stdout
