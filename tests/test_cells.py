import glob
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
ALLOWED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po",
           "sky130_fd_pr__cap_mim_m3_1"}


def kit_devices(path):
    with open(path) as handle:
        return set(re.findall(r"sky130_fd_pr__[a-z0-9_]+", handle.read()))


def test_cells_use_only_the_four_kit_devices():
    cells = glob.glob(os.path.join(ROOT, "cells", "*.spice"))
    assert len(cells) >= 6
    found = {os.path.basename(path): kit_devices(path) - ALLOWED for path in cells}
    assert {name: devices for name, devices in found.items() if devices} == {}


def test_the_device_check_sees_another_device(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("xm1 a b c vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5\n")
    assert kit_devices(str(path)) - ALLOWED == {"sky130_fd_pr__nfet_01v8_lvt"}


def test_rx_atten_is_what_its_script_types():
    sys.path.insert(0, os.path.join(ROOT, "cells"))
    import rx_atten
    with open(os.path.join(ROOT, "cells", "rx_atten.spice")) as handle:
        assert handle.read() == rx_atten.cell()
