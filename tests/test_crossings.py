# ---------------------------------------------------------------------------
# test_crossings.py  Crossings record from sign-off logs
# ---------------------------------------------------------------------------

import pytest

from lenkor.crossings import RecordError, missed, read_crossing, render, row_names

LIMITS = ["signoff/lenkor.limits.toml", "signoff/lenkor.toml"]
CORNER = {"name": "fs_hot", "process": "fs", "vdd": 1.62, "temp": 105}
TABLE  = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 between 50 ohm ports, 2.40 to 2.48 GHz | at least 12 | 11.5 | dB | fs_hot | 11.5 | 11.5 | missed on the schematic |
| Noise figure at typical, 2.40 to 2.48 GHz, 50 ohm source at 290 K | at most 3 | 3.2 | dB | fs_hot | 3.2 | 3.2 | missed on the schematic |
| S11, 2.40 to 2.48 GHz (stretch) | at most -10 | -9.8 | dB | fs_hot | -9.8 | -9.8 | missed (stretch) |
| Voltage left at iref for the reference sink | at least 0.3 | 0.29 | V | fs_hot | 0.29 | 0.29 | missed on the schematic |
"""


def crossing_folder(tmp_path, bias_line):
    folder = tmp_path / "fs_hot"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(TABLE)
    post = folder / "spec" / "bias" / "fs_hot"
    post.mkdir(parents=True)
    (post / "post.log").write_text("vg_drift_mv = 1.7\nvcas_drift_mv = 0.01\n")
    (tmp_path / "fs_hot.log").write_text(
        "$ signoff sim -j 2 --out x crossings/lenkor_crossings.toml sp noise bias --corner fs_hot\n"
        "sp fs_hot: s21_min_db=11.5, s11_max_db=-18.2, k_min=2.1, delta_max=0.99\n"
        "noise fs_hot: nf_max_db=3.2, nf_2440_db=3.1, cascode_share_pct=7.4\n"
        f"{bias_line}\n"
        "Not a sign-off. Schematic of lna_core; runs in x/spec\n")
    return folder


def test_record_keeps_figures_of_a_stopped_run(tmp_path, monkeypatch):
    monkeypatch.setattr("lenkor.crossings.ROOT", tmp_path)
    folder = crossing_folder(tmp_path, "bias fs_hot: the post of bench bias exited with 1: "
                                       "bias still moving; see fs_hot/spec/bias/fs_hot/post.log")
    crossing = read_crossing("fs_hot", folder, tmp_path / "fs_hot.log")
    assert crossing.runs["sp"].figures["s21_min_db"] == "11.5"
    assert crossing.runs["bias"].figures == {"vg_drift_mv": "1.7", "vcas_drift_mv": "0.01"}
    assert "exited with 1" in crossing.runs["bias"].failure
    assert crossing.netlist == "Schematic of lna_core"

    monkeypatch.undo()
    rows = row_names(LIMITS)
    text = render([CORNER], [crossing], rows, "schematic of lna_core")
    assert "vg_drift_mv       1.7" in text
    assert "11.5 missed" in text
    assert "nf_typical (typical)" in text

    # a typical row binds nothing at a crossing, the others do
    problems = missed([crossing], rows)
    assert any("row s21 is missed" in problem for problem in problems)
    assert not any("nf_typical" in problem for problem in problems)
    assert any("row iref_compliance is missed" in problem for problem in problems)
    assert not any("s11_stretch" in problem for problem in problems)
    assert any("fs_hot bias" in problem for problem in problems)


def test_run_absent_from_log_is_a_failure(tmp_path):
    folder = crossing_folder(tmp_path, "")
    crossing = read_crossing("fs_hot", folder, tmp_path / "fs_hot.log")
    assert crossing.runs["bias"].failure == "no result in the log"


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError, match="never run"):
        read_crossing("fs_hot", tmp_path / "fs_hot", tmp_path / "fs_hot.log")


def test_missing_row_table_fails(tmp_path):
    folder = crossing_folder(tmp_path, "")
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(RecordError, match="never judged"):
        read_crossing("fs_hot", folder, tmp_path / "fs_hot.log")


def test_garbled_row_table_fails(tmp_path):
    folder = crossing_folder(tmp_path, "")
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text() + "| S21 | at least 12 | cut\n")
    with pytest.raises(RecordError, match="cannot read the row"):
        read_crossing("fs_hot", folder, tmp_path / "fs_hot.log")
