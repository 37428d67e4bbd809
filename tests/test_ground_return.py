# ---------------------------------------------------------------------------
# test_ground_return.py  Package ground-return record from run folders
# ---------------------------------------------------------------------------

import re

import pytest

import lenkor.ground_return as ground_return
from lenkor.ground_return import (PIN_CORNERS, PINS, RETURNS, largest_held, pin_sentence, point_folder,
                                  read_points, stability_sentence)

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TITLES  = {"tt": "tt, 1.8 V, 27 C", "ss_hot": "ss, 1.62 V, 105 C, res high, cap high",
           "ss_cold": "ss, 1.62 V, -40 C, res high, cap high", "ff_cold": "ff, 1.98 V, -40 C, res low, cap low"}
LAYOUTS = {"lna_core": "build/layout/lna_core.gds"}
CELLS   = "* The cells of bench {bench}\n* lna_core, extracted by Magic\n.subckt lna_core vdd vss\n.ends lna_core\n"
RUN_LOG = "Circuit: * run at {title}\n\nNo. of Data Rows : 3991\nNote: Simulation executed from .control section\n\n"
PACKAGE = (".param ground_return=0.2n\n"
           ".param return_vss={ground_return} return_cas={ground_return} return_out={ground_return}\n"
           ".param return_byp={ground_return} return_src={ground_return}\n"
           "Lvss vss nvss {return_vss}\n")
K_ROW   = "Rollett K on the package, least from 0.1 to 40 GHz (above 1)"
NF_ROW  = "Noise figure at typical, 2.40 to 2.48 GHz, 50 ohm source at 290 K"
HEADER  = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
SP      = ("k_min", "delta_max", "s21_min_db", "s11_max_db", "s12_max_db", "k_min_40ghz", "delta_max_40ghz")
NOISE   = ("nf_max_db", "cascode_share_pct")
COLUMNS = ("k_min", "delta_max", "k_min_40ghz", "delta_max_40ghz", "s21_min_db", "s11_max_db", "s12_max_db",
           "nf_max_db", "cascode_share_pct")

# K to 40 GHz at 0, 0.1, 0.2, 0.3, 0.4, 0.5 and 1 nH. tt holds to 0.2 nH,
# ss_hot to 0.4 nH and ff_cold to 0.1 nH. ss_cold fails at 0.3 nH and holds
# again at 0.5 nH, which must not count.
K_40GHZ = {
    "tt":      ("1.38", "1.68", "1.62", "0.589", "0.21", "-0.53", "-1.01"),
    "ss_hot":  ("1.51", "1.82", "1.77", "1.41", "1.12", "0.93", "-0.4"),
    "ss_cold": ("1.44", "1.7", "1.6", "0.72", "1.05", "1.2", "-0.8"),
    "ff_cold": ("1.29", "1.55", "0.97", "0.152", "-0.2", "-0.67", "-1.2"),
}
# abs(Delta) exactly 1 fails, so ss_hot stops at 0.5 nH on Delta alone
# if its K there were above 1.
DELTA_40GHZ = {corner: ["0.9945"] * len(RETURNS) for corner in CORNERS}
DELTA_40GHZ["ss_hot"][5] = "1"

# pins at 0.5 nH: K to 40 GHz at tt and ff_cold
PIN_K = {"vss": ("-0.104", "-0.31"), "vss_cas": ("1.21", "0.98"), "vss_out": ("1.46", "1.33"),
         "vss_byp": ("1.52", "1.4")}


def figures(corner, index):
    return {"k_min": K_40GHZ[corner][index], "delta_max": "0.9945", "k_min_40ghz": K_40GHZ[corner][index],
            "delta_max_40ghz": DELTA_40GHZ[corner][index], "s21_min_db": f"{14.2 + index:g}",
            "s11_max_db": "-11.7", "s12_max_db": "-30.8", "nf_max_db": f"{1.9 + index / 100:g}",
            "cascode_share_pct": "4.9"}


def command(corner, setting, benches):
    name = (f"{corner}/{setting.split('=')[1]}" if setting.startswith("ground_return") else
            f"{corner}/{[pin for pin, parameter in PINS.items() if setting.startswith(parameter)][0]}_0.5n")
    return (f"signoff sim -j 2 --out build/ground_return/{name} signoff/lenkor.toml {benches} "
            f"--corner {corner} --at {setting}")


