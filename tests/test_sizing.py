# ---------------------------------------------------------------------------
# test_sizing.py  Sizing sweep arithmetic and its record
# ---------------------------------------------------------------------------

import csv
import math
import random
import shutil

import numpy as np
import pytest

from helpers import CASES, bench_folder, write_call, write_raw
from lenkor.records import RECORDS, PointRun, choice_sentences, read_point, shortfalls
from lenkor.sizing import (GRID, LG_NOISE, OMEGA, Point, available_gain_db, core_power_mw, gate_coil_nh,
                           half_deck, next_source_coil, noise_point_figures, residual, sp_point_figures)
from lenkor.figures import BOLTZMANN, T0
from lenkor.spice_output import MeasureError, read_plot

BAND_GRID = np.linspace(2.40e9, 2.48e9, 9)
RECORD    = RECORDS["sizing"]
CALL      = RECORD.calls()[0]
STARTED   = "2026-01-01T00:00:00Z"
SOURCE    = 4 * BOLTZMANN * T0 * 50          # V2/Hz of the source EMF at 290 K

# figures that the record reads but the synthetic sweep does not vary
STEADY = {"match_rounds": 1, "match_residual_ohm": 0.05, "i_divider_ma": 0.075, "vg_v": 0.8,
          "vds_input_v": 0.39, "nf_2440_db": 2.5, "f_lg_2440": 0.35, "lg_share_pct": 45.0,
          "s21_min_db": 11.2, "s11_max_db": -24.0, "s22_max_db": -0.87}


# ---------------------------------------------------------------------------
# Synthetic run folders
# ---------------------------------------------------------------------------

def case_points():
    with open(CASES / "sizing" / "points.csv") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        return {(int(row["pairs"]), float(row["half_current_ma"])): row for row in rows}


def figures_text(row):
    figures = {"pairs": row["pairs"], "half_current_ma": row["half_current_ma"],
               "ls_nh": row["ls_nh"], "lg_nh": row["lg_nh"],
               "i_half_ma": f"{float(row['half_current_ma']) - 0.02:.6g}",
               "nf_max_db": row["nf_max_db"], "ga_min_db": row["ga_min_db"], **STEADY}
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def write_sweep(tmp_path, status=0):
    """A call's folder as make sizing leaves it, without the decks and raw files."""
    runs = tmp_path / "sizing"
    write_call(runs, CALL, {}, status=status, commands=("sizing",), started=STARTED)
    rows = case_points()
    for corner in ("ss_hot", "tt"):
        folder = bench_folder(runs, CALL, "sizing", corner)
        shutil.copy(CASES / "sizing" / "cells.spice", folder / "cells.spice")
        for point in GRID:
            (folder / "points" / point.name).mkdir(parents=True)
            (folder / "points" / point.name / "figures.txt").write_text(
                figures_text(rows[(point.pairs, point.half_ma)]))
    return runs


def record_main(tmp_path, runs):
    output = tmp_path / "sizing.rst"
    result = RECORD.write([CALL], runs, output)
    return result, output.read_text()


def table_row(text, section, pairs, current):
    body = text.split(section)[1]
    for line in body.splitlines():
        words = line.split()
        if words[:2] == [str(pairs), f"{current:.2f}"]:
            return words
    raise AssertionError(f"no row for {pairs} pairs at {current} mA")


# ---------------------------------------------------------------------------
# Power, gain and noise arithmetic
# ---------------------------------------------------------------------------

def test_core_power_counts_both_halves_and_the_replica():
    # 1.8 V * (2 * 2.75 + 2.75 * 8 / 96 + 0.12) mA = 1.8 * 5.8491667
    assert core_power_mw(Point(96, 2.75)) == pytest.approx(10.5285, abs=1e-9)
    # 1.8 V * (2 * 2.50 + 2.50 * 8 / 128 + 0.12) mA = 1.8 * 5.27625
    assert core_power_mw(Point(128, 2.50)) == pytest.approx(9.49725, abs=1e-9)


def test_available_gain_of_a_known_two_port():
    # abs(S21)^2 / (1 - abs(S22)^2) = 4 / 0.64 = 6.25
    assert available_gain_db(2.0, 0.6j) == pytest.approx(10 * math.log10(6.25), abs=1e-9)
    with pytest.raises(MeasureError, match="S22"):
        available_gain_db(2.0, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_sp_figures_take_the_band_worst_in_either_order(tmp_path, order):
    s21 = np.linspace(2.0, 3.0, 9)[::order]
    s11 = np.linspace(0.05, 0.2, 9)[::order]
    s22 = np.full(9, 0.6)
    vectors = {"frequency": BAND_GRID.astype(complex), "s_1_1": s11.astype(complex),
               "s_1_2": np.full(9, 0.01, dtype=complex), "s_2_1": s21.astype(complex),
               "s_2_2": s22.astype(complex)}
    figures = sp_point_figures(read_plot(write_raw(tmp_path / "sp.raw", vectors, "SP Analysis"),
                                         ["frequency", "s_2_1"]))
    assert figures["ga_min_db"] == pytest.approx(10 * math.log10(4 / 0.64), abs=1e-9)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-9)


