# ----------------------------------------------------------------------
# extract.py  own extraction of a built cell
# ----------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import tech
from . import capacitance, connect, lvs, network
from . import stack as stacks
from .errors import PexError

BULK = "bulk"

# Where each terminal meets the wiring: the conductor its port lies on, or
# BULK for a well or substrate terminal, which is tied to its net's main node.
ATTACH = {
    "npn13G2":      {"C": "Metal1", "B": "Metal1", "E": "Metal1", "S": BULK},
    "sg13_hv_nmos": {"S": "Activ", "G": "GatPoly", "D": "Activ", "B": BULK},
    "sg13_hv_pmos": {"S": "Activ", "G": "GatPoly", "D": "Activ", "B": BULK},
    "sg13_lv_nmos": {"S": "Activ", "G": "GatPoly", "D": "Activ", "B": BULK},
    "sg13_lv_pmos": {"S": "Activ", "G": "GatPoly", "D": "Activ", "B": BULK},
    "rppd":         {"rppd_1": "Metal1", "rppd_2": "Metal1", "rppd_sub": BULK},
    "cap_cmim":     {"mim_top": "TopMetal1", "mim_btm": "Metal5"},
}

# Taps are wires that join a well or the substrate to a metal net.
TAPS = {"ptap1", "ntap1"}

# The deck gives the npn13G2 collector and base as thin rings at the device
# outline, so their ports are sought over the whole device.
WHOLE_DEVICE = {("npn13G2", "C"), ("npn13G2", "B")}

# The rppd model carries its heads and head contacts (postsim=0), so a port
# is the Metal1 over the contacts of the head that the terminal edge touches.
HEADS = {("rppd", "rppd_1"), ("rppd", "rppd_2")}

# The deck gives an npn13G2 emitter terminal the shape of one window only,
# whatever Nx is. The emitter is therefore claimed over every window that
# this layer draws inside the device, and the count must equal the parameter.
WINDOWS = {("npn13G2", "E"): ("EmWind.drawing", "Nx")}

PREFIX = {"npn13G2": "Q", "rppd": "R", "cap_cmim": "C"}


def card(device):
    """Terminal order and the model and parameters of a device line."""
    kind, values = device.kind, device.parameters
    if kind == "npn13G2":
        return ["C", "B", "E", "S"], f"npn13G2 Nx={int(round(values['Nx']))}"
    if kind in ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"):
        return ["D", "G", "S", "B"], (f"{kind} w={values['W']:.6g}u l={values['L']:.6g}u ng=1 "
                                      f"as={values['AS']:.6g}p ad={values['AD']:.6g}p "
                                      f"ps={values['PS']:.6g}u pd={values['PD']:.6g}u")
    if kind == "rppd":
        return ["rppd_1", "rppd_2", "rppd_sub"], (f"rppd w={values['w']:.6g}u l={values['l']:.6g}u "
                                                  f"b={int(round(values['b']))} ps={values['ps']:.6g}u")
    if kind == "cap_cmim":
        return ["mim_top", "mim_btm"], f"cap_cmim w={values['w']:.6g}u l={values['l']:.6g}u"
    raise PexError(f"no device line for {kind}")


@dataclass
class Extracted:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    main_nodes: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


# ---------------------------------------------------------------- schematic

def schematic_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise PexError(f"{cell}: schematic {path} does not exist")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise PexError(f"{cell}: schematic {path} has no .subckt {cell}")


# ---------------------------------------------------------------- terminals

