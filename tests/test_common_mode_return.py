# ---------------------------------------------------------------------------
# test_common_mode_return.py  Common-mode ground-return record from run folders
# ---------------------------------------------------------------------------

import re

import pytest

import lenkor.common_mode_return as common_mode_return
from lenkor.common_mode_return import (check_holds, check_sentence, comparisons, pin_sentence, read_points)
from lenkor.ground_return import RETURNS, largest_held, point_folder, stability_sentence

CORNERS  = ("tt", "ss_hot", "ss_cold", "ff_cold")
TITLES   = {"tt": "tt, 1.8 V, 27 C", "ss_hot": "ss, 1.62 V, 105 C, res high, cap high",
            "ss_cold": "ss, 1.62 V, -40 C, res high, cap high", "ff_cold": "ff, 1.98 V, -40 C, res low, cap low"}
HEADER   = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
K_ROW    = "Rollett K of the common-mode half circuit on the package, least from 0.1 to 40 GHz (above 1)"
RUN_LOG  = "Circuit: * run at {title}\n\nNo. of Data Rows : 3991\nNote: Simulation executed from .control section\n\n"
PACKAGE  = (".param ground_return=0.2n\n"
            ".param return_vss={ground_return} return_cas={ground_return} return_out={ground_return}\n"
            "Lvss vss nvss {package_share*return_vss}\n")
DIFF_CELLS = "* The cells of bench sp_diff\n* lna_diff_core\n.subckt lna_diff_core vdd vss\n.ends lna_diff_core\n"
HALF_CELLS = "* The cells of bench sp_cm"
HALF_SUBCKTS = (".subckt lna_half_stack g1 s1 vcas d2 vss\n.ends lna_half_stack\n"
                ".subckt lna_pair g1 s1 vcas d2 vss\n.ends lna_pair\n")

# Half circuit's K to 40 GHz at 0, 0.1, 0.2, 0.3, 0.4, 0.5 and 1 nH. tt
# holds to 0.5 nH, ss_hot to 0.3 nH (and above 1 again at 0.5 nH, which must
# not count), ss_cold to 0.5 nH on abs(Delta) alone and ff_cold to 0.2 nH.
K_40GHZ = {
    "tt":      ("2.54", "2.43", "1.43", "1.22", "1.14", "1.09", "0.97"),
    "ss_hot":  ("2.47", "2.46", "1.41", "1.22", "0.96", "1.09", "1.03"),
    "ss_cold": ("2.33", "2.41", "1.43", "1.22", "1.14", "1.1", "1.03"),
    "ff_cold": ("2.21", "2.4", "1.44", "0.98", "1.13", "1.09", "1.03"),
}
DELTA_40GHZ = {corner: ["0.9906"] * len(RETURNS) for corner in CORNERS}
DELTA_40GHZ["ss_cold"][6] = "1"

# check runs at 0.2 nH: four-port Kcc and the half circuit's K to 10 and to 40 GHz
CHECK = {
    "tt":      {"k_cc_min": "2.61271", "k_min": "2.59839", "k_cc_min_40ghz": "1.43328", "k_min_40ghz": "1.4293"},
    "ff_cold": {"k_cc_min": "2.80164", "k_min": "2.78635", "k_cc_min_40ghz": "1.44378", "k_min_40ghz": "1.44034"},
}


def sweep_figures(corner, index):
    return {"k_min": f"{float(K_40GHZ[corner][index]) + 0.5:g}", "delta_max": "0.9906",
            "k_min_40ghz": K_40GHZ[corner][index], "delta_max_40ghz": DELTA_40GHZ[corner][index],
            "s21_min_db": f"{5.1 - index / 2:g}", "s11_max_db": "-19.1", "s12_max_db": "-37.7"}


def check_figures(corner):
    values = CHECK[corner]
    half = {"k_min": values["k_min"], "delta_max": "0.9908", "k_min_40ghz": values["k_min_40ghz"],
            "delta_max_40ghz": "0.9908", "s21_min_db": "3.99", "s11_max_db": "-19.1", "s12_max_db": "-37.7"}
    four_port = {"k_cc_min": values["k_cc_min"], "delta_cc_max": "0.9908", "k_cc_min_40ghz": values["k_cc_min_40ghz"],
                 "delta_cc_max_40ghz": "0.9908", "scc21_max_db": "4.2", "cm_rejection_db": "12.8"}
    return {"sp_diff": four_port, "sp_cm": half}


