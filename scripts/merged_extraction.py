"""Merged extraction of a drawn block, from Magic's netlists with and without its merge of parallel fingers.

usage: merged_extraction.py build CELL SCHEMATIC MERGED UNMERGED OUT [UNMERGED_OUT]
       merged_extraction.py check MERGED REFERENCE

build writes OUT, the merged netlist that the benches simulate, and optionally UNMERGED_OUT, the
netlist with one device per finger under the same net names. check compares the summed junction
areas and perimeters of every net in two netlists.
"""

import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")
RELATIVE_TOLERANCE = 1e-3
ABSOLUTE_TOLERANCE = 1e-3  # um2 or um


class ExtractionError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    values: dict

    @property
    def kind(self):
        if re.search(r"_[np]fet_", self.model):
            return "mos"
        if "__res_" in self.model:
            return "resistor"
        if "__cap_" in self.model:
            return "capacitor"
        return "other"

    @property
    def count(self):
        return number(self.values.get("m", "1"))

    def text(self):
        words = [self.name, *self.nodes, self.model, *(f"{key}={value}" for key, value in self.values.items())]
        return " ".join(words)


@dataclass
class Netlist:
    name: str = ""
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ExtractionError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1)


def read(path):
    """Magic's ext2spice output, or a netlist written here: one .subckt of kit devices and capacitors."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error}") from error

    # continuation lines
    lines = []
    for number_of_line, line in enumerate(raw, 1):
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"{path}:{number_of_line}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number_of_line, line))

    netlist, inside, ended = Netlist(), False, False
    for where, line in lines:
        words = line.split()
        place = f"{path}:{where}"
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt" and not inside and not ended and len(words) > 1:
            netlist.name, netlist.ports, inside = words[1], words[2:], True
        elif first == ".ends" and inside:
            inside, ended = False, True
        elif inside and first[0] == "c" and len(words) == 4 and "=" not in line:
            try:
                netlist.capacitors.append((words[0], words[1], words[2], number(words[3])))
            except ExtractionError as error:
                raise ExtractionError(f"{place}: {error}") from None
        elif inside and first[0] == "x":
            positional = [word for word in words if "=" not in word]
            pairs = [word.split("=", 1) for word in words if "=" in word]
            if len(positional) < 4 or words[len(positional):] != [word for word in words if "=" in word]:
                raise ExtractionError(f"{place}: cannot read the device '{line[:80]}'")
            if not positional[-1].startswith("sky130_fd_pr__"):
                raise ExtractionError(f"{place}: {positional[-1]} is no kit device")
            values = {key.lower(): value for key, value in pairs}
            try:
                for value in values.values():
                    number(value)
            except ExtractionError as error:
                raise ExtractionError(f"{place}: {error}") from None
            netlist.devices.append(Device(words[0], positional[1:-1], positional[-1], values))
        else:
            raise ExtractionError(f"{place}: cannot read '{line[:80]}'")
    if not ended:
        raise ExtractionError(f"{path}: no complete .subckt")
    if not netlist.devices:
        raise ExtractionError(f"{path}: no devices")
    return netlist


def read_schematic(path, cell):
    """(ports, [(model, nodes)]) of the cell's kit devices; subcircuit parameters are not needed for naming."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error}") from error
    text = re.sub(r"\n\+", " ", text)
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        words = line.split("$", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif first == ".ends":
            inside = False
        elif inside and first[0] == "x":
            positional = [word for word in words if "=" not in word]
            if positional[-1].startswith("sky130_fd_pr__"):
                devices.append((positional[-1], positional[1:-1]))
    if ports is None:
        raise ExtractionError(f"{path}: no .subckt {cell}")
    return ports, devices


def family(model):
    """A kit model with Magic's fixed-width suffix dropped, as the schematic names it."""
    return re.sub(r"_\d+p\d+$", "", model.lower())


def orders(kind, count):
    """The terminal orders under which a device is the same: source and drain, or a resistor's ends, swap."""
    identity = list(range(count))
    if kind in ("mos", "resistor") and count >= 3:
        swapped = identity.copy()
        swapped[0], swapped[2 if kind == "mos" else 1] = swapped[2 if kind == "mos" else 1], swapped[0]
        return [identity, swapped]
    return [identity]


def schematic_names(netlist, schematic_nets, schematic_devices):
    """{Magic's net: the schematic's net} for labelled nets and those that a device pins down alone."""
    known = {net: net for device in netlist.devices for net in device.nodes if net in schematic_nets}
    wanted = defaultdict(set)
    for model, nodes in schematic_devices:
        wanted[family(model), len(nodes)].add(tuple(nodes))
    changed = True
    while changed:
        changed = False
        taken = set(known.values())
        for device in netlist.devices:
            open_nodes = [net for net in device.nodes if net not in known]
            if not open_nodes:
                continue
            choices = set()
            for nodes in wanted.get((family(device.model), len(device.nodes)), ()):
                for order in orders(device.kind, len(nodes)):
                    image, fits = {}, True
                    for net, other in zip(device.nodes, (nodes[i] for i in order)):
                        if net in known:
                            fits = known[net] == other
                        elif image.setdefault(net, other) != other or other in taken:
                            fits = False
                        if not fits:
                            break
                    if fits and len(set(image.values())) == len(image):
                        choices.add(tuple(sorted(image.items())))
            if len(choices) == 1:
                known.update(choices.pop())
                changed = True
                break
    return known


def plain(net):
    return re.sub(r"\W+", "_", net).strip("_") or "net"


def device_key(device):
    """Fingers that Magic may merge into one device: model, sizes, gate, body and the pair of diffusions."""
    sizes = tuple(sorted((key, round(number(value), 6)) for key, value in device.values.items() if key not in (*JUNCTIONS, "m", "mult")))
    nodes = device.nodes
    if device.kind == "mos":
        nodes = (nodes[1], nodes[3], frozenset((nodes[0], nodes[2])))
    return device.model.lower(), sizes, tuple(nodes)


def with_junctions(merged, unmerged):
    """Merged devices whose areas and perimeters add up to the fingers' on every net.

    Magic's merge writes the first finger's ad and as for all M fingers, whichever way round the others
    lie, and puts the area of a diffusion that no finger owns on one shorted dummy, so the sums per net
    are taken from the unmerged netlist of the same extraction."""
    fingers, sums = Counter(), defaultdict(lambda: defaultdict(float))
    for device in unmerged.devices:
        if device.kind != "mos":
            continue
        key, times = device_key(device), device.count
        fingers[key] += times
        for net, area, perimeter in ((device.nodes[0], "ad", "pd"), (device.nodes[2], "as", "ps")):
            sums[key][net, "area"] += times * number(device.values.get(area, "0"))
            sums[key][net, "perimeter"] += times * number(device.values.get(perimeter, "0"))

    merged_counts = Counter()
    for device in merged.devices:
        if device.kind == "mos":
            merged_counts[device_key(device)] += device.count
    for key in set(fingers) | set(merged_counts):
        if fingers[key] != merged_counts[key]:
            raise ExtractionError(f"{key[0]} on {key[2]}: {merged_counts[key]:g} merged fingers against {fingers[key]:g} unmerged")

    devices = []
    for device in merged.devices:
        values = dict(device.values)
        if device.kind == "mos":
            key, drain, source = device_key(device), device.nodes[0], device.nodes[2]
            share = fingers[key] * (2 if drain == source else 1)
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                values[area] = f"{sums[key][net, 'area'] / share:.6g}"
                values[perimeter] = f"{sums[key][net, 'perimeter'] / share:.6g}"
        devices.append(Device(device.name, device.nodes, device.model, values))
    return devices


def with_multiplier(device):
    """M multiplies a kit device's current, but its mismatch reads mult alone (sigma over sqrt(w l mult))."""
    values = {key: value for key, value in device.values.items() if key not in ("m", "mult")}
    count = device.count
    if count != round(count) or count < 1:
        raise ExtractionError(f"{device.name}: M={count:g} is no whole number of fingers")
    if count > 1:
        values |= {"m": f"{count:g}", "mult": f"{count:g}"}
    return Device(device.name, device.nodes, device.model, values)


def renamed(devices, capacitors, names):
    devices = [Device(device.name, [names[net] for net in device.nodes], device.model, device.values) for device in devices]
    capacitors = [(name, names[a], names[b], farads) for name, a, b, farads in capacitors]
    return devices, capacitors


def write(path, cell, ports, devices, capacitors, title):
    lines = [f"* {cell}, {title}", f".subckt {cell} {' '.join(ports)}"]
    lines += [device.text() for device in devices]
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, (_, a, b, farads) in enumerate(capacitors)]
    lines.append(f".ends {cell}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def build(cell, schematic, merged_path, unmerged_path, out, unmerged_out=None):
    merged, unmerged = read(merged_path), read(unmerged_path)
    ports, schematic_devices = read_schematic(schematic, cell)
    schematic_nets = {net for _, nodes in schematic_devices for net in nodes} | set(ports)

    def nets(netlist):
        return {net for device in netlist.devices for net in device.nodes} | {net for _, a, b, _ in netlist.capacitors for net in (a, b)}

    magic_nets = nets(unmerged)
    if extra := nets(merged) - magic_nets:
        raise ExtractionError(f"{merged_path}: nets missing from the unmerged netlist: {' '.join(sorted(extra)[:5])}")
    missing = [port for port in ports if port not in magic_nets]
    if missing:
        raise ExtractionError(f"{cell}: no net in the extraction for the ports {' '.join(missing)}")

    # nets named as in the schematic where that is certain, others after Magic's name
    names = schematic_names(unmerged, schematic_nets, schematic_devices)
    taken = set(names.values()) | schematic_nets
    for net in sorted(magic_nets - set(names)):
        word = plain(net)
        while word in taken:
            word += "_"
        names[net] = word
        taken.add(word)

    # ngspice needs a DC path from metal that only capacitors touch
    capacitors = [(name, a, b, farads) for name, a, b, farads in merged.capacitors if a != b and farads > 0]
    wired = {net for device in merged.devices for net in device.nodes}
    loose = {net for _, a, b, _ in capacitors for net in (a, b)} - wired
    if loose:
        raise ExtractionError(f"{cell}: nets that only capacitors touch: {' '.join(sorted(names[net] for net in loose)[:5])}")

    devices = [with_multiplier(device) for device in with_junctions(merged, unmerged)]
    devices, capacitors = renamed(devices, capacitors, names)
    write(out, cell, ports, devices, capacitors, "extracted by Magic with parallel fingers merged")
    if unmerged_out:
        fingers, unmerged_capacitors = renamed(unmerged.devices, [c for c in unmerged.capacitors if c[1] != c[2] and c[3] > 0], names)
        write(unmerged_out, cell, ports, fingers, unmerged_capacitors, "extracted by Magic with one device per finger")
    return names


def junction_sums(netlist):
    """{(net, 'area' or 'perimeter'): sum of M times the junctions on it}."""
    sums = defaultdict(float)
    for device in netlist.devices:
        if device.kind != "mos":
            continue
        for net, area, perimeter in ((device.nodes[0], "ad", "pd"), (device.nodes[2], "as", "ps")):
            for name, measure in ((area, "area"), (perimeter, "perimeter")):
                if name not in device.values:
                    raise ExtractionError(f"{device.name}: no {name}")
                sums[net, measure] += device.count * number(device.values[name])
    return sums


def check(merged_path, reference_path):
    """Lines naming each net whose summed junctions differ between the two netlists; none when they agree."""
    merged, reference = junction_sums(read(merged_path)), junction_sums(read(reference_path))
    lines = []
    for key in sorted(set(merged) | set(reference)):
        ours, theirs = merged.get(key, 0.0), reference.get(key, 0.0)
        if abs(ours - theirs) > ABSOLUTE_TOLERANCE + RELATIVE_TOLERANCE * abs(theirs):
            lines.append(f"{key[0]}: junction {key[1]} {ours:.6g} in {merged_path}, {theirs:.6g} in {reference_path}")
    return lines


def main(arguments):
    try:
        if arguments[:1] == ["build"] and len(arguments) in (6, 7):
            build(*arguments[1:])
            return 0
        if arguments[:1] == ["check"] and len(arguments) == 3:
            lines = check(*arguments[1:])
            for line in lines:
                print(line, file=sys.stderr)
            if lines:
                print(f"merged_extraction.py: junctions differ on {len(lines)} nets", file=sys.stderr)
                return 1
            print(f"junctions of every net agree within {RELATIVE_TOLERANCE:.1%}: {arguments[1]} and {arguments[2]}")
            return 0
    except ExtractionError as error:
        print(f"merged_extraction.py: {error}", file=sys.stderr)
        return 1
    print(__doc__.split("\n\n")[1], file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
