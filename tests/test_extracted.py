# ---------------------------------------------------------------------------
# test_extracted.py  The drawn core's extracted netlist
# ---------------------------------------------------------------------------

import math
import re

import pytest

from helpers import ROOT, run_ngspice
from lenkor.figures import BOLTZMANN
from lenkor.netlist import check_islands, kit_root, probe_net, read_netlist
from lenkor.spice_output import MeasureError, read_plot

EXTRACTED = ROOT / "build" / "extracted" / "lna_core.spice"
RFEED     = re.compile(r"(?m)^(X\w+) vg xbias_vb vss (sky130_fd_pr__res_high_po_0p69) (l=\S+)$")


def extracted_text():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing, run make extract"
    return EXTRACTED.read_text()


def wrapped(text):
    """The extracted core at the top of a deck, as the benches see it."""
    return text + "\nxcore vdd 0 iref rfi src drn rfo lna_core\n"


# ---------------------------------------------------------------------------
# Islands
# ---------------------------------------------------------------------------

def test_extracted_islands_carry_their_geometry(tmp_path):
    deck = tmp_path / "core.spice"
    deck.write_text(wrapped(extracted_text()))
    found = check_islands(read_netlist(deck))
    assert len(found) == 136
    assert probe_net(found) == "xstack_x1_x"


def test_extracted_island_without_area_fails(tmp_path):
    text = extracted_text()
    device = re.search(r"(?m)^X\w+ xstack_x1_x vg src vss sky130_fd_pr__nfet_01v8 (ad=\S+ )", text)
    assert device, "no input finger on the labelled island"
    line = device[0]
    deck = tmp_path / "core.spice"
    deck.write_text(wrapped(text.replace(line, line.replace(device[1], ""))))
    with pytest.raises(MeasureError, match="1 of 136 islands"):
        check_islands(read_netlist(deck))


# ---------------------------------------------------------------------------
# Gate feed noise
# ---------------------------------------------------------------------------

# Magic extracts the feed under the kit's width name. The combined models
# must make it noisy, because the behavioural form of that name is silent.
def test_extracted_feed_makes_noise(tmp_path):
    unit = RFEED.search(extracted_text())
    assert unit, "no 0.69 um res_high_po between vg and xbias_vb"
    (tmp_path / "run.sp").write_text(f"""Gate feed unit, noise
.lib {kit_root()}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vin   in 0 dc 0 ac 1
Xfeed in out 0 {unit[2]} {unit[3]}
Rload out 0 1e12 noisy=0
Vdc   dc 0 dc 1
Xcopy dc 0 0 {unit[2]} {unit[3]}
.control
set num_threads=1
set filetype=ascii
op
print -i(vdc)
noise v(out) Vin lin 3 2.4e9 2.48e9 1
setplot noise1
write noise.raw all
.endc
.end
""")
    result = run_ngspice(tmp_path)
    current = float(re.search(r"-i\(vdc\) = (\S+)", result.stdout)[1])
    resistance = 1 / current
    assert 10e3 < resistance < 20e3

    plot = read_plot(tmp_path / "noise.raw", ["frequency", "onoise_spectrum"])
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    assert plot.real("onoise_spectrum")[1] == pytest.approx(thermal, rel=0.1)
