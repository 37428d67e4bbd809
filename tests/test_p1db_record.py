# ---------------------------------------------------------------------------
# test_p1db_record.py  Compression sweep steps and their record
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import lenkor.p1db_record as p1db_record
from helpers import ROOT, write_raw
from lenkor.figures import F0, p1db_figures, p1db_steps
from lenkor.spice_output import read_plot

PERIOD  = 1 / F0
COMMAND = "signoff sim --out build/p1db signoff/lenkor.toml p1db --corner tt"
STARTED = "2026-01-01T00:00:00Z"
CELLS   = ("* The cells of bench p1db\n* lna_core, extracted by Magic\n"
           ".subckt lna_core vdd vss\n.ends lna_core\n")
ROW     = ("| Input 1 dB compression point at 2.44 GHz, typical (stretch) | at least -22 | -12.5 | dBm "
           "| tt | -12.5 | -12.5 | met (stretch) |")

DIFF_CONFIG  = "signoff/lenkor_diff.toml"
DIFF_COMMAND = "signoff sim --out build/p1db_diff signoff/lenkor_diff.toml p1db_diff --corner tt"
DIFF_CELLS   = ("* The cells of bench p1db_diff\n* lna_diff_core\n"
                ".subckt lna_diff_core vdd vss\n.ends lna_diff_core\n")
DIFF_ROW     = ("| Input 1 dB compression point of the differential tone at 2.44 GHz, typical (stretch) "
                "| at least -22 | -12.5 | dBm | tt | -12.5 | -12.5 | met (stretch) |")

# Compression 0, 0, 0.2, 0.6 and 1.4 dB: 1 dB falls between -15 dBm (0.6) and -10 dBm (1.4),
# at -15 + 5 * 0.4 / 0.8 = -12.5 dBm.
LEVELS_DBM = [-40.0, -30.0, -20.0, -15.0, -10.0]
GAINS_DB   = [16.0, 16.0, 15.8, 15.4, 14.6]
P1DB_DBM   = -12.5


def sweep(levels_dbm, gains_db):
    """Tone steps of 100 cycles from 600 ns at the given available power and transducer gain."""
    samples = 64
    time = np.concatenate((np.arange(0, 600e-9, 1e-9),
                           600e-9 + np.arange(len(levels_dbm) * 100 * samples + 1) * PERIOD / samples))
    emf, out = np.zeros(time.size), np.full(time.size, 0.6)
    phase = 2 * np.pi * F0 * (time - 600e-9)
    for step, (level, gain) in enumerate(zip(levels_dbm, gains_db)):
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        start = 600e-9 + step * 100 * PERIOD
        inside = (time >= start) & (time < start + 100 * PERIOD)
        emf[inside] = amplitude * np.sin(phase[inside])
        out[inside] += 0.5 * amplitude * 10 ** (gain / 20) * np.sin(phase[inside] + 1.0)
    return {"time": time, "out": out, "emf": emf}


def diff_sweep(levels_dbm, gains_db):
    """The same steps from 100 ohm differential, a common-mode tone on both outputs."""
    single = sweep(levels_dbm, gains_db)
    emf = single["emf"] * math.sqrt(2)
    out = (single["out"] - 0.6) * math.sqrt(2)
    common = 0.6 + 0.3 * single["emf"]
    return {"time": single["time"], "outp": common + out / 2, "outn": common - out / 2, "emf": emf}


def p1db_runs(tmp_path, log_lines=("p1db tt: p1db_in_dbm=-12.5, gain_small_db=16",), table=True,
              bench="p1db", command=COMMAND, cells=CELLS, row=ROW):
    """A run folder as make p1db or make p1db_diff leaves it, without its raw file."""
    runs = tmp_path / bench
    folder = runs / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    (runs / "sim.log").write_text("\n".join([f"$ {command}", *log_lines]) + "\n")
    if table:
        (runs / "spec" / "table.md").write_text(
            "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
            f"|---|---|---|---|---|---|---|---|\n{row}\n")
    return runs, folder


def diff_runs(tmp_path, log_lines=("p1db_diff tt: p1db_in_dbm=-12.5, gain_small_db=16",)):
    return p1db_runs(tmp_path, log_lines, bench="p1db_diff", command=DIFF_COMMAND, cells=DIFF_CELLS,
                     row=DIFF_ROW)


def record_main(tmp_path, runs, status=0, bench=None, config=None):
    output = tmp_path / f"{bench or 'p1db'}.rst"
    arguments = ["--runs", str(runs), "--log", str(runs / "sim.log"), "--started", STARTED,
                 "--status", str(status), "--output", str(output)]
    if bench:
        arguments += ["--bench", bench]
    if config:
        arguments += ["--config", config]
    return p1db_record.main(arguments), output.read_text()


