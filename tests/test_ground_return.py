# ---------------------------------------------------------------------------
# test_ground_return.py  Package ground-return record from run folders
# ---------------------------------------------------------------------------

import pytest

import lenkor.ground_return as ground_return
from lenkor.ground_return import RETURNS, point_folder, read_returns, render, stability_sentence

LAYOUTS = {"lna_core": "build/layout/lna_core.gds"}
CELLS   = "* The cells of bench {bench}\n* lna_core, extracted by Magic\n.subckt lna_core vdd vss\n.ends lna_core\n"
RUN_LOG = "Circuit: * run at tt, 1.8 v, 27 c\n\nNo. of Data Rows : 3991\nNote: Simulation executed from .control section\n\n"
DECK    = ("* run at tt, 1.8 V, 27 C\n.param vdd=1.8\n.param ground_return={value}\n.include cells.spice\n"
           ".param ground_return=0.2n\nLvss vss nvss {{ground_return}}\n.param ground_return={value}\n.end\n")
K_ROW   = "Rollett K, least from 0.1 to 10 GHz (above 1)"
NF_ROW  = "Noise figure, 2.40 to 2.48 GHz, 50 ohm source at 290 K, from .noise"
HEADER  = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

# Stable to 40 GHz at 0.1 and 0.5 nH alone. At 0 nH K falls below 1 above
# 10 GHz only, and at 0.2 nH abs(Delta) is exactly 1.
FIGURES = {
    "0n":   {"k_min": "1.12", "delta_max": "0.9945", "k_min_40ghz": "0.9",  "delta_max_40ghz": "0.9971",
             "s21_min_db": "14.2", "s11_max_db": "-12.7", "s12_max_db": "-31.9",
             "nf_max_db": "1.91", "cascode_share_pct": "4.4"},
    "0.1n": {"k_min": "1.08", "delta_max": "0.9951", "k_min_40ghz": "1.02", "delta_max_40ghz": "0.9983",
             "s21_min_db": "14.9", "s11_max_db": "-11.2", "s12_max_db": "-31.6",
             "nf_max_db": "1.95", "cascode_share_pct": "4.6"},
    "0.2n": {"k_min": "1.21", "delta_max": "0.9962", "k_min_40ghz": "1.15", "delta_max_40ghz": "1",
             "s21_min_db": "15.6", "s11_max_db": "-9.8", "s12_max_db": "-31.3",
             "nf_max_db": "2.02", "cascode_share_pct": "4.9"},
    "0.5n": {"k_min": "1.43", "delta_max": "0.9917", "k_min_40ghz": "1.37", "delta_max_40ghz": "0.9702",
             "s21_min_db": "16.8", "s11_max_db": "-8.1", "s12_max_db": "-30.5",
             "nf_max_db": "2.17", "cascode_share_pct": "5.3"},
    "1n":   {"k_min": "0.88", "delta_max": "1.013", "k_min_40ghz": "0.81", "delta_max_40ghz": "1.031",
             "s21_min_db": "18.1", "s11_max_db": "-6.4", "s12_max_db": "-29.2",
             "nf_max_db": "2.46", "cascode_share_pct": "6.1"},
}
MISSED = {"0n": ["Rollett K on the package, least from 0.1 to 40 GHz (above 1)"],
          "0.2n": ["Magnitude of the S-matrix determinant on the package, greatest from 0.1 to 40 GHz (below 1)"],
          "1n": [K_ROW]}
BENCHES = {"sp": ("k_min", "delta_max", "s21_min_db", "s11_max_db", "s12_max_db", "k_min_40ghz", "delta_max_40ghz"),
           "noise": ("nf_max_db", "cascode_share_pct")}
COLUMNS = ("k_min", "delta_max", "k_min_40ghz", "delta_max_40ghz", "s21_min_db", "s11_max_db", "s12_max_db",
           "nf_max_db", "cascode_share_pct")


def command(value):
    return (f"signoff sim -j 2 --out build/ground_return/{value} signoff/lenkor.toml sp noise "
            f"--corner tt --at ground_return={value}")


