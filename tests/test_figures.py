# ---------------------------------------------------------------------------
# test_figures.py  Two-port and time-domain figures
# ---------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from helpers import (ACTIVE_OUTPUT, ACTIVE_OUTPUT_DELTA, ACTIVE_OUTPUT_K, CASES, LOW_MARGIN,
                     LOW_MARGIN_DELTA, LOW_MARGIN_K, SP_GRID, STABLE, STABLE_DELTA, STABLE_K, UNSTABLE,
                     UNSTABLE_DELTA, UNSTABLE_K, parse_figures, run_measure, run_ngspice, write_raw, write_sp)
from lenkor.figures import F0, net_image, rollett_k
from lenkor.measure import measure_bias, measure_p1db, measure_power, measure_sp, measure_tran
from lenkor.spice_output import MeasureError

PERIOD     = 1 / F0
SP_FIGURES = ["s21_min_db", "s21_2g44_db", "s11_max_db", "k_min", "delta_max", "s12_max_db", "k_min_40ghz",
              "delta_max_40ghz", "drain_source_ff", "gate_bus_ff"]
WIRING     = CASES / "wiring"

# hand sums of the wiring case's capacitors, in its header
WIRING_DRAIN_SOURCE_FF = 15.0
WIRING_GATE_BUS_FF     = 45.5


def as_given(two_port):
    return two_port


def swapped(two_port):
    s11, s12, s21, s22 = two_port
    return (s22, s21, s12, s11)


def with_point(background, point, frequency):
    """The background two-port on SP_GRID, with point at the one grid point at frequency."""
    index = int(np.argmin(np.abs(SP_GRID - frequency)))
    assert abs(SP_GRID[index] - frequency) < 1e3
    columns = []
    for value, special in zip(background, point):
        column = np.full(SP_GRID.size, value, dtype=complex)
        column[index] = special
        columns.append(column)
    return columns


# ---------------------------------------------------------------------------
# Two-port
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("two_port, k, delta", [
    (STABLE, STABLE_K, STABLE_DELTA),
    (swapped(STABLE), STABLE_K, STABLE_DELTA),
    (UNSTABLE, UNSTABLE_K, UNSTABLE_DELTA),
    (swapped(UNSTABLE), UNSTABLE_K, UNSTABLE_DELTA),
])
def test_stability_against_hand_values(tmp_path, two_port, k, delta):
    write_sp(tmp_path, SP_GRID, *two_port, netlist=WIRING)
    figures = measure_sp(tmp_path)
    assert list(figures) == SP_FIGURES
    assert figures["k_min"] == pytest.approx(k, abs=1e-9)
    assert figures["delta_max"] == pytest.approx(delta, abs=1e-9)
    assert figures["k_min_40ghz"] == pytest.approx(k, abs=1e-9)
    assert figures["delta_max_40ghz"] == pytest.approx(delta, abs=1e-9)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(abs(two_port[2])), abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(abs(two_port[0])), abs=1e-9)
    assert figures["s12_max_db"] == pytest.approx(20 * math.log10(abs(two_port[1])), abs=1e-9)


def test_stability_takes_worst_point_inside_range(tmp_path):
    # Unstable at 5 GHz, and worse still at 12 GHz, past the 10 GHz range, and at 50 MHz and
    # 41 GHz, past the sweep. With S11 = S22 = 0.99, S12 = 0.5, S21 = 5 there:
    #   Delta = 0.9801 - 2.5 = -1.5199, |Delta|^2 = 2.31009601
    #   K = (1 - 0.9801 - 0.9801 + 2.31009601) / (2 * 0.5 * 5) = 1.34989601 / 5 = 0.269979202
    frequency = np.concatenate(([0.05e9], SP_GRID, [41e9]))
    inside = int(np.argmin(np.abs(frequency - 5e9)))
    past_range = int(np.argmin(np.abs(frequency - 12e9)))
    columns = []
    for stable, unstable, outside in zip(STABLE, UNSTABLE, (0.99, 0.5, 5.0, 0.99)):
        column = np.full(frequency.size, stable, dtype=complex)
        column[inside] = unstable
        column[[0, past_range, -1]] = outside
        columns.append(column)
    write_sp(tmp_path, frequency, *columns, netlist=WIRING)
    figures = measure_sp(tmp_path)
    assert figures["k_min"] == pytest.approx(UNSTABLE_K, abs=1e-9)
    assert figures["delta_max"] == pytest.approx(UNSTABLE_DELTA, abs=1e-9)
    assert figures["k_min_40ghz"] == pytest.approx(0.269979202, abs=1e-9)
    assert figures["delta_max_40ghz"] == pytest.approx(1.5199, abs=1e-9)