class Joins:
    """Deck nets joined by taps."""

    def __init__(self, devices):
        self.parent = {}
        for device in devices:
            if device.kind in TAPS:
                names = [net for net, _ in device.terminals.values()]
                for name in names:
                    self.parent.setdefault(name, name)
                for other in names[1:]:
                    self.union(names[0], other)

    def find(self, name):
        while self.parent.get(name, name) != name:
            name = self.parent[name]
        return name

    def union(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def members(self, name):
        root = self.find(name)
        return {member for member in set(self.parent) | {name} if self.find(member) == root}


def attach_region(own, layer, region):
    """The conductor of an own net where a terminal of the given region meets it."""
    if layer == "Activ":
        return region if not own.shapes["Cont"].interacting(region).is_empty() else kdb.Region()
    if layer == "Metal1":
        contacts = own.shapes["Metal1"] & own.shapes["Cont"] & region
        return contacts if not contacts.is_empty() else own.shapes["Metal1"] & region
    return own.shapes[layer] & region


def locate(cell, device, terminal, deck_net, nets, joins):
    """The own net of a terminal, by the name the deck gives its net or the net its taps reach.

    The deck runs on the annotated copy, so every net of the wiring has a
    label there and the two extractions name it alike.
    """
    named = sorted(name for name in joins.members(deck_net) if name in nets)
    if len(named) != 1:
        reached = f"reaches the nets {named}" if named else "is no net of the wiring"
        raise PexError(f"{cell}: terminal {terminal} of {device.kind} {device.name} is on net {deck_net}, "
                       f"which {reached}")
    return nets[named[0]]


def window_shapes(layout, top):
    """Shapes of every layer that WINDOWS names, over the whole hierarchy."""
    return {layer: kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer(layer)))).merged()
            for layer, _ in WINDOWS.values()}


def device_windows(cell, device, terminal, windows):
    """Every window of a windowed terminal inside the device outline, as one region.

    The outline is the box of the device's own terminals, which leaves out
    the substrate terminal that reaches the neighbours' rings.
    """
    layer, parameter = WINDOWS[(device.kind, terminal)]
    name = f"{device.kind} {device.name}"
    if layer not in windows:
        raise PexError(f"{cell}: no {layer} shapes were read for terminal {terminal} of {name}")
    outline = kdb.Region()
    for other, (_, region) in device.terminals.items():
        if ATTACH[device.kind].get(other) != BULK:
            outline += region
    outline = kdb.Region(outline.bbox())
    found = (windows[layer] & outline).merged()
    expected = int(round(device.parameters[parameter]))
    if found.count() != expected:
        raise PexError(f"{cell}: {found.count()} {layer} windows found inside {name} for terminal {terminal}, "
                       f"where {parameter} = {expected}")
    if not (device.terminals[terminal][1] - found).is_empty():
        raise PexError(f"{cell}: terminal {terminal} of {name} lies outside the windows on {layer} of the device")
    return found


def claim_terminals(cell, found, nets, joins, windows):
    """Devices other than taps, and where each terminal meets its own net.

    windows holds the shapes of the layers that WINDOWS names. Returns the
    devices, the claims of each net as (device index, terminal, conductor,
    place), and the bulk terminals as (device index, terminal, net name).
    """
    claims = defaultdict(list)
    bulk = []
    devices = [device for device in found if device.kind not in TAPS]
    for index, device in enumerate(devices):
        if device.kind not in ATTACH:
            raise PexError(f"{cell}: device {device.name} of kind {device.kind} is not known to the extraction")
        body = kdb.Region()
        for _, region in device.terminals.values():
            body += region
        body = kdb.Region(body.bbox())
        for terminal, (deck_net, region) in device.terminals.items():
            if terminal not in ATTACH[device.kind]:
                raise PexError(f"{cell}: {device.kind} {device.name} has an unknown terminal {terminal}")
            if (device.kind, terminal) in WHOLE_DEVICE:
                region = body
            if (device.kind, terminal) in WINDOWS:
                region = device_windows(cell, device, terminal, windows)
            layer = ATTACH[device.kind][terminal]
            own = locate(cell, device, terminal, deck_net, nets, joins)
            if (device.kind, terminal) in HEADS:
                region = own.shapes["GatPoly"].interacting(region)
            if layer == BULK:
                bulk.append((index, terminal, own.name))
                continue
            place = attach_region(own, layer, region)
            if place.is_empty():
                raise PexError(f"{cell}: terminal {terminal} of {device.kind} {device.name} meets no {layer} "
                               f"of net {own.name}")

            # every window must reach the net, or its current has no path
            if (device.kind, terminal) in WINDOWS:
                count = region.count()
                for number, window in enumerate(region.each(), 1):
                    if place.interacting(kdb.Region(window)).is_empty():
                        raise PexError(f"{cell}: window {number} of {count} of terminal {terminal} of "
                                       f"{device.kind} {device.name} meets no {layer} of net {own.name}")
            claims[own.name].append((index, terminal, layer, place))
    return devices, claims, bulk


