# ---------------------------------------------------------------------------
# test_runner.py  Calls of the records, run and read back
# ---------------------------------------------------------------------------

import os
import stat
import threading

import pytest

from helpers import bench_folder, write_call
from lenkor.runner import (Call, Reading, RunError, call_cores, compare_figures, config_corners, main, read_call,
                           read_log, read_table, run_call, run_calls, run_cells)

EXTRACTED = ("* The cells of bench sp\n* lna_core, extracted by Magic\n"
             ".subckt lna_core vdd vss\n.ends lna_core\n")
SCHEMATIC = ("* The cells of bench sp\n* lna_core\n.subckt lna_pair g1 s1\n.ends lna_pair\n"
             ".subckt lna_core vdd vss\n* decoupling\n.ends lna_core\n")
K_ROW     = ("| Rollett K on the package, least from 0.1 to 40 GHz (above 1) | at least 1 | 0.5 |  | tt | 0.5 | 0.5 "
             "| missed |")
NF_ROW    = ("| Noise figure at typical, 2.40 to 2.48 GHz, 50 ohm source at 290 K | at most 3 | 3.2 | dB | ss_hot "
             "| 3.2 | 3.2 | missed |")
S11_ROW   = "| S11, 2.40 to 2.48 GHz | at most -8 | -11 | dB | tt | -11 | -11 | met |"
STRETCH   = "| S11 (stretch) | at most -10 | -9.5 | dB | tt | -9.5 | -9.5 | missed (stretch) |"

CALL    = Call("tt/vss_0.5n", "signoff/lenkor.toml", ("sp", "noise"), ("tt",), (("return_vss", "0.5n"),),
               held=(("ground_return", "0.2n"),))
FIGURES = {"sp": {"k_min_40ghz": "1.62", "s11_max_db": "-11.1"}, "noise": {"nf_max_db": "1.95"}}


def reading(**options):
    return Reading.of("signoff/lenkor.toml", **options)


# ---------------------------------------------------------------------------
# Calls
# ---------------------------------------------------------------------------

def test_command_and_folders_of_a_call(tmp_path):
    assert CALL.command(tmp_path / "runs" / CALL.name, 2) == [
        "signoff", "sim", "-j", "2", "--out", str(tmp_path / "runs" / "tt" / "vss_0.5n"), "signoff/lenkor.toml",
        "sp", "noise", "--corner", "tt", "--at", "return_vss=0.5n"]
    assert CALL.folder("tt") == "tt_return_vss_0.5n"
    assert Call("x", "c", ("sp",), ("ss_hot",)).folder("ss_hot") == "ss_hot"
    assert CALL.deck_values() == {"ground_return": "0.2n", "return_vss": "0.5n"}


def test_cores_are_shared_over_calls():
    many = [Call(f"tt/{index}", "c", ("sp", "noise"), ("tt",)) for index in range(60)]
    workers, shares = call_cores(many, 3)
    assert workers == 3 and set(shares.values()) == {1}

    one = Call("tt", "c", ("sp", "noise"), ("tt",))
    assert call_cores([one], 8) == (1, {one: 2})
    pinned = Call("sweep", "c", ("sizing",), ("ss_hot", "tt"), cores=1)
    assert call_cores([pinned], 8) == (1, {pinned: 1})
    assert call_cores([one, pinned], 1) == (1, {one: 1, pinned: 1})


