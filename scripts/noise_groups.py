"""Output noise of one .noise point split by device group.

usage: noise_groups.py [folder]

Reads noise_groups.raw, an ascii rawfile of ngspice's noise1 plot at one frequency with its
per-device summary, and prints each group's share of the output noise power and its input-referred
current.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError  # noqa: E402

# block instance in rx_channel_open, device pattern, group; the first match wins
RULES = [
    ("xfc", r"xm[12]$|xmdummy$", "pair"),
    ("xfc", r"xmtail$|xmtc$", "tail and its cascode"),
    ("xfc", r"xms[pn]$", "folding sinks"),
    ("xfc", r"xmc[pn]$|xrdc[pn]\d$", "cmfb sinks"),
    ("xfc", r"xmnc[pn]$", "nmos cascodes"),
    ("xfc", r"xml[pn]$|xmpc[pn]$", "loads"),
    ("xout", r"xpsource_|xpcasc_|xncasc_|xnsink_", "rx_out control"),
    ("xout", r"", "rx_out output and replicas"),
    ("xcmfb", r"", "rx_cmfb"),
    ("xhold", r"", "rx_cmhold"),
    ("xbias", r"", "bias lines"),
    ("xrange", r"xr", "Rf"),
    ("xrange", r"xm", "range switches"),
    ("xatten", r"", "time-gain chain"),
    ("xpga", r"", "time-gain chain"),
]
ELEMENTS = ("xelement", "xdummy")


def read_raw(path):
    """Variables and their single values from an ascii rawfile of one point."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise MeasureError(f"{path}: no Variables or Values section") from None
    points = [line for line in lines if line.startswith("No. Points:")]
    if not points or points[0].split(":")[1].strip() != "1":
        raise MeasureError(f"{path}: not a rawfile of one point")
    names = []
    for line in lines[start + 1:values_at]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise MeasureError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])
    values = []
    for line in lines[values_at + 1:]:
        if not line.strip():
            continue
        try:
            values.append(float(line.split()[-1]))
        except ValueError:
            raise MeasureError(f"{path}: garbled value line '{line}'") from None
    if len(values) != len(names):
        raise MeasureError(f"{path}: {len(names)} variables but {len(values)} values")
    return dict(zip(names, values))


def device_totals(values):
    """Each device's own output noise, its parts (thermal, flicker, gate) left out."""
    names = {name for name in values if re.match(r"onoise[._]", name) and name != "onoise_spectrum"}

    def part(name):
        return any(name[index] in "._" and name[:index] in names for index in range(len(name) - 1, 6, -1))

    return {name: values[name] for name in names if not part(name)}


def group_of(name):
    path = name[len("onoise") + 1:].split(".")
    instances = path[1:-1] if len(path) > 1 else []
    if instances[:2] == ["xdut", "xcore"] and len(instances) >= 4:
        block, device = instances[2], instances[3]
        for rule_block, pattern, group in RULES:
            if rule_block == block and re.match(pattern, device):
                return group
        raise MeasureError(f"{name}: device {device} of {block} has no group")
    if instances[:1] == ["xio"] and len(instances) > 1 and instances[1] in ELEMENTS:
        return "elements"
    if instances[:1] == ["xdut"]:
        raise MeasureError(f"{name}: a channel device outside the blocks")
    return "bench"


def groups(values):
    total = values.get("onoise_spectrum")
    referred = values.get("inoise_spectrum")
    if not total or not referred or total <= 0 or referred <= 0:
        raise MeasureError("no onoise_spectrum or inoise_spectrum")
    devices = device_totals(values)
    if not devices:
        raise MeasureError("no per-device noise; the analysis needs its summary point")
    power = {}
    for name, density in devices.items():
        group = group_of(name)
        power[group] = power.get(group, 0.0) + density ** 2
    summed = sum(power.values())
    if abs(summed / total ** 2 - 1) > 1e-3:
        raise MeasureError(f"the devices add up to {summed ** 0.5:.4g} V/rtHz, not {total:.4g}")
    return total, referred, power


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_groups.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        total, referred, power = groups(read_raw(os.path.join(folder, "noise_groups.raw")))
    except MeasureError as error:
        print(f"noise_groups.py: {error}", file=sys.stderr)
        return 1
    scale = referred / total
    print(f"in_total_pa = {referred * 1e12:.6g}")
    print(f"out_total_nv = {total * 1e9:.6g}")
    for group, value in sorted(power.items(), key=lambda item: -item[1]):
        label = re.sub(r"[^A-Za-z0-9]+", "_", group)
        print(f"share_{label}_pct = {100 * value / total ** 2:.4g}")
        print(f"in_{label}_pa = {value ** 0.5 * scale * 1e12:.4g}")
    largest = max(power, key=power.get)
    print(f"largest_group: {largest}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
