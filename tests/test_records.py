# ---------------------------------------------------------------------------
# test_records.py  Each record's calls, judgement and table
# ---------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest
import skrf

from helpers import ROOT, SP_GRID, STABLE, bench_folder, remove_tree, write_call, write_raw, write_sp
from lenkor.figures import F0, p1db_figures, p1db_steps
from lenkor.records import RECORDS, GroundReturn, p1db_diff_steps, s21_db
from lenkor.runner import RunError
from lenkor.spice_output import read_plot

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LAYOUTS = {"lna_core": "build/layout/lna_core.gds"}


def sentences(text):
    return " ".join(text.split())


def section(text, title):
    """The text of a numbered section, up to the next one."""
    match = re.search(rf"\n\d+ {re.escape(title)}\n-+\n", text)
    assert match, f"no section {title}"
    rest = text[match.end():]
    following = re.search(r"\n\d+ [A-Z][^\n]*\n-+\n", rest)
    return rest[:following.start()] if following else rest


def table_rows(text, first_words):
    """Rows of a section's tables, split at two or more spaces, that begin with the words given."""
    rows = []
    for line in text.splitlines():
        cells = [cell for cell in re.split(r"\s{2,}|(?<=\S) (?=\S)", line.strip())]
        if cells[:len(first_words)] == list(first_words):
            rows.append(line.split())
    return rows


def largest_rows(text):
    """Pins, largest return and next return of the table of the largest return."""
    found = {}
    for line in section(text, "Largest return").splitlines():
        match = re.match(r"^(vss\w*|all) +([\d.]+|none) +([\d.]+|none) ", line)
        if match:
            found[match[1]] = [match[2], match[3]]
    return found


def write_record(record, runs, figures, skip=()):
    """Every call of a record, figures(call) giving each bench's post.log."""
    for call in record.calls():
        if call.name not in skip:
            write_call(runs, call, figures(call))
    return runs


# ---------------------------------------------------------------------------
# Ground return
# ---------------------------------------------------------------------------

GROUND = RECORDS["ground_return"]
RETURNS = ("0n", "0.1n", "0.2n", "0.3n", "0.4n", "0.5n", "1n")

# K to 40 GHz with every pin at 0, 0.1, 0.2, 0.3, 0.4, 0.5 and 1 nH. tt and
# ff_cold hold to 0.2 nH and ss_hot to 0.4 nH. ss_cold fails at 0.3 nH and
# holds again at 0.5 nH, which must not count.
K_ALL = {
    "tt":      ("1.38", "1.68", "1.62", "0.589", "0.21", "-0.53", "-1.01"),
    "ss_hot":  ("1.51", "1.82", "1.77", "1.41", "1.12", "0.93", "-0.4"),
    "ss_cold": ("1.44", "1.7", "1.6", "0.72", "1.05", "1.2", "-0.8"),
    "ff_cold": ("1.29", "1.55", "1.39", "0.152", "-0.2", "-0.67", "-1.2"),
}

# K to 40 GHz with one pin at 0.5 and 1 nH at each corner. vss fails at
# 0.5 nH, vss_byp at 1 nH at ff_cold alone, vss_cas and vss_out hold.
K_PIN = {pin: {corner: ("1.3", "1.2") for corner in CORNERS} for pin in ("vss", "vss_cas", "vss_out", "vss_byp")}
K_PIN["vss"] = {corner: ("-0.1", "-0.9") for corner in CORNERS}
K_PIN["vss_byp"] = {**K_PIN["vss_byp"], "ff_cold": ("1.1", "0.58")}

# S11 above -8 dB stops a return as K does, S21 below 12 dB is listed alone.
S11 = {("vss_out", "ss_cold", "1n"): "-7.9"}
S21 = {("all", "tt", "0n"): "11.8"}


def ground_figures(call):
    corner, pin, value = call.corners[0], call.labels[1], call.settings[0][1]
    index = RETURNS.index(value)
    k = K_ALL[corner][index] if pin == "all" else K_PIN[pin][corner][("0.5n", "1n").index(value)]
    return {"sp": {"k_min": k, "delta_max": "0.9945", "k_min_40ghz": k, "delta_max_40ghz": "0.9945",
                   "s21_min_db": S21.get((pin, corner, value), f"{14.2 + index:g}"),
                   "s11_max_db": S11.get((pin, corner, value), "-11.7"), "s12_max_db": "-30.8"},
            "noise": {"nf_max_db": f"{1.9 + index / 100:g}", "cascode_share_pct": "4.9"}}