def fake_signoff(folder, status):
    """A signoff on PATH that writes a row table into its --out folder and exits with status."""
    script = folder / "signoff"
    script.write_text("#!/bin/sh\n"
                      "while [ \"$1\" != --out ]; do shift; done\n"
                      "mkdir -p \"$2/spec\" && echo '| Row |' > \"$2/spec/table.md\"\n"
                      f"echo 'sp tt: k_min=1.6'\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


def test_call_leaves_its_log_start_and_status(tmp_path, monkeypatch, capsys):
    fake_signoff(tmp_path, 1)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    runs = tmp_path / "runs"
    assert run_call(CALL, runs, 1, threading.Lock()) == 1

    out = runs / "tt" / "vss_0.5n"
    log = read_log(out / "sim.log")
    assert log.command == " ".join(CALL.command(out, 1))
    assert log.lines[1:] == ["sp tt: k_min=1.6"]
    assert (out / "status").read_text() == "1\n"
    assert (out / "started").read_text().strip().endswith("Z")
    assert (out / "spec" / "table.md").is_file()
    assert not (runs / "tt" / "vss_0.5n.log").exists()
    assert "sp tt: k_min=1.6" in capsys.readouterr().out


def test_calls_run_side_by_side_into_a_fresh_folder(tmp_path, monkeypatch):
    fake_signoff(tmp_path, 0)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    runs = tmp_path / "runs"
    (runs / "stale").mkdir(parents=True)
    calls = [Call(f"tt/{value}", "signoff/lenkor.toml", ("sp",), ("tt",), (("ground_return", value),))
             for value in ("0n", "0.5n", "1n")]
    run_calls(calls, runs, 2)
    assert sorted(path.name for path in (runs / "tt").iterdir()) == ["0.5n", "0n", "1n"]
    assert not (runs / "stale").exists()
    assert all(read_log(runs / call.name / "sim.log").command.startswith("signoff sim -j 1 ") for call in calls)


def test_missing_signoff_fails_the_call(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run_call(CALL, tmp_path / "runs", 1, threading.Lock()) == 127
    out = tmp_path / "runs" / "tt" / "vss_0.5n"
    assert "signoff:" in (out / "sim.log").read_text()
    result = read_call(CALL, tmp_path / "runs", reading())
    assert result.failed
    assert any("table.md is missing" in failure for failure in result.failures)


# ---------------------------------------------------------------------------
# Reading a call
# ---------------------------------------------------------------------------

def test_good_call_read_back(tmp_path):
    write_call(tmp_path, CALL, FIGURES, rows=[S11_ROW, STRETCH])
    result = read_call(CALL, tmp_path, reading())
    assert not result.failed
    assert result.status == 0 and result.missed == [] and result.started == "2026-01-01T00:00:00Z"
    assert result.value("sp.k_min_40ghz") == 1.62 and result.text("sp.k_min_40ghz") == "1.62"
    assert result.value("noise.nf_max_db") == 1.95
    assert result.bench("sp").cells.sources == {"lna_core": "extracted by Magic"}
    assert [row.status for row in result.rows] == ["met", "missed (stretch)"]


def test_missed_rows_are_named_and_marked_where_typical_alone(tmp_path):
    call = Call("ss_hot/1n", "signoff/lenkor.toml", ("sp",), ("ss_hot",), (("ground_return", "1n"),))
    write_call(tmp_path, call, {"sp": {"k_min_40ghz": "0.5"}}, rows=[K_ROW, NF_ROW, S11_ROW])
    result = read_call(call, tmp_path, reading())
    assert result.status == 1 and result.missed == ["k_factor_40ghz", "nf_typical*"]
    assert not result.failed


def test_call_never_made_fails(tmp_path):
    result = read_call(CALL, tmp_path, reading())
    assert result.failures == [f"{tmp_path / 'tt' / 'vss_0.5n' / 'sim.log'} is missing, so the call was never made"]
    assert result.value("sp.k_min_40ghz") is None and result.text("sp.k_min_40ghz") == "none"


@pytest.mark.parametrize("name, text, message", [
    ("status", "2\n", "signoff sim exited with status 2 with no row missed"),
    ("status", "two\n", "holds 'two', not an exit status"),
    ("started", "yesterday\n", "holds 'yesterday', not a UTC time"),
    ("started", "", "is empty, so the call's start time is not known"),
])
def test_garbled_status_or_start_fails(tmp_path, name, text, message):
    out = write_call(tmp_path, CALL, FIGURES)
    (out / name).write_text(text)
    result = read_call(CALL, tmp_path, reading())
    assert [failure for failure in result.failures if message in failure]
    assert result.value("sp.k_min_40ghz") is None


@pytest.mark.parametrize("text, message", [
    (None, "table.md is missing, so the call's rows were never judged"),
    ("| Row | Limit |\n|---|\n| S11 | at most -8 | met |\n", "line 3: cannot read the row"),
])
def test_missing_or_garbled_row_table_fails(tmp_path, text, message):
    out = write_call(tmp_path, CALL, FIGURES)
    table = out / "spec" / "table.md"
    table.unlink() if text is None else table.write_text(text)
    result = read_call(CALL, tmp_path, reading())
    assert result.missed is None and [failure for failure in result.failures if message in failure]
    with pytest.raises(RunError):
        read_table(table)


@pytest.mark.parametrize("line, message", [
    ("k_min_40ghz = 1.3x", "gives k_min_40ghz as '1.3x', not a number"),
    ("k_min_40ghz = nan", "gives k_min_40ghz as 'nan', not a number"),
    ("k_min_40ghz: 1.62", "reads 'k_min_40ghz: 1.62'"),
    ("", "gives no k_min_40ghz"),
])
def test_garbled_post_log_fails(tmp_path, line, message):
    write_call(tmp_path, CALL, {**FIGURES, "sp": [line, "s11_max_db = -11.1"]})
    result = read_call(CALL, tmp_path, reading(figures={"sp": ("k_min_40ghz", "s11_max_db")}))
    assert [failure for failure in result.bench("sp").failures if message in failure]
    assert result.value("sp.k_min_40ghz") is None and result.value("sp.s11_max_db") is None
    assert result.text("sp.k_min_40ghz") == "none" and result.text("sp.s11_max_db") == "-11.1"


def test_post_script_that_never_ran_fails_with_its_deck_log(tmp_path):
    write_call(tmp_path, CALL, FIGURES)
    folder = bench_folder(tmp_path, CALL, "noise")
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("Circuit: * run at tt, 1.8 V, 27 C\nError: no such vector onoise_spectrum\n")
    result = read_call(CALL, tmp_path, reading())
    assert result.bench("noise").failures == [f"{folder / 'post.log'} is missing, so the post script never ran"]
    assert result.bench("noise").tail[-1] == "Error: no such vector onoise_spectrum"
    assert result.value("sp.k_min_40ghz") == 1.62


def test_note_of_a_post_script_is_no_failure(tmp_path):
    note = "measure sp_diff: worst pair of halves xa_vg and xb_vg"
    write_call(tmp_path, CALL, {**FIGURES, "sp": [note, "k_min_40ghz = 1.62"]})
    post = bench_folder(tmp_path, CALL, "sp") / "post.log"
    assert read_call(CALL, tmp_path, reading()).bench("sp").failures == [f"{post} reads '{note}'"]
    assert not read_call(CALL, tmp_path, reading(notes=("measure sp_diff: worst pair",))).failed


@pytest.mark.parametrize("old, new, message", [
    (".param return_vss=0.5n\n.end", ".param return_vss=0.2n\n.end", "sets return_vss to 0.2n, not 0.5n"),
    (".end", ".param ground_return=0.3n\n.end", "sets ground_return to 0.3n, not 0.2n"),
    ("* run at tt, 1.8 V, 27 C", "* run at ff, 1.98 V, -40 C, res low, cap low",
     "is titled 'run at ff, 1.98 V, -40 C, res low, cap low', not a run at tt"),
])
def test_deck_at_other_conditions_fails(tmp_path, old, new, message):
    write_call(tmp_path, CALL, FIGURES)
    deck = bench_folder(tmp_path, CALL, "sp") / "run.sp"
    deck.write_text(deck.read_text().replace(old, new))
    result = read_call(CALL, tmp_path, reading())
    assert result.bench("sp").failures == [f"{deck} {message}"]
    assert result.value("sp.k_min_40ghz") is None


def test_deck_missing_fails(tmp_path):
    write_call(tmp_path, CALL, FIGURES)
    (bench_folder(tmp_path, CALL, "sp") / "run.sp").unlink()
    assert "conditions it ran at are not known" in read_call(CALL, tmp_path, reading()).bench("sp").failures[0]


def test_command_bench_needs_its_log_and_no_post_script(tmp_path):
    call = Call("sweep", "sweeps/lenkor_sizing.toml", ("sizing",), ("ss_hot", "tt"), cores=1)
    write_call(tmp_path, call, {}, commands=("sizing",))
    sizing = Reading.of("sweeps/lenkor_sizing.toml")
    assert not read_call(call, tmp_path, sizing).failed
    (bench_folder(tmp_path, call, "sizing", "tt") / "command.log").unlink()
    result = read_call(call, tmp_path, sizing)
    assert result.bench("sizing", "ss_hot").failures == []
    assert "command.log is missing, so the command never ran" in result.bench("sizing", "tt").failures[0]


def test_figure_given_elsewhere_is_missing_here(tmp_path):
    other = Call("tt/0n", "signoff/lenkor.toml", ("sp",), ("tt",), (("ground_return", "0n"),))
    write_call(tmp_path, other, {"sp": {"k_min_40ghz": "1.3", "s12_max_db": "-30"}})
    write_call(tmp_path, CALL, FIGURES)
    results = [read_call(call, tmp_path, reading()) for call in (other, CALL)]
    compare_figures(results)
    assert results[0].bench("sp").failures == [
        f"{bench_folder(tmp_path, other, 'sp') / 'post.log'} gives no s11_max_db, which other calls give"]
    assert results[1].bench("sp").failures == [
        f"{bench_folder(tmp_path, CALL, 'sp') / 'post.log'} gives no s12_max_db, which other calls give"]


# ---------------------------------------------------------------------------
# Cells, logs and configuration
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, sources", [
    (EXTRACTED, {"lna_core": "extracted by Magic"}),
    (SCHEMATIC, {"lna_core": "from its schematic"}),
])
def test_cells_of_a_run(tmp_path, text, sources):
    (tmp_path / "cells.spice").write_text(text)
    cells = run_cells(tmp_path)
    assert cells.sources == sources
    assert len(cells.sha256) == 64


