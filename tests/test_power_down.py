# ---------------------------------------------------------------------------
# test_power_down.py  Off current, wake-up and mode-change figures
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from helpers import parse_figures, run_measure, write_raw
from lenkor.figures import F0, WAKE_CYCLES, off_figures, wake_diff_figures, wake_single_figures
from lenkor.measure import measure_off, measure_wake, measure_wake_diff
from lenkor.spice_output import MeasureError, Plot

PERIOD = 1 / F0
WINDOW = WAKE_CYCLES * PERIOD
VDD    = 1.8
RISE   = 100e-9
FALL   = 500e-9
END    = 560e-9
FADE   = 10e-9
EMF    = 6.325e-3


def plot_of(vectors: dict) -> Plot:
    values = {name.lower(): np.asarray(column, dtype=float) for name, column in vectors.items()}
    return Plot("test.raw", "test", "Transient Analysis", False, list(values), values)


def pulse(time, start, width, height):
    """Raised-cosine bump of the given height over width from start."""
    inside = (time >= start) & (time <= start + width)
    shape = np.zeros(time.size)
    shape[inside] = 0.5 * (1 - np.cos(2 * np.pi * (time[inside] - start) / width))
    return height * shape


# ---------------------------------------------------------------------------
# Off current
# ---------------------------------------------------------------------------

def off_run(end=20e-6, late_ua=0.0):
    """10 uA for the first microsecond, then 0.2 uA, and 0.3 uA for the first half of the
    last 100 ns and 0.1 uA for its second; late_ua adds to the last microsecond."""
    time = np.unique(np.concatenate((np.arange(0, end, 10e-9), np.arange(end - 200e-9, end + 1e-13, 1e-9))))
    isup = np.where(time < 1e-6, 10e-6, 0.2e-6)
    isup = np.where(time > end - 100e-9, np.where(time <= end - 50e-9, 0.3e-6, 0.1e-6), isup)
    isup = isup + np.where(time > end - 1e-6, late_ua * 1e-6, 0.0)
    return {"time": time, "isup": isup}


def test_off_current_is_the_window_mean():
    figures = off_figures(plot_of(off_run()))
    assert figures["ioff_ua"] == pytest.approx(0.2, abs=0.003)
    assert figures["ioff_drift_pct"] == pytest.approx(0.0, abs=1.5)


def test_off_run_too_short():
    with pytest.raises(MeasureError, match="needs"):
        off_figures(plot_of(off_run(end=19.9e-6)))


def test_off_current_still_moving_gives_its_drift(tmp_path):
    # a mirror copying from a node that drifts: 0.2 uA at 10 us, 1.2 uA at 20 us
    write_raw(tmp_path / "off.raw", off_run(late_ua=1.0), "Transient Analysis")
    result = run_measure("off", tmp_path)
    figures = parse_figures(result.stdout)
    assert result.returncode == 0
    assert figures["ioff_ua"] == pytest.approx(1.2, abs=0.003)
    assert figures["ioff_drift_pct"] == pytest.approx(500 / 6, abs=1.0)


def test_off_needs_its_current(tmp_path):
    run = off_run()
    write_raw(tmp_path / "off.raw", {"time": run["time"], "vsup": np.full(run["time"].size, VDD)})
    with pytest.raises(MeasureError, match="isup"):
        measure_off(tmp_path)


# ---------------------------------------------------------------------------
# Wake-up runs
# ---------------------------------------------------------------------------

def wake_run(gain_db=lambda time: np.full(time.size, 15.0), vg_ramp_mv=0.0, end=END,
             fall=FALL, bumps=(), ring_mv=0.0, samples=32):
    """A wake bench's vectors: the off state until RISE, en from RISE to fall, a tone faded
    out before fall whose gain follows gain_db, the bias with the tone on vg, a ring of
    ring_mv on the drain after fall, and each bump (vector, start, width, height)."""
    time = np.arange(0, end + PERIOD / samples / 2, PERIOD / samples)
    phase = 2 * np.pi * F0 * time
    fade = np.clip((time - (fall - FADE)) / FADE, 0, 1)
    toned = 0.5 * (1 + np.cos(np.pi * fade))
    emf = EMF * toned * np.sin(phase)
    out = 0.5 * EMF * toned * 10 ** (gain_db(time) / 20) * np.sin(phase)

    enable = np.interp(time, [0, RISE, RISE + 1e-9, fall, fall + 1e-9, end + 1e-9],
                       [0, 0, VDD, VDD, 0, 0])
    on = time >= RISE
    slope = np.clip(time - RISE, 0, None) / 50e-9
    vectors = {
        "time": time, "enable": enable, "vsup": np.full(time.size, VDD), "out": out, "emf": emf,
        "vg": np.where(on, 0.83 + vg_ramp_mv * 1e-3 * slope, 0.0) + 0.02 * toned * np.sin(phase),
        "vcas": np.where(on, 1.35, VDD),
        "island": np.where(on, 0.45, 1.18),
        "source": np.where(on, 0.01, 0.0),
        "drain": np.where(on, 1.75, VDD) + 0.06 * toned * np.sin(phase),
        "ground": np.zeros(time.size),
    }
    after = time > fall
    vectors["drain"][after] += 1e-3 * ring_mv * np.sin(2 * np.pi * 3.1e9 * (time[after] - fall))
    for name, start, width, height in bumps:
        vectors[name] = vectors[name] + pulse(time, start, width, height)
    return vectors