def ground_record(tmp_path, skip=()):
    runs = write_record(GROUND, tmp_path / "ground_return", ground_figures, skip)
    output = tmp_path / "ground_return.rst"
    result = GROUND.write(GROUND.calls(), runs, output)
    return result, output.read_text()


def test_ground_return_calls():
    calls = GROUND.calls()
    assert len(calls) == 4 * 7 + 4 * 4 * 2
    assert [call.name for call in calls[:3]] == ["tt/0n", "tt/0.1n", "tt/0.2n"]
    byp = next(call for call in calls if call.name == "ff_cold/vss_byp_1n")
    assert byp.command(ROOT / "build/ground_return/ff_cold/vss_byp_1n", 1) == [
        "signoff", "sim", "-j", "1", "--out", "build/ground_return/ff_cold/vss_byp_1n", "signoff/lenkor.toml",
        "sp", "noise", "--corner", "ff_cold", "--at", "return_byp=1n"]
    assert byp.deck_values() == {"ground_return": "0.2n", "return_byp": "1n"}
    assert {call.benches for call in calls} == {("sp", "noise")}


def test_ground_return_record_of_every_run(tmp_path):
    result, text = ground_record(tmp_path)
    assert result == 0
    assert "generated by lenkor/records.py" in text and "make ground_return" in text
    assert text.count("   signoff sim ") == 60
    assert "Every run simulated lna_core extracted by Magic from build/layout/lna_core.gds" in sentences(text)
    assert "Every run completed." in text
    assert f"each call's folder under {tmp_path / 'ground_return'}, its start" in sentences(text)

    together = section(text, "Every pin together")
    assert table_rows(together, ["ss_hot", "0.3"])[0][2:] == [
        "1.41", "0.9945", "1.41", "0.9945", "17.2", "-11.7", "-30.8", "1.93", "4.9", "none"]
    assert table_rows(together, ["tt", "0"])[0][-1] == "S21"
    assert table_rows(together, ["tt", "0.3"])[0][-1] == "K"

    alone = section(text, "One pin alone")
    assert table_rows(alone, ["vss_out", "1", "ss_cold"])[0][3:] == [
        "1.2", "0.9945", "1.2", "0.9945", "20.2", "-7.9", "-30.8", "1.96", "4.9", "S11"]
    assert table_rows(alone, ["vss", "0.5", "tt"])[0][-1] == "K"

    criteria = sentences(section(text, "Criteria"))
    assert "K sp.k_min_40ghz K is above 1 from 0.1 to 40 GHz k_factor_40ghz" in criteria
    assert "S11 sp.s11_max_db S11 is at or below -8 dB from 2.40 to 2.48 GHz s11" in criteria
    assert "S21 sp.s21_min_db S21 is at or above 12 dB from 2.40 to 2.48 GHz s21" in criteria


def test_largest_return_at_each_corner(tmp_path):
    _, text = ground_record(tmp_path)
    together = section(text, "Every pin together")
    assert table_rows(together, ["tt", "tt,"])[0][6:] == ["0.2", "0.3", "K", "0.589"]
    assert table_rows(together, ["ss_hot", "ss,"])[0][10:12] == ["0.4", "0.5"]
    assert table_rows(together, ["ss_cold", "ss,"])[0][10:12] == ["0.2", "0.3"]
    assert table_rows(together, ["ff_cold", "ff,"])[0][10:12] == ["0.2", "0.3"]
    assert ("With every pin together, the largest return that holds at every corner is 0.2 nH. At 0.3 nH the "
            "return fails at tt, ss_cold and ff_cold.") in sentences(together)


def test_largest_return_of_each_pin(tmp_path):
    _, text = ground_record(tmp_path)
    largest = section(text, "Largest return")
    assert largest_rows(text) == {"vss": ["0.2", "0.5"], "vss_cas": ["1", "none"], "vss_out": ["0.5", "1"],
                                  "vss_byp": ["0.5", "1"], "all": ["0.2", "0.3"]}
    assert "vss_out 0.5 1 ss_cold: S11 -7.9 dB\n" in sentences(largest).replace(" vss_byp", "\nvss_byp")
    assert "vss_byp 0.5 1 ff_cold: K 0.58\n" in sentences(largest).replace(" all", "\nall")
    assert ("Up to 0.2 nH, vss and every pin together hold at every corner. "
            "Up to 0.5 nH, vss_out and vss_byp hold at every corner. Up to 1 nH, the largest return run, vss_cas "
            "holds at every corner.") in sentences(largest)