def command(name, corner, value, benches):
    return (f"signoff sim -j 2 --out build/common_mode_return/{name} signoff/lenkor_diff.toml {benches} "
            f"--corner {corner} --at ground_return={value}")


def write_point(runs, name, corner, value, figures, status=None):
    """A run's log, status and run folders as make common_mode_return leaves them, without raw files."""
    out = runs / name
    (out / "spec").mkdir(parents=True)
    missed = float(figures["sp_cm"]["k_min_40ghz"]) <= 1
    rows = [f"| {K_ROW} | at least 1 | {figures['sp_cm']['k_min_40ghz']} |  | {corner} ground_return={value} "
            f"| 0.5 | 0.5 | {'missed' if missed else 'met'} |"]
    (out / "spec" / "table.md").write_text(HEADER + "\n".join(rows) + "\n")
    (out / "sim.log").write_text(f"$ {command(name, corner, value, ' '.join(figures))}\n"
                                 f"Not a sign-off. Configured netlists; runs in {out}/spec\n")
    (out / "started").write_text(f"2026-01-01T00:{CORNERS.index(corner)}{RETURNS.index(value)}:00Z\n")
    (out / "status").write_text(f"{int(missed) if status is None else status}\n")
    for bench, values in figures.items():
        folder = out / "spec" / bench / point_folder(corner, "ground_return", value)
        folder.mkdir(parents=True)
        share, cells = ("1", DIFF_CELLS) if bench == "sp_diff" else ("2", HALF_CELLS)
        subckts = "" if bench == "sp_diff" else HALF_SUBCKTS
        (folder / "cells.spice").write_text(cells)
        (folder / "run.log").write_text(RUN_LOG.format(title=TITLES[corner]))
        (folder / "run.sp").write_text(f"* run at {TITLES[corner]}\n.param ground_return={value}\n"
                                       f".param package_share={share}\n{PACKAGE}.include cells.spice\n"
                                       f"{subckts}.param ground_return={value}\n.end\n")
        (folder / "post.log").write_text("".join(f"{key} = {text}\n" for key, text in values.items()))
    return out


def write_runs(tmp_path, skip=()):
    runs = tmp_path / "common_mode_return"
    for corner in ("tt", "ff_cold"):
        write_point(runs, f"check/{corner}", corner, "0.2n", check_figures(corner))
    for corner in CORNERS:
        for index, value in enumerate(RETURNS):
            if (corner, value) not in skip:
                write_point(runs, f"{corner}/{value}", corner, value, {"sp_cm": sweep_figures(corner, index)})
    return runs


def post_log(runs, name, bench, corner, value):
    return runs / name / "spec" / bench / point_folder(corner, "ground_return", value) / "post.log"


def record_main(tmp_path, runs):
    output = tmp_path / "common_mode_return.rst"
    result = common_mode_return.main([str(runs), "--output", str(output)])
    return result, output.read_text()


def section(text, number):
    headings = re.findall(r"\n(\d) ([^\n]+)\n-+\n", text)
    titles = dict((int(found), title) for found, title in headings)
    start = text.index(f"\n{number} {titles[number]}\n")
    end = text.find(f"\n{number + 1} {titles[number + 1]}\n") if number + 1 in titles else -1
    return text[start:end] if end > 0 else text[start:]


def tables(text):
    """Rows of every table in the text, cells cut at the table's rule."""
    found, rows, edges, rules = [], [], None, 0
    for line in text.splitlines():
        if re.fullmatch(r"=+( +=+)*", line):
            if edges is None:
                edges, rows, rules = [match.span() for match in re.finditer("=+", line)], [], 0
            rules += 1
            if rules == 3:
                found.append(rows)
                edges = None
            continue
        if edges is not None and rules == 2:
            rows.append([line[start:end if index < len(edges) - 1 else None].strip()
                         for index, (start, end) in enumerate(edges)])
    return found