def noise_vectors(factor, gate_coil_fraction):
    inoise = np.sqrt((np.asarray(factor) - 1) * SOURCE)
    onoise = 10 * inoise
    return {"frequency": BAND_GRID, "inoise_spectrum": inoise, "onoise_spectrum": onoise,
            LG_NOISE: gate_coil_fraction * onoise}


@pytest.mark.parametrize("order", [1, -1])
def test_noise_figures_take_the_band_worst_in_either_order(tmp_path, order):
    # F from 1.5 to 2, so the band maximum is 10 log 2 at one end and F = 1.75 at 2.44 GHz.
    # Lg makes half the output noise voltage, a quarter of F - 1.
    factor = np.linspace(1.5, 2.0, 9)[::order]
    raw = write_raw(tmp_path / "noise.raw", noise_vectors(factor, 0.5), "Noise Spectral Density Curves")
    figures = noise_point_figures(read_plot(raw, ["frequency", "inoise_spectrum"]))
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert figures["nf_2440_db"] == pytest.approx(10 * math.log10(1.75), abs=1e-9)
    assert figures["lg_share_pct"] == pytest.approx(25.0, abs=1e-9)
    assert figures["f_lg_2440"] == pytest.approx(0.1875, abs=1e-9)


def test_noise_without_the_gate_coil_fails(tmp_path):
    vectors = noise_vectors(np.full(9, 2.0), 0.5)
    del vectors[LG_NOISE]
    raw = write_raw(tmp_path / "noise.raw", vectors, "Noise Spectral Density Curves")
    with pytest.raises(MeasureError, match="onoise_r.xlg.rloss"):
        noise_point_figures(read_plot(raw, ["frequency", "inoise_spectrum"]))


# ---------------------------------------------------------------------------
# Input match
# ---------------------------------------------------------------------------

def linear_input(ls_nh):
    """Real part 10 + 40 Ls, reactance -120 ohm, so Lg's loss is 10 ohm and the root is Ls = 0.75 nH."""
    return complex(10 + 40 * ls_nh, -120)


def test_residual_and_gate_coil_of_a_known_impedance():
    assert residual(complex(30, -120)) == pytest.approx(-10.0)
    assert gate_coil_nh(complex(30, -OMEGA * 10e-9)) == pytest.approx(10.0)
    with pytest.raises(MeasureError, match="not capacitive"):
        gate_coil_nh(complex(30, 5))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_source_coil_root_in_any_sample_order(seed):
    samples = [(ls, linear_input(ls)) for ls in (0.2, 0.4, 0.7, 1.0, 1.4)]
    random.Random(seed).shuffle(samples)
    assert next_source_coil(samples) == pytest.approx(0.75, abs=1e-12)


def test_source_coil_outside_the_samples_fails():
    samples = [(ls, linear_input(ls)) for ls in (0.8, 1.0, 1.4)]
    with pytest.raises(MeasureError, match="no Ls brings the input to 50 ohm"):
        next_source_coil(samples)


def test_half_deck_writes_every_pair_out():
    deck = half_deck("Sizing test", CASES / "none.spice", CASES / "none.spice", Point(80, 2.5), 0.6, 13.3,
                     "sp", [])
    lines = deck.splitlines()
    assert sum(line.startswith("xs") and line.endswith(" lna_pair") for line in lines) == 80
    assert sum(line.startswith("xr") and line.endswith(" lna_pair") for line in lines) == 8
    assert "Iref   vdd vb 0.25m" in lines
    assert not any(" m=" in line for line in lines)


# ---------------------------------------------------------------------------
# Bars and choice
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("nf, ga, missed", [
    (3.0, 14.0, []), (3.01, 14.0, ["NF"]), (3.0, 13.99, ["G_A"]), (3.2, 13.0, ["NF", "G_A"]),
])
def test_bars_at_their_edges(nf, ga, missed):
    assert shortfalls({"nf_max_db": nf, "ga_min_db": ga}, Point(128, 2.50)) == missed
    assert shortfalls({"nf_max_db": nf, "ga_min_db": ga}, Point(96, 2.75)) == missed + ["power"]