def write_point(runs, name, corner, parameter, value, values, missed=(), status=None):
    """A run's log, status and run folders as make ground_return leaves them, without raw files."""
    out = runs / name
    benches = {"sp": SP} if parameter != "ground_return" else {"sp": SP, "noise": NOISE}
    (out / "spec").mkdir(parents=True)
    rows = [f"| {about} | at least 1 | 0.5 |  | {corner} {parameter}={value} | 0.5 | 0.5 | missed |"
            for about in missed]
    rows.append(f"| S11, 2.40 to 2.48 GHz | at most -8 | -11 | dB | {corner} | -11 | -11 | met |")
    (out / "spec" / "table.md").write_text(HEADER + "\n".join(rows) + "\n")
    setting = f"{parameter}={value}"
    (out / "sim.log").write_text(f"$ {command(corner, setting, ' '.join(benches))}\nsp {corner} {setting}: "
                                 f"figures\nNot a sign-off. Configured netlists; runs in {out}/spec\n")
    (out / "started").write_text(f"2026-01-01T00:{CORNERS.index(corner)}{RETURNS.index(value)}:00Z\n")
    (out / "status").write_text(f"{int(bool(missed)) if status is None else status}\n")
    for bench, names in benches.items():
        folder = out / "spec" / bench / point_folder(corner, parameter, value)
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS.format(bench=bench))
        (folder / "run.log").write_text(RUN_LOG.format(title=TITLES[corner]))
        (folder / "run.sp").write_text(f"* run at {TITLES[corner]}\n.param {setting}\n{PACKAGE}"
                                       f".include cells.spice\n.param {setting}\n.end\n")
        (folder / "post.log").write_text("".join(f"{name} = {values[name]}\n" for name in names))
    return out


def write_runs(tmp_path, skip=()):
    runs = tmp_path / "ground_return"
    for corner in CORNERS:
        for index, value in enumerate(RETURNS):
            if (corner, value) in skip:
                continue
            values = figures(corner, index)
            missed = [K_ROW] if float(values["k_min_40ghz"]) <= 1 else []
            if corner != "tt" and index == 6:
                missed.append(NF_ROW)
            write_point(runs, f"{corner}/{value}", corner, "ground_return", value, values, missed)
    for column, corner in enumerate(PIN_CORNERS):
        for pin, parameter in PINS.items():
            values = figures(corner, 5) | {"k_min_40ghz": PIN_K[pin][column], "delta_max_40ghz": "0.99"}
            missed = [K_ROW] if float(values["k_min_40ghz"]) <= 1 else []
            write_point(runs, f"{corner}/{pin}_0.5n", corner, parameter, "0.5n", values, missed)
    return runs


def record_main(tmp_path, runs):
    output = tmp_path / "ground_return.rst"
    result = ground_return.main([str(runs), "--output", str(output)])
    return result, output.read_text()


def section(text, number):
    heading = {1: "Runs", 2: "Figures", 3: "Largest return", 4: "Runs that failed", 5: None}
    start = text.index(f"\n{number} {heading[number]}\n")
    end = text.find(f"\n{number + 1} {heading[number + 1]}\n") if heading[number + 1] else -1
    return text[start:end] if end > 0 else text[start:]


def table(text, number, width):
    """Rows of the tables of a section that have exactly width cells."""
    return [words for words in map(str.split, section(text, number).splitlines())
            if len(words) == width and not words[0].startswith("=")]


def corner_rows(text):
    """Cells of the table of the largest return at each corner, cut at the table's rule."""
    lines = section(text, 3).splitlines()
    rule = next(line for line in lines if line.startswith("="))
    edges = [match.span() for match in re.finditer("=+", rule)]
    rows = [[line[start:end if index < len(edges) - 1 else None].strip() for index, (start, end) in enumerate(edges)]
            for line in lines if line.split(" ")[0] in CORNERS]
    return {row[0]: row[1:] for row in rows}


def sentences(text):
    return " ".join(text.split())


# ---------------------------------------------------------------------------
# Four corners and four pins
# ---------------------------------------------------------------------------

