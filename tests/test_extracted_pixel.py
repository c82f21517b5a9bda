# ============================================================================
# test_extracted_pixel.py   known answers for the pd island readings
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import extracted_pixel  # noqa: E402
import measure  # noqa: E402

NETLIST = os.path.join(os.path.dirname(__file__), "cases", "netlists", "island_core.spice")


# ----------------------------------------------------------------------------
# Wiring on a net
# ----------------------------------------------------------------------------

def test_wiring_sums_every_neighbour_in_both_orders():
    assert extracted_pixel.wiring(NETLIST, "pd") == pytest.approx(52.29e-18)
    assert extracted_pixel.wiring(NETLIST, "tx") == pytest.approx(38.18e-18)


def test_wiring_without_the_net_fails():
    with pytest.raises(measure.MeasureError):
        extracted_pixel.wiring(NETLIST, "sel")
    with pytest.raises(measure.MeasureError):
        extracted_pixel.wiring(NETLIST, "pd", cell="missing")


# ----------------------------------------------------------------------------
# Transistor on a net
# ----------------------------------------------------------------------------

def test_island_takes_the_side_on_the_net():
    model, w, l, area, perimeter = extracted_pixel.island(NETLIST, "pd")
    assert (model, w, l) == ("sg13_hv_nmos", "0.3u", "0.45u")
    assert area == pytest.approx(0.102)
    assert perimeter == pytest.approx(1.28)


def test_island_drain_side():
    _, _, _, area, perimeter = extracted_pixel.island(NETLIST, "vrst")
    assert area == pytest.approx(0.102)
    assert perimeter == pytest.approx(1.28)


def test_island_needs_exactly_one_transistor(tmp_path):
    with pytest.raises(measure.MeasureError):
        extracted_pixel.island(NETLIST, "xpix_fd")
    with pytest.raises(measure.MeasureError):
        extracted_pixel.island(NETLIST, "tx")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt core pd\nX4 fd tx pd vss sg13_hv_nmos w=0.3u l=0.45u\n.ends\n")
    with pytest.raises(measure.MeasureError):
        extracted_pixel.island(str(garbled), "pd")
