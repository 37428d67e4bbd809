# ---------------------------------------------------------------------------
# test_crossings.py  Crossings record from run folders
# ---------------------------------------------------------------------------

import pytest

import lenkor.crossings as crossings
from helpers import CASES, SP_GRID, STABLE, parse_figures, run_measure, write_sp
from lenkor.crossings import RecordError, compare_figures, missed, read_crossing, render, row_names

CONFIG  = "crossings/lenkor_crossings.toml"
LAYOUTS = {"lna_core": "build/layout/lna_core.gds"}
COMMAND = "signoff sim -j 2 --out x crossings/lenkor_crossings.toml sp noise bias --corner fs_hot"
CORNER  = {"name": "fs_hot", "process": "fs", "vdd": 1.62, "temp": 105}
CELLS   = "* The cells of bench {bench}\n* lna_core, extracted by Magic\n.subckt lna_core vdd vss\n.ends lna_core\n"
RUN_LOG = "Circuit: * run at fs_hot\n\nNo. of Data Rows : 653\nNote: Simulation executed from .control section\n\n"
POSTS   = {
    "sp":    "s21_min_db = 11.5\ns11_max_db = -18.2\nk_min = 2.1\ndelta_max = 0.99\n"
             "s12_max_db = -31.4\nk_min_40ghz = 1.3\ndelta_max_40ghz = 0.99\n",
    "noise": "nf_max_db = 3.2\nnf_2440_db = 3.1\ncascode_share_pct = 7.4\n",
    "bias":  "vg_drift_mv = 1.7\nvcas_drift_mv = 0.01\nvds_stack_v = 0.3\n",
}
TABLE   = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 between 50 ohm ports, 2.40 to 2.48 GHz | at least 12 | 11.5 | dB | fs_hot | 11.5 | 11.5 | missed on the schematic |
| Noise figure at typical, 2.40 to 2.48 GHz, 50 ohm source at 290 K | at most 3 | 3.2 | dB | fs_hot | 3.2 | 3.2 | missed on the schematic |
| S11, 2.40 to 2.48 GHz (stretch) | at most -10 | -9.8 | dB | fs_hot | -9.8 | -9.8 | missed (stretch) |
| Voltage left at iref for the reference sink | at least 0.3 | 0.29 | V | fs_hot | 0.29 | 0.29 | missed on the schematic |
"""


def crossing_runs(tmp_path, name="fs_hot", posts=POSTS):
    """A crossing's log and run folders as make crossings leaves them, without raw files."""
    out = tmp_path / name
    (out / "spec").mkdir(parents=True)
    (out / "spec" / "table.md").write_text(TABLE)
    for bench in crossings.BENCHES:
        folder = out / "spec" / bench / name
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS.format(bench=bench))
        (folder / "run.log").write_text(RUN_LOG)
        (folder / "post.log").write_text(posts[bench])
    log = tmp_path / f"{name}.log"
    log.write_text(f"$ {COMMAND.replace('fs_hot', name)}\nsp {name}: whatever signoff printed\n")
    return out, log


# ---------------------------------------------------------------------------
# A good crossing
# ---------------------------------------------------------------------------

def test_good_crossing_read_back(tmp_path):
    out, log = crossing_runs(tmp_path)
    crossing = read_crossing("fs_hot", out, log)
    assert crossing.command == COMMAND
    assert crossing.runs["sp"].figures["s21_min_db"] == "11.5"
    assert crossing.runs["sp"].figures["k_min_40ghz"] == "1.3"
    assert crossing.runs["bias"].figures == {"vg_drift_mv": "1.7", "vcas_drift_mv": "0.01", "vds_stack_v": "0.3"}
    assert all(not run.failures for run in crossing.runs.values())
    assert crossing.runs["noise"].cells.sources == {"lna_core": "extracted by Magic"}
    assert len(crossing.rows) == 4

    text = render([CORNER], [crossing], row_names(CONFIG), LAYOUTS)
    assert COMMAND in text
    assert "vg_drift_mv       1.7" in text
    assert "k_min_40ghz       1.3" in text
    assert "lna_core extracted by Magic from build/layout/lna_core.gds" in text
    assert crossing.runs["sp"].cells.sha256 in text
    assert "11.5 missed" in text
    assert "nf_typical (typical)" in text
    assert "Every run completed." in text


