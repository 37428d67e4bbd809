# ---------------------------------------------------------------------------
# test_differential_tran.py  Time-domain figures of the differential benches
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from helpers import parse_figures, run_measure, run_ngspice, write_raw
from lenkor.figures import F0
from lenkor.measure import measure_bias_diff, measure_p1db_diff, measure_power_diff, measure_tran_diff
from lenkor.spice_output import MeasureError

PERIOD       = 1 / F0
TRAN_FIGURES = ["vgp_drift_mv", "vgn_drift_mv", "vcas_drift_mv", "gain_db", "h2_dbc", "h2_single_dbc"]
DRIFTS       = ["vgp_drift_mv", "vgn_drift_mv", "vcas_drift_mv"]


def peak_emf(dbm):
    """Peak differential EMF of an available power from 100 ohm."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10))


# ---------------------------------------------------------------------------
# Through runs in ngspice
# ---------------------------------------------------------------------------

def through_deck(n_side_open=False):
    through_n = "* n side open" if n_side_open else "Vthn inn outn 0"
    return f"""Differential through, transient
Vs   emf  0    sin(0 8.944m 2.44g 600n)
Ep   ep   0    emf 0 0.5
En   en   0    emf 0 -0.5
Rsp  ep   inp  50
Rsn  en   inn  50
Vthp inp  outp 0
{through_n}
Rlp  outp 0    50
Rln  outn 0    50
Vgp  vgp  0    0.85
Vgn  vgn  0    0.85
Vcas vcas 0    1.35
.control
set num_threads=1
set filetype=ascii
tran 10p 640n 0 10p
write tran_diff.raw vgp vgn vcas outp outn emf
.endc
.end
"""


def test_through_reads_unit_gain(tmp_path):
    (tmp_path / "run.sp").write_text(through_deck())
    run_ngspice(tmp_path)
    result = run_measure("tran_diff", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == TRAN_FIGURES
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["h2_dbc"] == -200
    assert figures["h2_single_dbc"] == -200
    for name in DRIFTS:
        assert figures[name] == 0


def test_through_with_open_side(tmp_path):
    (tmp_path / "run.sp").write_text(through_deck(n_side_open=True))
    run_ngspice(tmp_path)
    figures = measure_tran_diff(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert figures["h2_dbc"] == -200


# ---------------------------------------------------------------------------
# Synthetic tone runs
# ---------------------------------------------------------------------------

def tone_run(h2_p, h2_n, gain_db=15.3, ramp_mv=None, cycles_after_start=60, seed=5):
    """Bias settles, then a -40 dBm tone from 600 ns. outp and outn carry opposite fundamentals,
    second harmonics of h2_p and h2_n against their own fundamentals, in phase with each other,
    a third harmonic and a common offset."""
    rng = np.random.default_rng(seed)
    end = 600e-9 + cycles_after_start * PERIOD
    coarse = np.arange(0, 540e-9, 1e-9)
    count = int(round((end - 540e-9) / (PERIOD / 50)))
    fine = np.linspace(540e-9, end, count + 1)
    fine[1:-1] += rng.uniform(-0.3, 0.3, count - 1) * (PERIOD / 50)
    time = np.concatenate((coarse, fine))

    amplitude = peak_emf(-40)
    on = time >= 600e-9
    phase = 2 * np.pi * F0 * time
    emf = np.where(on, amplitude * np.sin(phase), 0.0)
    swing = 0.25 * amplitude * 10 ** (gain_db / 20)
    outp = 0.9 + np.where(on, swing * (np.sin(phase - 1.1) + h2_p * np.sin(2 * phase + 0.4)
                                       + 0.05 * np.sin(3 * phase)), 0.0)
    outn = 0.9 + np.where(on, swing * (-np.sin(phase - 1.1) + h2_n * np.sin(2 * phase + 0.4)
                                       - 0.05 * np.sin(3 * phase)), 0.0)

    bias = {"vgp": 0.85, "vgn": 0.86, "vcas": 1.35}
    run = {"time": time}
    for name, level in bias.items():
        ramp = (ramp_mv or {}).get(name, 0.0) * 1e-3 * np.clip((time - 550e-9) / 50e-9, 0, 1)
        run[f"v({name})"] = level + ramp
    run.update({"v(outp)": outp, "v(outn)": outn, "v(emf)": emf})
    return run


# Differential H2 is (h2_p - h2_n) / 2 of the differential fundamental
@pytest.mark.parametrize("h2_p, h2_n, h2_dbc, h2_single_dbc", [
    (0.05, 0.01, 20 * math.log10(0.02), 20 * math.log10(0.05)),
    (0.01, 0.05, 20 * math.log10(0.02), 20 * math.log10(0.01)),
    (0.03, 0.03, -200.0, 20 * math.log10(0.03)),
])
def test_tran_diff_harmonic(tmp_path, h2_p, h2_n, h2_dbc, h2_single_dbc):
    write_raw(tmp_path / "tran_diff.raw", tone_run(h2_p, h2_n), "Transient Analysis")
    figures = measure_tran_diff(tmp_path)
    assert list(figures) == TRAN_FIGURES
    assert figures["gain_db"] == pytest.approx(15.3, abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(h2_dbc, abs=1e-6)
    assert figures["h2_single_dbc"] == pytest.approx(h2_single_dbc, abs=1e-6)
    assert figures["vgp_drift_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ramp, high", [({"vgp": 2.0}, "vgp_drift_mv"), ({"vgn": 1.5}, "vgn_drift_mv"),
                                        ({"vcas": 1.2}, "vcas_drift_mv")])
def test_tran_diff_drift_withholds_gain(tmp_path, ramp, high):
    write_raw(tmp_path / "tran_diff.raw", tone_run(0.05, 0.01, ramp_mv=ramp), "Transient Analysis")
    result = run_measure("tran_diff", tmp_path)
    assert result.returncode != 0
    figures = parse_figures(result.stdout)
    assert list(figures) == DRIFTS
    assert figures[high] == pytest.approx(next(iter(ramp.values())), abs=1e-3)
    assert high in result.stderr


def test_tran_diff_too_short(tmp_path):
    write_raw(tmp_path / "tran_diff.raw", tone_run(0.05, 0.01, cycles_after_start=39), "Transient Analysis")
    with pytest.raises(MeasureError, match="needs"):
        measure_tran_diff(tmp_path)


def test_tran_diff_needs_outn(tmp_path):
    run = tone_run(0.05, 0.01)
    del run["v(outn)"]
    write_raw(tmp_path / "tran_diff.raw", run, "Transient Analysis")
    result = run_measure("tran_diff", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "outn" in result.stderr


def test_tran_diff_too_few_samples(tmp_path):
    # about 7 samples a cycle cannot hold ten harmonics
    run = tone_run(0.05, 0.01)
    keep = (run["time"] < 600e-9) | (np.arange(run["time"].size) % 7 == 0)
    write_raw(tmp_path / "tran_diff.raw", {name: values[keep] for name, values in run.items()},
              "Transient Analysis")
    with pytest.raises(MeasureError, match="too few"):
        measure_tran_diff(tmp_path)


# ---------------------------------------------------------------------------
# Supply and bias
# ---------------------------------------------------------------------------

def supply_run(end=620e-9, ramp_mv=None, stack_p=0.31, stack_n=0.29):
    """Supply current ramps 4 to 8 mA across the window. Bias voltages still move slowly,
    so the reading time shows."""
    time = np.unique(np.concatenate((np.arange(0, 550e-9, 5e-9), np.linspace(550e-9, 575e-9, 251),
                                     np.linspace(575e-9, 600e-9, 26), np.arange(600e-9, end + 1e-12, 1e-9))))
    slope = (time - 600e-9) / 1e-6
    run = {"time": time}
    for name, level in (("vgp", 0.85), ("vgn", 0.86), ("vcas", 1.35)):
        run[name] = level + (ramp_mv or {}).get(name, 0.0) * 1e-3 * np.clip((time - 550e-9) / 50e-9, 0, 1)
    isup = 4e-3 + 4e-3 * np.clip((time - 550e-9) / 50e-9, 0, 1) + np.where(time < 500e-9, 20e-3, 0.0)
    run.update({"vsup": np.full(time.size, 1.8), "i(isup)": isup,
                "vds_stack_p": stack_p + 0.01 * slope, "vds_stack_n": stack_n - 0.01 * slope,
                "vds_replica": 0.28 - 0.02 * slope, "viref": 0.36 + 0.05 * slope})
    return run


def test_power_diff_is_time_weighted(tmp_path):
    # 1.8 V times a mean of 6 mA
    write_raw(tmp_path / "power_diff.raw", supply_run(), "Transient Analysis")
    figures = measure_power_diff(tmp_path)
    assert list(figures) == [*DRIFTS, "power_mw"]
    assert figures["power_mw"] == pytest.approx(10.8, abs=1e-9)


@pytest.mark.parametrize("ramp", [{"vgn": 1.5}, {"vgp": 1.5}])
def test_power_diff_drift_withholds_power(tmp_path, ramp):
    write_raw(tmp_path / "power_diff.raw", supply_run(ramp_mv=ramp), "Transient Analysis")
    result = run_measure("power_diff", tmp_path)
    assert result.returncode != 0
    assert list(parse_figures(result.stdout)) == DRIFTS
    assert "power_mw" in result.stderr


@pytest.mark.parametrize("stack_p, stack_n", [(0.31, 0.29), (0.29, 0.31)])
@pytest.mark.parametrize("end", [600e-9, 640e-9])
def test_bias_diff_takes_lower_stack(tmp_path, stack_p, stack_n, end):
    write_raw(tmp_path / "power_diff.raw", supply_run(end, stack_p=stack_p, stack_n=stack_n),
              "Transient Analysis")
    figures = measure_bias_diff(tmp_path)
    assert list(figures) == [*DRIFTS, "vds_stack_v", "vds_replica_v", "iref_v"]
    assert figures["vds_stack_v"] == pytest.approx(0.29, abs=1e-9)
    assert figures["vds_replica_v"] == pytest.approx(0.28, abs=1e-9)
    assert figures["iref_v"] == pytest.approx(0.36, abs=1e-9)


def test_bias_diff_needs_both_stacks(tmp_path):
    run = supply_run()
    del run["vds_stack_n"]
    write_raw(tmp_path / "power_diff.raw", run, "Transient Analysis")
    with pytest.raises(MeasureError, match="vds_stack_n"):
        measure_bias_diff(tmp_path)


def test_bias_diff_drift_withholds_voltages(tmp_path):
    write_raw(tmp_path / "power_diff.raw", supply_run(ramp_mv={"vcas": 1.2}), "Transient Analysis")
    result = run_measure("bias_diff", tmp_path)
    assert result.returncode != 0
    assert list(parse_figures(result.stdout)) == DRIFTS
    assert "vcas_drift_mv = 1.2" in result.stderr


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

def compression_run(drops_db, first_dbm=-40.0, step_db=2.0, gain_db=15.0):
    """Rising tone steps of 100 cycles on a differential pair. The first 50 cycles of every step
    are off on purpose, and outn carries less swing than outp."""
    samples = 64
    steps = len(drops_db)
    time = np.concatenate((np.arange(0, 600e-9, 1e-9),
                           600e-9 + np.arange(steps * 100 * samples + 1) * PERIOD / samples))
    emf = np.zeros(time.size)
    outp = np.full(time.size, 0.7)
    outn = np.full(time.size, 0.7)
    phase = 2 * np.pi * F0 * (time - 600e-9)
    for step, drop in enumerate(drops_db):
        amplitude = peak_emf(first_dbm + step * step_db)
        start = 600e-9 + step * 100 * PERIOD
        inside = (time >= start) & (time < start + 100 * PERIOD)
        settling = inside & (time < start + 50 * PERIOD)
        swing = 0.5 * amplitude * 10 ** ((gain_db - drop) / 20)
        emf[inside] = amplitude * np.sin(phase[inside])
        outp[inside] += 0.6 * swing * np.sin(phase[inside] + 2.0) + 0.1 * swing * np.sin(2 * phase[inside])
        outn[inside] -= 0.4 * swing * np.sin(phase[inside] + 2.0) - 0.1 * swing * np.sin(2 * phase[inside])
        outp[settling] += 0.3 * swing * np.sin(phase[settling])
    return {"time": time, "outp": outp, "outn": outn, "emf": emf}


def test_p1db_diff_interpolates_crossing(tmp_path):
    # Drop passes 1 dB between -34 dBm (0.7 dB) and -32 dBm (1.3 dB): -34 + 2 * 0.3 / 0.6 = -33 dBm
    write_raw(tmp_path / "p1db_diff.raw", compression_run([0.0, 0.1, 0.3, 0.7, 1.3, 2.2]))
    figures = measure_p1db_diff(tmp_path)
    assert list(figures) == ["p1db_in_dbm", "gain_small_db"]
    assert figures["p1db_in_dbm"] == pytest.approx(-33.0, abs=1e-6)
    assert figures["gain_small_db"] == pytest.approx(15.0, abs=1e-6)


def test_p1db_diff_without_compression_prints_nothing(tmp_path):
    write_raw(tmp_path / "p1db_diff.raw", compression_run([0.0, 0.1, 0.2, 0.3, 0.5]))
    result = run_measure("p1db_diff", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "never" in result.stderr


def test_p1db_diff_needs_four_steps(tmp_path):
    write_raw(tmp_path / "p1db_diff.raw", compression_run([0.0, 0.5, 1.5]))
    with pytest.raises(MeasureError, match="at least 4"):
        measure_p1db_diff(tmp_path)


def test_p1db_diff_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure_p1db_diff(tmp_path)
