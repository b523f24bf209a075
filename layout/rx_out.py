import math
import re
import sys
from pathlib import Path

import klayout.db as db

# device sizes in um, (w, l); cells/rx_out.spice must say the same
SIZES = {
    "pout": (8000, 0.17),
    "nout": (4000, 0.15),
    "pfloat": (3600, 0.17),
    "nfloat": (360, 1),
    "psource": (824, 0.5),
    "pcasc": (1600, 0.5),
    "ncasc": (50, 0.5),
    "nsink": (200, 1),
    "prep_out": (160, 0.17),
    "prep_float": (1000, 0.17),
    "prep_source": (80, 0.5),
    "nrep_sink": (20, 1),
    "nrep_float": (40, 1),
    "nrep_out": (34, 0.15),
    "prep_casc": (80, 0.5),
    "prep_top": (26.665, 5),
    "nrep_casc": (20, 1),
    "cmiller": (44, 44),
    "crep": (32, 32),
    "rzero": (5.73, 52.9),
}

# schematic instances of each table entry
INSTANCES = {
    "pout": ["xpout_p", "xpout_n"],
    "nout": ["xnout_p", "xnout_n"],
    "pfloat": ["xpfloat_p", "xpfloat_n"],
    "nfloat": ["xnfloat_p", "xnfloat_n"],
    "psource": ["xpsource_p", "xpsource_n"],
    "pcasc": ["xpcasc_p", "xpcasc_n"],
    "ncasc": ["xncasc_p", "xncasc_n"],
    "nsink": ["xnsink_p", "xnsink_n"],
    "prep_out": ["xprep_out"],
    "prep_float": ["xprep_float"],
    "prep_source": ["xprep_source"],
    "nrep_sink": ["xnrep_sink"],
    "nrep_float": ["xnrep_float"],
    "nrep_out": ["xnrep_out"],
    "prep_casc": ["xprep_casc_p", "xprep_casc_n"],
    "prep_top": ["xprep_top_p", "xprep_top_n"],
    "nrep_casc": ["xnrep_casc"],
    "cmiller": ["xcmiller_p1", "xcmiller_p2", "xcmiller_n1", "xcmiller_n2"],
    "crep": ["xcrep_p", "xcrep_n"],
    "rzero": ["xrzero_p1", "xrzero_p2", "xrzero_n1", "xrzero_n2"],
}

# finger counts must be a multiple of this: pout spans two rows, and psource and nsink
# interleave their sides in two-finger units, nsink in two mirrored groups
FINGER_STEP = {"pout": 2, "psource": 2, "nsink": 4}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
    "m3.label": (70, 5), "m3.pin": (70, 16), "m4.label": (71, 5), "m4.pin": (71, 16),
}

SD = 0.29          # source/drain strip between fingers
TAP_H = 0.5        # tap stripe height
BOTTOM_GAP = 0.4   # diffusion to the tap stripe below
TOP_GAP = 0.95     # diffusion to the tap stripe above, with the gate bus in between
BAND_PITCH = BOTTOM_GAP + TAP_H + TOP_GAP
CHANNEL = 7.0      # half-width of the centre channel for the shared trunks
X_VBPCL = 5.6      # trunk from the cascode bias sink to the cascode gates
SEG_GAP = 1.0
WELL_GAP = 3.0     # between segments in separate wells of one row

# the kit's 15 um latch-up reach (Magic grows 14.915 um) less a margin,
# measured from the tap contacts above and below a finger
REACH = 14.6
FINGER_MAX = 2 * REACH - (TOP_GAP + (TAP_H - 0.17) / 2) - (BOTTOM_GAP + (TAP_H - 0.17) / 2)

SIDE_N = {"outp": "outn", "op": "on", "gn_p": "gn_n", "source_p": "source_n", "sink_p": "sink_n",
          "comp_p1": "comp_n1", "comp_p2": "comp_n2",
          "casc_top_p": "casc_top_n"}


def grid(value):
    return round(value * 200) * 5


