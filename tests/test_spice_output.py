# ---------------------------------------------------------------------------
# test_spice_output.py  Raw-file reader
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from helpers import raw_text, write_raw
from lenkor.spice_output import MeasureError, parse_raw, read_plot

# ---------------------------------------------------------------------------
# Raw file parser
# ---------------------------------------------------------------------------

def test_parser_reads_ngspice_layout():
    text = raw_text({"time": [0.0, 1e-9, 2e-9], "v(out)": [0.5, -0.25, 1e-3]})
    plot, = parse_raw(text, "sample")
    assert plot.names == ["time", "v(out)"]
    np.testing.assert_array_equal(plot.real("out"), [0.5, -0.25, 1e-3])


def test_parser_keeps_every_plot():
    first = raw_text({"frequency": [1.0, 2.0], "a": [3.0, 4.0]}, "First")
    second = raw_text({"frequency": [1.0, 2.0], "b": [5.0, 6.0]}, "Second")
    plots = parse_raw(first + second, "sample")
    assert [plot.name for plot in plots] == ["First", "Second"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("No. Points: 3", "No. Points: 4"), "truncated"),
    (lambda text: text[:-4], "cut"),
    (lambda text: text.replace("-2.500000000000000e-01", "-2.5000000000O0000e-01"), "garbled"),
    (lambda text: text.replace("Values:", "Binary:"), "binary"),
])
def test_parser_refuses_damage(edit, message):
    text = raw_text({"time": [0.0, 1e-9, 2e-9], "out": [0.5, -0.25, 1e-3]})
    with pytest.raises(MeasureError, match=message):
        parse_raw(edit(text), "sample")


def test_nan_is_refused_where_used(tmp_path):
    write_raw(tmp_path / "x.raw", {"time": [0.0, 1.0], "out": [1.0, math.nan], "spare": [1.0, 2.0]})
    plot = read_plot(tmp_path / "x.raw", ["time", "out"])
    np.testing.assert_array_equal(plot.real("spare"), [1.0, 2.0])
    with pytest.raises(MeasureError, match="NaN"):
        plot.real("out")
