# ---------------------------------------------------------------------------
# test_iip3.py  Two-tone steps, slope fits and the intercept record
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from helpers import CASES, write_raw
from lenkor import records
from lenkor.figures import (PRODUCTS, TONES, TWO_TONE_STEP, fit_points, iip3_diff_figures, iip3_figures,
                            iip3_from_steps, intercept, two_tone_steps)
from lenkor.runner import read_config
from lenkor.spice_output import MeasureError, read_plot

START  = 600e-9
LEVELS = (-40, -35, -30, -25, -20, -15)

# Memoryless cubic after a matched source: out = A1 v + A3 v^3, v = emf / 2.
# Its input intercept per tone in amplitude at v is sqrt(4/3 A1 / abs(A3)),
# so the available power of one tone there is that squared over 2 R. The
# tones compress by up to 0.2 dB in the steps fitted, which puts the fitted
# intercept up to 0.1 dB below the cubic's own.
A1 = 5.0


def cubic_for(iip3_dbm, resistance=50.0):
    amplitude_squared = 2 * resistance * 1e-3 * 10 ** (iip3_dbm / 10)
    return -4 / 3 * A1 / amplitude_squared


def time_grid(levels=LEVELS, seed=1):
    # uneven steps of 3 to 5 ps, as a transient run gives them
    generator = np.random.default_rng(seed)
    stop = START + len(levels) * TWO_TONE_STEP
    steps = generator.uniform(3e-12, 5e-12, int(stop / 3e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 1e-15], stop)


def two_tone(time, levels=LEVELS, resistance=50.0):
    """The EMF of the stepped tone pair, peak of one tone from dBm available."""
    peaks = [math.sqrt(8 * resistance * 1e-3 * 10 ** (level / 10)) for level in levels]
    index = np.clip(np.floor((time - START) / TWO_TONE_STEP).astype(int), 0, len(levels) - 1)
    envelope = np.where(time >= START, np.asarray(peaks)[index], 0.0)
    phase = time - START
    return envelope * (np.sin(2 * np.pi * TONES[0] * phase) + np.sin(2 * np.pi * TONES[1] * phase))


def amplified(emf, iip3_dbm, resistance=50.0):
    voltage = emf / 2
    return A1 * voltage + cubic_for(iip3_dbm, resistance) * voltage ** 3


def test_cubic_intercept_found():
    time = time_grid()
    emf = two_tone(time)
    steps = two_tone_steps(time, amplified(emf, 0.0), emf, 50.0)
    assert [step["input_dbm"] for step in steps] == pytest.approx(LEVELS, abs=1e-6)
    # the product alone lies on 3 Pin + G - 2 IIP3, with G = 20 log A1 and IIP3 at 0 dBm
    offset = 20 * math.log10(A1)
    assert [step["lower_dbm"] - 3 * step["input_dbm"] for step in steps] == pytest.approx([offset] * len(LEVELS), abs=1e-4)
    figures = iip3_from_steps(steps)
    assert figures["iip3_dbm"] == pytest.approx(0.0, abs=0.1)
    assert figures["iip3_lower_dbm"] == pytest.approx(figures["iip3_upper_dbm"], abs=0.01)
    assert figures["gain_two_tone_db"] == pytest.approx(20 * math.log10(A1), abs=0.1)
    assert figures["oip3_dbm"] == pytest.approx(figures["iip3_dbm"] + figures["gain_two_tone_db"])
    assert figures["im3_slope_lower"] == pytest.approx(3.0, abs=0.05)


def test_compressed_steps_are_left_out():
    time = time_grid()
    emf = two_tone(time)
    figures = iip3_from_steps(two_tone_steps(time, amplified(emf, -5.0), emf, 50.0))
    assert figures["fit_low_dbm"] == pytest.approx(-40)
    assert figures["fit_high_dbm"] < -20
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=0.1)