def test_record_of_every_run(tmp_path):
    runs = write_runs(tmp_path)
    result, text = record_main(tmp_path, runs)
    assert result == 0
    prose = sentences(text)

    assert "generated by lenkor/ground_return.py" in text and "make ground_return" in text
    assert f"   {command('ss_cold', 'ground_return=0.4n', 'sp noise')}\n" in text
    assert f"   {command('ff_cold', 'return_cas=0.5n', 'sp')}\n" in text
    assert text.count("   signoff sim ") == 4 * 7 + 2 * 4
    assert "Every run simulated lna_core extracted by Magic from build/layout/lna_core.gds" in prose
    assert "2026-01-01T00:25:00Z" in text
    assert "Every run completed." in text

    rows = {(row[0], row[1]): row[2:] for row in table(text, 2, 11)}
    assert len(rows) == 28
    for corner in CORNERS:
        for index, value in enumerate(RETURNS):
            assert rows[corner, f"{float(value[:-1]):g}"] == [figures(corner, index)[name] for name in COLUMNS]


def test_largest_return_of_each_corner(tmp_path):
    result, text = record_main(tmp_path, write_runs(tmp_path))
    assert result == 0
    rows = corner_rows(text)
    assert rows["tt"] == ["tt, 1.8 V, 27 C", "0.2", "0.3", "K 0.589, abs(Delta) 0.9945"]
    assert rows["ss_hot"] == ["ss, 1.62 V, 105 C, res high, cap high", "0.4", "0.5", "K 0.93, abs(Delta) 1"]
    assert rows["ss_cold"] == ["ss, 1.62 V, -40 C, res high, cap high", "0.2", "0.3", "K 0.72, abs(Delta) 0.9945"]
    assert rows["ff_cold"] == ["ff, 1.98 V, -40 C, res low, cap low", "0.1", "0.2", "K 0.97, abs(Delta) 0.9945"]
    assert ("The largest return that holds at every corner is 0.1 nH. At 0.2 nH the return fails at "
            "ff_cold.") in sentences(text)


def test_delta_of_exactly_one_fails(tmp_path):
    runs = write_runs(tmp_path)
    post = runs / "ss_hot" / "0.5n" / "spec" / "sp" / point_folder("ss_hot", "ground_return", "0.5n") / "post.log"
    post.write_text(post.read_text().replace("k_min_40ghz = 0.93", "k_min_40ghz = 1.5"))
    sweep, _ = read_points(runs)
    held = largest_held(sweep, ["ss_hot"])
    assert (held.largest, held.stop) == ("0.4n", "0.5n")