def sentences(text):
    return " ".join(text.split())


# ---------------------------------------------------------------------------
# Whole record
# ---------------------------------------------------------------------------

def test_record_of_every_run(tmp_path):
    runs = write_runs(tmp_path)
    result, text = record_main(tmp_path, runs)
    assert result == 0
    prose = sentences(text)

    assert "generated by lenkor/common_mode_return.py" in text and "make common_mode_return" in text
    assert f"   {command('check/ff_cold', 'ff_cold', '0.2n', 'sp_diff sp_cm')}\n" in text
    assert f"   {command('ss_hot/0.4n', 'ss_hot', '0.4n', 'sp_cm')}\n" in text
    assert text.count("   signoff sim ") == 2 + 4 * 7
    assert ("The sp_diff runs simulated lna_diff_core from its schematic, and the sp_cm runs the half circuit "
            "around lna_half_stack and lna_pair from their schematics") in prose
    assert "Every run completed." in text

    check = tables(section(text, 1))[0]
    assert check == [["tt", "0.1 to 10 GHz", "2.61271", "2.59839", "-0.55"],
                     ["tt", "0.1 to 40 GHz", "1.43328", "1.4293", "-0.28"],
                     ["ff_cold", "0.1 to 10 GHz", "2.80164", "2.78635", "-0.55"],
                     ["ff_cold", "0.1 to 40 GHz", "1.44378", "1.44034", "-0.24"]]
    assert "The check holds. The half circuit's K is at most 0.55% from the four-port's Kcc" in prose

    figures = {(row[0], row[1]): row[2:] for row in tables(section(text, 3))[0]}
    assert len(figures) == 28
    assert figures["ss_hot", "0.4"] == ["1.46", "0.9906", "0.96", "0.9906", "3.1"]
    assert figures["ff_cold", "1"] == ["1.53", "0.9906", "1.03", "0.9906", "2.1"]


def test_largest_return_of_each_corner(tmp_path):
    result, text = record_main(tmp_path, write_runs(tmp_path))
    assert result == 0
    rows = {row[0]: row[2:] for row in tables(section(text, 4))[0]}
    assert rows == {"tt": ["0.5", "1", "K 0.97, abs(Delta) 0.9906"],
                    "ss_hot": ["0.3", "0.4", "K 0.96, abs(Delta) 0.9906"],
                    "ss_cold": ["0.5", "1", "K 1.03, abs(Delta) 1"],
                    "ff_cold": ["0.2", "0.3", "K 0.98, abs(Delta) 0.9906"]}
    prose = sentences(text)
    assert "The largest return that holds at every corner is 0.2 nH. At 0.3 nH the return fails at ff_cold." in prose
    assert ("With 0.5 nH on each pin, Kcc from 0.1 to 40 GHz, as the half circuit gives it, is 1.09 at tt, "
            "1.09 at ss_hot, 1.1 at ss_cold and 1.09 at ff_cold.") in prose


@pytest.mark.parametrize("first, second", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_worst_corner_in_either_order(tmp_path, first, second):
    _, sweep = read_points(write_runs(tmp_path))
    held = largest_held(sweep, [first, second])
    assert (held.largest, held.stop) == ("0.2n", "0.3n")
    assert [point.corner for point in held.failed] == ["ff_cold"]
    assert largest_held(sweep, [first]).largest == {"ss_hot": "0.3n", "ff_cold": "0.2n"}[first]


def test_swapped_corners_move_the_worst(tmp_path, monkeypatch):
    monkeypatch.setitem(K_40GHZ, "ff_cold", K_40GHZ["ss_hot"])
    monkeypatch.setitem(K_40GHZ, "ss_hot", ("2.21", "2.4", "1.44", "0.98", "1.13", "1.09", "1.03"))
    _, sweep = read_points(write_runs(tmp_path))
    assert largest_held(sweep, ["ss_hot"]).largest == "0.2n"
    assert largest_held(sweep, ["ff_cold"]).largest == "0.3n"
    assert stability_sentence(sweep) == ("The largest return that holds at every corner is 0.2 nH. At 0.3 nH "
                                         "the return fails at ss_hot.")


# ---------------------------------------------------------------------------
# Half circuit against the four-port
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner, four_port, half", [("tt", "k_cc_min", "k_min"),
                                                     ("ff_cold", "k_cc_min_40ghz", "k_min_40ghz")])