@pytest.mark.parametrize("order", [as_given, swapped])
@pytest.mark.parametrize("frequency, in_range", [(10e9, True), (10.01e9, False), (25e9, False), (40e9, False)])
def test_stable_point_at_10_ghz_and_above(tmp_path, order, frequency, in_range):
    write_sp(tmp_path, SP_GRID, *with_point(order(STABLE), order(LOW_MARGIN), frequency), netlist=WIRING)
    figures = measure_sp(tmp_path)
    assert figures["k_min_40ghz"] == pytest.approx(LOW_MARGIN_K, abs=1e-9)
    assert figures["delta_max_40ghz"] == pytest.approx(LOW_MARGIN_DELTA, abs=1e-9)
    assert figures["k_min"] == pytest.approx(LOW_MARGIN_K if in_range else STABLE_K, abs=1e-9)
    assert figures["delta_max"] == pytest.approx(LOW_MARGIN_DELTA if in_range else STABLE_DELTA, abs=1e-9)


@pytest.mark.parametrize("order", [as_given, swapped])
@pytest.mark.parametrize("frequency, in_range", [(5e9, True), (25e9, False)])
def test_active_port(tmp_path, order, frequency, in_range):
    # Swapped, the input port is the active one
    write_sp(tmp_path, SP_GRID, *with_point(order(STABLE), order(ACTIVE_OUTPUT), frequency), netlist=WIRING)
    figures = measure_sp(tmp_path)
    assert figures["k_min_40ghz"] == pytest.approx(ACTIVE_OUTPUT_K, abs=1e-9)
    assert figures["delta_max_40ghz"] == pytest.approx(ACTIVE_OUTPUT_DELTA, abs=1e-9)
    assert figures["k_min"] == pytest.approx(ACTIVE_OUTPUT_K if in_range else STABLE_K, abs=1e-9)
    assert figures["delta_max"] == pytest.approx(ACTIVE_OUTPUT_DELTA if in_range else STABLE_DELTA, abs=1e-9)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(abs(order(STABLE)[2])), abs=1e-9)


@pytest.mark.parametrize("order", [as_given, swapped])
def test_s21_at_2g44_reads_its_own_grid_point(tmp_path, order):
    # LOW_MARGIN's S21 of 2.5 sits at 2.44 GHz alone, the stable two-port's 2j everywhere else
    write_sp(tmp_path, SP_GRID, *with_point(order(STABLE), order(LOW_MARGIN), 2.44e9), netlist=WIRING)
    figures = measure_sp(tmp_path)
    expected = order(LOW_MARGIN)[2]
    assert figures["s21_2g44_db"] == pytest.approx(20 * math.log10(abs(expected)), abs=1e-9)
    assert figures["s21_min_db"] == pytest.approx(min(20 * math.log10(abs(value))
                                                      for value in (expected, order(STABLE)[2])), abs=1e-9)


