# ---------------------------------------------------------------------------
# test_plots.py  Datasheet plots from synthetic sign-off runs
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys

import matplotlib.image
import matplotlib.pyplot as plt
import numpy as np
import pytest

from helpers import ROOT, STABLE, write_raw, write_sp
from lenkor.figures import BAND, F0
from lenkor.plots import PLOTS, core_source, main, s_parameter_plot, stability_plot

CORNERS   = ("tt", "ss_hot", "ss_cold", "ff_cold")
SP_GRID   = np.linspace(0.1e9, 40e9, 400)
PERIOD    = 1 / F0
EXTRACTED = "* The cells of bench {bench}\n* lna_core, extracted by Magic\n.subckt lna_core a b\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n* lna_core\n.subckt lna_core a b\n.ends\n"


def compression_run(drops_db, first_dbm=-30.0, step_db=4.0, gain_db=15.0):
    """Tone steps of 100 cycles from 600 ns, the gain falling by drops_db."""
    samples = 16
    steps = len(drops_db)
    time = np.concatenate((np.arange(0, 600e-9, 10e-9),
                           600e-9 + np.arange(steps * 100 * samples + 1) * PERIOD / samples))
    step = np.clip(((time - 600e-9) / (100 * PERIOD)).astype(int), 0, steps - 1)
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** ((first_dbm + step_db * step) / 10))
    swing = 0.5 * amplitude * 10 ** ((gain_db - np.asarray(drops_db)[step]) / 20)
    phase = 2 * np.pi * F0 * (time - 600e-9)
    on = time >= 600e-9
    return {"time": time,
            "out":  0.9 + np.where(on, swing * np.sin(phase + 1.0), 0.0),
            "emf":  np.where(on, amplitude * np.sin(phase), 0.0)}


def coil_table(path, offset_db):
    q = np.arange(4.0, 31.0)
    rows = ["q,nf_lg_db,nf_ls_db,nf_ld_db"]
    rows += [f"{value:g},{offset_db + 6 / value:.4f},{offset_db + 1 / value:.4f},{offset_db + 0.3 / value:.4f}"
             for value in q]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture(scope="module")
def synthetic_runs(tmp_path_factory):
    spec = tmp_path_factory.mktemp("runs") / "spec"
    noise_grid = np.linspace(*BAND, 9)
    for index, corner in enumerate(CORNERS):
        for bench in ("sp", "noise"):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(EXTRACTED.format(bench=bench))
        write_sp(spec / "sp" / corner, SP_GRID, *STABLE)
        inoise = np.full(noise_grid.size, (5 + index) * 1e-10)
        write_raw(spec / "noise" / corner / "noise.raw",
                  {"frequency": noise_grid, "inoise_spectrum": inoise, "onoise_spectrum": 10 * inoise},
                  "Noise Spectral Density Curves")

    folder = spec / "p1db" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED.format(bench="p1db"))
    write_raw(folder / "p1db.raw", compression_run([0.0, 0.2, 0.6, 1.4, 2.4]), "Transient Analysis")

    # model runs at two corners only, which the coil plot accepts
    for corner, offset in (("tt", 1.6), ("ss_hot", 2.2)):
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        coil_table(folder / "coil_q.csv", offset)
    return spec


@pytest.fixture
def runs(synthetic_runs, tmp_path):
    return shutil.copytree(synthetic_runs, tmp_path / "spec")


def stale_plots(folder):
    folder.mkdir()
    for name in PLOTS:
        (folder / name).write_text("stale")
    return folder


# ---------------------------------------------------------------------------
# Drawn plots
# ---------------------------------------------------------------------------