def fingers(name):
    w, l = SIZES[name]
    step = FINGER_STEP.get(name, 1)
    nf = step * math.ceil(math.ceil(w / FINGER_MAX - 1e-9) / step)
    return nf, round(w / nf * 200) / 200, l


def centred(lo, hi, size, pitch):
    """positions of cuts of one size spread over [lo, hi], on the 5 nm grid"""
    count = max(1, int((hi - lo - size) / pitch + 1e-9) + 1)
    start = grid((lo + hi) / 2 - ((count - 1) * pitch + size) / 2)
    return [(start + k * grid(pitch)) / 1000 for k in range(count)]


class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.conductors = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        box = db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)
        if net:
            self.conductors.append((layer, net, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def cut(self, layer, x, y, size, height=None):
        x, y = grid(x), grid(y)
        box = db.Box(x, y, x + grid(size), y + grid(height or size))
        self.cell.shapes(self.index[layer]).insert(box)

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        for x in centred(x0, x1, size, pitch):
            for y in centred(y0, y1, size, pitch):
                self.cut(layer, x, y, size)

    def label(self, metal, text, x, y):
        self.box(metal + ".pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cell.shapes(self.index[metal + ".label"]).insert(db.Text(text, grid(x), grid(y)))


class Segment:
    """one row of fingers sharing their source/drain strips, drawn left to right"""

    def __init__(self, name, kind, nets, gate, x0=None, x1=None, xc=None, share=1.0):
        nf, self.w, self.l = fingers(name)
        if len(nets) - 1 != nf * share:
            raise ValueError(f"{name}: {len(nets) - 1} fingers drawn, {nf * share:g} sized")
        self.name, self.kind, self.nets, self.gate = name, kind, nets, gate
        length = (len(nets) - 1) * (self.l + SD) + SD
        if x0 is None:
            x0 = x1 - length if xc is None else xc - length / 2
        x0 = grid(x0) / 1000
        self.x0, self.x1 = x0, x0 + length

    def mirrored(self):
        other = object.__new__(Segment)
        other.__dict__.update(self.__dict__)
        other.nets = [SIDE_N.get(net, net) for net in reversed(self.nets)]
        other.gate = SIDE_N.get(self.gate, self.gate)
        other.x0, other.x1 = -self.x1, -self.x0
        return other

    def regions(self):
        for k, net in enumerate(self.nets):
            x = self.x0 + k * (self.l + SD)
            yield x, x + SD, net

    def fingers(self):
        for k in range(len(self.nets) - 1):
            x = self.x0 + SD + k * (self.l + SD)
            yield x, x + self.l


def alternating(source, drain, count):
    return [source if k % 2 == 0 else drain for k in range(count + 1)]


def interleaved(source, drains, units):
    nets = [source]
    for k in range(units):
        nets += [drains[k % len(drains)], source]
    return nets


def draw_segment(cv, seg, y, band_w):
    top = y + band_w
    cv.box("diff", seg.x0, y, seg.x1, y + seg.w)
    cv.box("nsdm" if seg.kind == "n" else "psdm", seg.x0 - 0.125, y - 0.125, seg.x1 + 0.125, y + seg.w + 0.125)

    # gates, contacted once per finger on a poly bus above the row
    fingers = list(seg.fingers())
    for xa, xb in fingers:
        cv.box("poly", xa, y - 0.13, xb, top + 0.53)
        xc = (xa + xb) / 2
        cv.cut("licon", xc - 0.085, top + 0.28, 0.17)
        cv.cut("mcon", xc - 0.085, top + 0.28, 0.17)
    left, right = fingers[0][0] - 0.1, fingers[-1][1] + 0.1
    cv.box("poly", left, top + 0.2, right, top + 0.53)
    cv.box("li", left, top + 0.2, right, top + 0.53)
    cv.box("npc", left - 0.1, top + 0.18, right + 0.1, top + 0.55)

    # source/drain strips
    seg.stripes = []
    for xa, xb, net in seg.regions():
        xc = (xa + xb) / 2
        licons = centred(y + 0.1, y + seg.w - 0.1, 0.17, 0.34)
        mcons = centred(y + 0.1, y + seg.w - 0.1, 0.17, 0.36)
        for yc in licons:
            cv.cut("licon", xc - 0.085, yc, 0.17)
        for yc in mcons:
            cv.cut("mcon", xc - 0.085, yc, 0.17)
        cv.box("li", xc - 0.085, min(licons[0], mcons[0]) - 0.08, xc + 0.085, max(licons[-1], mcons[-1]) + 0.25)
        cv.box("m1", xc - 0.13, mcons[0] - 0.06, xc + 0.13, mcons[-1] + 0.23)
        seg.stripes.append((xc, net, y + seg.w))


def draw_tap(cv, kind, x0, x1, y, net):
    cv.box("tap", x0, y, x1, y + TAP_H)
    cv.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP_H + 0.125)
    for x in centred(x0 + 0.1, x1 - 0.1, 0.17, 0.34):
        cv.cut("licon", x, y + 0.165, 0.17)
    cv.box("li", x0, y, x1, y + TAP_H)
    for x in centred(x0 + 0.1, x1 - 0.1, 0.17, 0.36):
        cv.cut("mcon", x, y + 0.165, 0.17)
    cv.box("m1", x0, y, x1, y + TAP_H, net=net)


class Band:
    """a row of segments between two tap stripes, gate strip on top, buses over the fingers"""

    def __init__(self, y, segments, tracks):
        self.y, self.segments = y, segments
        self.w = max(seg.w for seg in segments)
        low = y + 0.45
        high = y + min(seg.w for seg in segments) - 0.45
        height = (high - low - 0.5 * (tracks - 1)) / tracks
        self.tracks = [(low + k * (height + 0.5), low + k * (height + 0.5) + height) for k in range(tracks)]
        self.gate_y = y + self.w + 0.2
        self.top_tap = y + self.w + TOP_GAP
        self.bottom_tap = y - BOTTOM_GAP - TAP_H
        self.x0 = min(seg.x0 for seg in segments)
        self.x1 = max(seg.x1 for seg in segments)

    def draw(self, cv, buses, gates):
        for seg in self.segments:
            draw_segment(cv, seg, self.y, self.w)
        stripes = [stripe for seg in self.segments for stripe in seg.stripes]
        drawn = {}
        for track, net, x0, x1 in buses:
            y0, y1 = self.tracks[track]
            for other, ox0, ox1 in drawn.get(track, []):
                if other != net and x0 < ox1 + 0.5 and ox0 < x1 + 0.5:
                    raise ValueError(f"bus {net} runs into {other}")
            drawn.setdefault(track, []).append((net, x0, x1))
            cv.box("m2", x0, y0, x1, y1, net=net)
            for xc, stripe_net, stripe_top in stripes:
                if stripe_net == net and x0 < xc < x1 and y1 < stripe_top - 0.1:
                    for yc in centred(y0 + 0.1, y1 - 0.1, 0.15, 0.32):
                        cv.cut("via1", xc - 0.075, yc, 0.15)
        for net, x0, x1 in gates:
            cv.box("m1", x0, self.gate_y, x1, self.gate_y + 0.6, net=net)


def draw_resistor(cv, xc, y0, w, l, bottom_net, top_net):
    """res_high_po along y; the body marker is as long as the schematic l, which Magic extracts"""
    y1 = y0 + l
    cv.box("polyres", xc - w / 2, y0, xc + w / 2, y1)
    cv.box("poly", xc - w / 2, y0 - 2.1, xc + w / 2, y1 + 2.1)
    cv.box("psdm", xc - w / 2 - 0.11, y0 - 2.21, xc + w / 2 + 0.11, y1 + 2.21)
    cv.box("npc", xc - w / 2 - 0.095, y0 - 2.195, xc + w / 2 + 0.095, y1 + 2.195)
    cv.box("rpm", xc - w / 2 - 0.29, y0 - 2.3, xc + w / 2 + 0.29, y1 + 2.3)
    heads = []
    for edge, sign, net in ((y0, -1, bottom_net), (y1, 1, top_net)):
        near, far = edge + sign * 0.02, edge + sign * 2.02
        for x in centred(xc - w / 2 - 0.05, xc + w / 2 + 0.05, 0.19, 0.71):
            cv.cut("licon", x, min(near, far), 0.19, 2.0)
        cv.box("li", xc - w / 2, edge - sign * 0.06, xc + w / 2, edge + sign * 2.1)
        lo, hi = sorted((edge + sign * 0.035, edge + sign * 2.005))
        columns = centred(xc - w / 2 + 0.1, xc + w / 2 - 0.1, 0.17, 0.36)
        for x in columns:
            for y in centred(lo, hi, 0.17, 0.36):
                cv.cut("mcon", x, y, 0.17)
        pad = (xc - w / 2 + 0.05, min(edge - sign * 0.035, edge + sign * 2.07),
               xc + w / 2 - 0.05, max(edge - sign * 0.035, edge + sign * 2.07))
        for metal in ("m1", "m2", "m3", "m4"):
            cv.box(metal, *pad)
        for cut, size, pitch in (("via1", 0.15, 0.32), ("via2", 0.2, 0.4), ("via3", 0.2, 0.4)):
            cv.cuts(cut, pad[0] + 0.1, pad[1] + 0.1, pad[2] - 0.1, pad[3] - 0.1, size, pitch)
        heads.append(pad)
    return heads


def draw_mim(cv, x0, y0, w, l, top_net, bottom_net):
    """cap_mim_m3_1: top plate through via3 to metal4, bottom plate on metal3"""
    cv.box("capm", x0, y0, x0 + w, y0 + l)
    cv.box("m3", x0 - 0.3, y0 - 0.3, x0 + w + 0.3, y0 + l + 0.3, net=bottom_net)
    cv.box("m4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    cv.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, 0.2, 0.8)


def draw_trunk(cv, net, x, width, y_lo=None, y_hi=None):
    """metal3 strap along y, joined to every conductor of its net that it crosses"""
    x0, x1 = x - width / 2, x + width / 2
    hits = []
    for layer, other, (bx0, by0, bx1, by1) in cv.conductors:
        if other != net or bx1 <= x0 or x1 <= bx0:
            continue
        if (y_lo is not None and by1 < y_lo) or (y_hi is not None and by0 > y_hi):
            continue
        if bx0 > x0 or bx1 < x1:
            raise ValueError(f"{net} trunk at {x} half on a conductor")
        hits.append((layer, by0, by1))
    if len(hits) < 1:
        raise ValueError(f"{net} trunk at {x} reaches nothing")
    lo = min(by0 for _, by0, _ in hits)
    hi = max(by1 for _, _, by1 in hits)
    for layer, by0, by1 in hits:
        if layer == "m3":
            # a metal3 plate: end inside it instead of spanning it
            if by0 <= lo:
                lo = by1 - 1.0
            else:
                hi = by0 + 1.0
            continue
        if layer == "m1":
            cv.cuts("via1", x0 + 0.1, by0 + 0.1, x1 - 0.1, by1 - 0.1, 0.15, 0.4)
            cv.box("m2", x0, by0, x1, by1)
        if layer in ("m1", "m2"):
            cv.cuts("via2", x0 + 0.07, by0 + 0.1, x1 - 0.07, by1 - 0.1, 0.2, 0.4)
        if layer == "m4":
            cv.cuts("via3", x0 + 0.07, by0 + 0.1, x1 - 0.07, by1 - 0.1, 0.2, 0.4)
    cv.box("m3", x0, lo, x1, hi)
    return lo, hi


def check_schematic(path):
    """the schematic's sizes and finger counts must be those drawn"""
    text = Path(path).read_text()
    params = {}
    for match in re.finditer(r"^\.param(.*)$", text, re.M):
        params.update(re.findall(r"(\w+)=([\d.]+)", match.group(1)))
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x"):
            values = {}
            for key, value in re.findall(r"(\w+)=\{?(\w[\w.]*)\}?", line):
                values[key] = float(params.get(value, value))
            found[fields[0]] = values
    errors = []
    for name, instances in INSTANCES.items():
        w, l = SIZES[name]
        expect = {"w": w, "l": l}
        if name in fingers_drawn:
            expect["nf"] = fingers(name)[0]
        for instance in instances:
            have = found.get(instance, {})
            for key, value in expect.items():
                if abs(have.get(key, -1) - value) > 1e-6:
                    errors.append(f"{instance} {key}={have.get(key)} in {path}, drawn {key}={value:g}")
    if errors:
        sys.exit("\n".join(errors))


fingers_drawn = [name for name in SIZES if name not in ("cmiller", "crep", "rzero")]


def mirror(entries):
    """left-half entries (track or net first) plus their mirror images with the nets renamed"""
    out = []
    for entry in entries:
        out.append(entry)
        *head, net, x0, x1 = entry
        out.append((*head, SIDE_N.get(net, net), -x1, -x0))
    return out


def build(cv):
    nf = {name: fingers(name)[0] for name in fingers_drawn}
    edge = CHANNEL - 0.5

    # segments of the left half and the centre, from the nout row at the bottom to the pout rows
    nout = Segment("nout", "n", alternating("vss", "outp", nf["nout"]), "gn_p", x1=-CHANNEL)
    nrep_out = Segment("nrep_out", "n", alternating("vss", "replica_n", nf["nrep_out"]), "replica_n", xc=0)

    nrep_sink = Segment("nrep_sink", "n", ["vbabp", "vss", "vbpcl"], "vbn", xc=0, share=2)
    sink_nets = interleaved("vss", ["sink_p", "sink_n"], nf["nsink"] // 2)
    sink_a = Segment("nsink", "n", sink_nets, "vbn", x1=nrep_sink.x0 - SEG_GAP)
    sink_b = Segment("nsink", "n", sink_nets, "vbn", x0=nrep_sink.x1 + SEG_GAP)
    ncasc = Segment("ncasc", "n", alternating("sink_p", "gn_p", nf["ncasc"]), "vbnc", x1=sink_a.x0 - 1.2)

    psource = Segment("psource", "p", interleaved("vdd", ["source_p", "source_n"], nf["psource"]), "vbp",
                      xc=0, share=2)
    pcasc = Segment("pcasc", "p", alternating("source_p", "op", nf["pcasc"]), "vbpcl", x1=psource.x0 - SEG_GAP)
    prep_casc = Segment("prep_casc", "p", alternating("casc_top_p", "vbpcl", nf["prep_casc"]), "vbpcl",
                        x1=pcasc.x0 - SEG_GAP)
    prep_top = Segment("prep_top", "p", ["vdd", "casc_top_p"], "vbpcl", x1=prep_casc.x0 - SEG_GAP)

    # op and gn_p each run down one trunk, which the floating pair sits under
    x_op = pcasc.x1 - 1.5
    x_gn = x_op + 7.0
    nfloat = Segment("nfloat", "n", alternating("gn_p", "op", nf["nfloat"]), "vbabn", x1=x_gn + 2.0)
    nrep_float = Segment("nrep_float", "n", alternating("replica_n", "vbabn", nf["nrep_float"]), "vbabn", xc=0)

    prep_float = Segment("prep_float", "p", alternating("replica_p", "vbabp", nf["prep_float"]), "vbabp", xc=0)
    pfloat = Segment("pfloat", "p", alternating("op", "gn_p", nf["pfloat"]), "vbabp", x1=prep_float.x0 - WELL_GAP)

    pout_nets = alternating("vdd", "outp", nf["pout"] // 2)
    pout2 = Segment("pout", "p", pout_nets, "op", x1=-CHANNEL, share=0.5)
    pout1 = Segment("pout", "p", pout_nets, "op", x1=-CHANNEL, share=0.5)
    prep_source = Segment("prep_source", "p", alternating("vdd", "vbabn", nf["prep_source"]), "vbp", xc=0)
    prep_out = Segment("prep_out", "p", alternating("vdd", "replica_p", nf["prep_out"]), "replica_p", xc=0)

    # rows; the floating pfets and their replica each sit in a well of their own
    band7 = Band(0.0, [nout, nrep_out, nout.mirrored()], 2)
    band6 = Band(band7.y + band7.w + BAND_PITCH, [ncasc, sink_a, nrep_sink, sink_b, ncasc.mirrored()], 4)
    band5 = Band(band6.y + band6.w + BAND_PITCH, [nfloat, nrep_float, nfloat.mirrored()], 2)
    band4 = Band(band5.top_tap + 2 * TAP_H + 1.0 + BOTTOM_GAP, [pfloat, prep_float, pfloat.mirrored()], 2)
    band3 = Band(band4.top_tap + 2 * TAP_H + 2.0 + BOTTOM_GAP,
                 [prep_top, prep_casc, pcasc, psource, pcasc.mirrored(), prep_casc.mirrored(), prep_top.mirrored()], 4)
    band2 = Band(band3.y + band3.w + BAND_PITCH, [pout2, prep_source, pout2.mirrored()], 2)
    band1 = Band(band2.y + band2.w + BAND_PITCH, [pout1, prep_out, pout1.mirrored()], 2)

    band7.draw(cv, mirror([(0, "vss", nout.x0, 0), (1, "outp", nout.x0, nout.x1)])
               + [(1, "replica_n", -edge, edge)],
               mirror([("gn_p", nout.x0, nout.x1)]) + [("replica_n", -edge, edge)])
    band6.draw(cv, mirror([(1, "gn_p", x_gn - 0.6, ncasc.x1)])
               + [(0, "vss", sink_a.x0, sink_b.x1), (1, "vbabp", nrep_sink.x0 - 0.1, -0.4),
                  (1, "vbpcl", 0.1, X_VBPCL + 0.7),
                  (2, "sink_p", ncasc.x0, sink_b.x1), (3, "sink_n", sink_a.x0, -ncasc.x0)],
               mirror([("vbnc", ncasc.x0, ncasc.x1)]) + [("vbn", sink_a.x0, sink_b.x1)])
    band5.draw(cv, mirror([(0, "gn_p", nfloat.x0, nfloat.x1), (1, "op", nfloat.x0, nfloat.x1)])
               + [(0, "replica_n", -edge, edge), (1, "vbabn", -edge, edge)],
               [("vbabn", nfloat.x0, -nfloat.x0)])
    band4.draw(cv, mirror([(0, "op", pfloat.x0, pfloat.x1), (1, "gn_p", pfloat.x0, pfloat.x1)])
               + [(0, "replica_p", prep_float.x0, prep_float.x1), (1, "vbabp", prep_float.x0, prep_float.x1)],
               [("vbabp", pfloat.x0, -pfloat.x0)])
    band3.draw(cv, mirror([(3, "op", pcasc.x0, pcasc.x1), (0, "casc_top_p", prep_top.x0, prep_casc.x1),
                           (1, "vbpcl", prep_casc.x0, prep_casc.x1)])
               + [(0, "vdd", psource.x0, psource.x1), (1, "source_p", pcasc.x0, psource.x1),
                  (2, "source_n", psource.x0, -pcasc.x0)],
               mirror([("vbpcl", prep_top.x0, pcasc.x1)]) + [("vbp", psource.x0, psource.x1)])
    band2.draw(cv, mirror([(0, "vdd", pout2.x0, 0), (1, "outp", pout2.x0, pout2.x1)])
               + [(1, "vbabn", -edge, edge)],
               mirror([("op", pout2.x0, pout2.x1)]) + [("vbp", -edge, edge)])
    band1.draw(cv, mirror([(0, "vdd", pout1.x0, 0), (1, "outp", pout1.x0, pout1.x1)])
               + [(1, "replica_p", -edge, edge)],
               mirror([("op", pout1.x0, pout1.x1)]) + [("replica_p", -edge, edge)])

    # the triode pfet's source reaches the n-tap stripe below its row
    for seg in (prep_top, band3.segments[-1]):
        for xc, net, _ in seg.stripes:
            if net == "vdd":
                cv.box("m1", xc - 0.13, band3.bottom_tap + 0.1, xc + 0.13, band3.y + 0.5)

    # tap stripes; rows next to each other share one
    def span(*bands):
        return min(b.x0 for b in bands) - 0.3, max(b.x1 for b in bands) + 0.3

    for kind, net, y, bands in (("p", "vss", band7.bottom_tap, [band7]),
                                ("p", "vss", band7.top_tap, [band7, band6]),
                                ("p", "vss", band6.top_tap, [band6, band5]),
                                ("p", "vss", band5.top_tap, [band5]),
                                ("n", "vdd", band3.bottom_tap, [band3]),
                                ("n", "vdd", band3.top_tap, [band3, band2]),
                                ("n", "vdd", band2.top_tap, [band2, band1]),
                                ("n", "vdd", band1.top_tap, [band1])):
        draw_tap(cv, kind, *span(*bands), y, net)
    well = span(band3, band2, band1)
    cv.box("nwell", well[0] - 0.3, band3.bottom_tap - 0.3, well[1] + 0.3, band1.top_tap + TAP_H + 0.3)
    for seg, net in zip(band4.segments, ("op", "replica_p", "on")):
        for y in (band4.bottom_tap, band4.top_tap):
            draw_tap(cv, "n", seg.x0 - 0.3, seg.x1 + 0.3, y, net)
        cv.box("nwell", seg.x0 - 0.6, band4.bottom_tap - 0.3, seg.x1 + 0.6, band4.top_tap + TAP_H + 0.3)

    # capacitors: miller pairs above the pout rows and below the nout row, replicas on the axis
    cm_w, cm_l = SIZES["cmiller"]
    cr_w, cr_l = SIZES["crep"]
    top_row = band1.top_tap + TAP_H + 3.0
    bottom_row = band7.bottom_tap - 3.0
    draw_mim(cv, -cr_w / 2, top_row, cr_w, cr_l, "vdd", "vbabp")
    draw_mim(cv, -cr_w / 2, bottom_row - cr_l, cr_w, cr_l, "vbabn", "vss")
    miller = {}
    for sign, names in ((-1, ("comp_p1", "comp_p2", "outp")), (1, ("comp_n1", "comp_n2", "outn"))):
        x0 = -cr_w / 2 - 3.0 - cm_w if sign < 0 else cr_w / 2 + 3.0
        draw_mim(cv, x0, top_row, cm_w, cm_l, names[0], names[2])
        draw_mim(cv, x0, bottom_row - cm_l, cm_w, cm_l, names[1], names[2])
        miller[sign] = (x0, top_row + cm_l / 2, bottom_row - cm_l / 2)

    # the replica capacitors' top plates reach their trunks through metal4 tongues
    x_power = -CHANNEL - 2.5
    landing = band1.top_tap + TAP_H
    for x in (x_power, -x_power):
        cv.box("m4", x - 1.0, landing + 0.35, x + 1.0, top_row + 1.0)
        cv.box("m4", x - 1.0, landing + 0.35, x + 1.0, landing + 1.0, net="vdd")
    landing = band7.bottom_tap
    cv.box("m4", -2.7, bottom_row - 1.0, -2.1, landing - 0.35)
    cv.box("m4", -2.7, landing - 1.0, -2.1, landing - 0.35, net="vbabn")

    # nulling resistors beside the rows, joined in metal4 to their capacitor and to op or gn_p
    r_w, r_l = SIZES["rzero"]
    x_res = well[0] - 0.3 - 3.0 - 0.29 - r_w / 2
    y_op = band2.y + band2.w / 2
    y_gn = band6.y + band6.w / 2
    for sign in (-1, 1):
        name = (lambda net: net) if sign < 0 else (lambda net: SIDE_N.get(net, net))
        xr = sign * -x_res if sign > 0 else x_res
        x_mim, y_upper, y_lower = miller[sign]
        near_mim = x_mim + (1.0 if sign < 0 else cm_w - 1.0)
        op_head, comp_head = draw_resistor(cv, xr, y_op + 1.0, r_w, r_l, name("op"), name("comp_p1"))
        gn_head, comp2_head = draw_resistor(cv, xr, y_gn - 1.0 - r_l, r_w, r_l, name("comp_p2"), name("gn_p"))[::-1]
        for head, y_mim in ((comp_head, y_upper), (comp2_head, y_lower)):
            cv.box("m4", head[0], min(head[1], y_mim - 0.5), head[2], max(head[3], y_mim + 0.5))
            cv.box("m4", head[0], y_mim - 0.5, near_mim, y_mim + 0.5)
        for head, x_trunk, net in ((op_head, x_op, "op"), (gn_head, x_gn, "gn_p")):
            cv.box("m4", head[0], head[1], -sign * (x_trunk + 0.6), head[3], net=name(net))

    # bias lines across the halves in metal4
    x_vbpc = (prep_casc.x0 + prep_casc.x1) / 2
    x_vbnc = (ncasc.x0 + ncasc.x1) / 2
    cv.box("m4", x_vbpc - 0.6, band3.gate_y, -x_vbpc + 0.6, band3.gate_y + 0.6, net="vbpcl")
    cv.box("m4", x_vbnc - 0.6, band6.gate_y, -x_vbnc + 0.6, band6.gate_y + 0.6, net="vbnc")

    # trunks
    trunks = [("replica_p", -4.0), ("vbabn", -2.4), ("vbabp", -0.8), ("replica_n", 0.8), ("vbp", 2.4),
              ("vbn", 4.0), ("vbpcl", X_VBPCL)]
    trunks = [(net, x, 0.6) for net, x in trunks]
    side = [("op", x_op, 0.6), ("gn_p", x_gn, 0.6), ("vbpcl", x_vbpc, 0.6), ("vbnc", x_vbnc, 0.6),
            ("vdd", x_power, 2.0), ("vss", x_power, 2.0)]
    x = x_op - 7.0
    column = 0
    while x > nout.x0 + 1.5:
        side += [("outp", x, 2.0)] if column % 2 == 0 else [("vdd", x, 2.0), ("vss", x, 2.0)]
        x -= 7.0
        column += 1
    for net, x, width in side:
        trunks += [(net, x, width), (SIDE_N.get(net, net), -x, width)]
    # split vdd from vss above the top substrate tap stripe, because LVS joins an unstrapped tap through
    # the substrate and cannot see it
    middle = (band5.top_tap + TAP_H + band4.bottom_tap) / 2
    ends = {}
    for net, x, width in trunks:
        if net == "vdd":
            ends[(net, x)] = draw_trunk(cv, net, x, width, y_lo=middle)
        elif net == "vss":
            ends[(net, x)] = draw_trunk(cv, net, x, width, y_hi=middle)
        else:
            ends[(net, x)] = draw_trunk(cv, net, x, width)

    # ports
    for net, x in (("op", x_op), ("on", -x_op), ("outp", x_op - 7.0), ("outn", 7.0 - x_op), ("vdd", x_power),
                   ("vss", x_power), ("vbp", 2.4), ("vbn", 4.0)):
        lo, hi = ends[(net, x)]
        cv.label("m3", net, x, (lo + hi) / 2)
    cv.label("m4", "vbnc", 0, band6.gate_y + 0.3)


def main():
    out = sys.argv[1]
    check_schematic(Path(__file__).resolve().parent.parent / "cells" / "rx_out.spice")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rx_out")
    cv = Canvas(layout, top)
    build(cv)
    layout.write(out)


if __name__ == "__main__":
    main()