def test_s21_at_2g44_takes_the_nearest_point(tmp_path):
    # inner points 0.4 MHz up, so 2.44 GHz lies 0.4 MHz from one and 9.6 MHz from the next
    frequency = SP_GRID.copy()
    frequency[1:-1] += 0.4e6
    index = int(np.argmin(np.abs(frequency - 2.44e9)))
    s21 = np.full(frequency.size, 2.0, dtype=complex)
    s21[index], s21[index + 1], s21[index - 1] = 3.0, 5.0, 6.0
    write_sp(tmp_path, frequency, 0.3, 0.1, s21, -0.4, netlist=WIRING)
    assert measure_sp(tmp_path)["s21_2g44_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-9)


def test_s21_at_2g44_without_a_grid_point_fails(tmp_path):
    # inner points 5 MHz up, so 2.44 GHz lies halfway between two of them
    frequency = SP_GRID.copy()
    frequency[1:-1] += 5e6
    write_sp(tmp_path, frequency, *STABLE, netlist=WIRING)
    with pytest.raises(MeasureError, match="nearest grid point to 2.44 GHz"):
        measure_sp(tmp_path)


def test_zero_feedback_above_10_ghz_fails(tmp_path):
    write_sp(tmp_path, SP_GRID, *with_point(STABLE, (0.3, 0.0, 2j, -0.4), 30e9), netlist=WIRING)
    with pytest.raises(MeasureError, match="not finite"):
        measure_sp(tmp_path)


def test_rollett_k_agrees_with_scikit_rf():
    import skrf

    rng = np.random.default_rng(7)
    s = (rng.uniform(0.05, 0.6, (20, 2, 2)) * np.exp(2j * np.pi * rng.uniform(size=(20, 2, 2))))
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.linspace(1, 2, 20), unit="GHz"), s=s)
    ours = rollett_k(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
    np.testing.assert_allclose(ours, network.stability, rtol=1e-12)


def test_band_uses_inclusive_band_points(tmp_path):
    # S21 falls to 11 dB at the band edges and to 10 dB one step outside. Both slopes stop
    # 100 MHz from the centre to keep K finite up to 40 GHz.
    offset = np.minimum(np.abs(SP_GRID / 1e9 - 2.44), 0.1)
    s21 = 10 ** ((15 - 100 * offset) / 20)
    s11 = 10 ** ((-12 + 50 * offset) / 20)
    write_sp(tmp_path, SP_GRID, s11, 0.01, s21, 0.1, netlist=WIRING)
    figures = measure_sp(tmp_path)
    assert figures["s21_min_db"] == pytest.approx(11.0, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-10.0, abs=1e-6)


@pytest.mark.parametrize("order, s12_max_db, s21_min_db, s11_max_db", [
    (as_given, -26.0, 20 * math.log10(4), -20.0),
    (swapped, 20 * math.log10(4), -30.0, 20 * math.log10(0.2)),
])
def test_s12_uses_inclusive_band_points(tmp_path, order, s12_max_db, s21_min_db, s11_max_db):
    # S12 is -30 dB at 2.44 GHz, -26 dB at the band edges and -25 dB one step outside
    offset = np.minimum(np.abs(SP_GRID / 1e9 - 2.44), 0.1)
    s12 = 10 ** ((-30 + 100 * offset) / 20)
    write_sp(tmp_path, SP_GRID, *order((0.1, s12, 4.0, 0.2)), netlist=WIRING)
    figures = measure_sp(tmp_path)
    assert figures["s12_max_db"] == pytest.approx(s12_max_db, abs=1e-6)
    assert figures["s21_min_db"] == pytest.approx(s21_min_db, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(s11_max_db, abs=1e-6)


def test_sp_from_ngspice_pad(tmp_path):
    # Resistive pi pad with a 40 ohm series arm, so both ports are slightly mismatched
    shunt, series, z0 = 150.0, 40.0, 50.0
    shutil.copy(WIRING / "cells.spice", tmp_path)
    (tmp_path / "run.sp").write_text(f"""Resistive pad, S-parameters
.include cells.spice
V1 in  0   dc 0 ac 1 portnum 1 z0 50
V2 out 0   dc 0 ac 0 portnum 2 z0 50
R1 in  0   {shunt}
R2 in  out {series}
R3 out 0   {shunt}
.control
set num_threads=1
set filetype=ascii
sp lin 3991 0.1e9 40e9
write sp.raw all
.endc
.end
""")
    run_ngspice(tmp_path)
    figures = measure_sp(tmp_path)

    shunt_arm = np.array([[1, 0], [1 / shunt, 1]])
    series_arm = np.array([[1, series], [0, 1]])
    (a, b), (c, d) = shunt_arm @ series_arm @ shunt_arm
    total = a + b / z0 + c * z0 + d
    s11, s21 = (a + b / z0 - c * z0 - d) / total, 2 / total
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(s21), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(abs(s11)), abs=1e-6)
    assert figures["k_min"] == pytest.approx(float(rollett_k(s11, s21, s21, s11)), rel=1e-6)
    assert figures["delta_max"] == pytest.approx(abs(s11 * s11 - s21 * s21), rel=1e-6)
    assert figures["s12_max_db"] == pytest.approx(20 * math.log10(s21), abs=1e-6)
    assert figures["k_min_40ghz"] == pytest.approx(figures["k_min"], rel=1e-6)
    assert figures["delta_max_40ghz"] == pytest.approx(figures["delta_max"], rel=1e-6)


# ---------------------------------------------------------------------------
# Wiring read from the run's netlist
# ---------------------------------------------------------------------------

def wiring_copy(tmp_path, *removed):
    """The wiring case in a run folder beside a stable two-port, less the named lines."""
    write_sp(tmp_path, SP_GRID, *STABLE, netlist=WIRING)
    cells = tmp_path / "cells.spice"
    lines = cells.read_text().splitlines()
    kept = [line for line in lines if line.split()[:1] not in [[name] for name in removed]]
    assert len(lines) - len(kept) == len(removed)
    cells.write_text("\n".join(kept) + "\n")
    return tmp_path


def test_wiring_figures_by_hand(tmp_path):
    figures = measure_sp(wiring_copy(tmp_path))
    assert figures["drain_source_ff"] == pytest.approx(WIRING_DRAIN_SOURCE_FF, abs=1e-9)
    assert figures["gate_bus_ff"] == pytest.approx(WIRING_GATE_BUS_FF, abs=1e-9)
    assert figures["k_min"] == pytest.approx(STABLE_K, abs=1e-9)


def test_wiring_without_drain_source_coupling_fails(tmp_path):
    # A schematic without wire loads couples no drain to source: that is no figure, never zero.
    with pytest.raises(MeasureError, match="no capacitor couples drn and src") as error:
        measure_sp(wiring_copy(tmp_path, "Cwds", "Cwsd"))
    assert "drain_source_ff" not in error.value.figures
    assert error.value.figures["k_min"] == pytest.approx(STABLE_K, abs=1e-9)


def test_wiring_without_gate_bus_fails(tmp_path):
    folder = wiring_copy(tmp_path, "Cwgs", "Cwgd", "Cwgb", "Cwgo", "Cwgc", "Cwgk", "Cgc", "Cvb")
    with pytest.raises(MeasureError, match="no capacitor couples vg to an AC ground") as error:
        measure_sp(folder)
    assert error.value.figures["drain_source_ff"] == pytest.approx(WIRING_DRAIN_SOURCE_FF, abs=1e-9)


def test_wiring_without_core_fails(tmp_path):
    folder = wiring_copy(tmp_path)
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("lna_core", "lna_other_core"))
    with pytest.raises(MeasureError, match="no subcircuit lna_core"):
        measure_sp(folder)


