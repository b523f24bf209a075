"""Area of a block estimated from its schematic: MIM plates, poly resistors and transistor fingers.

usage: area_estimate.py CELL [CELL ...]

Each device takes its own footprint with the margins below, and transistors and resistors take a
routing factor on top. The MIM plates sit in their own arrays and take their margin only. The
routing factor is the one that the drawn rx_fc (1.55) and rx_out (1.58) need to meet their lvs
areas with these footprints. The figures are estimates, not a drawn area.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

MIM_MARGIN = 1.0          # um each side, capm spacing and met3/met4 enclosure
RESISTOR_HEAD = 2.5       # um at each end, contact head and implant enclosure
RESISTOR_SIDE = 0.5       # um each side, poly spacing
FINGER_PITCH_EXTRA = 0.35  # um added to each gate length, one shared contacted diffusion
FINGER_WIDTH_EXTRA = 0.6  # um added to each finger width, diffusion end and poly end cap
ROUTING = 1.57            # transistors and resistors, for taps, guard rings and wiring


class AreaError(Exception):
    pass


def parameters(fields):
    values = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            try:
                values[key.lower()] = float(value)
            except ValueError as error:
                raise AreaError(f"{key}: not a number: {value}") from error
    return values


def device_area(line):
    """(kind, area in um2 before routing) of one device line, or None for other lines."""
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return None
    model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    values = parameters(fields)
    try:
        if model.startswith("sky130_fd_pr__cap_mim"):
            return "mim", (values["w"] + 2 * MIM_MARGIN) * (values["l"] + 2 * MIM_MARGIN)
        if model.startswith("sky130_fd_pr__res"):
            return "resistor", (values["w"] + 2 * RESISTOR_SIDE) * (values["l"] + 2 * RESISTOR_HEAD)
        if "fet" in model:
            fingers = values.get("nf", 1.0)
            width = values["w"] / fingers
            return "transistor", fingers * (width + FINGER_WIDTH_EXTRA) * (values["l"] + FINGER_PITCH_EXTRA)
    except KeyError as error:
        raise AreaError(f"{fields[0]}: no {error.args[0]}") from error
    raise AreaError(f"{fields[0]}: no estimate for {model}")


def estimate(path):
    """Areas in um2 by kind, and the total with the routing factor."""
    areas = {"mim": 0.0, "resistor": 0.0, "transistor": 0.0}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error}") from error
    defaults = {}
    for line in lines:
        if line.lower().startswith(".param"):
            defaults.update(re.findall(r"(\w+)=([-+0-9.e]+)", line))

    def known(match):
        if match.group(1) not in defaults:
            raise AreaError(f"{path}: no .param {match.group(1)}")
        return defaults[match.group(1)]

    lines = [re.sub(r"\{(\w+)\}", known, line) for line in lines]
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        found = device_area(line)
        if found:
            areas[found[0]] += found[1]
    if not any(areas.values()):
        raise AreaError(f"{path}: no devices")
    total = areas["mim"] + ROUTING * (areas["resistor"] + areas["transistor"])
    return areas, total


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        for cell in argv[1:]:
            areas, total = estimate(os.path.join(ROOT, "cells", f"{cell}.spice"))
            print(f"{cell}: mim {areas['mim']:.0f} um2, resistors {areas['resistor']:.0f} um2, "
                  f"transistors {areas['transistor']:.0f} um2, estimate {total:.0f} um2")
    except AreaError as error:
        print(f"area_estimate.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