def test_steps_read_back_a_known_curve(tmp_path):
    raw = write_raw(tmp_path / "p1db.raw", sweep(LEVELS_DBM, GAINS_DB))
    plot = read_plot(raw, ["time", "out", "emf"])
    input_dbm, gain_db = p1db_steps(plot)
    np.testing.assert_allclose(input_dbm, LEVELS_DBM, atol=1e-6)
    np.testing.assert_allclose(gain_db, GAINS_DB, atol=1e-6)
    assert p1db_figures(plot)["p1db_in_dbm"] == pytest.approx(P1DB_DBM, abs=1e-6)


def test_record_of_a_good_run(tmp_path):
    runs, folder = p1db_runs(tmp_path)
    write_raw(folder / "p1db.raw", sweep(LEVELS_DBM, GAINS_DB))
    result, text = record_main(tmp_path, runs)
    assert result == 0

    record = p1db_record.read_record(runs, runs / "sim.log", STARTED, 0)
    assert record.failures == []
    assert record.corner["name"] == "tt" and record.folder == folder
    assert record.figures["p1db_in_dbm"] == pytest.approx(P1DB_DBM, abs=1e-6)

    prose = " ".join(text.split())
    assert "generated by lenkor/p1db_record.py" in text and "make p1db" in text
    assert f"   {COMMAND}\n" in text
    assert "at corner tt (process tt, 1.8 V, 27 C)" in prose
    assert f"started at {STARTED} and ran in {folder}" in prose
    assert f":Run folder: {folder}" in text
    assert "extracted by Magic from build/layout/lna_core.gds" in text
    assert f":SHA-256 of cells.spice: {record.cells.sha256}" in text
    assert "-15.00      15.400    0.600" in text
    assert "-12.50 dBm" in text
    assert f"\n   {ROW}\n" in text
    assert "The run and the measurement completed." in text


def test_record_says_the_row_table_is_missing(tmp_path):
    runs, folder = p1db_runs(tmp_path, table=False)
    write_raw(folder / "p1db.raw", sweep(LEVELS_DBM, GAINS_DB))
    result, text = record_main(tmp_path, runs)
    assert result == 0
    assert "verdict on row p1db_stretch is not known" in text
    assert f"{runs / 'spec' / 'table.md'} is missing" in " ".join(text.split())


def test_failed_status_fails_with_the_log_quoted(tmp_path):
    tail = ["p1db tt: ngspice: timestep too small; see build/p1db/spec/p1db/tt/run.log",
            "Not a sign-off."]
    runs, folder = p1db_runs(tmp_path, log_lines=tail, table=False)
    write_raw(folder / "p1db.raw", sweep(LEVELS_DBM, GAINS_DB))
    result, text = record_main(tmp_path, runs, status=1)
    assert result == 1
    assert "- signoff sim exited with status 1" in text
    assert "".join(f"   {line}\n" for line in tail) in text


@pytest.mark.parametrize("damage, message", [("missing", "missing"), ("garbled", "garbled")])
def test_damaged_raw_is_recorded_and_fails(tmp_path, damage, message):
    runs, folder = p1db_runs(tmp_path, log_lines=["p1db tt: the post of bench p1db exited with 1"])
    if damage == "garbled":
        raw = write_raw(folder / "p1db.raw", sweep(LEVELS_DBM, GAINS_DB))
        lines = raw.read_text().split("\n")
        lines[3000] = "\t1.2.3"
        raw.write_text("\n".join(lines))

    result, text = record_main(tmp_path, runs, status=1)
    assert result == 1
    assert "No step could be read." in text and "No compression point was found." in text
    assert "4 Failures" in text and message in text
    assert "   p1db tt: the post of bench p1db exited with 1\n" in text


def test_missing_run_folder_is_recorded_and_fails(tmp_path):
    runs = tmp_path / "p1db"
    runs.mkdir()
    (runs / "sim.log").write_text(f"$ {COMMAND}\nSIGNOFF ERROR: cannot read the configuration\n")
    result, text = record_main(tmp_path, runs, status=2)
    assert result == 1
    assert "at a corner not known" in text
    assert "holds no run at a corner" in text
    assert "   SIGNOFF ERROR: cannot read the configuration\n" in text


# ---------------------------------------------------------------------------
# Single-ended record unchanged
# ---------------------------------------------------------------------------