def test_wiring_missing_netlist_fails_on_the_command_line(tmp_path):
    write_sp(tmp_path, SP_GRID, *STABLE)
    result = run_measure("sp", tmp_path)
    assert result.returncode != 0
    assert "run.sp is missing" in result.stderr
    assert "drain_source_ff" not in parse_figures(result.stdout)


@pytest.mark.parametrize("low, high, uncovered", [
    (0.1e9, 2.45e9, "2.4 to 2.48"),
    (2.41e9, 40e9, "2.4 to 2.48"),
    (0.2e9, 40e9, "0.1 to 10"),
    (0.11e9, 40e9, "0.1 to 10"),
    (0.1e9, 9.9e9, "0.1 to 10"),
    (0.1e9, 10e9, "0.1 to 40"),
    (0.1e9, 39.9e9, "0.1 to 40"),
])
def test_sp_grid_must_cover_every_range(tmp_path, low, high, uncovered):
    frequency = np.arange(low, high + 1, 10e6)
    write_sp(tmp_path, frequency, *STABLE, netlist=WIRING)
    with pytest.raises(MeasureError, match=f"does not cover {uncovered} GHz"):
        measure_sp(tmp_path)


# ---------------------------------------------------------------------------
# Time domain
# ---------------------------------------------------------------------------

