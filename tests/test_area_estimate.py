import os

import pytest

import area_estimate as area

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_known_answer_of_each_kind():
    areas, total = area.estimate(os.path.join(CASES, "area_cell.spice"))
    assert areas["mim"] == pytest.approx(12 * 12)
    assert areas["resistor"] == pytest.approx(2 * 15)
    assert areas["transistor"] == pytest.approx(2 * 5.6 * 0.85)
    assert total == pytest.approx(144 + area.ROUTING * (30 + 9.52))


def test_the_channel_cells_have_devices():
    for cell in ("rx_bias", "rx_cmfb", "rx_range"):
        areas, total = area.estimate(os.path.join(CASES, "..", "..", "cells", f"{cell}.spice"))
        assert total > areas["mim"] > 0


def test_missing_file_and_garbled_size_fail(tmp_path):
    with pytest.raises(area.AreaError):
        area.estimate(str(tmp_path / "none.spice"))
    path = tmp_path / "bad.spice"
    path.write_text("xcap a b sky130_fd_pr__cap_mim_m3_1 w=1O l=10\n")
    with pytest.raises(area.AreaError):
        area.estimate(str(path))
    path.write_text("xres a b vss sky130_fd_pr__res_high_po w={rw} l=10\n")
    with pytest.raises(area.AreaError):
        area.estimate(str(path))
