# ---------------------------------------------------------------------------
# test_common_mode_return.py  Four-port ground-return record from run folders
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

import lenkor.common_mode_return as common_mode_return
from lenkor.common_mode_return import (PIN_RETURNS, PINS, RETURNS, largest_sentence, pin_held, read_points)
from lenkor.ground_return import point_folder, stability_sentence

CASES    = Path(__file__).resolve().parent / "cases" / "common_mode_return"
DRAWN    = "tests/cases/common_mode_return/drawn.toml"
CORNERS  = ("tt", "ss_hot", "ss_cold", "ff_cold")
TITLES   = {"tt": "tt, 1.8 V, 27 C", "ss_hot": "ss, 1.62 V, 105 C, res high, cap high",
            "ss_cold": "ss, 1.62 V, -40 C, res high, cap high", "ff_cold": "ff, 1.98 V, -40 C, res low, cap low"}
HEADER   = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
KCC_ROW  = "Rollett K of the common mode on the package, least from 0.1 to 40 GHz (above 1)"
RUN_LOG  = "Circuit: * run at {title}\n\nNo. of Data Rows : 3991\nNote: Simulation executed from .control section\n\n"
PACKAGE  = (".param ground_return=0.2n\n"
            ".param return_vss={ground_return} return_cas={ground_return} return_out={ground_return}\n"
            ".param return_byp={ground_return} return_src={ground_return}\n"
            "Lvss vss nvss {return_vss}\n")
NOTE     = "measure sp_diff: worst pair of halves drnn-srcn 25 fF against drnp-srcp 25 fF"
COLUMNS  = ("k_dd_min_40ghz", "delta_dd_max_40ghz", "k_cc_min_40ghz", "delta_cc_max_40ghz")

# Kcc to 40 GHz with every pin at 0, 0.2, 0.3, 0.5 and 1 nH. Every corner
# holds to 1 nH but ff_cold, which stops at 0.5 nH.
KCC_ALL = {
    "tt":      ("2.54", "1.433", "1.22", "1.092", "1.027"),
    "ss_hot":  ("2.48", "1.365", "1.21", "1.094", "1.028"),
    "ss_cold": ("2.33", "1.39", "1.22", "1.096", "1.028"),
    "ff_cold": ("2.21", "1.444", "1.21", "1.087", "0.97"),
}

# Kcc to 40 GHz with one pin at 0.5 and 1 nH. vss fails at 1 nH at ff_cold
# and ss_cold, and vss_out at 0.5 nH at tt on abs(Delta_cc) alone.
KCC_PIN = {pin: {corner: ("1.33", "1.21") for corner in CORNERS} for pin in PINS}
KCC_PIN["vss"] = {"tt": ("1.336", "1.31"), "ss_hot": ("1.331", "1.2"), "ss_cold": ("1.34", "0.99"),
                  "ff_cold": ("1.345", "0.93")}
DELTA_CC_PIN = {(pin, corner, value): "0.9916" for pin in PINS for corner in CORNERS for value in PIN_RETURNS}
DELTA_CC_PIN["vss_out", "tt", "0.5n"] = "1"


def figures(corner, value, pin=None):
    if pin is None:
        kcc, delta_cc = KCC_ALL[corner][RETURNS.index(value)], "0.9914"
    else:
        kcc, delta_cc = KCC_PIN[pin][corner][PIN_RETURNS.index(value)], DELTA_CC_PIN[pin, corner, value]
    return {"sdd21_min_db": "16.81", "k_dd_min_40ghz": "1.6737", "delta_dd_max_40ghz": "0.99891",
            "k_cc_min_40ghz": kcc, "delta_cc_max_40ghz": delta_cc}


def setting(value, pin=None):
    return f"{PINS[pin] if pin else 'ground_return'}={value}"


def name(corner, value, pin=None):
    return f"{corner}/{pin}_{value}" if pin else f"{corner}/{value}"


def command(corner, value, pin=None):
    return (f"signoff sim -j 2 --out build/common_mode_return/{name(corner, value, pin)} "
            f"signoff/lenkor_diff.toml sp_diff --corner {corner} --at {setting(value, pin)}")


