"""Types out cells/rx_atten.spice, the differential r-2r ladder, whose 170 lines repeat one leg.

usage: python3 cells/rx_atten.py cells/rx_atten.spice
"""

import sys

LEGS = 6
SECTIONS = 5

# nfet switch, 360 um in 6 fingers: 0.9% of 2r at ss_cold with 0.70 V on its channel and 1.9% at
# 0.75 V, where its resistance has doubled; a wider one puts more charge on the summing node
SWITCH_WIDTH = 360
SWITCH_FINGERS = 6

# gate driver inverters, 16/40 um in 2 fingers: each drives two switch gates (about 1 pF) with edges
# under 0.3 ns at ss_cold
DRIVER_NFET_WIDTH = 16
DRIVER_PFET_WIDTH = 40
DRIVER_FINGERS = 2

UNIT = "vss sky130_fd_pr__res_high_po w=1.41 l=4.0"


def number(value):
    return f"{round(value, 3):g}"


def mosfet(name, drain, gate, source, body, kind, width, fingers):
    area = number(0.29 * width)
    perimeter = number(width + 2 * fingers * 0.29)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w={number(width)} l=0.15 "
            f"nf={fingers} ad={area} as={area} pd={perimeter} ps={perimeter}")


def ladder(side, output, summing):
    lines = [f"* ladder, {output} side"]
    if side == "p":
        lines.append("* unit r is 1199.7 ohm with its head term, at the width of the pga feedback string so that "
                     "ratios track")
    nodes = [output] + [f"node{side}{index}" for index in range(1, SECTIONS + 1)]
    lines += [f"xr{side}{index} {nodes[index - 1]} {nodes[index]} {UNIT}" for index in range(1, SECTIONS + 1)]

    lines += ["", f"* 2r legs and termination, {output} side"]
    for leg in list(range(LEGS)) + ["t"]:
        node = nodes[leg] if leg != "t" else nodes[SECTIONS]
        lines.append(f"xr{side}{leg}a {node} leg{side}{leg}a {UNIT}")
        lines.append(f"xr{side}{leg}b leg{side}{leg}a leg{side}{leg} {UNIT}")

    lines += ["", f"* leg switches, {output} side"]
    if side == "p":
        lines += ["* nfet alone, because a pfet with 0.7 V on its channel is nearly off at 1.62 V",
                  f"* {SWITCH_WIDTH} um gives 0.9% of 2r at ss_cold with 0.70 V on the channel and 1.9% at 0.75 V, "
                  "where the",
                  "* resistance has doubled. a wider switch puts more channel and overlap charge on the summing node"]
    for leg in range(LEGS):
        lines.append(mosfet(f"xms{side}{leg}", f"leg{side}{leg}", f"enable{leg}", summing, "vss", "nfet",
                            SWITCH_WIDTH, SWITCH_FINGERS))
        lines.append(mosfet(f"xmc{side}{leg}", f"leg{side}{leg}", f"enable_n{leg}", f"common{leg}", "vss", "nfet",
                            SWITCH_WIDTH, SWITCH_FINGERS))
    if side == "p":
        lines.append("* the termination carries the same switch, always on, so every section divides alike")
    lines.append(mosfet(f"xmt{side}", f"leg{side}t", "vdd", "common_t", "vss", "nfet", SWITCH_WIDTH, SWITCH_FINGERS))
    return lines + [""]


def cell():
    lines = ["* rx_atten: differential r-2r ladder in current mode, outp and outn into the pga summing nodes",
             "* written by cells/rx_atten.py; change the script, not this file",
             ".subckt rx_atten vdd vss outp outn sump sumn " + " ".join(f"coarse{leg}" for leg in range(LEGS)), ""]
    lines += ladder("p", "outp", "sump")
    lines += ladder("n", "outn", "sumn")

    lines += ["* gate drivers, two inverters per leg pair",
              "* each stage drives two switch gates (about 1 pF) with edges under 0.3 ns at ss_cold, so that at a",
              "* jump the old and the new leg cross within 0.1 ns and the summing nodes never lose their input "
              "for longer"]
    for leg in range(LEGS):
        lines.append(mosfet(f"xmi{leg}an", f"enable_n{leg}", f"coarse{leg}", "vss", "vss", "nfet",
                            DRIVER_NFET_WIDTH, DRIVER_FINGERS))
        lines.append(mosfet(f"xmi{leg}ap", f"enable_n{leg}", f"coarse{leg}", "vdd", "vdd", "pfet",
                            DRIVER_PFET_WIDTH, DRIVER_FINGERS))
        lines.append(mosfet(f"xmi{leg}bn", f"enable{leg}", f"enable_n{leg}", "vss", "vss", "nfet",
                            DRIVER_NFET_WIDTH, DRIVER_FINGERS))
        lines.append(mosfet(f"xmi{leg}bp", f"enable{leg}", f"enable_n{leg}", "vdd", "vdd", "pfet",
                            DRIVER_PFET_WIDTH, DRIVER_FINGERS))

    lines += ["", "* wire estimates", "cwsump sump vss 60f", "cwsumn sumn vss 60f", "cwoutp outp vss 30f",
              "cwoutn outn vss 30f"]
    lines += [f"cwnode{side}{index} node{side}{index} vss 5f" for side in "pn" for index in range(1, SECTIONS + 1)]
    lines += [f"cwleg{side}{leg} leg{side}{leg} vss 10f" for side in "pn" for leg in list(range(LEGS)) + ["t"]]
    lines += [f"cwcommon{leg} common{leg} vss 20f" for leg in range(LEGS)] + ["cwcommon_t common_t vss 20f"]
    for leg in range(LEGS):
        lines += [f"cwenable{leg} enable{leg} vss 30f", f"cwenable_n{leg} enable_n{leg} vss 30f",
                  f"cwcoarse{leg} coarse{leg} vss 10f"]
    lines.append(".ends rx_atten")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    with open(argv[1], "w") as handle:
        handle.write(cell())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
