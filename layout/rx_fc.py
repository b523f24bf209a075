import sys

import klayout.db as db

# sky130 layers (layer, datatype)
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLY_RES, LICON, NPC = (66, 20), (66, 13), (66, 44), (95, 20)
NSDM, PSDM, RPM = (93, 44), (94, 20), (86, 20)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, MET3_LABEL = (69, 20), (69, 44), (70, 20), (70, 5)

# lengths in nm
STRIP = 310
STRIP_MET1 = 270
ISLAND_GAP = 300
ENDCAP = 150
HALF_WIDTH = 46500
FINGER = 25000
TRACK = 800
TRUNK = 2000

# channel between a row's diffusion and its tap stripe, as distances from the diffusion edge
BAR = (370, 700)
BAR_CUT = (450, 620)
CHANNEL_NPC = (350, 720)
BUS = (390, 680)
STRIPE = 1145
WELL_GAP = 2300

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rx_fc")
horizontals = []


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def spread(low, high, size, space):
    count = max(1, (high - low + space) // (size + space))
    start = low + (high - low - count * size - (count - 1) * space) // 10 * 5
    return [start + i * (size + space) for i in range(count)]


def cuts(layer, x1, y1, x2, y2, size, space):
    for x in spread(min(x1, x2), max(x1, x2), size, space):
        for y in spread(min(y1, y2), max(y1, y2), size, space):
            rect(layer, x, y, x + size, y + size)


def licons(x1, y1, x2, y2):
    cuts(LICON, x1, y1, x2, y2, 170, 170)


def mcons(x1, y1, x2, y2):
    cuts(MCON, x1, y1, x2, y2, 170, 190)


# fingers

def chain(units):
    strips, gates = list(units[0][0]), list(units[0][1])
    for more_strips, more_gates in units[1:]:
        assert strips[-1] == more_strips[0]
        strips += more_strips[1:]
        gates += more_gates
    return strips, gates


def by_pattern(pattern, a, b):
    return [a if letter == "A" else b for letter in pattern]


def row(kind, length, islands, y0, sides, tracks, outer=1):
    """islands: (strips, gates, finger width); sides: gate net -> channels, +1 above and -1 below."""
    height = FINGER
    total = sum(len(s) * STRIP + len(g) * length for s, g, _ in islands) + ISLAND_GAP * (len(islands) - 1)
    x = -total // 2
    edge = {1: y0 + height, -1: y0}
    contacted, dummies, strips_here = {1: [], -1: []}, [], []
    rect(PSDM if kind == "p" else NSDM, x - 125, y0 - 125, x + total + 125, y0 + height + 125)

    for strips, gates, finger in islands:
        low = y0 + (height - finger) // 2
        high = low + finger
        width = len(strips) * STRIP + len(gates) * length
        rect(DIFF, x, low, x + width, high)
        for index, net in enumerate(strips):
            centre = x + STRIP // 2 + index * (STRIP + length)
            licons(centre - 85, low + 100, centre + 85, high - 100)
            rect(LI, centre - 85, low + 20, centre + 85, high - 20)
            mcons(centre - 85, low + 100, centre + 85, high - 100)
            rect(MET1, centre - STRIP_MET1 // 2, low + 40, centre + STRIP_MET1 // 2, high - 40)
            strips_here.append((net, centre))
        for index, net in enumerate(gates):
            left = x + STRIP + index * (STRIP + length)
            reach = {1: high + ENDCAP, -1: low - ENDCAP}
            if net == "dummy":
                dummies.append(left + length // 2)
                reach[outer] = edge[outer] + outer * BAR[1]
            for side in sides.get(net, ()):
                reach[side] = edge[side] + side * BAR[1]
                contacted[side].append((left, left + length, net))
            rect(POLY, left, reach[-1], left + length, reach[1])
        x += width + ISLAND_GAP

    for side, gates in contacted.items():
        def y(offset):
            return edge[side] + side * offset
        if gates or (dummies and side == outer):
            rect(NPC, -HALF_WIDTH, y(CHANNEL_NPC[0]), HALF_WIDTH, y(CHANNEL_NPC[1]))
        if not gates:
            continue
        nets = {net for *_, net in gates}
        assert len(nets) == 1, nets
        left, right = min(g[0] for g in gates), max(g[1] for g in gates)
        rect(POLY, left, y(BAR[0]), right, y(BAR[1]))
        licons(left + 50, y(BAR_CUT[0]), right - 50, y(BAR_CUT[1]))
        rect(LI, left - 30, y(BAR_CUT[0]), right + 30, y(BAR_CUT[1]))
        mcons(left, y(BAR_CUT[0]), right, y(BAR_CUT[1]))
        rect(MET1, -HALF_WIDTH, y(BUS[0]), HALF_WIDTH, y(BUS[1]))
        horizontals.append(("met1", nets.pop(), min(y(BUS[0]), y(BUS[1])), max(y(BUS[0]), y(BUS[1]))))

    # a dummy gate takes the well tie from the tap stripe through li
    for centre in dummies:
        def y(offset):
            return edge[outer] + outer * offset
        rect(POLY, centre - 135, y(BAR[0]), centre + 135, y(BAR[1]))
        rect(LICON, centre - 85, y(BAR_CUT[0]), centre + 85, y(BAR_CUT[1]))
        rect(LI, centre - 85, y(BAR[0]), centre + 85, y(STRIPE + 85))

    for index, net in enumerate(tracks):
        centre = (y0 + height * (2 * index + 1) // (2 * len(tracks))) // 5 * 5
        rect(MET2, -HALF_WIDTH, centre - TRACK // 2, HALF_WIDTH, centre + TRACK // 2)
        horizontals.append(("met2", net, centre - TRACK // 2, centre + TRACK // 2))
        for strip_net, x in strips_here:
            if strip_net == net:
                rect(VIA1, x - 75, centre - 235, x + 75, centre - 85)
                rect(VIA1, x - 75, centre + 85, x + 75, centre + 235)


def tap_stripe(centre, kind, net):
    rect(TAP, -HALF_WIDTH, centre - 225, HALF_WIDTH, centre + 225)
    rect(NSDM if kind == "n" else PSDM, -HALF_WIDTH - 125, centre - 350, HALF_WIDTH + 125, centre + 350)
    licons(-HALF_WIDTH + 120, centre - 85, HALF_WIDTH - 120, centre + 85)
    rect(LI, -HALF_WIDTH + 40, centre - 85, HALF_WIDTH - 40, centre + 85)
    mcons(-HALF_WIDTH + 120, centre - 85, HALF_WIDTH - 120, centre + 85)
    rect(MET1, -HALF_WIDTH, centre - 145, HALF_WIDTH, centre + 145)
    horizontals.append(("met1", net, centre - 145, centre + 145))


def group(kind, net, rows, top_stripe):
    """Rows stacked downwards between shared tap stripes; returns the lowest stripe's centre."""
    stripe = top_stripe
    tap_stripe(stripe, "n" if kind == "p" else "p", net)
    for arguments in rows:
        y0 = stripe - STRIPE - FINGER
        length, islands, *rest = arguments
        row(kind, length, islands, y0, *rest)
        stripe = y0 - STRIPE
        tap_stripe(stripe, "n" if kind == "p" else "p", net)
    if kind == "p":
        rect(NWELL, -HALF_WIDTH - 200, stripe - 425, HALF_WIDTH + 200, top_stripe + 425)
    return stripe


def resistors(top_y):
    """Two strips a side in the order p n n p: top heads on dcp and dcn, bottom heads on vss."""
    width, gap, head, body = 5730, 1000, 2100, 9295
    total = 4 * width + 3 * gap
    bottom_y = top_y - 2 * head - body
    rect(RPM, -total // 2 - 290, bottom_y - 200, total // 2 + 290, top_y + 200)
    rect(PSDM, -total // 2 - 110, bottom_y - 110, total // 2 + 110, top_y + 110)
    tracks = {"dcp": top_y - 2000, "dcn": top_y - 900, "vss": bottom_y + 600}
    for net, low in tracks.items():
        rect(MET2, -HALF_WIDTH, low, HALF_WIDTH, low + TRACK)
        horizontals.append(("met2", net, low, low + TRACK))
    for index, net in enumerate(["dcp", "dcn", "dcn", "dcp"]):
        left = -total // 2 + index * (width + gap)
        right = left + width
        rect(POLY, left, bottom_y, right, top_y)
        rect(POLY_RES, left, bottom_y + head, right, top_y - head)
        rect(NPC, left - 95, bottom_y - 95, right + 95, top_y + 95)
        for low, end in ((top_y - head + 20, net), (bottom_y + 80, "vss")):
            slots = spread(left, right, 190, 520)
            for x in slots:
                rect(LICON, x, low, x + 190, low + 2000)
            rect(LI, slots[0] - 80, low - 80, slots[-1] + 270, low + 2080)
            mcons(slots[0], low, slots[-1] + 190, low + 2000)
            rect(MET1, slots[0] - 80, low - 80, slots[-1] + 270, low + 2080)
            track = tracks[end]
            cuts(VIA1, slots[0], track + 100, slots[-1] + 190, track + TRACK - 100, 150, 170)


def trunks(columns):
    """Vertical met3 wires at -x and +x, for one net or a pair of nets, with vias where they cross their nets."""
    placed = []
    for nets, centre in columns:
        places = list(zip(nets * (3 - len(nets)), (-centre, centre)))
        for net, x in places:
            found = [h for h in horizontals if h[1] == net]
            x1, x2 = x - TRUNK // 2, x + TRUNK // 2
            for layer, _, low, high in found:
                if layer == "met1":
                    cuts(VIA1, x1 + 100, low + 70, x2 - 100, high - 70, 150, 170)
                    low, high = low - 60, high + 60
                    rect(MET2, x1, low, x2, high)
                cuts(VIA2, x1 + 100, low + 100, x2 - 100, high - 100, 200, 200)
        found = [h for h in horizontals if h[1] in nets]
        low, high = min(h[2] for h in found) - 100, max(h[3] for h in found) + 100
        for net, x in places:
            rect(MET3, x - TRUNK // 2, low, x + TRUNK // 2, high)
        for net in nets:
            x = dict(places[::-1])[net]
            top.shapes(layout.layer(*MET3_LABEL)).insert(db.Text(net, x, (low + high) // 2 // 5 * 5))
        placed.append((nets, centre, low, high))
    return placed


def unit(source, drain, gate):
    return [source, drain, source], [gate, gate]


def islands(units, finger=FINGER):
    return [(strips, gates, finger) for strips, gates in units]


# common centroid with each side the mirror image of the other about the vertical axis
CENTROID_8 = "ABBABAAB"
CENTROID_12 = "ABABBBAAABAB"


def complement(pattern):
    return pattern.translate(str.maketrans("AB", "BA"))


def main(path):
    tail = islands([chain([unit("vdd", "tcd", "vbp")] * 40)])
    tail_cascode = islands([chain([unit("tcd", "cs", "vbtc")] * 40)])
    loads = islands([chain(by_pattern(CENTROID_8 * 6, unit("vdd", "lp", "vbp"), unit("vdd", "ln", "vbp")))])
    cascodes_p = islands(by_pattern(CENTROID_12, unit("lp", "op", "vbpc"), unit("ln", "on", "vbpc")))
    dummy = (["cs", "cs"], ["dummy"])
    pair = [islands([chain([dummy, *by_pattern(pattern, unit("cs", "fp", "inp"), unit("cs", "fn", "inn")), dummy])])
            for pattern in (CENTROID_8 * 12, complement(CENTROID_8 * 12))]
    cascodes_n = islands(by_pattern(CENTROID_8 * 6, unit("fp", "op", "vbnc"), unit("fn", "on", "vbnc")))
    sink_p = (["dcp", "fp"] * 3, ["cmfb"] * 5, 24400)
    sink_n = (["fn", "dcn"] * 3, ["cmfb"] * 5, 24400)
    fixed = islands([chain(by_pattern(pattern, unit("vss", "fp", "vbn"), unit("vss", "fn", "vbn")))
                     for pattern in ("AB", "BA")])
    sinks = [sink_p, sink_n, sink_p, sink_n, sink_p, *fixed, sink_n, sink_p, sink_n, sink_p, sink_n]

    both = (1, -1)
    stripe = group("p", "vdd", [
        (500, tail, {"vbp": both}, ["vdd", "tcd", "vdd", "tcd", "vdd"]),
        (500, tail, {"vbp": both}, ["vdd", "tcd", "vdd", "tcd", "vdd"]),
        (150, tail_cascode, {"vbtc": both}, ["tcd", "cs", "tcd", "cs", "tcd"]),
        (500, loads, {"vbp": both}, ["vdd", "lp", "ln", "vdd", "ln", "lp", "vdd"]),
        (150, cascodes_p, {"vbpc": both}, ["lp", "op", "on", "ln", "lp", "op", "on", "ln"]),
    ], 0)
    stripe = group("p", "pw", [
        (150, pair[0], {"inp": (1,), "inn": (-1,)}, ["cs", "fp", "fn", "cs", "fn", "fp", "cs"], 1),
        (150, pair[1], {"inp": (-1,), "inn": (1,)}, ["cs", "fp", "fn", "cs", "fn", "fp", "cs"], -1),
    ], stripe - WELL_GAP)
    stripe = group("n", "vss", [
        (150, cascodes_n, {"vbnc": both}, ["fp", "op", "on", "fn", "fp", "op", "on", "fn"]),
        (1000, sinks, {"cmfb": (1,), "vbn": (-1,)}, ["fp", "dcp", "dcn", "fn", "vss", "fp", "dcp", "dcn", "fn"]),
    ], stripe - WELL_GAP)
    resistors(stripe - 1225)

    placed = trunks([
        (("op", "on"), 4000), (("fp", "fn"), 9000), (("cs",), 14000), (("vdd",), 19000), (("vss",), 19000),
        (("vbp",), 24000), (("inp", "inn"), 24000), (("vbnc",), 24000), (("cmfb",), 24000),
        (("lp", "ln"), 29000), (("dcp", "dcn"), 29000), (("vbpc",), 34000), (("vbn",), 34000),
        (("tcd",), 39000), (("pw",), 39000), (("vbtc",), 43500),
    ])
    for (nets, centre, low, high), (others, other_centre, other_low, other_high) in zip(placed, placed[1:]):
        assert centre != other_centre or other_high + 300 <= low or high + 300 <= other_low, (nets, others)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