def write_point(runs, corner, value, pin=None, cells="schematic.spice"):
    """A run's log, status and run folder as make common_mode_return leaves them, without the raw file."""
    out = runs / name(corner, value, pin)
    values = figures(corner, value, pin)
    (out / "spec").mkdir(parents=True)
    missed = float(values["k_cc_min_40ghz"]) <= 1
    row = (f"| {KCC_ROW} | at least 1 | {values['k_cc_min_40ghz']} |  | {corner} {setting(value, pin)} "
           f"| 1 | 1 | {'missed' if missed else 'met on the schematic'} |\n")
    (out / "spec" / "table.md").write_text(HEADER + row)
    (out / "sim.log").write_text(f"$ {command(corner, value, pin)}\n"
                                 f"Not a sign-off. Schematic of lna_diff_core; runs in {out}/spec\n")
    (out / "started").write_text(f"2026-01-01T00:{CORNERS.index(corner)}{RETURNS.index(value) if not pin else 9}:00Z\n")
    (out / "status").write_text(f"{int(missed)}\n")

    parameter, number = setting(value, pin).split("=")
    folder = out / "spec" / "sp_diff" / point_folder(corner, parameter, number)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text((CASES / cells).read_text())
    (folder / "run.log").write_text(RUN_LOG.format(title=TITLES[corner]))
    (folder / "run.sp").write_text(f"* run at {TITLES[corner]}\n.param {parameter}={number}\n.include cells.spice\n"
                                   f"{PACKAGE}.param {parameter}={number}\n.end\n")
    (folder / "post.log").write_text(NOTE + "\n" + "".join(f"{key} = {text}\n" for key, text in values.items()))
    return out


def write_runs(tmp_path, skip=(), cells="schematic.spice"):
    runs = tmp_path / "common_mode_return"
    for corner in CORNERS:
        for value in RETURNS:
            if (corner, value, None) not in skip:
                write_point(runs, corner, value, cells=cells)
        for pin in PINS:
            for value in PIN_RETURNS:
                if (corner, value, pin) not in skip:
                    write_point(runs, corner, value, pin, cells)
    return runs


def run_folder(runs, corner, value, pin=None):
    parameter, number = setting(value, pin).split("=")
    return runs / name(corner, value, pin) / "spec" / "sp_diff" / point_folder(corner, parameter, number)


def record_main(tmp_path, runs, *options):
    output = tmp_path / "common_mode_return.rst"
    result = common_mode_return.main([str(runs), "--output", str(output), *options])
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


def largest_rows(text):
    return {row[0]: row[1:] for row in tables(section(text, 4))[0]}


# ---------------------------------------------------------------------------
# Whole record
# ---------------------------------------------------------------------------

def test_record_of_every_run(tmp_path):
    result, text = record_main(tmp_path, write_runs(tmp_path))
    assert result == 0
    prose = sentences(text)

    assert "generated by lenkor/common_mode_return.py" in text and "make common_mode_return" in text
    assert text.count("   signoff sim ") == 4 * (len(RETURNS) + len(PINS) * len(PIN_RETURNS)) == 60
    assert f"   {command('ss_hot', '0.3n')}\n" in text
    assert f"   {command('ff_cold', '1n', 'vss_src')}\n" in text
    assert "Every run simulated lna_diff_core from its schematic, as its cells.spice gives it." in prose
    assert "Every run completed." in text

    every = {(row[0], row[1]): row[2:] for row in tables(section(text, 2))[0]}
    assert len(every) == 20
    assert every["ff_cold", "1"] == ["1.6737", "0.99891", "0.97", "0.9914"]
    assert every["tt", "0"] == ["1.6737", "0.99891", "2.54", "0.9914"]

    alone = {(row[0], row[1], row[2]): row[3:] for row in tables(section(text, 3))[0]}
    assert len(alone) == 40
    assert alone["vss", "1", "ff_cold"] == ["1.6737", "0.99891", "0.93", "0.9916"]
    assert alone["vss_out", "0.5", "tt"] == ["1.6737", "0.99891", "1.33", "1"]
    assert [row[0] for row in tables(section(text, 3))[0][:3]] == ["vss"] * 3


