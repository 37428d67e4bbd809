# ---------------------------------------------------------------------------
# test_differential.py  Mixed-mode, balance and noise of the differential benches
# ---------------------------------------------------------------------------

import math
import os
import shutil

import numpy as np
import pytest

from helpers import (ACTIVE_OUTPUT, ACTIVE_OUTPUT_K, CASES, LOW_MARGIN, LOW_MARGIN_DELTA,
                     LOW_MARGIN_K, SP_GRID, STABLE, STABLE_DELTA, STABLE_K, UNSTABLE, UNSTABLE_DELTA, UNSTABLE_K,
                     four_port_vectors, from_mixed_mode, parse_figures, raw_text, run_measure, run_ngspice,
                     two_port_matrix, uncoupled_halves, write_four_port, write_raw)
from lenkor.figures import mixed_mode, noise_diff_figures
from lenkor.measure import measure_balance, measure_noise_diff, measure_sp_diff
from lenkor.netlist import diff_cascode_devices, read_netlist
from lenkor.spice_output import MeasureError, read_plot

SP_DIFF_FIGURES = ["sdd21_min_db", "sdd21_2g44_db", "sdd11_max_db", "sdd22_max_db", "sdd12_max_db", "scc21_max_db",
                   "scc22_max_db", "cm_rejection_db", "sdc21_max_db", "scd21_max_db", "mode_conversion_db",
                   "k_dd_min", "delta_dd_max", "k_cc_min", "delta_cc_max",
                   "k_dd_min_40ghz", "delta_dd_max_40ghz", "k_cc_min_40ghz", "delta_cc_max_40ghz",
                   "drain_source_p_ff", "drain_source_n_ff", "drain_source_max_ff", "ab_unmapped_nets",
                   "ab_capacitance_ratio", "ab_capacitance_difference_ff"]

KIT_ROOT  = os.environ.get("PDK_ROOT")
assert KIT_ROOT, "PDK_ROOT is not set, so the kit's install folder is unknown"
STUB_KIT  = CASES / "stub_kit"
KIT_MARK  = ".lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt"


def db(magnitude):
    return 20 * math.log10(abs(magnitude))


def swap_pairs(s):
    """rfinp with rfinn and rfoutp with rfoutn."""
    order = [1, 0, 3, 2]
    return np.asarray(s)[..., order, :][..., :, order]