def write_return(runs, value, figures, missed=(), status=None):
    """A return's log, status and run folders as make ground_return leaves them, without raw files."""
    out = runs / value
    (out / "spec").mkdir(parents=True)
    rows = [f"| {about} | at least 1 | 0.9 |  | tt ground_return={value} | 0.9 | 0.9 | missed |" for about in missed]
    rows.append(f"| {NF_ROW} | at most 3 | 2.1 | dB | tt ground_return={value} | 2.1 | 2.1 | met |")
    (out / "spec" / "table.md").write_text(HEADER + "\n".join(rows) + "\n")
    (out / "sim.log").write_text(f"$ {command(value)}\nsp tt ground_return={value}: figures\n"
                                 f"Not a sign-off. Extracted netlists; runs in {out}/spec\n")
    (out / "started").write_text(f"2026-01-01T00:0{RETURNS.index(value)}:00Z\n")
    (out / "status").write_text(f"{int(bool(missed)) if status is None else status}\n")
    for bench, names in BENCHES.items():
        folder = out / "spec" / bench / point_folder(value)
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS.format(bench=bench))
        (folder / "run.log").write_text(RUN_LOG)
        (folder / "run.sp").write_text(DECK.format(value=value))
        (folder / "post.log").write_text("".join(f"{name} = {figures[name]}\n" for name in names))
    return out


def write_runs(tmp_path, figures=FIGURES):
    runs = tmp_path / "ground_return"
    for value in RETURNS:
        write_return(runs, value, figures[value], MISSED.get(value, ()))
    return runs


def figure_rows(text):
    """Figures of each return as the record's table gives them."""
    section = text.split("2 Figures")[1].split("3 Runs that failed")[0]
    labels = {f"{float(value[:-1]):g}" for value in RETURNS}
    return {words[0]: words[1:] for words in map(str.split, section.splitlines())
            if len(words) == 10 and words[0] in labels}


def record_main(tmp_path, runs):
    output = tmp_path / "ground_return.rst"
    result = ground_return.main([str(runs), "--output", str(output)])
    return result, output.read_text()


# ---------------------------------------------------------------------------
# Five good returns
# ---------------------------------------------------------------------------

def test_record_of_five_returns(tmp_path):
    runs = write_runs(tmp_path)
    result, text = record_main(tmp_path, runs)
    assert result == 0
    prose = " ".join(text.split())

    assert "generated by lenkor/ground_return.py" in text and "make ground_return" in text
    assert "".join(f"   {command(value)}\n" for value in RETURNS) in text
    assert "once at tt, 1.8 V, 27 C for each return" in prose
    assert "Every run simulated lna_core extracted by Magic from build/layout/lna_core.gds" in prose
    assert f"{runs / '0.5n' / 'spec' / 'noise' / 'tt_ground_return_0.5n'}" in text
    assert "2026-01-01T00:03:00Z" in text

    rows = figure_rows(text)
    assert rows == {f"{float(value[:-1]):g}": [FIGURES[value][name] for name in COLUMNS] for value in RETURNS}
    assert "The largest return at which K is above 1 and abs(Delta) below 1 from 0.1 to 40 GHz is 0.5 nH." in prose
    assert "Every run completed." in text


def test_missed_rows_are_listed_beside_the_status(tmp_path):
    returns = read_returns(write_runs(tmp_path))
    assert [found.status for found in returns] == [1, 0, 1, 0, 1]
    assert returns[4].missed_rows == ["k_factor"]
    assert returns[1].missed_rows == []
    assert "1           k_factor" in render(returns, LAYOUTS)


def test_stability_of_each_return(tmp_path):
    returns = read_returns(write_runs(tmp_path))
    assert [found.stable for found in returns] == [False, True, False, True, False]