def test_rows_that_bind_at_a_crossing(tmp_path):
    crossing = read_crossing("fs_hot", *crossing_runs(tmp_path))
    problems = missed([crossing], row_names(CONFIG))
    assert any("row s21 is missed" in problem for problem in problems)
    assert any("row iref_compliance is missed" in problem for problem in problems)
    assert not any("nf_typical" in problem for problem in problems)
    assert not any("s11_stretch" in problem for problem in problems)


# ---------------------------------------------------------------------------
# Logs and row tables
# ---------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    out, log = crossing_runs(tmp_path)
    log.unlink()
    with pytest.raises(RecordError, match="never run"):
        read_crossing("fs_hot", out, log)


def test_log_without_its_command_fails(tmp_path):
    out, log = crossing_runs(tmp_path)
    log.write_text("sp fs_hot: s21_min_db=11.5\n")
    with pytest.raises(RecordError, match="command"):
        read_crossing("fs_hot", out, log)


def test_missing_row_table_fails(tmp_path):
    out, log = crossing_runs(tmp_path)
    (out / "spec" / "table.md").unlink()
    with pytest.raises(RecordError, match="never judged"):
        read_crossing("fs_hot", out, log)


def test_garbled_row_table_fails(tmp_path):
    out, log = crossing_runs(tmp_path)
    table = out / "spec" / "table.md"
    table.write_text(table.read_text() + "| S21 | at least 12 | cut\n")
    with pytest.raises(RecordError, match="cannot read the row"):
        read_crossing("fs_hot", out, log)


def test_missing_row_table_fails_the_command(tmp_path, capsys):
    out, _ = crossing_runs(tmp_path, "ff_hot_low")
    (out / "spec" / "table.md").unlink()
    output = tmp_path / "crossings.rst"
    assert crossings.main([str(tmp_path), "--output", str(output)]) == 1
    assert "never judged" in capsys.readouterr().err
    assert not output.exists()


# ---------------------------------------------------------------------------
# Benches that stopped
# ---------------------------------------------------------------------------

def test_post_that_stopped_keeps_its_figures(tmp_path):
    posts = POSTS | {"bias": "vg_drift_mv = 1.7\nvcas_drift_mv = 0.01\nmeasure bias: bias still moving at 2 us\n"}
    crossing = read_crossing("fs_hot", *crossing_runs(tmp_path, posts=posts))
    run = crossing.runs["bias"]
    assert run.figures == {"vg_drift_mv": "1.7", "vcas_drift_mv": "0.01"}
    assert any("reads 'measure bias: bias still moving at 2 us'" in failure for failure in run.failures)

    text = render([CORNER], [crossing], row_names(CONFIG), LAYOUTS)
    assert "vg_drift_mv       1.7" in text
    assert "measure bias: bias still moving at 2 us" in text
    assert "   Note: Simulation executed from .control section\n" in text
    assert any(problem.startswith("fs_hot bias: ") for problem in missed([crossing], {}))


def test_deck_that_failed_is_reported_with_its_log(tmp_path):
    out, log = crossing_runs(tmp_path)
    folder = out / "spec" / "noise" / "fs_hot"
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("Circuit: * run at fs_hot\nError: no such vector onoise_spectrum\n\n")
    crossing = read_crossing("fs_hot", out, log)
    run = crossing.runs["noise"]
    assert run.figures == {}
    assert any("post.log is missing" in failure for failure in run.failures)

    text = render([CORNER], [crossing], row_names(CONFIG), LAYOUTS)
    assert "   Error: no such vector onoise_spectrum\n" in text
    assert "Every run completed." not in text