def extract(gds_path, cell, schematic, work_dir, stack=None, kpex=capacitance.KPEX):
    """Devices, wire resistors and capacitors of a cell, with the schematic's ports."""
    stack = stack or stacks.load()
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    ports = schematic_ports(schematic, cell)
    layout, top = connect.read_layout(gds_path, cell)
    connect.flatten_blocks(layout, top)
    drawn = connect.nets(layout, top)
    for port in ports:
        if port not in drawn or not drawn[port].labelled:
            raise PexError(f"{cell}: port {port} is no labelled net of the layout")

    annotated = connect.annotate(layout, top, drawn, work_dir / f"{cell}.gds")
    layout, top = connect.read_layout(annotated, cell)
    nets = connect.nets(layout, top)
    report = lvs.run_deck(annotated, cell, schematic, work_dir / "lvs")
    found = lvs.read_devices(report, cell)
    joins = Joins(found)

    devices, claims, bulk = claim_terminals(cell, found, nets, joins, window_shapes(layout, top))
    tied = set(claims) | {net_name for _, _, net_name in bulk}
    for name, net in drawn.items():
        if not net.labelled and name not in tied:
            raise PexError(f"{cell}: net {name} has no node (no label and no device terminal)")

    result = Extracted(cell, ports)
    terminal_nodes = {}
    floating = set()
    for net in sorted(nets.values(), key=lambda item: item.name):
        # A net that reaches no device and no port carries no current and sets
        # no level, and its wiring alone would leave ngspice a node without a
        # path to ground, so it is left out.
        if net.name not in tied and net.name not in ports:
            floating.add(net.name)
            result.notes.append(f"net {net.name} reaches no device and no port; its wiring and capacitance "
                                "are left out")
            continue
        net_ports, nodes = terminal_ports(net, claims.get(net.name, []), devices)
        terminal_nodes.update(nodes)
        net_ports += [network.Port(metal, piece, net.name) for metal, region in net.labels
                      for piece in network.convex_pieces(region)]
        result.main_nodes[net.name] = net.name
        geometry = net_geometry(net, claims.get(net.name, []))
        try:
            result.resistors += network.extract(net.name, geometry, net_ports, stack, layout.dbu, result.notes)
        except PexError as error:
            raise PexError(f"{cell}: {error}") from None
    for index, terminal, net_name in bulk:
        terminal_nodes[(index, terminal)] = result.main_nodes[net_name]

    counters = defaultdict(int)
    for index, device in enumerate(devices):
        order, model = card(device)
        prefix = PREFIX.get(device.kind, "M")
        counters[prefix] += 1
        nodes = [terminal_nodes[(index, terminal)] for terminal in order]
        result.devices.append(f"X{prefix}{counters[prefix]} {' '.join(nodes)} {model}")

    caps = capacitance.extract_caps(annotated, cell, work_dir / "kpex", program=kpex)
    caps = without_mim_plates(cell, caps, devices)
    result.capacitors = place_capacitors(cell, caps, result.main_nodes, joins, floating=floating)
    return result


def terminal_ports(net, claims, devices):
    """Polygon ports of a net's terminals; terminals whose places overlap share one node."""
    ports, nodes = [], {}
    by_layer = defaultdict(list)
    for index, terminal, layer, place in claims:
        by_layer[layer].append((index, terminal, place))
    for layer, entries in by_layer.items():
        union = kdb.Region()
        for _, _, place in entries:
            union += place
        pieces = list(union.merged().each())
        owners = defaultdict(list)
        for piece_index, piece in enumerate(pieces):
            piece_region = kdb.Region(piece)
            for index, terminal, place in entries:
                if not (place & piece_region).is_empty():
                    owners[(index, terminal)].append(piece_index)
        parent = list(range(len(pieces)))

        def find(item):
            while parent[item] != item:
                item = parent[item]
            return item

        for members in owners.values():
            for other in members[1:]:
                parent[find(other)] = find(members[0])
        names = {}
        for index, terminal, _ in entries:
            root = find(owners[(index, terminal)][0])
            if root not in names:
                device = devices[index]
                names[root] = f"{net.name}__{PREFIX.get(device.kind, 'M').lower()}{index + 1}_{terminal.lower()}"
            nodes[(index, terminal)] = names[root]
        for piece_index, piece in enumerate(pieces):
            node = names[find(piece_index)]
            for part in network.convex_pieces(kdb.Region(piece)):
                ports.append(network.Port(layer, part, node))
    return ports, nodes


