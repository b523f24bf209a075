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


def test_rx_out_iq_copies_match_the_cell():
    # the branch currents that the iq bench prints come from its copies of one source and one sink
    for copy, instance in (("xsource_p", "xpsource_p"), ("xsource_n", "xpsource_n"),
                           ("xsink_p", "xnsink_p"), ("xsink_n", "xnsink_n")):
        assert device_sizes("benches/rx_out_iq.sp", copy) == device_sizes("cells/rx_out.spice", instance)