def tone_run(cycles_after_start=60, gain_db=15.3, vg_ramp_mv=0.0, seed=3):
    """Bias settles, then a -40 dBm tone starts at 600 ns."""
    rng = np.random.default_rng(seed)
    end = 600e-9 + cycles_after_start * PERIOD
    coarse = np.arange(0, 540e-9, 1e-9)
    count = int(round((end - 540e-9) / (PERIOD / 100)))
    fine = np.linspace(540e-9, end, count + 1)
    fine[1:-1] += rng.uniform(-0.3, 0.3, count - 1) * (PERIOD / 100)
    time = np.concatenate((coarse, fine))

    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (-40 / 10))
    on = time >= 600e-9
    phase = 2 * np.pi * F0 * time
    emf = np.where(on, amplitude * np.sin(phase), 0.0)
    swing = 0.5 * amplitude * 10 ** (gain_db / 20)
    out = 0.9 + np.where(on, swing * np.sin(phase - 1.1) + 0.1 * swing * np.sin(2 * phase + 0.4), 0.0)
    vg = 0.85 + vg_ramp_mv * 1e-3 * np.clip((time - 550e-9) / 50e-9, 0, 1)
    vcas = 1.2 + 0.2e-3 * np.sin(2 * np.pi * time / 20e-9)
    return {"time": time, "v(vg)": vg, "v(vcas)": vcas, "v(out)": out, "v(emf)": emf}


def test_tran_gain_with_offset_and_harmonic(tmp_path):
    write_raw(tmp_path / "tran.raw", tone_run(), "Transient Analysis")
    figures = measure_tran(tmp_path)
    assert figures["gain_db"] == pytest.approx(15.3, abs=0.01)
    assert figures["vg_drift_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vcas_drift_mv"] == pytest.approx(0.4, abs=0.01)


def test_tran_drift_withholds_gain(tmp_path):
    write_raw(tmp_path / "tran.raw", tone_run(vg_ramp_mv=2.0), "Transient Analysis")
    result = run_measure("tran", tmp_path)
    figures = parse_figures(result.stdout)
    assert result.returncode != 0
    assert set(figures) == {"vg_drift_mv", "vcas_drift_mv"}
    assert figures["vg_drift_mv"] == pytest.approx(2.0, abs=1e-3)
    assert "gain_db" in result.stderr


def test_tran_too_short(tmp_path):
    write_raw(tmp_path / "tran.raw", tone_run(cycles_after_start=39), "Transient Analysis")
    with pytest.raises(MeasureError, match="needs"):
        measure_tran(tmp_path)


def power_run(end=620e-9, vcas_ramp_mv=0.0):
    """Supply current ramps 4 to 8 mA across the window, sampled densely in its first half."""
    time = np.unique(np.concatenate((np.arange(0, 550e-9, 5e-9), np.linspace(550e-9, 575e-9, 251),
                                     np.linspace(575e-9, 600e-9, 26), np.arange(600e-9, end + 1e-12, 1e-9))))
    isup = 4e-3 + 4e-3 * np.clip((time - 550e-9) / 50e-9, 0, 1) + np.where(time < 500e-9, 20e-3, 0.0)
    vcas = 1.2 + vcas_ramp_mv * 1e-3 * np.clip((time - 550e-9) / 50e-9, 0, 1)
    return {"time": time, "vg": np.full(time.size, 0.85), "vcas": vcas,
            "vsup": np.full(time.size, 1.8), "i(isup)": isup}


def test_power_is_time_weighted(tmp_path):
    # 1.8 V times a mean of 6 mA
    write_raw(tmp_path / "power.raw", power_run(), "Transient Analysis")
    figures = measure_power(tmp_path)
    assert figures["power_mw"] == pytest.approx(10.8, abs=1e-9)


def test_power_drift_withholds_power(tmp_path):
    write_raw(tmp_path / "power.raw", power_run(vcas_ramp_mv=1.5), "Transient Analysis")
    result = run_measure("power", tmp_path)
    assert result.returncode != 0
    assert set(parse_figures(result.stdout)) == {"vg_drift_mv", "vcas_drift_mv"}


def test_power_run_too_short(tmp_path):
    run = power_run()
    keep = run["time"] <= 590e-9
    write_raw(tmp_path / "power.raw", {name: values[keep] for name, values in run.items()})
    with pytest.raises(MeasureError, match="needs"):
        measure_power(tmp_path)


def bias_run(end=600e-9, vg_ramp_mv=0.0):
    """Bias voltages that still move slowly, so the reading time shows, and a run past 600 ns."""
    time = np.unique(np.concatenate((np.arange(0, 550e-9, 5e-9), np.arange(550e-9, end + 1e-12, 1e-9))))
    slope = (time - 600e-9) / 1e-6
    vg = 0.85 + vg_ramp_mv * 1e-3 * np.clip((time - 550e-9) / 50e-9, 0, 1)
    return {"time": time, "vg": vg, "vcas": np.full(time.size, 1.35),
            "vds_stack": 0.31 + 0.01 * slope, "vds_replica": 0.28 - 0.02 * slope,
            "viref": 0.36 + 0.05 * slope}