def test_synthetic_runs_make_every_plot(synthetic_runs, tmp_path):
    output = tmp_path / "plots"
    result = subprocess.run([sys.executable, "-m", "lenkor.plots", str(synthetic_runs), str(output)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in output.iterdir()) == sorted(PLOTS)
    for name in PLOTS:
        assert matplotlib.image.imread(output / name).shape[:2] == (400, 640), name


def test_stability_spans_the_sweep(runs):
    figure = stability_plot(runs, list(CORNERS), {})
    axes = figure.axes[0]
    assert axes.get_xlim() == pytest.approx((0.1, 40.0))
    curves = [line for line in axes.get_lines() if len(line.get_xdata()) > 2]
    assert len(curves) == 2 * len(CORNERS)
    for line in curves:
        np.testing.assert_allclose(line.get_xdata(), SP_GRID / 1e9)
    edges = [line for line in axes.get_lines() if list(line.get_xdata()) == [10.0, 10.0]]
    assert len(edges) == 1
    assert any("10 GHz" in text.get_text() for text in axes.texts)
    plt.close(figure)


def test_s_parameters_stay_within_10_ghz(runs):
    figure = s_parameter_plot(runs, list(CORNERS), {})
    axes = figure.axes[0]
    assert axes.get_xlim() == pytest.approx((0.1, 10.0))
    assert max(max(line.get_xdata()) for line in axes.get_lines() if len(line.get_xdata()) > 2) == \
        pytest.approx(10.0)
    plt.close(figure)


def test_footer_names_the_netlist(runs):
    folders = [runs / "sp" / corner for corner in CORNERS]
    assert core_source(folders) == "extracted core"

    for folder in folders:
        (folder / "cells.spice").write_text(SCHEMATIC.format(bench="sp"))
    assert core_source(folders) == "schematic core"


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("missing, plots", [
    ("sp/ss_cold",              ["s_parameters.png", "stability.png"]),
    ("noise/ff_cold/noise.raw", ["noise_figure.png"]),
    ("p1db/tt/p1db.raw",        ["compression.png"]),
    ("model/tt/coil_q.csv",     ["coil_q.png"]),
    ("model/ss_hot/coil_q.csv", ["coil_q.png"]),
    ("sp/tt/cells.spice",       ["s_parameters.png", "stability.png"]),
])
def test_missing_input_fails(runs, tmp_path, capsys, missing, plots):
    path = runs / missing
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()
    output = stale_plots(tmp_path / "plots")

    assert main([str(runs), str(output)]) != 0
    assert str(path) in capsys.readouterr().err
    for name in PLOTS:
        assert (output / name).exists() == (name not in plots), name


def test_sp_run_short_of_40_ghz_fails_stability(runs, tmp_path, capsys):
    raw = write_sp(runs / "sp" / "ss_cold", SP_GRID[SP_GRID <= 10e9 + 1e3], *STABLE)
    output = stale_plots(tmp_path / "plots")

    assert main([str(runs), str(output)]) != 0
    error = capsys.readouterr().err
    assert f"stability.png: {raw}: grid 0.1 to 10 GHz does not cover 0.1 to 40 GHz" in error
    for name in PLOTS:
        assert (output / name).exists() == (name != "stability.png"), name


def test_missing_run_tree_fails(tmp_path, capsys):
    assert main([str(tmp_path / "nowhere"), str(tmp_path / "plots")]) != 0
    assert "nowhere is missing" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("q,nf_lg_db,nf_ls_db\n4,1.0,1.0\n8,1.0,1.0\n", "header"),
    ("q,nf_lg_db,nf_ls_db,nf_ld_db\n4,1.0,1.0,1.0\n8,1.0,x,1.0\n", "line 3: garbled number"),
    ("q,nf_lg_db,nf_ls_db,nf_ld_db\n4,1.0,1.0,1.0\n8,1.0,nan,1.0\n", "NaN"),
    ("q,nf_lg_db,nf_ls_db,nf_ld_db\n8,1.0,1.0,1.0\n4,1.0,1.0,1.0\n", "not strictly increasing"),
    ("q,nf_lg_db,nf_ls_db,nf_ld_db\n4,1.0,1.0,1.0\n", "fewer than two rows"),
])
def test_garbled_coil_table_fails(runs, tmp_path, capsys, text, message):
    (runs / "model" / "tt" / "coil_q.csv").write_text(text)
    output = stale_plots(tmp_path / "plots")

    assert main([str(runs), str(output)]) != 0
    error = capsys.readouterr().err
    assert "coil_q.png" in error and message in error
    assert not (output / "coil_q.png").exists()
