# ---------------------------------------------------------------------------
# test_runs.py  Run folders, logs and configurations read back
# ---------------------------------------------------------------------------

import pytest

from lenkor.runs import RunError, config_corners, read_log, row_about, run_cells, table_line

EXTRACTED = ("* The cells of bench sp\n* lna_core, extracted by Magic\n"
             ".subckt lna_core vdd vss\n.ends lna_core\n")
SCHEMATIC = ("* The cells of bench sp\n* lna_core\n.subckt lna_pair g1 s1\n.ends lna_pair\n"
             ".subckt lna_core vdd vss\n* decoupling\n.ends lna_core\n")
TABLE     = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
             "|---|---|---|---|---|---|---|---|\n"
             "| S21 between 50 ohm ports | at least 12 | 15.071 | dB | tt | 15.071 | 15.071 | met |\n"
             "| S11 (stretch) | at most -10 | -9.5 | dB | tt | -9.5 | -9.5 | missed (stretch) |\n")


# ---------------------------------------------------------------------------
# Cells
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
    cells = run_cells(tmp_path)
    assert cells.described({"lna_core": "build/layout/lna_core.gds"}) == \
        {"lna_core": "extracted by Magic from build/layout/lna_core.gds"}


def test_cells_missing_fails(tmp_path):
    with pytest.raises(RunError, match="missing"):
        run_cells(tmp_path)


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def test_log_gives_its_command_and_tail(tmp_path):
    lines = ["$ signoff sim --out build/p1db signoff/lenkor.toml p1db --corner tt"]
    lines += [f"line {number}" for number in range(20)]
    (tmp_path / "sim.log").write_text("\n".join(lines) + "\n\n")
    log = read_log(tmp_path / "sim.log")
    assert log.command == "signoff sim --out build/p1db signoff/lenkor.toml p1db --corner tt"
    assert log.tail(3) == ["line 17", "line 18", "line 19"]


@pytest.mark.parametrize("text, message", [(None, "missing"), ("sp tt: s21_min_db=15\n", "command")])
def test_log_without_its_command_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "sim.log").write_text(text)
    with pytest.raises(RunError, match=message):
        read_log(tmp_path / "sim.log")


# ---------------------------------------------------------------------------
# Row tables
# ---------------------------------------------------------------------------

def test_table_line_is_quoted_as_it_stands(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    assert table_line(tmp_path / "table.md", "S11 (stretch)") == TABLE.splitlines()[3]
    assert table_line(tmp_path / "table.md", "S22") is None


def test_table_missing_fails(tmp_path):
    with pytest.raises(RunError, match="missing"):
        table_line(tmp_path / "table.md", "S11 (stretch)")


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def test_corners_come_from_the_included_limits():
    assert [corner["name"] for corner in config_corners("signoff/lenkor.toml")] == \
        ["tt", "ss_hot", "ss_cold", "ff_cold"]


def test_row_about_comes_from_the_included_limits():
    assert row_about("signoff/lenkor.toml", "p1db_stretch") == \
        "Input 1 dB compression point at 2.44 GHz, typical (stretch)"
    with pytest.raises(RunError, match="no row"):
        row_about("signoff/lenkor.toml", "no_such_row")