def test_products_read_at_their_own_frequency():
    time = time_grid()
    emf = two_tone(time)
    out = amplified(emf, 0.0) + 1e-3 * np.cos(2 * np.pi * 4.88e9 * (time - START))
    steps = two_tone_steps(time, out, emf, 50.0)
    clean = two_tone_steps(time, amplified(emf, 0.0), emf, 50.0)
    assert steps[0]["lower_dbm"] == pytest.approx(clean[0]["lower_dbm"], abs=0.01)
    assert PRODUCTS == (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def test_fit_takes_the_longest_run():
    power = [-40, -35, -30, -25, -20, -15]
    tones = [p + 15 for p in power]
    product = [-110, -95, -80, -65, -58, -43]
    assert fit_points(power, tones, product) == [0, 1, 2, 3]


def test_fit_needs_three_points():
    power = [-40, -35, -30, -25]
    tones = [p + 15 for p in power]
    product = [-100, -100, -85, -84]
    with pytest.raises(MeasureError, match="at 2 neighbouring points, needs 3"):
        intercept(power, tones, product, "the lower product")


def test_product_on_a_floor_fails():
    power = [-40, -35, -30, -25, -20]
    tones = [p + 15 for p in power]
    with pytest.raises(MeasureError, match="product slopes 0.00, 0.00"):
        intercept(power, tones, [-150.0] * 5, "the upper product")


def test_falling_input_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        fit_points([-30, -35, -40], [0, 0, 0], [0, 0, 0])


def test_hand_intercept():
    # gain 15 dB, product 3 Pin + 45: 15 + Pin = 3 Pin + 45 at Pin = -15
    power = [-40, -35, -30]
    found = intercept(power, [p + 15 for p in power], [3 * p + 45 for p in power], "test")
    assert found["iip3_dbm"] == pytest.approx(-15.0)
    assert found["oip3_dbm"] == pytest.approx(0.0)


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def test_single_raw(tmp_path):
    time = time_grid()
    emf = two_tone(time)
    raw = write_raw(tmp_path / "iip3.raw", {"time": time, "out": amplified(emf, 2.0), "emf": emf})
    figures = iip3_figures(read_plot(raw, ["time", "out", "emf"]))
    assert figures["iip3_dbm"] == pytest.approx(2.0, abs=0.1)


def test_differential_raw(tmp_path):
    time = time_grid()
    emf = two_tone(time, resistance=100.0)
    out = amplified(emf, 3.0, resistance=100.0)
    raw = write_raw(tmp_path / "iip3_diff.raw", {"time": time, "outp": out / 2, "outn": -out / 2, "emf": emf})
    figures = iip3_diff_figures(read_plot(raw, ["time", "outp", "outn", "emf"]))
    assert figures["iip3_dbm"] == pytest.approx(3.0, abs=0.1)


def test_short_run_fails():
    time = time_grid(levels=LEVELS[:2])
    emf = two_tone(time, levels=LEVELS[:2])
    with pytest.raises(MeasureError, match="2 whole steps"):
        two_tone_steps(time, amplified(emf, 0.0), emf, 50.0)


def test_silent_output_fails():
    time = time_grid()
    emf = two_tone(time)
    with pytest.raises(MeasureError, match="zero amplitude"):
        two_tone_steps(time, np.zeros_like(time), emf, 50.0)


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def test_record_runs_both_amplifiers_at_every_corner():
    record = records.RECORDS["iip3"]
    runs = {(call.benches, call.corners) for call in record.calls()}
    assert runs == {((bench,), (corner,)) for bench in ("iip3", "iip3_diff")
                    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")}


@pytest.mark.parametrize("config, bench", [("intercept/lenkor_iip3.toml", "iip3"),
                                           ("intercept/lenkor_diff_iip3.toml", "iip3_diff")])
def test_benches_stay_out_of_signoff(config, bench):
    # CI runs only signoff/*.toml, and no row reads the two-tone benches.
    texts = read_config(config)
    assert bench in [item["name"] for item in texts[0]["bench"]]
    assert not texts[0].get("spec")
    for text in texts[1:]:
        assert bench not in [item["name"] for item in text.get("bench", [])]
        assert not any(row["figure"].startswith(f"{bench}.") for row in text.get("spec", []))


def test_worst_corner_needs_every_corner():
    record = records.Iip3()
    record.intercepts = {("single-ended", corner): records.Intercept(figures={"iip3_dbm": value})
                         for corner, value in (("tt", 1.0), ("ss_hot", -2.0), ("ss_cold", 0.5))}
    assert record.worst("single-ended") is None
    record.intercepts["single-ended", "ff_cold"] = records.Intercept(figures={"iip3_dbm": 3.0})
    assert record.worst("single-ended") == "ss_hot"