@pytest.mark.parametrize("k_40ghz, sentence", [
    ("1.5", "K is above 1 and abs(Delta) below 1 from 0.1 to 40 GHz at every return, up to 1 nH."),
    ("0.5", "K is above 1 and abs(Delta) below 1 from 0.1 to 40 GHz at none of the returns."),
])
def test_sentence_when_all_or_none_are_stable(tmp_path, k_40ghz, sentence):
    figures = {value: FIGURES[value] | {"k_min_40ghz": k_40ghz, "delta_max_40ghz": "0.99"} for value in RETURNS}
    assert stability_sentence(read_returns(write_runs(tmp_path, figures))) == sentence


# ---------------------------------------------------------------------------
# Returns that failed
# ---------------------------------------------------------------------------

def test_failed_noise_run_is_listed_with_its_logs(tmp_path):
    runs = write_runs(tmp_path)
    folder = runs / "0.2n" / "spec" / "noise" / point_folder("0.2n")
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("Circuit: * run at tt, 1.8 v, 27 c\nError: no such vector onoise_spectrum\n\n")
    result, text = record_main(tmp_path, runs)
    assert result == 1
    prose = " ".join(text.split())

    assert figure_rows(text)["0.2"] == [FIGURES["0.2n"][name] for name in COLUMNS[:7]] + ["none", "none"]
    assert "post.log is missing, so the post script never ran" in prose
    assert f"The last lines of {runs / '0.2n' / 'sim.log'} were as follows." in prose
    assert "   Error: no such vector onoise_spectrum\n" in text
    assert "Every run completed." not in text
    assert "is 0.5 nH." in prose


def test_return_never_run_is_listed(tmp_path):
    runs = tmp_path / "ground_return"
    for value in RETURNS[:-1]:
        write_return(runs, value, FIGURES[value], MISSED.get(value, ()))
    result, text = record_main(tmp_path, runs)
    assert result == 1
    prose = " ".join(text.split())
    assert figure_rows(text)["1"] == ["none"] * 9
    assert f"{runs / '1n' / 'sim.log'} is missing, so the return was never run" in prose
    assert ("Of the returns whose sp run completed, the largest at which K is above 1 and abs(Delta) "
            "below 1 from 0.1 to 40 GHz is 0.5 nH. The sp run at 1 nH did not complete") in prose


def test_status_without_a_missed_row_fails(tmp_path):
    runs = write_runs(tmp_path)
    (runs / "0.5n" / "status").write_text("2\n")
    returns = read_returns(runs)
    assert returns[3].failures == ["signoff sim exited with status 2 with no row missed"]
    assert returns[3].stable is None
    assert "is 0.1 nH" in stability_sentence(returns)


def test_deck_at_another_return_fails(tmp_path):
    runs = write_runs(tmp_path)
    deck = runs / "0.5n" / "spec" / "sp" / point_folder("0.5n") / "run.sp"
    deck.write_text(deck.read_text().replace(".param ground_return=0.5n\n.end", ".end"))
    returns = read_returns(runs)
    assert returns[3].runs["sp"].failures == [f"{deck} sets ground_return to 0.2n, not 0.5n"]
    assert returns[3].stable is None


# ---------------------------------------------------------------------------
# Damaged figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("line, message", [
    ("k_min_40ghz = 1.3x", "gives k_min_40ghz as '1.3x', not a number"),
    ("k_min_40ghz = nan", "gives k_min_40ghz as 'nan', not a number"),
    ("k_min_40ghz: 1.37", "reads 'k_min_40ghz: 1.37'"),
    ("", "gives no k_min_40ghz"),
])
def test_damaged_figure_fails(tmp_path, line, message):
    runs = write_runs(tmp_path)
    post = runs / "0.5n" / "spec" / "sp" / point_folder("0.5n") / "post.log"
    post.write_text(post.read_text().replace("k_min_40ghz = 1.37", line))
    result, text = record_main(tmp_path, runs)
    assert result == 1
    assert message in " ".join(text.split())
    assert figure_rows(text)["0.5"][2] == "none"
    assert "is 0.1 nH. The sp run at 0.5 nH did not complete" in " ".join(text.split())


def test_returns_are_listed_for_make(capsys):
    assert ground_return.main(["--list"]) == 0
    assert capsys.readouterr().out.split() == list(RETURNS)