@pytest.mark.parametrize("factor, holds", [(1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False)])
def test_check_at_two_percent(tmp_path, monkeypatch, corner, four_port, half, factor, holds):
    monkeypatch.setitem(CHECK, corner, CHECK[corner] | {four_port: "2.5", half: f"{2.5 * factor:.6g}"})
    runs = write_runs(tmp_path)
    checks, _ = read_points(runs)
    assert check_holds(checks) is holds
    difference = next(comparison for comparison in comparisons(checks) if comparison.corner == corner
                      and comparison.limits[1] == (10e9 if half == "k_min" else 40e9)).difference
    assert difference == pytest.approx(100 * (factor - 1), abs=1e-9)

    result, text = record_main(tmp_path, runs)
    prose = sentences(text)
    where = f"to {10 if half == 'k_min' else 40} GHz at {corner}"
    if holds:
        assert result == 0
        assert f"The check holds. The half circuit's K is at most 1.99% from the four-port's Kcc ({where})" in prose
        assert len(tables(section(text, 3))) == 1
    else:
        assert result == 1
        assert (f"The check fails. The half circuit's K is more than 2% from the four-port's Kcc {where} "
                f"({100 * (factor - 1):+.2f}%).") in prose
        assert "The half circuit failed its check in section 1, so the sweep gives no figures." in prose
        assert "No largest return is given" in prose
        assert tables(section(text, 3)) == [] and tables(section(text, 4)) == []
        assert len(tables(section(text, 2))[0]) == 30


def test_check_run_never_made_fails(tmp_path):
    runs = write_runs(tmp_path)
    for path in sorted((runs / "check" / "ff_cold").rglob("*"), reverse=True):
        path.rmdir() if path.is_dir() else path.unlink()
    (runs / "check" / "ff_cold").rmdir()
    result, text = record_main(tmp_path, runs)
    assert result == 1
    prose = sentences(text)
    assert "The check fails. The check is not decided at ff_cold, because a run there did not complete." in prose
    assert [row[2:] for row in tables(section(text, 1))[0] if row[0] == "ff_cold"] == [["none", "none", "none"]] * 2
    assert "check/ff_cold/sim.log is missing, so the run was never made" in prose
    assert tables(section(text, 3)) == []


def test_half_circuit_at_the_whole_package_share_fails(tmp_path):
    runs = write_runs(tmp_path)
    deck = post_log(runs, "check/tt", "sp_cm", "tt", "0.2n").with_name("run.sp")
    deck.write_text(deck.read_text().replace("package_share=2", "package_share=1"))
    checks, _ = read_points(runs)
    point = next(point for point in checks if point.corner == "tt")
    assert point.runs["sp_cm"].failures == [f"{deck} sets package_share to 1, not 2"]
    assert not check_holds(checks)


def test_half_circuit_deck_without_its_cells_fails(tmp_path):
    runs = write_runs(tmp_path)
    deck = post_log(runs, "tt/0.3n", "sp_cm", "tt", "0.3n").with_name("run.sp")
    deck.write_text(deck.read_text().replace(".subckt lna_pair", ".subckt other_pair"))
    _, sweep = read_points(runs)
    point = next(point for point in sweep if point.name == "tt/0.3n")
    assert point.runs["sp_cm"].failures == [f"netlist unknown: {deck} defines no lna_pair"]
    assert point.stable is None


# ---------------------------------------------------------------------------
# Runs that failed
# ---------------------------------------------------------------------------