def net_geometry(net, claims):
    activ = kdb.Region()
    for _, _, layer, place in claims:
        if layer == "Activ":
            activ += place
    activ.merge()
    geometry = {name: net.shapes[name] for name in connect.METALS + list(connect.CUTS)}
    geometry["GatPoly"] = net.shapes["GatPoly"]
    geometry["Activ"] = activ
    geometry["ContIntActiv"] = net.shapes["Cont"].interacting(activ) if not activ.is_empty() else kdb.Region()
    geometry["Cont"] = net.shapes["Cont"].interacting(net.shapes["GatPoly"]) - geometry["ContIntActiv"]
    return geometry


def without_mim_plates(cell, caps, devices):
    """Coupling less the plate capacitance of each cap_cmim, which its model carries."""
    density = None
    caps = dict(caps)
    for device in devices:
        if device.kind != "cap_cmim":
            continue
        density = density or capacitance.mim_plate_density()
        nets = tuple(sorted(device.terminals[name][0] for name in ("mim_top", "mim_btm")))
        if nets not in caps:
            raise PexError(f"{cell}: klayout-pex gives no capacitance between the plates {nets} of {device.name}")
        caps[nets] -= device.parameters["w"] * device.parameters["l"] * density
    for nets, farad in caps.items():
        if farad < -1e-18:
            raise PexError(f"{cell}: capacitance {nets} is {farad:.4g} F after the MIM plates are taken out")
    return {nets: max(farad, 0.0) for nets, farad in caps.items()}


def place_capacitors(cell, caps, main_nodes, joins, ground="VSS", floating=()):
    """Capacitors between main nodes; the substrate is VSS, a well is the net its taps reach.

    Capacitors to a net left out as floating are left out with it.
    """
    placed = []
    for (first, second), farad in sorted(caps.items()):
        if first in floating or second in floating:
            continue
        ends = []
        for name in (first, second):
            if name == capacitance.GROUND:
                name = ground
            if name not in main_nodes:
                tied = sorted(member for member in joins.members(name) if member in main_nodes)
                if len(tied) != 1:
                    raise PexError(f"{cell}: klayout-pex names a net {name} that the wiring has not")
                name = tied[0]
            ends.append(main_nodes[name])
        if ends[0] != ends[1] and farad > 0:
            placed.append((ends[0], ends[1], farad))
    return placed


# ---------------------------------------------------------------- netlist

def scale_param(name, spread):
    """A .param that gives the spread's minimum, typical and maximum over typical at wire_corner = -1, 0, 1."""
    linear, square = spread.scale_terms()
    return (f".param {name} = {{1 + {linear:.6g}*wire_corner + {square:.6g}*wire_corner*wire_corner}}"
            .replace("+ -", "- "))


def netlist_text(result, stack, title):
    lines = [f"* {title}"] + [f"* note: {note}" for note in result.notes]
    lines += ["", f".subckt {result.cell} {' '.join(result.ports)}"]
    used = sorted({resistor.layer for resistor in result.resistors}, key=lambda name: list(stack.spreads).index(name))
    for layer in used:
        lines.append(scale_param(f"wire_{layer}", stack.spreads[layer]))
    if result.capacitors:
        lines.append(scale_param("wire_cap", stack.capacitance_spread()))
    lines += result.devices
    for number, resistor in enumerate(result.resistors, 1):
        tc = stack.spreads[resistor.layer].tc_ppm * 1e-6
        words = [f"Rw{number}", resistor.a, resistor.b, f"{resistor.ohm:.6g}"]
        if tc:
            words.append(f"tc1={tc:.6g}")
        words.append(f"scale={{wire_{resistor.layer}}}")
        lines.append(" ".join(words))
    for number, (first, second, farad) in enumerate(result.capacitors, 1):
        lines.append(f"Cw{number} {first} {second} {farad:.6g} scale={{wire_cap}}")
    lines.append(f".ends {result.cell}")
    return "\n".join(lines) + "\n"