def gain_step(step_at, before=-20.0, after=15.0):
    return lambda time: np.where(time < step_at, before, after)


@pytest.mark.parametrize("delay", [137e-9, 237e-9, 241e-9])
def test_wake_time_of_a_gain_step(delay):
    figures, _ = wake_single_figures(plot_of(wake_run(gain_step(RISE + delay))))
    assert figures["gain_settled_db"] == pytest.approx(15.0, abs=1e-6)
    assert abs(figures["wake_us"] * 1e-6 - delay) <= WINDOW


def test_wake_time_counts_the_last_excursion():
    # settled 150 ns after en rises, then 1 dB low for 20 ns from 300 ns
    def gain(time):
        return np.where(time < RISE + 150e-9, -20.0,
                        np.where((time > RISE + 300e-9) & (time < RISE + 320e-9), 14.0, 15.0))
    figures, _ = wake_single_figures(plot_of(wake_run(gain)))
    assert abs(figures["wake_us"] * 1e-6 - 320e-9) <= WINDOW


def test_gain_inside_the_tolerance_from_the_start_wakes_at_once():
    figures, _ = wake_single_figures(plot_of(wake_run(gain_step(RISE + 200e-9, before=14.6))))
    assert figures["wake_us"] == pytest.approx(0.0, abs=1e-12)