def test_failed_run_is_kept_with_its_logs(tmp_path):
    runs = write_runs(tmp_path)
    post = post_log(runs, "ss_hot/0.2n", "sp_cm", "ss_hot", "0.2n")
    post.unlink()
    post.with_name("run.log").write_text("Circuit: * run at ss, 1.62 v, 105 c\nError: no such vector s_2_1\n\n")
    result, text = record_main(tmp_path, runs)
    assert result == 1
    prose = sentences(text)

    assert ["ss_hot", "0.2", "none", "none", "none", "none", "none"] in tables(section(text, 3))[0]
    rows = {row[0]: row[2:] for row in tables(section(text, 4))[0]}
    assert rows["ss_hot"] == ["0.1", "0.2", "sp_cm run did not complete"]
    assert ("The largest return that holds at every corner is 0.1 nH. At 0.2 nH the sp_cm run at ss_hot did "
            "not complete, so stability there is not known.") in prose
    assert "post.log is missing, so the post script never ran" in prose
    assert f"The last lines of {runs / 'ss_hot' / '0.2n' / 'sim.log'} were as follows." in prose
    assert "   Error: no such vector s_2_1\n" in text
    assert ["ss_hot", "0.2", "sp_cm", "ss_hot/0.2n"] == tables(section(text, 2))[0][11][:4]


def test_pin_return_not_known_is_said(tmp_path):
    runs = write_runs(tmp_path, skip={("ss_cold", "0.5n")})
    _, sweep = read_points(runs)
    assert pin_sentence(sweep) == ("With 0.5 nH on each pin, Kcc from 0.1 to 40 GHz, as the half circuit gives "
                                   "it, is 1.09 at tt, 1.09 at ss_hot, not known at ss_cold and 1.09 at ff_cold.")


@pytest.mark.parametrize("line, message", [
    ("k_min_40ghz = 1.2x", "gives k_min_40ghz as '1.2x', not a number"),
    ("k_min_40ghz = nan", "gives k_min_40ghz as 'nan', not a number"),
    ("k_min_40ghz: 1.22", "reads 'k_min_40ghz: 1.22'"),
    ("", "gives no k_min_40ghz"),
])
def test_garbled_sweep_post_log_fails(tmp_path, line, message):
    runs = write_runs(tmp_path)
    post = post_log(runs, "ss_hot/0.3n", "sp_cm", "ss_hot", "0.3n")
    post.write_text(post.read_text().replace("k_min_40ghz = 1.22", line))
    result, text = record_main(tmp_path, runs)
    assert result == 1
    assert message in sentences(text)
    rows = {row[0]: row[2:] for row in tables(section(text, 4))[0]}
    assert rows["ss_hot"] == ["0.2", "0.3", "sp_cm run did not complete"]


@pytest.mark.parametrize("line, message", [
    ("k_cc_min_40ghz = 1.43328", None),
    ("k_cc_min_40ghz = 1,43", "gives k_cc_min_40ghz as '1,43', not a number"),
    ("", "gives no k_cc_min_40ghz"),
    (None, "post.log is missing, so the post script never ran"),
])
def test_garbled_check_post_log_fails(tmp_path, line, message):
    runs = write_runs(tmp_path)
    post = post_log(runs, "check/tt", "sp_diff", "tt", "0.2n")
    if line is None:
        post.unlink()
    else:
        post.write_text(post.read_text().replace("k_cc_min_40ghz = 1.43328", line))
    result, text = record_main(tmp_path, runs)
    checks, _ = read_points(runs)
    if message is None:
        assert result == 0 and check_holds(checks)
        return
    assert result == 1
    assert not check_holds(checks)
    assert message in sentences(text)
    assert check_sentence(checks) == ("The check fails. The check is not decided at tt, because a run there did "
                                      "not complete. The sweep below is therefore no result, and its runs are "
                                      "listed only as a record.")


# ---------------------------------------------------------------------------
# Run list for make
# ---------------------------------------------------------------------------

def test_runs_are_listed_for_make(capsys):
    assert common_mode_return.main(["--list"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + 4 * 7
    assert lines[:2] == ["check/tt tt ground_return=0.2n sp_diff sp_cm",
                         "check/ff_cold ff_cold ground_return=0.2n sp_diff sp_cm"]
    assert lines[2] == "tt/0n tt ground_return=0n sp_cm"
    assert "ss_cold/0.3n ss_cold ground_return=0.3n sp_cm" in lines
    assert lines[-1] == "ff_cold/1n ff_cold ground_return=1n sp_cm"