def test_extracted_cell_names_its_layout(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert run_cells(tmp_path).text({"lna_core": "build/layout/lna_core.gds"}) == \
        "lna_core extracted by Magic from build/layout/lna_core.gds"


@pytest.mark.parametrize("text", [None, "* The cells of bench sp\n.subckt other a b\n.ends other\n"])
def test_cells_missing_or_unnamed_fail(tmp_path, text):
    if text is not None:
        (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(RunError):
        run_cells(tmp_path)


def test_log_gives_its_command_and_tail(tmp_path):
    lines = ["$ signoff sim --out build/p1db/tt signoff/lenkor.toml p1db --corner tt"]
    lines += [f"line {number}" for number in range(20)]
    (tmp_path / "sim.log").write_text("\n".join(lines) + "\n\n")
    log = read_log(tmp_path / "sim.log")
    assert log.command == "signoff sim --out build/p1db/tt signoff/lenkor.toml p1db --corner tt"
    assert log.tail(3) == ["line 17", "line 18", "line 19"]


@pytest.mark.parametrize("text, message", [(None, "missing"), ("sp tt: s21_min_db=15\n", "command")])
def test_log_without_its_command_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "sim.log").write_text(text)
    with pytest.raises(RunError, match=message):
        read_log(tmp_path / "sim.log")


def test_corners_come_from_the_included_limits():
    assert [corner["name"] for corner in config_corners("signoff/lenkor.toml")] == \
        ["tt", "ss_hot", "ss_cold", "ff_cold"]
    with pytest.raises(RunError, match="missing"):
        config_corners("signoff/no_such.toml")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_calls_are_listed_with_their_share_of_cores(capsys):
    assert main(["ground_return", "--list", "-j", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 60
    assert lines[0] == ("signoff sim -j 1 --out build/ground_return/tt/0n signoff/lenkor.toml sp noise "
                        "--corner tt --at ground_return=0n")
    assert main(["p1db_diff", "--list", "-j", "3"]) == 0
    assert capsys.readouterr().out == \
        "signoff sim -j 1 --out build/p1db_diff/tt signoff/lenkor_diff.toml p1db_diff --corner tt\n"


def test_record_of_calls_never_made_fails(tmp_path, capsys):
    output = tmp_path / "crossings.rst"
    assert main(["crossings", "--write", "--runs", str(tmp_path / "none"), "--output", str(output)]) == 1
    assert "sim.log is missing, so the call was never made" in output.read_text()
    assert "sim.log is missing" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        main(["crossings", "-j", "0"])