@pytest.mark.parametrize("first, second", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_worst_corner_in_either_order(tmp_path, first, second):
    # ss_hot holds to 0.4 nH and ff_cold to 0.1 nH, whichever comes first.
    sweep, _ = read_points(write_runs(tmp_path))
    assert largest_held(sweep, [first, second]).largest == "0.1n"
    assert [point.corner for point in largest_held(sweep, [first, second]).failed] == ["ff_cold"]
    assert largest_held(sweep, [first]).largest == {"ss_hot": "0.4n", "ff_cold": "0.1n"}[first]


def test_swapped_corners_move_the_worst(tmp_path, monkeypatch):
    monkeypatch.setitem(K_40GHZ, "tt", K_40GHZ["ff_cold"])
    monkeypatch.setitem(K_40GHZ, "ff_cold", ("1.38", "1.68", "1.62", "0.589", "0.21", "-0.53", "-1.01"))
    sweep, _ = read_points(write_runs(tmp_path))
    assert largest_held(sweep, ["tt"]).largest == "0.1n"
    assert largest_held(sweep, ["ff_cold"]).largest == "0.2n"
    assert ("The largest return that holds at every corner is 0.1 nH. At 0.2 nH the return fails at tt."
            == stability_sentence(sweep))


def test_every_return_holds(tmp_path, monkeypatch):
    for corner in CORNERS:
        monkeypatch.setitem(K_40GHZ, corner, ("1.5",) * len(RETURNS))
        monkeypatch.setitem(DELTA_40GHZ, corner, ["0.99"] * len(RETURNS))
    sweep, _ = read_points(write_runs(tmp_path))
    assert stability_sentence(sweep) == ("At every corner, K is above 1 and abs(Delta) below 1 from 0.1 to "
                                         "40 GHz at every return run, up to 1 nH.")


def test_no_return_holds(tmp_path, monkeypatch):
    monkeypatch.setitem(K_40GHZ, "ss_cold", ("0.9",) + K_40GHZ["ss_cold"][1:])
    sweep, _ = read_points(write_runs(tmp_path))
    assert stability_sentence(sweep) == "No return holds at every corner. At 0 nH the return fails at ss_cold."


def test_missed_rows_are_listed_beside_the_status(tmp_path):
    result, text = record_main(tmp_path, write_runs(tmp_path))
    rows = {(row[0], row[1], row[2]): row[5:] for row in map(str.split, section(text, 1).splitlines())
            if len(row) >= 7 and row[0] in CORNERS}
    assert rows["tt", "all", "0.2"] == ["0", "none"]
    assert rows["tt", "all", "0.3"] == ["1", "k_factor_40ghz"]
    assert rows["ss_hot", "all", "1"] == ["1", "k_factor_40ghz", "nf_typical*"]
    assert rows["tt", "vss", "0.5"] == ["1", "k_factor_40ghz"]
    assert "A row marked * is set by the specification at the typical corner alone" in sentences(text)


# ---------------------------------------------------------------------------
# One pin at a time
# ---------------------------------------------------------------------------

def test_pin_table(tmp_path):
    result, text = record_main(tmp_path, write_runs(tmp_path))
    rows = {row[0]: row[1:] for row in table(text, 3, 5) if row[0] in PINS}
    assert rows == {"vss": ["-0.104", "0.99", "-0.31", "0.99"], "vss_cas": ["1.21", "0.99", "0.98", "0.99"],
                    "vss_out": ["1.46", "0.99", "1.33", "0.99"], "vss_byp": ["1.52", "0.99", "1.4", "0.99"]}
    assert ("A return of 0.5 nH on one pin alone fails on vss and vss_cas. It holds on vss_out and vss_byp "
            "at tt and ff_cold.") in sentences(text)


def test_pin_deck_with_other_pins_moved_fails(tmp_path):
    runs = write_runs(tmp_path)
    deck = runs / "tt" / "vss_out_0.5n" / "spec" / "sp" / point_folder("tt", "return_out", "0.5n") / "run.sp"
    deck.write_text(deck.read_text().replace(".end", ".param ground_return=0.3n\n.end"))
    _, pins = read_points(runs)
    point = next(point for point in pins if point.pin == "vss_out" and point.corner == "tt")
    assert point.runs["sp"].failures == [f"{deck} sets ground_return to 0.3n, not 0.2n"]
    assert point.stable is None
    assert "The sp run of vss_out at tt did not complete." in pin_sentence(pins)


def test_pin_never_run_is_listed(tmp_path):
    runs = write_runs(tmp_path)
    for path in sorted((runs / "ff_cold" / "vss_byp_0.5n").rglob("*"), reverse=True):
        path.rmdir() if path.is_dir() else path.unlink()
    (runs / "ff_cold" / "vss_byp_0.5n").rmdir()
    result, text = record_main(tmp_path, runs)
    assert result == 1
    rows = {row[0]: row[1:] for row in table(text, 3, 5) if row[0] in PINS}
    assert rows["vss_byp"] == ["1.52", "0.99", "none", "none"]
    assert "sim.log is missing, so the run was never made" in sentences(text)


# ---------------------------------------------------------------------------
# Runs that failed
# ---------------------------------------------------------------------------

def test_corner_whose_runs_failed(tmp_path):
    runs = write_runs(tmp_path, skip={("ss_cold", value) for value in RETURNS})
    result, text = record_main(tmp_path, runs)
    assert result == 1
    prose = sentences(text)

    rows = corner_rows(text)
    assert rows["ss_cold"][1:] == ["none", "0", "sp run did not complete"]
    assert rows["ff_cold"][1:3] == ["0.1", "0.2"]
    assert ("No return holds at every corner. At 0 nH the sp run at ss_cold did not complete, so stability "
            "there is not known.") in prose
    assert all(row[2:] == ["none"] * 9 for row in table(text, 2, 11) if row[0] == "ss_cold")
    assert f"{runs / 'ss_cold' / '0.3n' / 'sim.log'} is missing, so the run was never made" in prose
    assert "sp every other lna_core extracted by Magic from build/layout/lna_core.gds" in sentences(section(text, 1))
    assert "noise " + " ".join(f"ss_cold/{value}" for value in RETURNS) + " not known" in sentences(section(text, 1))
    assert "Every run completed." not in text


def test_failed_noise_run_is_listed_with_its_logs(tmp_path):
    runs = write_runs(tmp_path)
    folder = runs / "tt" / "0.2n" / "spec" / "noise" / point_folder("tt", "ground_return", "0.2n")
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("Circuit: * run at tt, 1.8 v, 27 c\nError: no such vector onoise_spectrum\n\n")
    result, text = record_main(tmp_path, runs)
    assert result == 1
    prose = sentences(text)

    row = [row for row in table(text, 2, 11) if row[:2] == ["tt", "0.2"]][0]
    assert row[2:] == [figures("tt", 2)[name] for name in COLUMNS[:7]] + ["none", "none"]
    assert "post.log is missing, so the post script never ran" in prose
    assert f"The last lines of {runs / 'tt' / '0.2n' / 'sim.log'} were as follows." in prose
    assert "   Error: no such vector onoise_spectrum\n" in text
    assert "The largest return that holds at every corner is 0.1 nH." in prose


def test_status_without_a_missed_row_fails(tmp_path):
    runs = write_runs(tmp_path)
    (runs / "ff_cold" / "0.1n" / "status").write_text("2\n")
    sweep, _ = read_points(runs)
    point = next(point for point in sweep if point.name == "ff_cold/0.1n")
    assert point.failures == ["signoff sim exited with status 2 with no row missed"]
    assert point.stable is None
    assert stability_sentence(sweep) == ("The largest return that holds at every corner is 0 nH. At 0.1 nH the "
                                         "sp run at ff_cold did not complete, so stability there is not known.")


@pytest.mark.parametrize("old, new, message", [
    (".param ground_return=0.4n\n.end", ".end", "sets ground_return to 0.2n, not 0.4n"),
    ("* run at ss, 1.62 V, 105 C, res high, cap high", "* run at ss, 1.62 V, -40 C, res high, cap high",
     "is titled 'run at ss, 1.62 V, -40 C, res high, cap high', not a run at ss_hot"),
])
def test_deck_at_another_point_fails(tmp_path, old, new, message):
    runs = write_runs(tmp_path)
    deck = runs / "ss_hot" / "0.4n" / "spec" / "sp" / point_folder("ss_hot", "ground_return", "0.4n") / "run.sp"
    deck.write_text(deck.read_text().replace(old, new))
    sweep, _ = read_points(runs)
    assert [failure.split(" ", 1)[1] for failure in
            next(point for point in sweep if point.name == "ss_hot/0.4n").runs["sp"].failures] == [message]
    assert largest_held(sweep, ["ss_hot"]).largest == "0.3n"


@pytest.mark.parametrize("line, message", [
    ("k_min_40ghz = 1.3x", "gives k_min_40ghz as '1.3x', not a number"),
    ("k_min_40ghz = nan", "gives k_min_40ghz as 'nan', not a number"),
    ("k_min_40ghz: 1.62", "reads 'k_min_40ghz: 1.62'"),
    ("", "gives no k_min_40ghz"),
])
def test_garbled_post_log_fails(tmp_path, line, message):
    runs = write_runs(tmp_path)
    post = runs / "tt" / "0.2n" / "spec" / "sp" / point_folder("tt", "ground_return", "0.2n") / "post.log"
    post.write_text(post.read_text().replace("k_min_40ghz = 1.62", line))
    result, text = record_main(tmp_path, runs)
    assert result == 1
    assert message in sentences(text)
    assert [row for row in table(text, 2, 11) if row[:2] == ["tt", "0.2"]][0][4] == "none"
    assert corner_rows(text)["tt"][1:] == ["0.1", "0.2", "sp run did not complete"]


def test_missing_sp_post_log_fails(tmp_path):
    runs = write_runs(tmp_path)
    (runs / "ss_hot" / "0n" / "spec" / "sp" / point_folder("ss_hot", "ground_return", "0n") / "post.log").unlink()
    result, text = record_main(tmp_path, runs)
    assert result == 1
    assert "No return holds at every corner. At 0 nH the sp run at ss_hot did not complete" in sentences(text)


# ---------------------------------------------------------------------------
# Run list for make
# ---------------------------------------------------------------------------

def test_runs_are_listed_for_make(capsys):
    assert ground_return.main(["--list"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4 * 7 + 2 * 4
    assert lines[0] == "tt/0n tt ground_return=0n sp noise"
    assert "ff_cold/1n ff_cold ground_return=1n sp noise" in lines
    assert "ss_hot/0.3n ss_hot ground_return=0.3n sp noise" in lines
    assert lines[-1] == "ff_cold/vss_byp_0.5n ff_cold return_byp=0.5n sp"
    assert "tt/vss_cas_0.5n tt return_cas=0.5n sp" in lines