@pytest.mark.parametrize("first, second", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_worst_corner_in_either_order(tmp_path, first, second):
    runs = write_record(GROUND, tmp_path / "runs", ground_figures)
    results = GROUND.read(GROUND.calls(), runs)
    limits = GROUND.limits()
    sweep = GROUND.sweep(results)
    held = GROUND.held(sweep, limits, [first, second])
    assert (held.largest, held.stop) == ("0.2n", "0.3n")
    assert [result.call.corners[0] for result in held.failed] == ["ff_cold"]
    assert GROUND.held(sweep, limits, [first]).largest == {"ss_hot": "0.4n", "ff_cold": "0.2n"}[first]

    # vss_byp fails at 1 nH at ff_cold alone, whichever order its runs come in
    runs_of_byp = GROUND.pin_runs(results, "vss_byp")
    for ordered in (runs_of_byp, runs_of_byp[::-1]):
        held = GROUND.held(ordered, limits)
        assert (held.largest, held.stop, [result.call.name for result in held.failed]) == \
            ("0.5n", "1n", ["ff_cold/vss_byp_1n"])


def test_limits_at_their_edges(tmp_path, monkeypatch):
    # K of exactly 1 and abs(Delta) of exactly 1 fail, S11 of exactly -8 dB holds
    monkeypatch.setitem(K_ALL, "ff_cold", ("1.29", "1", "1.5", "1.5", "1.5", "1.5", "1.5"))
    monkeypatch.setitem(S11, ("all", "ff_cold", "0n"), "-8")
    runs = write_record(GROUND, tmp_path / "runs", ground_figures)
    post = bench_folder(runs, GROUND.calls()[2], "sp") / "post.log"
    post.write_text(post.read_text().replace("delta_max_40ghz = 0.9945", "delta_max_40ghz = 1"))
    results = GROUND.read(GROUND.calls(), runs)
    limits = GROUND.limits()
    assert GROUND.misses(results[2], limits) == ["K"]
    ff_cold = [result for result in results if result.call.name.startswith("ff_cold/0")]
    assert [GROUND.misses(result, limits) for result in ff_cold[:2]] == [[], ["K"]]


def test_every_return_holds_and_none_holds(tmp_path, monkeypatch):
    for corner in CORNERS:
        monkeypatch.setitem(K_ALL, corner, ("1.5",) * 7)
    runs = write_record(GROUND, tmp_path / "holds", ground_figures)
    results = GROUND.read(GROUND.calls(), runs)
    assert GROUND.stability_sentence(results, GROUND.limits()) == (
        "At every corner, K is above 1 from 0.1 to 40 GHz, abs(Delta) is below 1 from 0.1 to 40 GHz and S11 is "
        "at or below -8 dB from 2.40 to 2.48 GHz at every return run with every pin together, up to 1 nH.")

    monkeypatch.setitem(K_ALL, "ss_cold", ("0.9",) + ("1.5",) * 6)
    runs = write_record(GROUND, tmp_path / "fails", ground_figures)
    results = GROUND.read(GROUND.calls(), runs)
    assert GROUND.stability_sentence(results, GROUND.limits()) == (
        "With every pin together, no return holds at every corner. At 0 nH the return fails at ss_cold.")


def test_run_never_made_is_not_judged_and_fails(tmp_path):
    result, text = ground_record(tmp_path, skip={"ff_cold/vss_byp_0.5n"})
    assert result == 1
    assert "ff_cold/vss_byp_0.5n/sim.log is missing, so the call was never made" in sentences(text)
    alone = section(text, "One pin alone")
    assert table_rows(alone, ["vss_byp", "0.5", "ff_cold"])[0][3:] == ["none"] * 9 + ["not", "known"]
    assert "sp run at ff_cold did not complete" in sentences(section(text, "Largest return"))
    assert largest_rows(text)["vss_byp"] == ["0.2", "0.5"]


def test_garbled_figure_stops_the_return_there(tmp_path):
    runs = write_record(GROUND, tmp_path / "ground_return", ground_figures)
    call = next(call for call in GROUND.calls() if call.name == "tt/0.2n")
    post = bench_folder(runs, call, "sp") / "post.log"
    post.write_text(post.read_text().replace("s11_max_db = -11.7", "s11_max_db = -11.7 dB"))
    output = tmp_path / "ground_return.rst"
    assert GROUND.write(GROUND.calls(), runs, output) == 1
    text = output.read_text()
    assert "reads 's11_max_db = -11.7 dB'" in sentences(text)
    assert table_rows(section(text, "Every pin together"), ["tt", "tt,"])[0][6:8] == ["0.1", "0.2"]


def test_criterion_without_its_row_fails(tmp_path):
    class Unlimited(GroundReturn):
        config = "sweeps/lenkor_sizing.toml"
    Unlimited.config = "sweeps/lenkor_sizing.toml"
    with pytest.raises(RunError, match="no row k_factor_40ghz"):
        Unlimited().limits()


# ---------------------------------------------------------------------------
# Common-mode return
# ---------------------------------------------------------------------------

COMMON = RECORDS["common_mode_return"]
NOTE   = "measure sp_diff: worst pair of halves drnn-srcn 25 fF against drnp-srcp 25 fF"


def common_figures(call):
    corner, pin, value = call.corners[0], call.labels[1], call.settings[0][1]
    kcc = "0.97" if (corner, pin, value) in {("ff_cold", "all", "1n"), ("ss_cold", "vss", "1n")} else "1.2"
    delta_cc = "1" if (corner, pin, value) == ("tt", "vss_out", "0.5n") else "0.99"
    return {"sp_diff": [NOTE, "k_dd_min_40ghz = 1.67", "delta_dd_max_40ghz = 0.9989", f"k_cc_min_40ghz = {kcc}",
                        f"delta_cc_max_40ghz = {delta_cc}"]}


def test_common_mode_record(tmp_path):
    calls = COMMON.calls()
    assert len(calls) == 4 * 5 + 4 * 5 * 2
    runs = write_record(COMMON, tmp_path / "common_mode_return", common_figures)
    output = tmp_path / "common_mode_return.rst"
    assert COMMON.write(calls, runs, output) == 0
    text = output.read_text()
    assert "Every run completed." in text and "sp_diff --corner tt --at return_src=1n" in text

    largest = section(text, "Largest return")
    assert largest_rows(text) == {"vss": ["0.5", "1"], "vss_cas": ["1", "none"], "vss_out": ["0.2", "0.5"],
                    "vss_byp": ["1", "none"], "vss_src": ["1", "none"], "all": ["0.5", "1"]}
    assert "vss_out 0.2 0.5 tt: abs(Delta_cc) 1 " in sentences(largest)
    assert table_rows(section(text, "One pin alone"), ["vss_out", "0.5", "tt"])[0][-1] == "Kcc"


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

CROSSINGS = RECORDS["crossings"]
CROSSING_TITLES = {"ff_hot_low":   "ff, 1.62 V, 105 C, res low, cap low",
                   "ss_hot_low":   "ss, 1.62 V, 105 C, res low, cap low",
                   "ff_cold_high": "ff, 1.98 V, -40 C, res high, cap high",
                   "fs_hot":       "fs, 1.62 V, 105 C",
                   "sf_cold":      "sf, 1.98 V, -40 C"}
POSTS = {"sp": {"s21_min_db": "11.5", "k_min_40ghz": "1.3"}, "noise": {"nf_max_db": "3.2"},
         "bias": {"vg_drift_mv": "1.7", "vds_stack_v": "0.3"}}
ROWS = [
    "| S21 between 50 ohm ports, 2.40 to 2.48 GHz | at least 12 | 11.5 | dB | fs_hot | 11.5 | 11.5 "
    "| missed on the extracted lna_core |",
    "| Noise figure at typical, 2.40 to 2.48 GHz, 50 ohm source at 290 K | at most 3 | 3.2 | dB | fs_hot | 3.2 "
    "| 3.2 | missed on the extracted lna_core |",
    "| S11, 2.40 to 2.48 GHz (stretch) | at most -10 | -9.8 | dB | fs_hot | -9.8 | -9.8 | missed (stretch) |",
    "| Noise figure, 2.40 to 2.48 GHz, 50 ohm source at 290 K, from .noise | at most 4 | 3.2 | dB | fs_hot | 3.2 "
    "| 3.2 | met on the extracted lna_core |",
]


def crossing_runs(tmp_path, rows=lambda call: []):
    runs = tmp_path / "crossings"
    for call in CROSSINGS.calls():
        write_call(runs, call, POSTS, titles=CROSSING_TITLES, rows=rows(call))
    return runs


def test_crossings_record(tmp_path):
    runs = crossing_runs(tmp_path, lambda call: ROWS if call.name == "fs_hot" else ROWS[3:])
    output = tmp_path / "crossings.rst"
    assert CROSSINGS.write(CROSSINGS.calls(), runs, output) == 1
    text = output.read_text()
    assert [call.name for call in CROSSINGS.calls()] == list(CROSSING_TITLES)
    assert "runs the sp, noise and bias benches once at each crossing" in sentences(text)
    assert table_rows(section(text, "Crossings"), ["fs_hot"])[0] == ["fs_hot", "fs", "1.62", "105", "typical",
                                                                        "typical"]
    assert table_rows(section(text, "Figures"), ["bias", "vg_drift_mv"])[0][2:] == ["1.7"] * 5
    rows = section(text, "Rows")
    assert table_rows(rows, ["s21"])[0] == ["s21", "at", "least", "12", "dB", "not", "judged", "not", "judged",
                                           "not", "judged", "11.5", "missed", "not", "judged"]
    assert "nf_typical (typical)" in rows
    assert "Every run completed." in text


def test_binding_rows_missed_fail_the_crossings(tmp_path, capsys):
    runs = crossing_runs(tmp_path, lambda call: ROWS if call.name == "fs_hot" else ROWS[3:])
    CROSSINGS.write(CROSSINGS.calls(), runs, tmp_path / "crossings.rst")
    error = capsys.readouterr().err
    assert "fs_hot: row s21 is missed on the extracted lna_core" in error
    assert "nf_typical" not in error and "s11_stretch" not in error


def test_crossing_without_its_row_table_fails(tmp_path):
    runs = crossing_runs(tmp_path)
    (runs / "sf_cold" / "spec" / "table.md").unlink()
    output = tmp_path / "crossings.rst"
    assert CROSSINGS.write(CROSSINGS.calls(), runs, output) == 1
    assert "table.md is missing, so the call's rows were never judged" in sentences(output.read_text())


# ---------------------------------------------------------------------------
# Compression sweeps
# ---------------------------------------------------------------------------

P1DB     = RECORDS["p1db"]
P1DB_ROW = ("| Input 1 dB compression point at 2.44 GHz, typical (stretch) | at least -22 | -12.5 | dBm "
            "| tt | -12.5 | -12.5 | met (stretch) |")
DIFF     = RECORDS["p1db_diff"]
DIFF_ROW = ("| Input 1 dB compression point of the differential tone at 2.44 GHz, typical (stretch) "
            "| at least -22 | -12.5 | dBm | tt | -12.5 | -12.5 | met (stretch) |")
PERIOD   = 1 / F0

# Compression 0, 0, 0.2, 0.6 and 1.4 dB: 1 dB falls between -15 dBm (0.6) and -10 dBm (1.4),
# at -15 + 5 * 0.4 / 0.8 = -12.5 dBm.
LEVELS_DBM = [-40.0, -30.0, -20.0, -15.0, -10.0]
GAINS_DB   = [16.0, 16.0, 15.8, 15.4, 14.6]
P1DB_DBM   = -12.5


def sweep(levels_dbm, gains_db):
    """Tone steps of 100 cycles from 600 ns at the given available power and transducer gain."""
    samples = 64
    time = np.concatenate((np.arange(0, 600e-9, 1e-9),
                           600e-9 + np.arange(len(levels_dbm) * 100 * samples + 1) * PERIOD / samples))
    emf, out = np.zeros(time.size), np.full(time.size, 0.6)
    phase = 2 * np.pi * F0 * (time - 600e-9)
    for step, (level, gain) in enumerate(zip(levels_dbm, gains_db)):
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        start = 600e-9 + step * 100 * PERIOD
        inside = (time >= start) & (time < start + 100 * PERIOD)
        emf[inside] = amplitude * np.sin(phase[inside])
        out[inside] += 0.5 * amplitude * 10 ** (gain / 20) * np.sin(phase[inside] + 1.0)
    return {"time": time, "out": out, "emf": emf}


def diff_sweep(levels_dbm, gains_db):
    """The same steps from 100 ohm differential, a common-mode tone on both outputs."""
    single = sweep(levels_dbm, gains_db)
    emf = single["emf"] * math.sqrt(2)
    out = (single["out"] - 0.6) * math.sqrt(2)
    common = 0.6 + 0.3 * single["emf"]
    return {"time": single["time"], "outp": common + out / 2, "outn": common - out / 2, "emf": emf}


def compression_record(tmp_path, record, vectors, row, status=None):
    call = record.calls()[0]
    runs = tmp_path / record.name
    write_call(runs, call, {record.bench: {"p1db_in_dbm": "-12.5", "gain_small_db": "16"}}, rows=[row], status=status)
    if vectors is not None:
        write_raw(bench_folder(runs, call, record.bench) / f"{record.bench}.raw", vectors)
    output = tmp_path / f"{record.name}.rst"
    return record.write([call], runs, output), output.read_text(), call, runs


def test_steps_read_back_a_known_curve(tmp_path):
    raw = write_raw(tmp_path / "p1db.raw", sweep(LEVELS_DBM, GAINS_DB))
    plot = read_plot(raw, ["time", "out", "emf"])
    input_dbm, gain_db = p1db_steps(plot)
    np.testing.assert_allclose(input_dbm, LEVELS_DBM, atol=1e-6)
    np.testing.assert_allclose(gain_db, GAINS_DB, atol=1e-6)
    assert p1db_figures(plot)["p1db_in_dbm"] == pytest.approx(P1DB_DBM, abs=1e-6)

    raw = write_raw(tmp_path / "p1db_diff.raw", diff_sweep(LEVELS_DBM, GAINS_DB))
    input_dbm, gain_db = p1db_diff_steps(read_plot(raw, ["time", "outp", "outn", "emf"]))
    np.testing.assert_allclose(input_dbm, LEVELS_DBM, atol=1e-6)
    np.testing.assert_allclose(gain_db, GAINS_DB, atol=1e-6)


def test_record_of_a_good_compression_run(tmp_path):
    result, text, call, runs = compression_record(tmp_path, P1DB, sweep(LEVELS_DBM, GAINS_DB), P1DB_ROW)
    assert result == 0
    assert "made by ``make p1db`` at corner tt (process tt, 1.8 V, 27 C)" in sentences(text)
    assert f"   signoff sim -j 1 --out {runs / 'tt'} signoff/lenkor.toml p1db --corner tt\n" in text
    assert "Every run simulated lna_core extracted by Magic from build/layout/lna_core.gds" in sentences(text)
    assert "-15.00      15.400    0.600" in text
    assert "-12.50 dBm" in text
    assert f"\n   {P1DB_ROW}\n" in text
    assert "Every run completed." in text


def test_record_of_a_differential_run(tmp_path):
    result, text, _, _ = compression_record(tmp_path, DIFF, diff_sweep(LEVELS_DBM, GAINS_DB), DIFF_ROW)
    assert result == 0
    assert "Lenkor Differential Input Compression\n=====" in text
    assert "100 ohm differential source" in sentences(text) and "100 ohm differential load" in sentences(text)
    assert "-15.00      15.400    0.600" in text
    assert f"\n   {DIFF_ROW}\n" in text


@pytest.mark.parametrize("vectors, message", [
    (None, "missing"),
    (sweep(LEVELS_DBM, GAINS_DB), "outp"),
    (diff_sweep(LEVELS_DBM, [16.0, 15.7, 15.4, 15.5, 15.6]), "never by 1 dB"),
])
def test_differential_run_without_a_compression_point_fails(tmp_path, vectors, message):
    result, text, _, _ = compression_record(tmp_path, DIFF, vectors, DIFF_ROW)
    assert result == 1
    assert "No compression point was found." in sentences(text)
    assert message in section(text, "Runs that failed")


def test_verdict_line_missing_is_said(tmp_path):
    result, text, _, _ = compression_record(tmp_path, P1DB, sweep(LEVELS_DBM, GAINS_DB), DIFF_ROW)
    assert "signoff's own verdict on row p1db_stretch is not known" in sentences(text)


# ---------------------------------------------------------------------------
# Touchstone files
# ---------------------------------------------------------------------------

TOUCHSTONE = RECORDS["touchstone"]


def touchstone_runs(tmp_path, failed=None, short=False):
    runs = tmp_path / "touchstone"
    for call in TOUCHSTONE.calls():
        write_call(runs, call, {"sp": {"k_min": "1.6"}}, status=int(call.name == failed))
        grid = SP_GRID[SP_GRID <= 10e9 + 1e3] if short else SP_GRID
        write_sp(bench_folder(runs, call, "sp"), grid, *STABLE)
    return runs


def test_s2p_reads_back(tmp_path):
    runs = touchstone_runs(tmp_path)
    assert TOUCHSTONE.write(TOUCHSTONE.calls(), runs) == 0
    target = runs / "lenkor_ss_hot.s2p"
    text = target.read_text()
    assert "# GHz S MA R 50" in text and "corner ss_hot" in text
    assert "Netlist: lna_core extracted by Magic from build/layout/lna_core.gds" in text
    assert f"Command: signoff sim -j 1 --out {runs / 'ss_hot'} signoff/lenkor.toml sp" in text

    network = skrf.Network(str(target))
    assert network.f[0] == pytest.approx(0.1e9) and network.f[-1] == pytest.approx(40e9)
    np.testing.assert_allclose(network.s[:, 1, 0], 2j, atol=1e-9)
    np.testing.assert_allclose(network.s[:, 0, 1], 0.1, atol=1e-9)
    assert s21_db(target, 2.44e9) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_failed_or_short_corner_fails_the_target(tmp_path, capsys):
    runs = touchstone_runs(tmp_path, failed="ss_cold")
    (runs / "lenkor_ss_cold.s2p").write_text("! stale\n")
    assert TOUCHSTONE.write(TOUCHSTONE.calls(), runs) == 1
    assert sorted(path.name for path in runs.glob("*.s2p")) == ["lenkor_ff_cold.s2p", "lenkor_ss_hot.s2p",
                                                               "lenkor_tt.s2p"]
    assert "no Touchstone file for ss_cold" in capsys.readouterr().err

    runs = touchstone_runs(tmp_path / "short", short=True)
    assert TOUCHSTONE.write(TOUCHSTONE.calls(), runs) == 1
    assert "does not cover 0.1 to 40 GHz" in capsys.readouterr().err


def test_garbled_raw_fails_the_corner(tmp_path, capsys):
    runs = touchstone_runs(tmp_path)
    raw = bench_folder(runs, TOUCHSTONE.calls()[0], "sp") / "sp.raw"
    raw.write_text(raw.read_text().replace("3.000000000000000e-01", "3.0000000x0000000e-01", 1))
    assert TOUCHSTONE.write(TOUCHSTONE.calls(), runs) == 1
    assert not (runs / "lenkor_tt.s2p").exists()
    remove_tree(bench_folder(runs, TOUCHSTONE.calls()[1], "sp"))
    assert TOUCHSTONE.write(TOUCHSTONE.calls(), runs) == 1
    assert "no Touchstone file for tt, ss_hot" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# What the runs simulated
# ---------------------------------------------------------------------------

def simulated(bench, cell):
    from types import SimpleNamespace
    from lenkor.runner import Cells
    cells = Cells({cell: "extracted by Magic"}, "0" * 64) if cell else None
    return SimpleNamespace(bench=bench, cells=cells)


def test_two_amplifiers_each_on_one_netlist():
    from lenkor.records import simulated_sentence
    runs = [simulated("iip3", "lna_core"), simulated("iip3", "lna_core"), simulated("iip3_diff", "lna_diff_core")]
    assert simulated_sentence(runs, {}) == "The runs of each bench simulated one netlist, as section 1 gives it."


@pytest.mark.parametrize("other", ["lna_diff_core", None])
def test_bench_on_two_netlists_or_an_unknown_one(other):
    from lenkor.records import simulated_sentence
    runs = [simulated("iip3", "lna_core"), simulated("iip3", other), simulated("iip3_diff", "lna_diff_core")]
    assert "did not all simulate one known netlist" in simulated_sentence(runs, {})