def test_missing_run_folder_is_reported(tmp_path):
    out, log = crossing_runs(tmp_path)
    for path in sorted((out / "spec" / "sp").rglob("*"), reverse=True):
        path.rmdir() if path.is_dir() else path.unlink()
    crossing = read_crossing("fs_hot", out, log)
    assert crossing.runs["sp"].failures == [f"{out / 'spec' / 'sp' / 'fs_hot'} is missing, so the bench never ran"]
    assert crossing.runs["noise"].failures == []

    text = render([CORNER], [crossing], row_names(CONFIG), LAYOUTS)
    assert "not known" in text
    assert "so the bench never ran" in text


def test_post_log_without_figures_is_reported(tmp_path):
    crossing = read_crossing("fs_hot", *crossing_runs(tmp_path, posts=POSTS | {"sp": "\n"}))
    assert any("holds no figure" in failure for failure in crossing.runs["sp"].failures)


def test_figure_missing_at_one_crossing_is_reported(tmp_path):
    first = read_crossing("fs_hot", *crossing_runs(tmp_path))
    short = POSTS | {"bias": "vg_drift_mv = 1.9\nvcas_drift_mv = 0.02\n"}
    second = read_crossing("sf_cold", *crossing_runs(tmp_path, "sf_cold", short))
    compare_figures([first, second])
    assert first.runs["bias"].failures == []
    assert any("gives no vds_stack_v" in failure for failure in second.runs["bias"].failures)


def test_sp_figures_of_the_whole_sweep_are_recorded(tmp_path):
    out, log = crossing_runs(tmp_path)
    folder = out / "spec" / "sp" / "fs_hot"

    # The post runs beside a netlist of its own, so the crossing's cells stay as they are.
    post = tmp_path / "post"
    post.mkdir()
    write_sp(post, SP_GRID, *STABLE, netlist=CASES / "wiring")
    result = run_measure("sp", post)
    assert result.returncode == 0, result.stderr
    (folder / "post.log").write_text(result.stdout)

    crossing = read_crossing("fs_hot", out, log)
    run = crossing.runs["sp"]
    assert run.failures == []
    assert {name: float(value) for name, value in run.figures.items()} == parse_figures(result.stdout)
    assert list(run.figures) == ["s21_min_db", "s11_max_db", "k_min", "delta_max", "s12_max_db",
                                 "k_min_40ghz", "delta_max_40ghz", "drain_source_ff", "gate_bus_ff"]
    assert "delta_max_40ghz   0.233238" in render([CORNER], [crossing], row_names(CONFIG), LAYOUTS)


def test_sp_run_without_the_40_ghz_figures_is_reported(tmp_path):
    first = read_crossing("fs_hot", *crossing_runs(tmp_path))
    short = POSTS | {"sp": "s21_min_db = 11.9\ns11_max_db = -18.0\nk_min = 2.2\ndelta_max = 0.98\n"}
    second = read_crossing("sf_cold", *crossing_runs(tmp_path, "sf_cold", short))
    compare_figures([first, second])
    assert first.runs["sp"].failures == []
    assert any("gives no delta_max_40ghz, k_min_40ghz, s12_max_db" in failure
               for failure in second.runs["sp"].failures)


def test_netlist_unknown_is_reported(tmp_path):
    out, log = crossing_runs(tmp_path)
    (out / "spec" / "bias" / "fs_hot" / "cells.spice").unlink()
    crossing = read_crossing("fs_hot", out, log)
    assert crossing.runs["bias"].cells is None
    assert any(failure.startswith("netlist unknown") for failure in crossing.runs["bias"].failures)
    text = render([CORNER], [crossing], row_names(CONFIG), LAYOUTS)
    assert "did not all simulate" in " ".join(text.split())