def test_fixed_text_matches_the_committed_record(tmp_path):
    """Every paragraph that does not depend on the run reads as in doc/p1db.rst."""
    runs, folder = p1db_runs(tmp_path)
    write_raw(folder / "p1db.raw", sweep(LEVELS_DBM, GAINS_DB))
    result, text = record_main(tmp_path, runs)
    assert result == 0

    committed = (ROOT / "doc" / "p1db.rst").read_text()
    fixed = [paragraph for paragraph in text.split("\n\n")
             if str(tmp_path) not in paragraph and STARTED not in paragraph
             and not paragraph.startswith(("=", "   ", ":"))]
    assert len(fixed) >= 12
    for paragraph in fixed:
        assert paragraph in committed
    assert text.startswith(committed.split("The sweep below")[0])


# ---------------------------------------------------------------------------
# Differential record
# ---------------------------------------------------------------------------

def test_diff_steps_read_back_a_known_curve(tmp_path):
    raw = write_raw(tmp_path / "p1db_diff.raw", diff_sweep(LEVELS_DBM, GAINS_DB))
    plot = read_plot(raw, ["time", "outp", "outn", "emf"])
    input_dbm, gain_db = p1db_record.p1db_diff_steps(plot)
    np.testing.assert_allclose(input_dbm, LEVELS_DBM, atol=1e-6)
    np.testing.assert_allclose(gain_db, GAINS_DB, atol=1e-6)


def test_record_of_a_differential_run(tmp_path):
    runs, folder = diff_runs(tmp_path)
    write_raw(folder / "p1db_diff.raw", diff_sweep(LEVELS_DBM, GAINS_DB))
    result, text = record_main(tmp_path, runs, bench="p1db_diff", config=DIFF_CONFIG)
    assert result == 0

    record = p1db_record.read_record(runs, runs / "sim.log", STARTED, 0, DIFF_CONFIG, "p1db_diff")
    assert record.failures == []
    assert record.folder == folder
    assert record.figures["p1db_in_dbm"] == pytest.approx(P1DB_DBM, abs=1e-6)
    assert record.figures["gain_small_db"] == pytest.approx(GAINS_DB[0], abs=1e-6)

    prose = " ".join(text.split())
    assert text.startswith(".. ---") and ".. p1db_diff.rst  Input compression sweep of the differential" in text
    assert "from the run of make p1db_diff" in prose
    assert "Lenkor Differential Input Compression\n=====" in text
    assert "made by ``make p1db_diff`` at corner tt (process tt, 1.8 V, 27 C)" in prose
    assert f"   {DIFF_COMMAND}\n" in text
    assert "lna_diff_core from its schematic" in text
    assert "100 ohm differential source" in prose and "100 ohm differential load" in prose
    assert "-15.00      15.400    0.600" in text
    assert "-12.50 dBm" in text
    assert f"\n   {DIFF_ROW}\n" in text
    assert "The run and the measurement completed." in text


def test_differential_run_without_compression_is_recorded_and_fails(tmp_path):
    # Greatest drop 0.6 dB at the middle step, smaller at the last two
    gains = [16.0, 15.7, 15.4, 15.5, 15.6]
    runs, folder = diff_runs(tmp_path, log_lines=["p1db_diff tt: the post of bench p1db_diff exited with 1"])
    write_raw(folder / "p1db_diff.raw", diff_sweep(LEVELS_DBM, gains))
    result, text = record_main(tmp_path, runs, status=1, bench="p1db_diff", config=DIFF_CONFIG)
    assert result == 1

    prose = " ".join(text.split())
    assert "-15.00      15.500    0.500" in text
    assert "The gain fell at most 0.600 dB below that of the first step, up to an input of -10.00 dBm." in prose
    assert "gain falls at most 0.600 dB over 5 steps, never by 1 dB" in prose
    assert "- signoff sim exited with status 1" in text


def test_single_ended_raw_in_a_differential_run_fails(tmp_path):
    runs, folder = diff_runs(tmp_path)
    write_raw(folder / "p1db_diff.raw", sweep(LEVELS_DBM, GAINS_DB))
    result, text = record_main(tmp_path, runs, bench="p1db_diff", config=DIFF_CONFIG)
    assert result == 1
    assert "No step could be read." in text and "outp" in text


def test_differential_run_read_as_single_ended_fails(tmp_path):
    runs, folder = diff_runs(tmp_path)
    write_raw(folder / "p1db_diff.raw", diff_sweep(LEVELS_DBM, GAINS_DB))
    result, text = record_main(tmp_path, runs)
    assert result == 1
    assert "holds no run at a corner" in text