@pytest.mark.parametrize("order", [1, -1])
def test_choice_in_either_order(order):
    quiet = PointRun(Point(112, 2.75), {"nf_max_db": 2.5, "ga_min_db": 17.0})
    frugal = PointRun(Point(112, 2.50), {"nf_max_db": 2.9, "ga_min_db": 16.0})
    noisy = PointRun(Point(96, 2.50), {"nf_max_db": 3.1, "ga_min_db": 18.0})
    text = choice_sentences([quiet, frugal, noisy][::order])
    assert "2 of the 3 points have a band maximum noise figure" in text
    assert "The points that meet all three are" in text
    assert "112 pairs at 2.50 mA draws the least power (9.54 mW)" in text
    assert "112 pairs at 2.75 mA has the lowest noise figure (2.50 dB)" in text


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def test_record_of_a_whole_sweep(tmp_path):
    runs = write_sweep(tmp_path)
    result, text = record_main(tmp_path, runs)
    assert result == 0
    prose = " ".join(text.split())

    assert "generated by lenkor/records.py" in text and "make sizing" in text
    assert f"   signoff sim -j 1 --out {runs / 'sweep'} sweeps/lenkor_sizing.toml sizing --corner ss_hot,tt\n" in text
    assert "ss_hot (process ss, 1.62 V, 105 C, res high, cap high)" in prose
    assert "Every run simulated lna_pair from its schematic, lna_cas_bias from its schematic" in prose
    assert "Every run completed." in text

    assert table_row(text, "3 Figures at ss_hot", 96, 2.75)[2:] == [
        "2.730", "11.57", "0.782", "2.75", "0.350", "45.0", "18.60", "-24.0", "10.53", "power"]
    assert table_row(text, "3 Figures at ss_hot", 112, 2.50)[-1] == "none"
    assert table_row(text, "3 Figures at ss_hot", 128, 2.50)[-1] == "G_A"
    assert table_row(text, "4 Figures at tt", 64, 2.50)[-1] == "9.78"

    choice = " ".join(text.split("5 Points that meet")[1].split())
    assert ("The points that meet all three are 80 pairs at 2.50 mA, 96 pairs at 2.50 mA, "
            "112 pairs at 2.50 mA, 112 pairs at 2.75 mA and 128 pairs at 2.75 mA.") in choice
    assert "12 of the 15 points have a band maximum noise figure of 3 dB or less, 14 a band minimum" in choice
    assert "112 pairs at 2.50 mA draws the least power (9.54 mW)" in choice


def test_missing_point_fails(tmp_path):
    out = write_sweep(tmp_path)
    (bench_folder(out, CALL, "sizing", "ss_hot") / "points" / "n96_i2p50" / "figures.txt").unlink()
    result, text = record_main(tmp_path, out)
    assert result == 1
    assert "n96_i2p50/figures.txt is missing" in text
    assert table_row(text, "3 Figures at ss_hot", 96, 2.50)[2] == "failed"
    assert "The point that failed is counted in none of these." in " ".join(text.split())
    assert "96 pairs at 2.50 mA" not in text.split("5 Points that meet")[1].replace("\n", " ")


def test_failure_of_a_point_is_carried(tmp_path):
    out = write_sweep(tmp_path)
    folder = bench_folder(out, CALL, "sizing", "tt") / "points" / "n64_i3p00"
    (folder / "figures.txt").unlink()
    (folder / "failure.txt").write_text("ngspice failed on sp.sp (exit 1), see sp.log\n")
    result, text = record_main(tmp_path, out)
    assert result == 1
    assert "sweep at tt sizing n64_i3p00: ngspice failed on sp.sp (exit 1), see sp.log" in text


@pytest.mark.parametrize("line, complaint", [
    ("nf_max_db = 2.6x\n", "garbled figure 'nf_max_db = 2.6x'"),
    ("nf_max_db = nan\n", "garbled figure 'nf_max_db = nan'"),
    ("nf_max_db 2.6\n", "garbled figure 'nf_max_db 2.6'"),
    ("", "gives no nf_max_db"),
])
def test_garbled_point_fails(tmp_path, line, complaint):
    out = write_sweep(tmp_path)
    path = bench_folder(out, CALL, "sizing", "ss_hot") / "points" / "n80_i2p75" / "figures.txt"
    kept = [text for text in path.read_text().splitlines(keepends=True) if not text.startswith("nf_max_db")]
    path.write_text("".join(kept) + line)
    result, text = record_main(tmp_path, out)
    assert result == 1
    assert complaint in " ".join(text.split())


def test_point_in_the_wrong_folder_fails(tmp_path):
    out = write_sweep(tmp_path)
    folder = bench_folder(out, CALL, "sizing", "ss_hot")
    shutil.copy(folder / "points" / "n80_i2p75" / "figures.txt", folder / "points" / "n80_i3p00" / "figures.txt")
    failures = read_point(folder, Point(80, 3.00)).failures
    assert failures and "not the point of its folder" in failures[0]


def test_missing_corner_and_status_fail(tmp_path):
    out = write_sweep(tmp_path, status=1)
    shutil.rmtree(bench_folder(out, CALL, "sizing", "tt"))
    result, text = record_main(tmp_path, out)
    assert result == 1
    prose = " ".join(text.split())
    assert "signoff sim exited with status 1 with no row missed" in prose
    assert "spec/sizing/tt is missing, so the bench never ran" in prose
    assert "n64_i2p50: never ran" in prose
    assert table_row(text, "4 Figures at tt", 64, 2.50)[2] == "failed"
