import os

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def device_sizes(path, name):
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == name:
                return [field for field in fields if "=" in field]
    raise AssertionError(f"{path} has no {name}")


def test_range_ron_switch_matches_the_cell():
    # the R_on record is only valid while the bench's device is the switch that rx_range draws
    assert device_sizes("benches/range_ron.sp", "xswitch") == device_sizes("cells/rx_range.spice", "xmsp")
    assert device_sizes("cells/rx_range.spice", "xmsn") == device_sizes("cells/rx_range.spice", "xmsp")
