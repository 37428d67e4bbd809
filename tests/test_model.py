# ---------------------------------------------------------------------------
# test_model.py  Small-signal noise model against known answers
# ---------------------------------------------------------------------------

import math
import shutil
import tomllib

import numpy as np
import pytest

from helpers import ROOT, write_raw
from lenkor import model
from lenkor.figures import BOLTZMANN, F0, T0, rollett_k
from lenkor.model import Amplifier, Branch, Finger, FingerGroup
from lenkor.netlist import read_netlist
from lenkor.spice_output import MeasureError

LIMITS = ROOT / "signoff" / "lenkor.limits.toml"


def transconductor(gm: float, gds: float = 0.0) -> Finger:
    """Noiseless ideal device over (g, d, s): I_d = gm (v_g - v_s) + gds (v_d - v_s)."""
    conductance = np.array([[0, 0, 0],
                            [gm, gds, -gm - gds],
                            [-gm, -gds, gm + gds]], dtype=float)
    frequency = np.array([1e8, 1e10])
    silent = np.zeros(2)
    return Finger(conductance, np.zeros((3, 3)), frequency, silent, silent, silent)


def ports(source: str = "rfin", load: str = "rfout") -> list[Branch]:
    return [Branch(model.SOURCE_PORT, source, "0", resistance=50, noisy=False),
            Branch(model.LOAD_PORT, load, "0", resistance=50, noisy=False)]


# ---------------------------------------------------------------------------
# Noise figure
# ---------------------------------------------------------------------------

# A series loss in front of a noiseless amplifier gives F = 1 + (T / T0) R / Rs
# whatever the amplifier's input impedance.
@pytest.mark.parametrize("temperature", [T0, 378.15])
def test_lg_alone_reads_its_loss(temperature):
    inductance = 8.1e-9
    loss = 2 * math.pi * F0 * inductance / 12
    branches = ports() + [Branch("xlg", "rfin", "ng", resistance=loss, inductance=inductance)]
    device = FingerGroup("input", 1, "ng", "rfout", "0")
    amplifier = Amplifier(branches, [device], {"input": transconductor(1e3)}, temperature, {"lg": "xlg"})

    expected = 10 * math.log10(1 + temperature / T0 * loss / 50)
    assert model.noise_figure_db(amplifier, F0) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(0.817 if temperature == T0 else 1.038, abs=1e-3)


def test_lossless_coil_reads_zero():
    branches = ports() + [Branch("xlg", "rfin", "ng", resistance=1e-12, inductance=8.1e-9)]
    device = FingerGroup("input", 1, "ng", "rfout", "0")
    amplifier = Amplifier(branches, [device], {"input": transconductor(1e3)}, T0, {"lg": "xlg"})
    assert model.noise_figure_db(amplifier, F0) == pytest.approx(0, abs=1e-9)


def test_coil_q_moves_the_figure():
    inductance = 8.1e-9
    branches = ports() + [Branch("xlg", "rfin", "ng", resistance=2 * math.pi * F0 * inductance / 12,
                                 inductance=inductance)]
    device = FingerGroup("input", 1, "ng", "rfout", "0")
    amplifier = Amplifier(branches, [device], {"input": transconductor(1e3)}, T0, {"lg": "xlg"})
    for quality in (6, 24):
        loss = 2 * math.pi * F0 * inductance / quality
        assert model.noise_figure_db(amplifier.with_q("lg", quality), F0) == \
            pytest.approx(10 * math.log10(1 + loss / 50), abs=1e-9)
    assert model.q_sensitivity(amplifier, "lg") < 0


# A matched 6 dB T pad closed by a noiseless 50 ohm input reads F = 4 (6.02 dB).
def test_matched_pad_reads_its_loss():
    ratio = 2
    series = 50 * (ratio - 1) / (ratio + 1)
    shunt = 2 * 50 * ratio / (ratio ** 2 - 1)
    branches = ports() + [Branch("r1", "rfin", "mid", resistance=series),
                          Branch("r2", "mid", "0", resistance=shunt),
                          Branch("r3", "mid", "ng", resistance=series),
                          Branch("rin", "ng", "0", resistance=50, noisy=False)]
    device = FingerGroup("input", 1, "ng", "rfout", "0")
    amplifier = Amplifier(branches, [device], {"input": transconductor(1e3)}, T0, {})
    assert model.noise_figure_db(amplifier, F0) == pytest.approx(10 * math.log10(4), abs=1e-6)


# ---------------------------------------------------------------------------
# Stability
# ---------------------------------------------------------------------------