@pytest.mark.parametrize("end", [600e-9, 640e-9])
def test_bias_reads_at_end_of_wait(tmp_path, end):
    write_raw(tmp_path / "power.raw", bias_run(end), "Transient Analysis")
    figures = measure_bias(tmp_path)
    assert figures["vds_stack_v"] == pytest.approx(0.31, abs=1e-9)
    assert figures["vds_replica_v"] == pytest.approx(0.28, abs=1e-9)
    assert figures["iref_v"] == pytest.approx(0.36, abs=1e-9)
    assert figures["vg_drift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_bias_drift_withholds_voltages(tmp_path):
    write_raw(tmp_path / "power.raw", bias_run(vg_ramp_mv=1.2), "Transient Analysis")
    result = run_measure("bias", tmp_path)
    assert result.returncode != 0
    assert set(parse_figures(result.stdout)) == {"vg_drift_mv", "vcas_drift_mv"}
    assert "vg_drift_mv = 1.2" in result.stderr


def test_bias_needs_every_voltage(tmp_path):
    run = bias_run()
    del run["viref"]
    write_raw(tmp_path / "power.raw", run, "Transient Analysis")
    with pytest.raises(MeasureError, match="viref"):
        measure_bias(tmp_path)


def test_bias_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure_bias(tmp_path)


def compression_run(drops_db, first_dbm=-40.0, step_db=2.0, gain_db=15.0):
    """Rising tone steps of 100 cycles. The first 50 cycles of every step are off on purpose."""
    samples = 64
    steps = len(drops_db)
    time = np.concatenate((np.arange(0, 600e-9, 1e-9),
                           600e-9 + np.arange(steps * 100 * samples + 1) * PERIOD / samples))
    emf = np.zeros(time.size)
    out = np.full(time.size, 0.7)
    phase = 2 * np.pi * F0 * (time - 600e-9)
    for step, drop in enumerate(drops_db):
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** ((first_dbm + step * step_db) / 10))
        start = 600e-9 + step * 100 * PERIOD
        inside = (time >= start) & (time < start + 100 * PERIOD)
        settling = inside & (time < start + 50 * PERIOD)
        swing = 0.5 * amplitude * 10 ** ((gain_db - drop) / 20)
        emf[inside] = amplitude * np.sin(phase[inside])
        out[inside] += swing * np.sin(phase[inside] + 2.0) + 0.2 * swing * np.sin(3 * phase[inside])
        out[settling] += 0.3 * swing * np.sin(phase[settling])
    return {"time": time, "out": out, "emf": emf}


def test_p1db_interpolates_crossing(tmp_path):
    # Drop passes 1 dB between -34 dBm (0.7 dB) and -32 dBm (1.3 dB): -34 + 2 * 0.3 / 0.6 = -33 dBm
    write_raw(tmp_path / "p1db.raw", compression_run([0.0, 0.1, 0.3, 0.7, 1.3, 2.2]))
    figures = measure_p1db(tmp_path)
    assert figures["p1db_in_dbm"] == pytest.approx(-33.0, abs=1e-6)
    assert figures["gain_small_db"] == pytest.approx(15.0, abs=1e-6)


def test_p1db_without_compression_prints_nothing(tmp_path):
    write_raw(tmp_path / "p1db.raw", compression_run([0.0, 0.1, 0.2, 0.3, 0.5]))
    result = run_measure("p1db", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "never" in result.stderr


def test_p1db_needs_four_steps(tmp_path):
    write_raw(tmp_path / "p1db.raw", compression_run([0.0, 0.5, 1.5]))
    with pytest.raises(MeasureError, match="at least 4"):
        measure_p1db(tmp_path)


@pytest.mark.parametrize("net, image", [
    ("vgp", "vgn"),
    ("xhalfn_x1_x", "xhalfp_x1_x"),
    ("vcas", "vcas"),
    ("xbias_xrep1_x", "xbias_xrep1_x"),
    ("a_10_5#", None),
    ("net_13_62_10_26", None),
    ("net_n1_5_2", None),
])
def test_net_images_of_both_extractions(net, image):
    assert net_image(net) == image