def test_largest_return_of_each_pin(tmp_path):
    result, text = record_main(tmp_path, write_runs(tmp_path))
    assert result == 0
    rows = largest_rows(text)
    assert list(rows) == [*PINS, "all"]
    assert rows["vss"] == ["0.5", "1", "ss_cold: Kdd 1.6737, abs(Delta_dd) 0.99891, Kcc 0.99, abs(Delta_cc) 0.9916; "
                                      "ff_cold: Kdd 1.6737, abs(Delta_dd) 0.99891, Kcc 0.93, abs(Delta_cc) 0.9916"]
    assert rows["vss_out"] == ["0.2", "0.5", "tt: Kdd 1.6737, abs(Delta_dd) 0.99891, Kcc 1.33, abs(Delta_cc) 1"]
    assert rows["vss_byp"] == ["1", "none", "every return holds"]
    assert rows["all"][:2] == ["0.5", "1"]
    prose = sentences(text)
    assert ("Up to 0.2 nH, vss_out holds at every corner. Up to 0.5 nH, vss and every pin together hold at "
            "every corner. Up to 1 nH, the largest return run, vss_cas, vss_byp and vss_src hold at every "
            "corner.") in prose
    assert ("The largest return that holds at every corner is 0.5 nH. At 1 nH the return fails at "
            "ff_cold.") in prose


def test_nominal_run_stands_for_each_pin_alone(tmp_path, monkeypatch):
    monkeypatch.setitem(KCC_ALL, "ss_hot", ("2.48", "0.99", "1.21", "1.094", "1.028"))
    sweep, pins = read_points(write_runs(tmp_path))
    for pin in PINS:
        held = pin_held(sweep, pins, pin)
        assert (held.largest, held.stop) == (None, "0.2n")
        assert [point.corner for point in held.failed] == ["ss_hot"]
    assert pin_held(sweep, pins, None).largest == "0n"


def test_differential_mode_alone_fails_a_return(tmp_path):
    runs = write_runs(tmp_path)
    post = run_folder(runs, "ss_hot", "0.5n", "vss_cas") / "post.log"
    post.write_text(post.read_text().replace("k_dd_min_40ghz = 1.6737", "k_dd_min_40ghz = 0.98"))
    sweep, pins = read_points(runs)
    point = next(point for point in pins if point.name == "ss_hot/vss_cas_0.5n")
    assert point.stable is False
    assert pin_held(sweep, pins, "vss_cas").largest == "0.2n"


# ---------------------------------------------------------------------------
# Netlist of the runs
# ---------------------------------------------------------------------------

def test_extracted_core_is_named_with_its_layout(tmp_path):
    result, text = record_main(tmp_path, write_runs(tmp_path, cells="extracted.spice"), "--config", DRAWN)
    assert result == 0
    assert ("Every run simulated lna_diff_core extracted by Magic from build/layout/lna_diff_core.gds, as its "
            "cells.spice gives it.") in sentences(text)
    cells = tables(section(text, 1))[1]
    assert cells == [["sp_diff", "all", "lna_diff_core extracted by Magic from build/layout/lna_diff_core.gds"]]


def test_runs_on_different_netlists_are_told_apart(tmp_path):
    runs = write_runs(tmp_path, cells="extracted.spice")
    cells = run_folder(runs, "tt", "0.5n", "vss") / "cells.spice"
    cells.write_text((CASES / "schematic.spice").read_text())
    result, text = record_main(tmp_path, runs, "--config", DRAWN)
    assert "The runs did not all simulate a known and common netlist, as section 1 shows." in sentences(text)
    rows = tables(section(text, 1))[1]
    assert ["sp_diff", "tt/vss_0.5n", "lna_diff_core from its schematic"] in rows
    assert ["sp_diff", "every other", "lna_diff_core extracted by Magic from build/layout/lna_diff_core.gds"] in rows


# ---------------------------------------------------------------------------
# Runs that failed
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    (".param return_vss=0.5n\n.end", ".param return_vss=0.2n\n.end", "sets return_vss to 0.2n, not 0.5n"),
    (".param ground_return=0.2n\n", ".param ground_return=0.5n\n", "sets ground_return to 0.5n, not 0.2n"),
    ("* run at ff, 1.98 V", "* run at tt, 1.98 V", "not a run at ff_cold"),
])
def test_pin_run_at_other_settings_fails(tmp_path, old, new, message):
    runs = write_runs(tmp_path)
    deck = run_folder(runs, "ff_cold", "0.5n", "vss") / "run.sp"
    assert old in deck.read_text()
    deck.write_text(deck.read_text().replace(old, new))
    sweep, pins = read_points(runs)
    point = next(point for point in pins if point.name == "ff_cold/vss_0.5n")
    assert point.stable is None
    assert pin_held(sweep, pins, "vss").stop == "0.5n"

    result, text = record_main(tmp_path, runs)
    assert result == 1
    assert message in sentences(section(text, 5))
    assert largest_rows(text)["vss"] == ["0.2", "0.5", "sp_diff run at ff_cold did not complete"]