def test_bias_drift_ignores_the_tone_on_vg():
    figures, _ = wake_single_figures(plot_of(wake_run()))
    assert figures["vg_drift_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["vcas_drift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_unsettled_bias_withholds_the_wake_time(tmp_path):
    write_raw(tmp_path / "wake.raw", wake_run(gain_step(RISE + 150e-9), vg_ramp_mv=2.0, samples=16),
              "Transient Analysis")
    result = run_measure("wake", tmp_path)
    figures = parse_figures(result.stdout)
    assert result.returncode != 0
    assert "wake_us" not in figures and "gain_settled_db" not in figures
    assert figures["vg_drift_mv"] == pytest.approx(2.0, abs=0.05)
    assert "wake_us is withheld" in result.stderr
    assert "terminal_over_vdd" in figures


def test_run_too_short_for_the_ripple():
    with pytest.raises(MeasureError, match="needs"):
        wake_single_figures(plot_of(wake_run(end=FALL + 40e-9)))


def test_en_high_too_short_for_settled_bias():
    with pytest.raises(MeasureError, match="too short"):
        wake_single_figures(plot_of(wake_run(fall=RISE + 50e-9, end=RISE + 110e-9)))


def test_en_that_never_falls_fails():
    run = wake_run()
    run["enable"] = np.where(run["time"] > RISE, VDD, 0.0)
    with pytest.raises(MeasureError, match="rise once and fall once"):
        wake_single_figures(plot_of(run))


def test_wake_needs_every_terminal(tmp_path):
    run = wake_run(samples=8)
    del run["island"]
    write_raw(tmp_path / "wake.raw", run, "Transient Analysis")
    with pytest.raises(MeasureError, match="island"):
        measure_wake(tmp_path)


# ---------------------------------------------------------------------------
# Ripple and stress
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ring_mv", [0.0, 3.0, 8.0])
def test_drain_ripple_is_peak_to_peak(ring_mv):
    figures, _ = wake_single_figures(plot_of(wake_run(ring_mv=ring_mv)))
    assert figures["drain_ripple_mv"] == pytest.approx(2 * ring_mv, abs=0.05 * ring_mv + 1e-9)
    assert figures["drain_ripple_fall_mv"] == pytest.approx(2 * ring_mv, abs=0.05 * ring_mv + 1e-9)


def test_ripple_leaves_out_the_drain_returning_to_vdd():
    # 20 mV a nanosecond back towards VDD after en falls, with a 3 mV ring on it
    run = wake_run(ring_mv=3.0)
    after = run["time"] > FALL
    run["drain"][after] += 20e-3 * (run["time"][after] - FALL) / 1e-9
    figures, _ = wake_single_figures(plot_of(run))
    assert figures["drain_ripple_fall_mv"] == pytest.approx(6.0, abs=0.3)


def test_decaying_ring_shows_in_the_two_ripples():
    run = wake_run()
    after = run["time"] > FALL
    since = run["time"][after] - FALL
    run["drain"][after] += 10e-3 * np.exp(-since / 10e-9) * np.sin(2 * np.pi * 3.1e9 * since)
    figures, _ = wake_single_figures(plot_of(run))
    assert 12.0 < figures["drain_ripple_fall_mv"] < 20.0
    assert figures["drain_ripple_mv"] < 0.2


def test_tone_swing_is_no_stress():
    # The off state before en rises puts VDD from vcas to ground. Once on, the
    # drain swings 60 mV about 1.75 V, which counts as 1.75 V.
    figures, worst = wake_single_figures(plot_of(wake_run()))
    assert figures["terminal_max_v"] == pytest.approx(VDD, abs=1e-3)
    assert worst.split(" at ")[0] in ("m2 vcas to ground", "m2 drain to ground")
    run = wake_run()
    run["drain"] = run["drain"] + np.where(run["time"] > RISE + 5e-9, 0.1, 0.0)
    figures, worst = wake_single_figures(plot_of(run))
    assert figures["terminal_max_v"] == pytest.approx(1.85, abs=1e-3)
    assert worst.startswith("m2 drain to ground")


def test_supply_must_be_up_from_the_start():
    run = wake_run()
    run["vsup"] = np.minimum(VDD, VDD * run["time"] / 10e-9)
    with pytest.raises(MeasureError, match="up and steady"):
        wake_single_figures(plot_of(run))


@pytest.mark.parametrize("name, level", [("vcas", 1.75), ("vg", 0.02)])
def test_unsettled_off_state_fails(name, level):
    run = wake_run()
    run[name] = np.where(run["time"] < RISE, level, run[name])
    with pytest.raises(MeasureError, match=f"no off state before en rises.*\\({name} off by"):
        wake_single_figures(plot_of(run))


@pytest.mark.parametrize("bump, pair, largest", [
    (("drain", 520e-9, 20e-9, 0.12), "m2 drain to ground", 1.87),
    (("ground", 520e-9, 20e-9, -0.12), "m2 drain to ground", 1.87),
    (("vcas", 300e-9, 20e-9, -1.5), "m2 vcas to drain", 1.90),
    (("vg", 300e-9, 20e-9, 1.3), "m1 vg to ground", 2.13),
    (("source", 300e-9, 20e-9, 2.0), "m1 source to ground", 2.01),
])
def test_largest_terminal_pair(bump, pair, largest):
    figures, worst = wake_single_figures(plot_of(wake_run(bumps=[bump])))
    assert figures["terminal_max_v"] == pytest.approx(largest, abs=3e-3)
    assert figures["terminal_over_vdd"] == pytest.approx(largest / VDD, abs=2e-3)
    assert worst.startswith(pair)


def diff_run(bumps=()):
    run = wake_run()
    for side in ("p", "n"):
        for name in ("island", "source", "drain"):
            run[f"{name}_{side}"] = run[name]
        run[f"vg{side}"] = run["vg"]
    run["outp"], run["outn"] = 0.5 * run["out"], -0.5 * run["out"]
    for name, start, width, height in bumps:
        run[name] = run[name] + pulse(run["time"], start, width, height)
    return {name: values for name, values in run.items() if name not in ("island", "source", "drain", "vg", "out")}


def test_differential_wake_takes_the_worse_half():
    run = diff_run(bumps=[("drain_n", 520e-9, 20e-9, 0.2)])
    figures, worst = wake_diff_figures(plot_of(run))
    assert figures["gain_settled_db"] == pytest.approx(15.0, abs=1e-6)
    assert figures["terminal_max_v"] == pytest.approx(1.95, abs=3e-3)
    assert worst.startswith("m2n drain_n to ground")
    assert set(figures) >= {"vgp_drift_mv", "vgn_drift_mv", "vcas_drift_mv", "wake_us"}


def test_differential_wake_needs_both_halves(tmp_path):
    run = diff_run()
    del run["drain_n"]
    write_raw(tmp_path / "wake_diff.raw", {name: values[::8] for name, values in run.items()},
              "Transient Analysis")
    with pytest.raises(MeasureError, match="drain_n"):
        measure_wake_diff(tmp_path)