# ---------------------------------------------------------------------------
# Uncoupled halves
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("two_port, k, delta", [
    (STABLE, STABLE_K, STABLE_DELTA),
    (UNSTABLE, UNSTABLE_K, UNSTABLE_DELTA),
])
def test_identical_halves_give_the_two_port(tmp_path, two_port, k, delta):
    write_four_port(tmp_path, SP_GRID, uncoupled_halves(two_port, two_port))
    result = run_measure("sp_diff", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == SP_DIFF_FIGURES

    # printed to six digits
    s11, s12, s21, s22 = two_port
    assert figures["sdd21_min_db"] == pytest.approx(db(s21), rel=1e-5)
    assert figures["sdd11_max_db"] == pytest.approx(db(s11), rel=1e-5)
    assert figures["sdd22_max_db"] == pytest.approx(db(s22), rel=1e-5)
    assert figures["sdd12_max_db"] == pytest.approx(db(s12), rel=1e-5)
    assert figures["scc21_max_db"] == pytest.approx(db(s21), rel=1e-5)
    assert figures["cm_rejection_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["sdc21_max_db"] == -200
    assert figures["scd21_max_db"] == -200
    assert figures["mode_conversion_db"] == pytest.approx(db(s21) + 200, rel=1e-5)
    assert figures["scc22_max_db"] == pytest.approx(db(s22), rel=1e-5)
    for mode in ("dd", "cc"):
        for suffix in ("", "_40ghz"):
            assert figures[f"k_{mode}_min{suffix}"] == pytest.approx(k, rel=1e-5)
            assert figures[f"delta_{mode}_max{suffix}"] == pytest.approx(delta, rel=1e-5)


# ---------------------------------------------------------------------------
# Coupled case by hand
# ---------------------------------------------------------------------------

# Single-ended S, ports rfinp 1, rfinn 2, rfoutp 3, rfoutn 4, the same at every frequency
COUPLED = np.array([[0.30, 0.05, 0.10, 0.02],
                    [0.04, 0.10, 0.00, 0.10],
                    [2.00, 0.20, -0.40, 0.04],
                    [0.10, 1.60, 0.04, -0.20]])

# From the definitions, with d = (p - n) / sqrt 2 and c = (p + n) / sqrt 2 at each pair:
#   Sdd11 = (S11 - S12 - S21 + S22) / 2 = (0.3 - 0.05 - 0.04 + 0.1) / 2   = 0.155
#   Sdd12 = (S13 - S14 - S23 + S24) / 2 = (0.1 - 0.02 - 0 + 0.1) / 2      = 0.09
#   Sdd21 = (S31 - S32 - S41 + S42) / 2 = (2 - 0.2 - 0.1 + 1.6) / 2       = 1.65
#   Sdd22 = (S33 - S34 - S43 + S44) / 2 = (-0.4 - 0.04 - 0.04 - 0.2) / 2  = -0.34
#   Scc11 = (S11 + S12 + S21 + S22) / 2 = (0.3 + 0.05 + 0.04 + 0.1) / 2   = 0.245
#   Scc12 = (S13 + S14 + S23 + S24) / 2 = (0.1 + 0.02 + 0 + 0.1) / 2      = 0.11
#   Scc21 = (S31 + S32 + S41 + S42) / 2 = (2 + 0.2 + 0.1 + 1.6) / 2       = 1.95
#   Scc22 = (S33 + S34 + S43 + S44) / 2 = (-0.4 + 0.04 + 0.04 - 0.2) / 2  = -0.26
#   Sdc11 = (S11 + S12 - S21 - S22) / 2 = (0.3 + 0.05 - 0.04 - 0.1) / 2   = 0.105
#   Scd11 = (S11 - S12 + S21 - S22) / 2 = (0.3 - 0.05 + 0.04 - 0.1) / 2   = 0.095
#   Sdc21 = (S31 + S32 - S41 - S42) / 2 = (2 + 0.2 - 0.1 - 1.6) / 2       = 0.25
#   Scd21 = (S31 - S32 + S41 - S42) / 2 = (2 - 0.2 + 0.1 - 1.6) / 2       = 0.15
# Differential mode:
#   Delta = 0.155 * -0.34 - 0.09 * 1.65 = -0.0527 - 0.1485 = -0.2012, |Delta|^2 = 0.04048144
#   K = (1 - 0.024025 - 0.1156 + 0.04048144) / (2 * 0.09 * 1.65) = 0.90085644 / 0.297
# Common mode:
#   Delta = 0.245 * -0.26 - 0.11 * 1.95 = -0.0637 - 0.2145 = -0.2782, |Delta|^2 = 0.07739524
#   K = (1 - 0.060025 - 0.0676 + 0.07739524) / (2 * 0.11 * 1.95) = 0.94977024 / 0.429
COUPLED_MIXED = {(0, 0): 0.155, (0, 1): 0.09, (1, 0): 1.65, (1, 1): -0.34,
                 (2, 2): 0.245, (2, 3): 0.11, (3, 2): 1.95, (3, 3): -0.26,
                 (0, 2): 0.105, (2, 0): 0.095, (1, 2): 0.25, (3, 0): 0.15}
COUPLED_K_DD     = 0.90085644 / 0.297
COUPLED_DELTA_DD = 0.2012
COUPLED_K_CC     = 0.94977024 / 0.429
COUPLED_DELTA_CC = 0.2782


def test_coupled_mixed_mode_by_hand(tmp_path):
    write_four_port(tmp_path, SP_GRID, COUPLED)
    _, s = mixed_mode(read_plot(tmp_path / "sp_diff.raw", ["frequency"]))
    for (row, column), value in COUPLED_MIXED.items():
        np.testing.assert_allclose(s[:, row, column], value, atol=1e-9)

    figures = measure_sp_diff(tmp_path)
    assert figures["sdd21_min_db"] == pytest.approx(db(1.65), abs=1e-9)
    assert figures["sdd11_max_db"] == pytest.approx(db(0.155), abs=1e-9)
    assert figures["sdd22_max_db"] == pytest.approx(db(0.34), abs=1e-9)
    assert figures["sdd12_max_db"] == pytest.approx(db(0.09), abs=1e-9)
    assert figures["scc21_max_db"] == pytest.approx(db(1.95), abs=1e-9)
    assert figures["cm_rejection_db"] == pytest.approx(db(1.65 / 1.95), abs=1e-9)
    assert figures["sdc21_max_db"] == pytest.approx(db(0.25), abs=1e-9)
    assert figures["scd21_max_db"] == pytest.approx(db(0.15), abs=1e-9)
    assert figures["mode_conversion_db"] == pytest.approx(db(1.65 / 0.25), abs=1e-9)
    assert figures["scc22_max_db"] == pytest.approx(db(0.26), abs=1e-9)
    for suffix in ("", "_40ghz"):
        assert figures[f"k_dd_min{suffix}"] == pytest.approx(COUPLED_K_DD, abs=1e-9)
        assert figures[f"delta_dd_max{suffix}"] == pytest.approx(COUPLED_DELTA_DD, abs=1e-9)
        assert figures[f"k_cc_min{suffix}"] == pytest.approx(COUPLED_K_CC, abs=1e-9)
        assert figures[f"delta_cc_max{suffix}"] == pytest.approx(COUPLED_DELTA_CC, abs=1e-9)


def test_coupled_sdd21_at_2g44_by_hand(tmp_path):
    write_four_port(tmp_path, SP_GRID, COUPLED)
    assert measure_sp_diff(tmp_path)["sdd21_2g44_db"] == pytest.approx(db(1.65), abs=1e-9)


def halves_with_s21(frequency, s21):
    """Identical uncoupled halves of STABLE but for S21, so that Sdd21 is s21 at each point."""
    s11, s12, _, s22 = (np.full(frequency.size, value, dtype=complex) for value in STABLE)
    two_port = (s11, s12, np.broadcast_to(np.asarray(s21, dtype=complex), frequency.shape), s22)
    return uncoupled_halves(two_port, two_port)


def test_sdd21_at_2g44_reads_its_own_grid_point(tmp_path):
    index = int(np.argmin(np.abs(SP_GRID - 2.44e9)))
    s21 = np.full(SP_GRID.size, 2.0)
    s21[index], s21[index - 1], s21[index + 1] = 3.0, 5.0, 6.0
    write_four_port(tmp_path, SP_GRID, halves_with_s21(SP_GRID, s21))
    figures = measure_sp_diff(tmp_path)
    assert figures["sdd21_2g44_db"] == pytest.approx(db(3.0), abs=1e-9)
    assert figures["sdd21_min_db"] == pytest.approx(db(2.0), abs=1e-9)


def test_sdd21_at_2g44_takes_the_nearest_point(tmp_path):
    # inner points 0.4 MHz down, so 2.44 GHz lies 0.4 MHz from one and 9.6 MHz from the next
    frequency = SP_GRID.copy()
    frequency[1:-1] -= 0.4e6
    index = int(np.argmin(np.abs(frequency - 2.44e9)))
    s21 = np.full(frequency.size, 2.0)
    s21[index], s21[index - 1], s21[index + 1] = 3.0, 5.0, 6.0
    write_four_port(tmp_path, frequency, halves_with_s21(frequency, s21))
    assert measure_sp_diff(tmp_path)["sdd21_2g44_db"] == pytest.approx(db(3.0), abs=1e-9)


def test_sdd21_at_2g44_without_a_grid_point_fails(tmp_path):
    # inner points 5 MHz up, so 2.44 GHz lies halfway between two of them
    frequency = SP_GRID.copy()
    frequency[1:-1] += 5e6
    write_four_port(tmp_path, frequency, halves_with_s21(frequency, 2.0))
    with pytest.raises(MeasureError, match="nearest grid point to 2.44 GHz"):
        measure_sp_diff(tmp_path)
    result = run_measure("sp_diff", tmp_path)
    assert result.returncode != 0
    assert "sdd21_2g44_db" not in parse_figures(result.stdout)


def test_swapped_pairs_flip_only_conversion(tmp_path):
    as_given, swapped = tmp_path / "as_given", tmp_path / "swapped"
    as_given.mkdir()
    swapped.mkdir()
    write_four_port(as_given, SP_GRID, COUPLED)
    write_four_port(swapped, SP_GRID, swap_pairs(COUPLED))

    _, given = mixed_mode(read_plot(as_given / "sp_diff.raw", ["frequency"]))
    _, flipped = mixed_mode(read_plot(swapped / "sp_diff.raw", ["frequency"]))
    np.testing.assert_allclose(flipped[:, :2, :2], given[:, :2, :2], atol=1e-12)
    np.testing.assert_allclose(flipped[:, 2:, 2:], given[:, 2:, 2:], atol=1e-12)
    np.testing.assert_allclose(flipped[:, :2, 2:], -given[:, :2, 2:], atol=1e-12)
    np.testing.assert_allclose(flipped[:, 2:, :2], -given[:, 2:, :2], atol=1e-12)
    assert abs(given[0, 1, 2]) > 0.1 and abs(given[0, 3, 0]) > 0.1

    figures = measure_sp_diff(as_given)
    for name, value in measure_sp_diff(swapped).items():
        assert value == pytest.approx(figures[name], abs=1e-9)


# ---------------------------------------------------------------------------
# Worst points of the two modes
# ---------------------------------------------------------------------------

def stack(background, point, frequency):
    """Two-port matrices on SP_GRID, background everywhere but at frequency."""
    index = int(np.argmin(np.abs(SP_GRID - frequency)))
    matrices = np.broadcast_to(two_port_matrix(background), (SP_GRID.size, 2, 2)).copy()
    matrices[index] = two_port_matrix(point)
    return matrices


# Unstable at 5 GHz in one mode, low-margin everywhere and active at 25 GHz in the other.
# The active point has the lower |Delta|, so that mode's greatest |Delta| stays the background's.
# Each case: background, point, frequency, then K and |Delta| to 10 GHz and to 40 GHz.
MODE_A = (STABLE, UNSTABLE, 5e9, UNSTABLE_K, UNSTABLE_DELTA, UNSTABLE_K, UNSTABLE_DELTA)
MODE_B = (LOW_MARGIN, ACTIVE_OUTPUT, 25e9, LOW_MARGIN_K, LOW_MARGIN_DELTA, ACTIVE_OUTPUT_K, LOW_MARGIN_DELTA)
CONVERSION_DC = [[0.01, 0.02], [0.25, 0.03]]
CONVERSION_CD = [[0.04, 0.05], [0.15j, 0.06]]


@pytest.mark.parametrize("dd_case, cc_case", [(MODE_A, MODE_B), (MODE_B, MODE_A)])
def test_worst_points_of_each_mode(tmp_path, dd_case, cc_case):
    dd = stack(*dd_case[:3])
    cc = stack(*cc_case[:3])
    write_four_port(tmp_path, SP_GRID, from_mixed_mode(dd, cc, CONVERSION_DC, CONVERSION_CD))
    figures = measure_sp_diff(tmp_path)

    for mode, case in (("dd", dd_case), ("cc", cc_case)):
        k, delta, k_40ghz, delta_40ghz = case[3:]
        assert figures[f"k_{mode}_min"] == pytest.approx(k, abs=1e-9)
        assert figures[f"delta_{mode}_max"] == pytest.approx(delta, abs=1e-9)
        assert figures[f"k_{mode}_min_40ghz"] == pytest.approx(k_40ghz, abs=1e-9)
        assert figures[f"delta_{mode}_max_40ghz"] == pytest.approx(delta_40ghz, abs=1e-9)

    dd_band, cc_band = dd_case[0], cc_case[0]
    assert figures["sdd21_min_db"] == pytest.approx(db(dd_band[2]), abs=1e-9)
    assert figures["sdd11_max_db"] == pytest.approx(db(dd_band[0]), abs=1e-9)
    assert figures["sdd22_max_db"] == pytest.approx(db(dd_band[3]), abs=1e-9)
    assert figures["sdd12_max_db"] == pytest.approx(db(dd_band[1]), abs=1e-9)
    assert figures["scc21_max_db"] == pytest.approx(db(cc_band[2]), abs=1e-9)
    assert figures["cm_rejection_db"] == pytest.approx(db(dd_band[2]) - db(cc_band[2]), abs=1e-9)
    assert figures["sdc21_max_db"] == pytest.approx(db(0.25), abs=1e-9)
    assert figures["scd21_max_db"] == pytest.approx(db(0.15), abs=1e-9)
    assert figures["mode_conversion_db"] == pytest.approx(db(dd_band[2]) - db(0.25), abs=1e-9)


def test_rejection_is_least_at_one_point(tmp_path):
    # Sdd21 falls to 1.5 at 2.40 GHz and Scc21 rises to 0.9 at 2.48 GHz; the least rejection
    # is at the point where the difference is smallest, not the difference of the extremes.
    dd = np.broadcast_to(two_port_matrix((0.1, 0.05, 2.0, 0.1)), (SP_GRID.size, 2, 2)).copy()
    cc = np.broadcast_to(two_port_matrix((0.1, 0.05, 0.5, 0.1)), (SP_GRID.size, 2, 2)).copy()
    low = int(np.argmin(np.abs(SP_GRID - 2.40e9)))
    high = int(np.argmin(np.abs(SP_GRID - 2.48e9)))
    dd[low, 1, 0] = 1.5
    cc[high, 1, 0] = 0.9
    write_four_port(tmp_path, SP_GRID, from_mixed_mode(dd, cc))
    figures = measure_sp_diff(tmp_path)
    assert figures["sdd21_min_db"] == pytest.approx(db(1.5), abs=1e-9)
    assert figures["scc21_max_db"] == pytest.approx(db(0.9), abs=1e-9)
    assert figures["cm_rejection_db"] == pytest.approx(min(db(1.5 / 0.5), db(2.0 / 0.9)), abs=1e-9)


# ---------------------------------------------------------------------------
# Damaged four-ports
# ---------------------------------------------------------------------------

def damaged_four_port(tmp_path, damage):
    vectors = four_port_vectors(SP_GRID, COUPLED)
    if damage == "missing s_3_4":
        del vectors["s_3_4"]
    text = raw_text(vectors, "SP Analysis")
    lines = text.split("\n")
    if damage == "garbled":
        lines[900] = "\t1.0000000x0000000e-01,0.000000000000000e+00"
        text = "\n".join(lines)
    elif damage == "cut":
        text = text[:len(text) // 2]
    elif damage == "truncated":
        text = "\n".join(lines[:-100]) + "\n"
    (tmp_path / "sp_diff.raw").write_text(text)


@pytest.mark.parametrize("damage, message", [
    ("missing s_3_4", "s_3_4"),
    ("garbled", "garbled"),
    ("cut", "cut"),
    ("truncated", "truncated"),
])
def test_damaged_four_port_fails(tmp_path, damage, message):
    damaged_four_port(tmp_path, damage)
    result = run_measure("sp_diff", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_four_port_fails(tmp_path):
    result = run_measure("sp_diff", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr


@pytest.mark.parametrize("low, high, uncovered", [
    (0.1e9, 39.9e9, "0.1 to 40"),
    (0.2e9, 40e9, "0.1 to 10"),
    (2.41e9, 40e9, "2.4 to 2.48"),
])
def test_four_port_grid_must_cover(tmp_path, low, high, uncovered):
    write_four_port(tmp_path, np.arange(low, high + 1, 10e6), COUPLED)
    with pytest.raises(MeasureError, match=f"does not cover {uncovered} GHz"):
        measure_sp_diff(tmp_path)


def test_nan_in_four_port_fails(tmp_path):
    s = np.broadcast_to(COUPLED, (SP_GRID.size, 4, 4)).astype(complex)
    s[2000, 2, 3] = np.nan
    write_four_port(tmp_path, SP_GRID, s)
    with pytest.raises(MeasureError, match="s_3_4"):
        measure_sp_diff(tmp_path)


def test_zero_common_mode_feedback_fails(tmp_path):
    # Scc12 = 0 at 30 GHz leaves K of the common mode undefined there
    dd = two_port_matrix(STABLE)
    cc = stack(STABLE, (0.3, 0.0, 2j, -0.4), 30e9)
    write_four_port(tmp_path, SP_GRID, from_mixed_mode(dd, cc))
    with pytest.raises(MeasureError, match="mode cc is not finite"):
        measure_sp_diff(tmp_path)


# ---------------------------------------------------------------------------
# Mode conversion
# ---------------------------------------------------------------------------

def conversion_stack(points):
    """Mixed-mode conversion blocks on SP_GRID, zero but for S21 at the given frequencies."""
    blocks = np.zeros((SP_GRID.size, 2, 2), dtype=complex)
    for frequency, value in points.items():
        blocks[int(np.argmin(np.abs(SP_GRID - frequency))), 1, 0] = value
    return blocks


@pytest.mark.parametrize("swap", [False, True])
def test_mode_conversion_takes_the_larger_at_the_worst_band_point(tmp_path, swap):
    # Sdd21 is 2 (6.02 dB) everywhere. In band one conversion reaches 0.02
    # (-33.98 dB) at 2.44 GHz and the other 0.01 at 2.40 GHz; the 0.5 at
    # 5 GHz lies outside the band.
    first = conversion_stack({2.44e9: 0.02, 5e9: 0.5})
    second = conversion_stack({2.40e9: 0.01j})
    dc, cd = (second, first) if swap else (first, second)
    flat = stack(STABLE, STABLE, 2.44e9)
    write_four_port(tmp_path, SP_GRID, from_mixed_mode(flat, flat, dc, cd))
    figures = measure_sp_diff(tmp_path)
    assert figures["mode_conversion_db"] == pytest.approx(db(2) - db(0.02), abs=1e-9)
    assert figures["mode_conversion_db"] == pytest.approx(40.0, abs=1e-9)
    assert max(figures["sdc21_max_db"], figures["scd21_max_db"]) == pytest.approx(db(0.02), abs=1e-9)


def test_mode_conversion_follows_sdd21_across_the_band(tmp_path):
    # Sdd21 falls to 1 at 2.48 GHz, where Sdc21 is 0.01: 40 dB there,
    # against 46 dB at 2.40 GHz with the same conversion.
    dd = stack(STABLE, (0.3, 0.1, 1.0, -0.4), 2.48e9)
    dc = conversion_stack({2.40e9: 0.01, 2.48e9: 0.01})
    write_four_port(tmp_path, SP_GRID, from_mixed_mode(dd, stack(STABLE, STABLE, 2.44e9), dc))
    assert measure_sp_diff(tmp_path)["mode_conversion_db"] == pytest.approx(40.0, abs=1e-9)


# ---------------------------------------------------------------------------
# Balance
# ---------------------------------------------------------------------------

def balance_vectors(swap=False):
    """outp / outn is 0.5 dB at 2.44 GHz, 0.8 dB at 2.48 GHz and 3 dB outside the band.
    Its phase departs from 180 degrees by 3 degrees at 2.40 GHz and by -5 at 2.46 GHz."""
    frequency = np.concatenate(([2.30e9], np.linspace(2.40e9, 2.48e9, 9), [2.60e9]))
    ratio_db = np.full(frequency.size, 0.2)
    ratio_db[np.argmin(np.abs(frequency - 2.44e9))] = 0.5
    ratio_db[np.argmin(np.abs(frequency - 2.48e9))] = 0.8
    ratio_db[[0, -1]] = 3.0
    departure = np.full(frequency.size, 1.0)
    departure[np.argmin(np.abs(frequency - 2.40e9))] = 3.0
    departure[np.argmin(np.abs(frequency - 2.46e9))] = -5.0
    departure[[0, -1]] = 20.0

    outn = 0.7 * np.exp(1j * np.linspace(0, 2, frequency.size))
    outp = outn * 10 ** (ratio_db / 20) * np.exp(1j * np.radians(180 + departure))
    if swap:
        outp, outn = outn, outp
    return {"frequency": frequency.astype(complex), "v(outp)": outp, "v(outn)": outn}


@pytest.mark.parametrize("swap", [False, True])
def test_balance_in_both_orders(tmp_path, swap):
    write_raw(tmp_path / "balance.raw", balance_vectors(swap), "AC Analysis")
    figures = measure_balance(tmp_path)
    assert list(figures) == ["gain_imbalance_db", "phase_error_deg"]
    assert figures["gain_imbalance_db"] == pytest.approx(0.8, abs=1e-9)
    assert figures["phase_error_deg"] == pytest.approx(5.0, abs=1e-9)


def test_balance_of_perfect_pair(tmp_path):
    vectors = balance_vectors()
    vectors["v(outp)"] = -vectors["v(outn)"]
    write_raw(tmp_path / "balance.raw", vectors, "AC Analysis")
    figures = measure_balance(tmp_path)
    assert figures["gain_imbalance_db"] == pytest.approx(0.0, abs=1e-12)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-9)


def test_balance_in_phase_outputs(tmp_path):
    vectors = balance_vectors()
    vectors["v(outp)"] = vectors["v(outn)"].copy()
    write_raw(tmp_path / "balance.raw", vectors, "AC Analysis")
    assert measure_balance(tmp_path)["phase_error_deg"] == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("damage, message", [
    ("no outn", "outn"),
    ("dead outn", "zero"),
    ("narrow", "does not cover"),
])
def test_balance_damaged_fails(tmp_path, damage, message):
    vectors = balance_vectors()
    if damage == "no outn":
        del vectors["v(outn)"]
    elif damage == "dead outn":
        vectors["v(outn)"][3] = 0
    else:
        vectors = {name: values[:-3] for name, values in vectors.items()}
    write_raw(tmp_path / "balance.raw", vectors, "AC Analysis")
    result = run_measure("balance", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# ---------------------------------------------------------------------------
# Noise figure of two pads behind a balun
# ---------------------------------------------------------------------------

PAD_RATIO  = 10 ** (6 / 20)
PAD_SHUNT  = 50 * (PAD_RATIO + 1) / (PAD_RATIO - 1)
PAD_SERIES = 50 * (PAD_RATIO ** 2 - 1) / (2 * PAD_RATIO)


def balun_pad_deck(gain):
    # Pads are held at 290 K by dtemp=-10.15 on a 27 C circuit, as in the single-ended test.
    pads = []
    for side in ("p", "n"):
        pads += [f"R1{side} in{side} 0 {PAD_SHUNT!r} dtemp=-10.15",
                 f"R2{side} in{side} out{side} {PAD_SERIES!r} dtemp=-10.15",
                 f"R3{side} out{side} 0 {PAD_SHUNT!r} dtemp=-10.15"]
    pad_lines = "\n".join(pads)
    return f"""Balun and two 6 dB pads, noise
.options temp=27
Vs   emf  0    dc 0 ac 1
Ep   ep   0    emf 0 {gain}
En   en   0    emf 0 {-gain}
Rsp  ep   inp  50 noisy=0
Rsn  en   inn  50 noisy=0
{pad_lines}
Rlp  outp 0    50 noisy=0
Rln  outn 0    50 noisy=0
.control
set num_threads=1
set filetype=ascii
noise v(outp,outn) Vs lin 9 2.40e9 2.48e9 1
setplot noise1
write noise_diff.raw all
.endc
.end
"""


# Only E gains of exactly plus and minus 0.5 make Vs the differential EMF into 100 ohm.
@pytest.mark.parametrize("gain, expected_db", [(0.5, 6.00), (0.707, 3.96), (1.0, 2.42)])
def test_balun_pad_noise_figure(tmp_path, gain, expected_db):
    (tmp_path / "run.sp").write_text(balun_pad_deck(gain))
    run_ngspice(tmp_path)
    figures = noise_diff_figures(read_plot(tmp_path / "noise_diff.raw", ["frequency", "inoise_spectrum"]))
    assert figures["nf_max_db"] == pytest.approx(expected_db, abs=0.02)
    assert figures["nf_2440_db"] == pytest.approx(expected_db, abs=0.02)


# ---------------------------------------------------------------------------
# Cascode share of both halves
# ---------------------------------------------------------------------------

CUT_DOWN_UM = 10.0     # 2 halves x 2 pairs x 2.5 um


def copy_case(tmp_path, kit_line):
    folder = tmp_path / "differential"
    shutil.copytree(CASES / "differential", folder)
    run = folder / "run.sp"
    text = run.read_text()
    assert KIT_MARK in text
    run.write_text(text.replace(KIT_MARK, kit_line))
    return folder


def test_cut_down_core_selection(tmp_path):
    folder = copy_case(tmp_path, KIT_MARK.replace("$PDK_ROOT", KIT_ROOT))
    netlist = read_netlist(folder / "run.sp")
    devices = diff_cascode_devices(netlist, CUT_DOWN_UM)
    expected = {f"m.xdut.xhalf{side}.x{index}.xm2.msky130_fd_pr__nfet_01v8"
                for side in ("p", "n") for index in (1, 2)}
    assert {device.noise_name for device in devices} == expected
    assert {device.drain for device in devices} == {"drnp", "drnn"}

    with pytest.raises(MeasureError, match=r"drnp or drnn\) add up to 10 um over 4 devices, expected 480 um"):
        diff_cascode_devices(netlist)


def test_share_on_cut_down_run(tmp_path):
    folder = copy_case(tmp_path, f".include {STUB_KIT / 'transistors.spice'}")
    run_ngspice(folder)
    figures = measure_noise_diff(folder, pdk_root=STUB_KIT, cascode_um=CUT_DOWN_UM)
    assert list(figures) == ["nf_max_db", "nf_2440_db", "cascode_share_pct"]

    plot = read_plot(folder / "noise_diff.raw", ["frequency", "onoise_spectrum"])
    index = int(np.argmin(np.abs(plot.real("frequency") - 2.48e9)))
    names = [f"onoise.m.xdut.xhalf{side}.x{pair}.xm2.msky130_fd_pr__nfet_01v8"
             for side in ("p", "n") for pair in (1, 2)]
    power = sum(plot.real(name)[index] ** 2 for name in names)
    assert figures["cascode_share_pct"] == pytest.approx(100 * power / plot.real("onoise_spectrum")[index] ** 2,
                                                         rel=1e-9)
    assert 0 < figures["cascode_share_pct"] < 100

    # the sign-off path expects the full 480 um and refuses the cut-down core
    result = run_measure("noise_diff", folder, environment={"PDK_ROOT": str(STUB_KIT)})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "add up to 10 um" in result.stderr


def test_share_needs_the_differential_core(tmp_path):
    folder = copy_case(tmp_path, f".include {STUB_KIT / 'transistors.spice'}")
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("lna_diff_core", "lna_other_core"))
    with pytest.raises(MeasureError, match="no subcircuit lna_diff_core"):
        diff_cascode_devices(read_netlist(folder / "run.sp", STUB_KIT), CUT_DOWN_UM)