def test_run_never_made_fails(tmp_path):
    runs = write_runs(tmp_path, skip={("ss_cold", "1n", "vss_src")})
    result, text = record_main(tmp_path, runs)
    assert result == 1
    prose = sentences(text)
    assert "ss_cold/vss_src_1n/sim.log is missing, so the run was never made" in prose
    assert "(no command logged for ss_cold/vss_src_1n)" in prose
    assert largest_rows(text)["vss_src"] == ["0.5", "1", "sp_diff run at ss_cold did not complete"]


def test_failed_run_is_kept_with_its_logs(tmp_path):
    runs = write_runs(tmp_path)
    folder = run_folder(runs, "ss_hot", "0.3n")
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("Circuit: * run at ss, 1.62 v, 105 c\nError: no such vector s_3_4\n\n")
    result, text = record_main(tmp_path, runs)
    assert result == 1
    prose = sentences(text)
    assert ["ss_hot", "0.3", "none", "none", "none", "none"] in tables(section(text, 2))[0]
    assert ("The largest return that holds at every corner is 0.2 nH. At 0.3 nH the sp_diff run at ss_hot did "
            "not complete, so stability there is not known.") in prose
    assert "post.log is missing, so the post script never ran" in prose
    assert "   Error: no such vector s_3_4\n" in text
    assert stability_sentence(read_points(runs)[0]).startswith("The largest return that holds at every corner is 0.2 nH.")


@pytest.mark.parametrize("line, message", [
    ("k_cc_min_40ghz = 1.2x", "gives k_cc_min_40ghz as '1.2x', not a number"),
    ("k_cc_min_40ghz = nan", "gives k_cc_min_40ghz as 'nan', not a number"),
    ("k_cc_min_40ghz: 1.21", "reads 'k_cc_min_40ghz: 1.21'"),
    ("", "gives no k_cc_min_40ghz"),
    ("k_cc_min_40ghz = 1.21\nmeasure sp_diff: no capacitor couples drnp and srcp", "reads 'measure sp_diff: no capacitor"),
])
def test_garbled_post_log_fails(tmp_path, line, message):
    runs = write_runs(tmp_path)
    post = run_folder(runs, "ss_hot", "0.3n") / "post.log"
    post.write_text(post.read_text().replace("k_cc_min_40ghz = 1.21", line))
    result, text = record_main(tmp_path, runs)
    assert result == 1
    assert message in sentences(text)
    rows = {row[0]: row[2:] for row in tables(section(text, 2))[1]}
    assert rows["ss_hot"] == ["0.2", "0.3", "sp_diff run did not complete"]


def test_worst_pair_note_is_no_failure(tmp_path):
    runs = write_runs(tmp_path)
    post = run_folder(runs, "tt", "0.5n", "vss") / "post.log"
    assert post.read_text().startswith(NOTE)
    sweep, pins = read_points(runs)
    assert all(not point.failed for point in sweep + pins)


# ---------------------------------------------------------------------------
# Run list for make
# ---------------------------------------------------------------------------

def test_runs_are_listed_for_make(capsys):
    assert common_mode_return.main(["--list"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 60
    assert lines[0] == "tt/0n tt ground_return=0n sp_diff"
    assert "ss_cold/0.3n ss_cold ground_return=0.3n sp_diff" in lines
    assert "tt/vss_0.5n tt return_vss=0.5n sp_diff" in lines
    assert "ss_hot/vss_src_1n ss_hot return_src=1n sp_diff" in lines
    assert lines[-1] == "ff_cold/vss_src_1n ff_cold return_src=1n sp_diff"


def test_largest_sentence_without_a_holding_return(tmp_path, monkeypatch):
    monkeypatch.setitem(KCC_ALL, "tt", ("0.9", "0.9", "0.9", "0.9", "0.9"))
    sweep, pins = read_points(write_runs(tmp_path))
    assert largest_sentence(sweep, pins) == ("With vss, vss_cas, vss_out, vss_byp, vss_src and every pin "
                                             "together, no return run holds at every corner.")
