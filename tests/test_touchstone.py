# ---------------------------------------------------------------------------
# test_touchstone.py  Touchstone files from sp runs
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
import skrf

import lenkor.touchstone as touchstone
from helpers import SP_GRID, STABLE, write_sp

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
STARTED = "2026-01-01T00:00:00Z"
CELLS   = "* The cells of bench sp\n* lna_core, extracted by Magic\n.subckt lna_core vdd vss\n.ends lna_core\n"


def sp_run(runs, corner, status=0, log_lines=()):
    """A corner's folder as make touchstone leaves it, without its raw file."""
    out = runs / corner
    folder = out / "spec" / "sp" / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    command = f"signoff sim --out {out} signoff/lenkor.toml sp --corner {corner}"
    (out / "sim.log").write_text("\n".join([f"$ {command}", *log_lines]) + "\n")
    (out / "started").write_text(f"{STARTED}\n")
    (out / "status").write_text(f"{status}\n")
    return folder


def test_corners_are_listed(capsys):
    assert touchstone.main(["--list"]) == 0
    assert capsys.readouterr().out.split() == list(CORNERS)


def test_s2p_reads_back(tmp_path):
    folder = sp_run(tmp_path / "runs", "ss_hot")
    write_sp(folder, SP_GRID, *STABLE)
    target = tmp_path / "lenkor_ss_hot.s2p"
    touchstone.write_corner(tmp_path / "runs", "ss_hot", target, {"lna_core": "build/layout/lna_core.gds"})

    text = target.read_text()
    assert "# GHz S MA R 50" in text
    assert "corner ss_hot" in text
    assert "Netlist: lna_core extracted by Magic from build/layout/lna_core.gds" in text
    assert "cells.spice sha256 " in text
    assert f"Run folder: {folder}" in text
    assert f"Command: signoff sim --out {tmp_path / 'runs' / 'ss_hot'} signoff/lenkor.toml sp" in text
    assert f"Run started {STARTED}" in text

    network = skrf.Network(str(target))
    assert network.f[0] == pytest.approx(0.1e9) and network.f[-1] == pytest.approx(40e9)
    assert len(network.f) == len(SP_GRID)
    np.testing.assert_allclose(network.s[:, 1, 0], 2j, atol=1e-9)
    np.testing.assert_allclose(network.s[:, 0, 1], 0.1, atol=1e-9)
    assert touchstone.s21_db(target, 2.44e9) == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("damage, message", [("missing", "missing"), ("garbled", "garbled"),
                                             ("status", "status 1"), ("no status", "exit status")])
def test_damaged_run_fails(tmp_path, damage, message):
    folder = sp_run(tmp_path / "runs", "tt", status=int(damage == "status"), log_lines=["sp tt: stopped"])
    if damage != "missing":
        raw = write_sp(folder, SP_GRID, *STABLE)
    if damage == "garbled":
        raw.write_text(raw.read_text().replace("3.000000000000000e-01", "3.0000000x0000000e-01", 1))
    if damage == "no status":
        (tmp_path / "runs" / "tt" / "status").unlink()
    with pytest.raises(touchstone.CornerError, match=message) as failure:
        touchstone.write_corner(tmp_path / "runs", "tt", tmp_path / "lenkor_tt.s2p")
    if damage != "no status":
        assert failure.value.tail[-1] == "sp tt: stopped"
    assert not (tmp_path / "lenkor_tt.s2p").exists()


def test_sweep_short_of_40_ghz_fails(tmp_path):
    folder = sp_run(tmp_path / "runs", "tt", log_lines=["sp tt: done"])
    write_sp(folder, SP_GRID[SP_GRID <= 10e9 + 1e3], *STABLE)
    with pytest.raises(touchstone.CornerError, match="does not cover 0.1 to 40 GHz"):
        touchstone.write_corner(tmp_path / "runs", "tt", tmp_path / "lenkor_tt.s2p")
    assert not (tmp_path / "lenkor_tt.s2p").exists()


def test_failed_corner_fails_the_target(tmp_path, capsys):
    output = tmp_path / "touchstone"
    for corner in CORNERS:
        failed = corner == "ss_cold"
        folder = sp_run(output / "runs", corner, status=int(failed),
                        log_lines=["sp ss_cold: ngspice: timestep too small"] if failed else [])
        write_sp(folder, SP_GRID, *STABLE)
    (output / "lenkor_ss_cold.s2p").write_text("! stale\n")

    assert touchstone.main([str(output)]) == 1
    assert sorted(path.name for path in output.glob("*.s2p")) == \
        ["lenkor_ff_cold.s2p", "lenkor_ss_hot.s2p", "lenkor_tt.s2p"]
    error = capsys.readouterr().err
    assert "ss_cold: signoff sim exited with status 1" in error
    assert "    sp ss_cold: ngspice: timestep too small" in error
    assert "no Touchstone file for ss_cold" in error