# Shunt conductances g1, g2, feedback gf and a transconductance gm give
# y11 = g1 + gf, y22 = g2 + gf, y12 = -gf, y21 = gm - gf, and by hand
# K = (2 Re y11 Re y22 - Re y12 y21) / |y12 y21|.
@pytest.mark.parametrize("g1, g2, gf, gm, expected", [
    (0.02, 0.01, 0.001, 0.05, 10.428571),     # 5.11e-4 / 4.9e-5
    (0.001, 0.001, 0.001, -0.2, -0.960199),   # -1.93e-4 / 2.01e-4
])
@pytest.mark.parametrize("forward", [True, False])
def test_two_port_k_by_hand(g1, g2, gf, gm, expected, forward):
    one, two = ("rfin", "rfout") if forward else ("rfout", "rfin")
    branches = ports() + [Branch("r1", one, "0", resistance=1 / g1),
                          Branch("r2", two, "0", resistance=1 / g2),
                          Branch("rf", one, two, resistance=1 / gf)]
    device = FingerGroup("input", 1, one, two, "0")
    amplifier = Amplifier(branches, [device], {"input": transconductor(gm)}, T0, {})

    s = model.two_port(amplifier, np.array([F0])).s
    k = rollett_k(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
    assert float(k[0]) == pytest.approx(expected, rel=1e-5)


# ---------------------------------------------------------------------------
# Agreement row
# ---------------------------------------------------------------------------

def row_limit(name: str) -> float:
    limits = tomllib.loads(LIMITS.read_text())
    rows = [row for row in limits["spec"] if row["name"] == name]
    assert len(rows) == 1
    return rows[0]["max"]


@pytest.mark.parametrize("nf_model, sign", [(2.9, -1), (4.1, 1)])
def test_model_off_by_0p6_fails_either_way(nf_model, sign):
    figures = model.agreement(nf_model, 3.5)
    assert figures["nf_error_db"] == pytest.approx(0.6)
    assert figures["nf_error_db"] > row_limit("model_nf")
    assert figures["nf_model_offset_db"] == pytest.approx(sign * 0.6)


def test_close_model_passes():
    figures = model.agreement(3.45, 3.5)
    assert figures["nf_error_db"] == pytest.approx(0.05)
    assert figures["nf_error_db"] <= row_limit("model_nf")


# ---------------------------------------------------------------------------
# Single-finger bench read back
# ---------------------------------------------------------------------------

FINGER_Y = np.array([[1e-7 + 4.7e-5j, -1.9e-5j, -2.9e-5j],
                     [4.8e-4 - 1.9e-5j, 3.1e-5 + 2.0e-5j, -5.1e-4],
                     [-4.8e-4 - 2.8e-5j, -3.1e-5, 5.1e-4 + 4.0e-5j]])
NOISE_F = np.array([1e9, F0, 5e9])


def write_finger_runs(folder, drain=1.2e-23, source=6.2e-20, flicker=1.2e-24, drop=None):
    """Bench output of a finger with known admittance and generators."""
    vectors = {"frequency": np.array([F0 + 0j])}
    for j, drive in enumerate(model.TERMINALS):
        for i, terminal in enumerate(model.TERMINALS):
            vectors[f"i(vinput_{drive}_{terminal})"] = np.array([-FINGER_Y[i, j]])
    write_raw(folder / "finger_ac.raw", vectors, "AC Analysis")

    # the sensed drain sees i R / (1 + R Ydd) with Y = G + jwC at each point
    conductance, capacitance = FINGER_Y.real, FINGER_Y.imag / (2 * math.pi * F0)
    device = f"onoise.m.xinput_noise.m{model.KIT_NFET}"
    parts = {}
    for point in NOISE_F:
        y = conductance + 2j * math.pi * point * capacitance
        sense = abs(1 + y[1, 1]) ** 2
        parts.setdefault("id", []).append(drain / sense)
        parts.setdefault("1overf", []).append(flicker / sense)
        parts.setdefault("rs", []).append(source * abs(y[1, 2]) ** 2 / sense)
        parts.setdefault("rd", []).append(0.0)
    noise = {"frequency": NOISE_F}
    for part in model.BODY_PARTS:
        parts[part] = [0.0] * len(NOISE_F)
    total = sum(np.array(values) for values in parts.values())
    noise[device] = np.sqrt(total)
    for part, values in parts.items():
        if part != drop:
            noise[f"{device}.{part}"] = np.sqrt(np.array(values))
    write_raw(folder / "finger_input_noise.raw", noise, "Noise Spectral Density Curves")


def test_finger_generators_read_apart(tmp_path):
    write_finger_runs(tmp_path)
    finger = model.read_finger(tmp_path, "input", 300.0)
    assert finger.gm == pytest.approx(4.8e-4)
    assert finger.cgs == pytest.approx(2.9e-5 / (2 * math.pi * F0))
    assert finger.drain_noise == pytest.approx(np.full(3, 1.2e-23 + 1.2e-24), rel=1e-9)
    assert finger.source_noise == pytest.approx(np.full(3, 6.2e-20), rel=1e-9)
    assert finger.gamma == pytest.approx(1.2e-23 / (4 * BOLTZMANN * 300.0 * 4.8e-4), rel=1e-9)

    # the source part appears at the terminals through the finger's own admittance
    noise = finger.noise(F0)
    assert noise[1, 1].real == pytest.approx(1.32e-23 + 6.2e-20 * abs(FINGER_Y[1, 2]) ** 2, rel=1e-9)


def test_finger_without_a_generator_fails(tmp_path):
    write_finger_runs(tmp_path, drop="rs")
    with pytest.raises(MeasureError, match=r"\.rs"):
        model.read_finger(tmp_path, "input", 300.0)


def test_finger_without_its_runs_fails(tmp_path):
    with pytest.raises(MeasureError, match="finger_ac.raw"):
        model.read_finger(tmp_path, "input", 300.0)


# ---------------------------------------------------------------------------
# Values printed by the amplifier run
# ---------------------------------------------------------------------------

def test_printed_values_read():
    log = "v(src) = 2.436246e-03\n@rg[resistance] = 1.277691e+00\n"
    assert model.printed_values(log, ["v(src)", "@rg[resistance]"], "log") == \
        {"v(src)": 2.436246e-03, "@rg[resistance]": 1.277691}


@pytest.mark.parametrize("log, message", [
    ("v(src) = 2.4e-03\n", "no value for @rg"),
    ("v(src) = 2.4e-03\n@rg[resistance] = 1.2x\n", "garbled"),
    ("v(src) = nan\n@rg[resistance] = 1.2\n", "is nan"),
])
def test_printed_values_missing_or_garbled_fail(log, message):
    with pytest.raises(MeasureError, match=message):
        model.printed_values(log, ["v(src)", "@rg[resistance]"], "log")


# ---------------------------------------------------------------------------
# Netlist into the model
# ---------------------------------------------------------------------------

def schematic_deck(tmp_path, ip_folder=None):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* schematic cells come through the amplifier\n")
    deck = tmp_path / "model_amplifier.sp"
    text = model.amplifier_deck(header, cells, [])
    if ip_folder is not None:
        text = text.replace(f'.include "{model.AMPLIFIER}"', f'.include "{ip_folder / "amplifier.spice"}"')
    deck.write_text(text)
    return deck


def test_schematic_reads_into_the_model(tmp_path):
    circuit = model.read_circuit(read_netlist(schematic_deck(tmp_path)))
    counts = {group.role: group.count for group in circuit.groups}
    assert counts == {"input": 128, "cascode": 128, "replica_input": 8, "replica_cascode": 8}
    assert circuit.coils == {"lg": "xlg", "ls": "xls", "ld": "xld"}
    assert circuit.island == "xstack.x1.x"

    between = lambda a, b: [branch.name for branch in circuit.branches if {branch.a, branch.b} == {a, b}]
    assert between("rfi", "vg") == ["xcore.xcblk1", "xcore.xcblk2"]
    assert between("rfin", "ng") == ["xlg"]
    assert between("ng", "rfi") == ["rg"]
    assert len(between("nbyp", "vdd")) == 11
    assert circuit.geometry["island_area"] == pytest.approx(0.525)
    assert circuit.geometry["island_edge"] == pytest.approx(0.42)
    assert not [branch for branch in circuit.branches if branch.name in ("rs", "rl") and branch.noisy]


def test_schematic_without_island_area_fails(tmp_path):
    ip = tmp_path / "ip"
    shutil.copytree(ROOT / "ip", ip)
    bench = tmp_path / "bench"
    shutil.copytree(ROOT / "bench", bench)
    pair = ip / "lna_pair.spice"
    text = pair.read_text()
    assert "ad=0.525" in text
    pair.write_text(text.replace("ad=0.525", "ad=0"))
    with pytest.raises(MeasureError, match="islands lack their junction geometry"):
        model.read_circuit(read_netlist(schematic_deck(tmp_path, bench)))
