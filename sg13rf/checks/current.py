# ----------------------------------------------------------------------
# current.py  design currents against the current-density limits
# ----------------------------------------------------------------------

import argparse
import math
import shutil
import sys
import time
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph, linalg

from .. import params, tech
from ..density import CUT_LIMITS, WIDTH_LIMITS
from ..pex import connect, extract, lvs
from ..pex import stack as stacks
from ..pex.errors import PexError
from ..pex.network import cut_groups

# Longest side of a mesh cell (um). Cells are cut further at every polygon
# corner, pin, via array and terminal place.
CELL_UM = 1.0

# A figure is over its limit beyond this share, which only absorbs rounding.
TOLERANCE = 1e-6

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}

# Terminals that carry a device's own current, and those that carry it only
# when their net has a design current (npn13G2 base).
MAIN = {"npn13G2": ("C", "E"), "rppd": ("rppd_1", "rppd_2")} | {kind: ("S", "D") for kind in MOS}
CONTROL = {"npn13G2": ("B",)}

# Contacts counted against the Cont limit: those of MOS diffusions. The
# npn13G2 and rppd PCells draw bar contacts (none on the emitter), which
# are part of the device.
COUNTED_CONTACTS = MOS

# HEADER record, stream version follows
GDS_HEADER = bytes.fromhex("00060002")


class CurrentError(RuntimeError):
    pass


# ---------------------------------------------------------------- results

@dataclass
class Finding:
    net: str
    layer: str
    x: float
    y: float
    current_ma: float
    size: float
    per_cut: bool
    limit: float

    @property
    def density(self):
        return self.current_ma / self.size

    @property
    def fraction(self):
        return self.density / self.limit

    def line(self, cell):
        if self.per_cut:
            cuts = int(round(self.size))
            figure = (f"{number(self.current_ma)} mA in {cuts} cut{'s' if cuts != 1 else ''} is "
                      f"{number(self.density)} mA per cut, limit {self.limit:.2f} mA per cut")
        else:
            figure = (f"{number(self.current_ma)} mA in {number(self.size)} um is {number(self.density)} mA/um, "
                      f"limit {self.limit:.2f} mA/um")
        return f"current: {cell} net {self.net} {self.layer} at ({self.x:.2f}, {self.y:.2f}): {figure}"


def number(value):
    """Two decimals, or three figures for small values."""
    return f"{value:.2f}" if abs(value) >= 0.1 else f"{value:.3g}"


@dataclass
class NetResult:
    name: str
    current_ma: float
    design: bool
    worst: Finding = None
    layers: dict = field(default_factory=dict)
    over: dict = field(default_factory=dict)

    def add(self, finding):
        if self.worst is None or finding.fraction > self.worst.fraction:
            self.worst = finding
        if finding.layer not in self.layers or finding.fraction > self.layers[finding.layer].fraction:
            self.layers[finding.layer] = finding
        if finding.fraction > 1 + TOLERANCE:
            count, worst = self.over.get(finding.layer, (0, None))
            if worst is None or finding.fraction > worst.fraction:
                worst = finding
            self.over[finding.layer] = (count + 1, worst)


@dataclass
class CellResult:
    cell: str
    nets: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0

    @property
    def failures(self):
        found = []
        for net in self.nets.values():
            for layer, (count, worst) in sorted(net.over.items()):
                found.append((worst, count))
        return sorted(found, key=lambda item: -item[0].fraction)

    @property
    def worst(self):
        findings = [net.worst for net in self.nets.values() if net.worst is not None]
        return max(findings, key=lambda finding: finding.fraction) if findings else None

    @property
    def passed(self):
        return not self.error and not self.failures

    def lines(self):
        if self.error:
            return [f"FAIL {self.cell}: {self.error}"]
        lines = []
        if self.nets:
            size = max(len(name) for name in self.nets) + 2
            lines.append(f"{self.cell}: {'net':<{size}}{'current':>10}  {'worst':>6}  {'layer':<10} place")
            for net in sorted(self.nets.values(), key=lambda item: item.name):
                origin = "" if net.design else "  (through devices)"
                head = f"{self.cell}: {net.name:<{size}}{net.current_ma:>7.3f} mA"
                if net.worst is None:
                    lines.append(f"{head}  {'-':>6}{origin}")
                    continue
                worst = net.worst
                lines.append(f"{head}  {worst.fraction:>6.3f}  {worst.layer:<10} ({worst.x:.2f}, {worst.y:.2f})"
                             f"{origin}")
        for finding, count in self.failures:
            more = f" (and {count - 1} more on {finding.layer})" if count > 1 else ""
            lines.append(finding.line(self.cell) + more)
        worst = self.worst
        if self.failures:
            lines.append(f"FAIL {self.cell}: {len(self.failures)} net layer{'s' if len(self.failures) > 1 else ''} "
                         f"over the limit, worst {worst.fraction:.3f} of it ({worst.net}, {worst.layer})")
        elif worst is None:
            lines.append(f"PASS {self.cell}: no design current, worst 0.000 of a limit")
        else:
            lines.append(f"PASS {self.cell}: worst {worst.fraction:.3f} of a limit ({worst.net}, {worst.layer} "
                         f"at ({worst.x:.2f}, {worst.y:.2f}))")
        return lines


# ---------------------------------------------------------------- inputs

def design_currents(cell, designs):
    """Design current of every pin net, in mA, through the cell's generator."""
    from ..build import BLOCKS, PRIMITIVES
    module = PRIMITIVES.get(cell) or BLOCKS.get(cell)
    if module is None:
        raise CurrentError(f"no generator for cell '{cell}'")
    if not hasattr(module, "design_currents"):
        raise CurrentError(f"the generator of {cell} gives no design currents (design_currents)")
    try:
        path = Path(designs) / f"{cell}.toml"
        values = module.load(path) if cell in BLOCKS else params.load(path, module.SCHEMA)
        currents = module.design_currents(values)
    except (params.ParamError, ValueError) as error:
        raise CurrentError(str(error)) from None
    return checked_currents(currents, f"design_currents of {cell}")


def checked_currents(currents, where):
    if not isinstance(currents, dict):
        raise CurrentError(f"{where} is not a table of net currents")
    found = {}
    for name, value in currents.items():
        if not isinstance(name, str) or isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise CurrentError(f"{where}: net {name!r} has no current of zero or more mA ({value!r})")
        found[name] = float(value)
    return found


def read_gds(path, cell):
    """The layout of one cell; a file that is not a whole GDS is refused."""
    path = Path(path)
    if not path.is_file():
        raise CurrentError(f"layout {path} does not exist")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CurrentError(f"layout {path} is not a GDS file (no HEADER record at the start)")
    try:
        return connect.read_layout(path, cell)
    except PexError as error:
        raise CurrentError(str(error).split(", in file")[0]) from None


# ---------------------------------------------------------------- devices

@dataclass
class Prepared:
    """Nets, devices and terminal places of one layout, ready for any set of currents."""
    cell: str
    dbu: float
    nets: dict
    devices: list
    terminal_net: dict
    places: dict
    stack: object
    pins: set
    contacts: dict = field(default_factory=dict)


def prepare(gds_path, cell, work_dir, stack=None):
    """Read a layout, run the kit's deck on a labelled copy and claim every terminal."""
    stack = stack or stacks.load()
    work_dir = Path(work_dir)
    shutil.rmtree(work_dir, ignore_errors=True)
    work_dir.mkdir(parents=True)
    layout, top = read_gds(gds_path, cell)
    try:
        connect.flatten_blocks(layout, top)
        drawn = connect.nets(layout, top)
        pins = {name for name, net in drawn.items() if net.labelled}
        annotated = connect.annotate(layout, top, drawn, work_dir / f"{cell}.gds")
        layout, top = connect.read_layout(annotated, cell)
        nets = connect.nets(layout, top)
        schematic = work_dir / f"{cell}.spice"
        schematic.write_text(f"* {cell}.spice  ports only, written by sg13rf.checks.current for the kit's deck\n"
                             f".subckt {cell} {' '.join(sorted(pins))}\n.ends {cell}\n")
        report = lvs.run_deck(annotated, cell, schematic, work_dir / "lvs")
        found = lvs.read_devices(report, cell)
        devices, claims, bulk = extract.claim_terminals(cell, found, nets, extract.Joins(found),
                                                        extract.window_shapes(layout, top))
    except PexError as error:
        raise CurrentError(str(error)) from None

    terminal_net, places = {}, {}
    for net_name, entries in claims.items():
        for index, terminal, layer, place in entries:
            terminal_net[(index, terminal)] = net_name
            places[(index, terminal)] = (layer, place)
    for index, terminal, net_name in bulk:
        terminal_net[(index, terminal)] = net_name
    return Prepared(cell, layout.dbu, nets, devices, terminal_net, places, stack, pins)


def weight(prepared, index, terminal):
    """Share of a device's current at one terminal: Nx, W or w/l, zero for a device that is off."""
    device = prepared.devices[index]
    kind, values = device.kind, device.parameters

    def net(name):
        return prepared.terminal_net.get((index, name))

    if terminal not in MAIN.get(device.kind, ()) + CONTROL.get(device.kind, ()):
        return 0.0
    main = {net(name) for name in MAIN[kind]}
    if len(main) < 2:
        return 0.0
    if kind == "npn13G2":
        return 0.0 if net("B") == net("E") else values["Nx"] * values.get("m", 1.0)
    if kind in MOS:
        # The deck names source and drain by geometry, so a gate on the
        # body's net, not on the source's, marks a device that is off.
        return 0.0 if net("G") == net("B") else values["W"]
    if kind == "rppd":
        return values["w"] / values["l"]
    return 0.0


def device_label(device):
    return f"{device.kind} {device.name}"


def terminal_currents(prepared, currents):
    """Current of every terminal in mA, and the terminals that feed a net without a pin.

    The design current of a pin net divides over the net's terminals by
    weight. A device that carries current into a net without a pin passes
    it on there, where it divides over the remaining terminals.
    """
    cell = prepared.cell
    on_net = defaultdict(list)
    for (index, terminal), net_name in prepared.terminal_net.items():
        if weight(prepared, index, terminal) > 0:
            on_net[net_name].append((index, terminal))
    for name in currents:
        if name not in prepared.pins:
            raise CurrentError(f"{cell}: net {name} has a design current but is no pin of the layout")

    assigned, sources = {}, set()
    for name, value in sorted(currents.items()):
        terminals = on_net.get(name, [])
        if value == 0:
            continue
        if not terminals:
            raise CurrentError(f"{cell}: net {name} has a design current of {value:g} mA but no device "
                               f"terminal that carries current")
        share(prepared, terminals, value, assigned)

    # devices pass their current on into nets without a pin, until it settles
    for _ in range(len(prepared.devices) + 2):
        changed = False
        for index, device in enumerate(prepared.devices):
            ends = [(index, terminal) for terminal in MAIN.get(device.kind, ())
                    if weight(prepared, index, terminal) > 0]
            fed = [key for key in ends if key in assigned and key not in sources]
            if not fed:
                continue
            flow = max(assigned[key] for key in fed)
            for key in ends:
                if key in fed or (key in sources and assigned[key] == flow):
                    continue
                name = prepared.terminal_net[key]
                if name in currents or name in prepared.pins:
                    raise CurrentError(f"{cell}: net {name} needs a design current, because "
                                       f"{device_label(device)} carries {flow:.3g} mA into it at terminal {key[1]}")
                assigned[key] = flow
                sources.add(key)
                rest = [other for other in on_net[name] if other not in sources]
                if not rest:
                    raise CurrentError(f"{cell}: net {name} takes {flow:.3g} mA from {device_label(device)} "
                                       f"and has no other terminal to pass it on")
                share(prepared, rest, sum(assigned[other] for other in on_net[name] if other in sources), assigned)
                changed = True
        if not changed:
            return assigned, sources
    raise CurrentError(f"{cell}: the currents passed on through devices do not settle")


def share(prepared, terminals, value, assigned):
    total = sum(weight(prepared, index, terminal) for index, terminal in terminals)
    for index, terminal in terminals:
        assigned[(index, terminal)] = value * weight(prepared, index, terminal) / total


def contacts_of(prepared, key):
    """Boxes of the contacts on a MOS diffusion terminal, as an array of [left, bottom, right, top]."""
    _, place = prepared.places[key]
    net_name = prepared.terminal_net[key]
    if net_name not in prepared.contacts:
        prepared.contacts[net_name] = box_array(prepared.nets[net_name].shapes["Cont"])
    boxes = prepared.contacts[net_name]
    found = []
    for part in boxes_of(place):
        centre_x, centre_y = (boxes[:, 0] + boxes[:, 2]) / 2, (boxes[:, 1] + boxes[:, 3]) / 2
        found.append(np.nonzero((centre_x > part.left) & (centre_x < part.right)
                                & (centre_y > part.bottom) & (centre_y < part.top))[0])
    return boxes, np.unique(np.concatenate(found)) if found else np.zeros(0, dtype=np.int64)


def sink_place(prepared, key):
    """Conductor and boxes where a terminal's current enters the wiring.

    A MOS diffusion feeds the Metal1 over the span of its contacts, evenly.
    """
    layer, place = prepared.places[key]
    device = prepared.devices[key[0]]
    if layer == "Activ":
        boxes, chosen = contacts_of(prepared, key)
        if not len(chosen):
            raise CurrentError(f"{prepared.cell}: terminal {key[1]} of {device_label(device)} carries current "
                               f"and has no contact")
        left, bottom = boxes[chosen, 0].min(), boxes[chosen, 1].min()
        right, top = boxes[chosen, 2].max(), boxes[chosen, 3].max()
        return "Metal1", [kdb.Box(int(left), int(bottom), int(right), int(top))]
    if layer not in WIDTH_LIMITS:
        raise CurrentError(f"{prepared.cell}: terminal {key[1]} of {device_label(device)} carries current "
                           f"but meets the wiring on {layer}, which the check does not model")
    return layer, boxes_of(place)


def contact_findings(prepared, flows, result_nets):
    """Current per cut of the contacts under every MOS source and drain that carries current.

    Terminals on one diffusion share its contacts.
    """
    groups = defaultdict(list)
    for key, value in flows.items():
        if prepared.devices[key[0]].kind in COUNTED_CONTACTS and value > 0:
            groups[prepared.terminal_net[key]].append(key)
    dbu = prepared.dbu
    for net_name, keys in sorted(groups.items()):
        owner, total = {}, defaultdict(float)
        parent = {}

        def find(item):
            while parent.get(item, item) != item:
                item = parent[item]
            return item

        chosen_sets = []
        for key in keys:
            boxes, chosen = contacts_of(prepared, key)
            chosen_sets.append(chosen)
            for contact in chosen.tolist():
                if contact in owner and find(owner[contact]) != find(key):
                    parent[find(key)] = find(owner[contact])
                owner.setdefault(contact, key)
        members = defaultdict(set)
        for key, chosen in zip(keys, chosen_sets):
            root = find(key)
            total[root] += flows[key]
            members[root].update(chosen.tolist())
        boxes = prepared.contacts[net_name]
        for root, contacts in members.items():
            if not contacts:
                device = prepared.devices[root[0]]
                raise CurrentError(f"{prepared.cell}: terminal {root[1]} of {device_label(device)} on net "
                                   f"{net_name} carries current and has no contact")
            chosen = boxes[sorted(contacts)]
            x = (chosen[:, 0].min() + chosen[:, 2].max()) / 2 * dbu
            y = (chosen[:, 1].min() + chosen[:, 3].max()) / 2 * dbu
            result_nets[net_name].add(Finding(net_name, "Cont", x, y, total[root], float(len(contacts)), True,
                                              CUT_LIMITS["Cont"]))


# ---------------------------------------------------------------- mesh

def refine(values, longest):
    """Sorted coordinates with every interval cut to at most longest."""
    found = []
    for low, high in zip(values, values[1:]):
        pieces = max(1, math.ceil((high - low) / longest - 1e-9))
        found += [low + (high - low) * step // pieces for step in range(pieces)]
    return found + [values[-1]]


def boxes_of(region):
    """The region as boxes; Manhattan shapes only."""
    found = []
    for polygon in region.merged().each():
        if not polygon.is_rectilinear():
            raise CurrentError(f"a polygon at {polygon.bbox()} is not Manhattan, which the check does not model")
        if polygon.is_box():
            found.append(polygon.bbox())
            continue
        for part in polygon.decompose_trapezoids():
            found.append(part.bbox())
    return found


def box_array(region):
    """Bounding boxes of a region's polygons as an array of [left, bottom, right, top]."""
    found = [(box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each())]
    return np.array(found, dtype=np.int64).reshape(-1, 4)


class Grid:
    """Rectilinear cells of one conductor polygon, in database units, one node each."""

    def __init__(self, layer, polygon, marks, longest, first):
        self.layer = layer
        box = self.box = polygon.bbox()
        xs, ys = {box.left, box.right}, {box.bottom, box.top}
        for point in polygon.each_point_hull():
            xs.add(point.x)
            ys.add(point.y)
        for hole in range(polygon.holes()):
            for point in polygon.each_point_hole(hole):
                xs.add(point.x)
                ys.add(point.y)
        if len(marks):
            near = marks[(marks[:, 0] < box.right) & (marks[:, 2] > box.left)
                         & (marks[:, 1] < box.top) & (marks[:, 3] > box.bottom)]
            xs.update(x for x in near[:, [0, 2]].ravel().tolist() if box.left < x < box.right)
            ys.update(y for y in near[:, [1, 3]].ravel().tolist() if box.bottom < y < box.top)
        self.xs = np.array(refine(sorted(xs), longest), dtype=np.int64)
        self.ys = np.array(refine(sorted(ys), longest), dtype=np.int64)
        inside = np.zeros((len(self.ys) - 1, len(self.xs) - 1), dtype=bool)
        for part in boxes_of(kdb.Region(polygon)):
            i0, i1 = np.searchsorted(self.xs, [part.left, part.right])
            j0, j1 = np.searchsorted(self.ys, [part.bottom, part.top])
            inside[j0:j1, i0:i1] = True
        self.node = np.full(inside.shape, -1, dtype=np.int64)
        self.node[inside] = first + np.arange(int(inside.sum()))
        self.count = int(inside.sum())

    def edges(self, sheet_ohm):
        """Conductances between neighbouring cells, with the face each crosses."""
        dx, dy = np.diff(self.xs).astype(float), np.diff(self.ys).astype(float)
        found = []
        # flow along x, across the vertical line at xs[i + 1]
        left, right = self.node[:, :-1], self.node[:, 1:]
        rows, columns = np.nonzero((left >= 0) & (right >= 0))
        conductance = dy[rows] / ((dx[columns] + dx[columns + 1]) / 2) / sheet_ohm
        found.append((left[rows, columns], right[rows, columns], conductance, 0, columns + 1, rows, dy[rows]))
        # flow along y, across the horizontal line at ys[j + 1]
        low, high = self.node[:-1, :], self.node[1:, :]
        rows, columns = np.nonzero((low >= 0) & (high >= 0))
        conductance = dx[columns] / ((dy[rows] + dy[rows + 1]) / 2) / sheet_ohm
        found.append((low[rows, columns], high[rows, columns], conductance, 1, rows + 1, columns, dx[columns]))
        return found

    def cells_over(self, box):
        """Nodes of the cells that a box overlaps, and the overlap areas."""
        left, right = max(box.left, self.box.left), min(box.right, self.box.right)
        bottom, top = max(box.bottom, self.box.bottom), min(box.top, self.box.top)
        if left >= right or bottom >= top:
            return np.zeros(0, dtype=np.int64), np.zeros(0)
        i0 = max(0, int(np.searchsorted(self.xs, left, side="right")) - 1)
        i1 = int(np.searchsorted(self.xs, right, side="left"))
        j0 = max(0, int(np.searchsorted(self.ys, bottom, side="right")) - 1)
        j1 = int(np.searchsorted(self.ys, top, side="left"))
        width = np.minimum(self.xs[i0 + 1:i1 + 1], right) - np.maximum(self.xs[i0:i1], left)
        height = np.minimum(self.ys[j0 + 1:j1 + 1], top) - np.maximum(self.ys[j0:j1], bottom)
        nodes = self.node[j0:j1, i0:i1]
        area = np.outer(height, width).astype(float)
        keep = (nodes >= 0) & (area > 0)
        return nodes[keep], area[keep]

    def cells_at(self, points):
        """Node of the cell under each point (-1 outside), for an array of [x, y]."""
        found = np.full(len(points), -1, dtype=np.int64)
        x, y = points[:, 0], points[:, 1]
        inside = (x > self.box.left) & (x < self.box.right) & (y > self.box.bottom) & (y < self.box.top)
        i = np.searchsorted(self.xs, x[inside], side="right") - 1
        j = np.searchsorted(self.ys, y[inside], side="right") - 1
        found[inside] = self.node[j, i]
        return found


class Layer:
    """Grids of one conductor of a net, found by place."""

    TILE = 20000

    def __init__(self):
        self.grids = []
        self.tiles = defaultdict(list)

    def add(self, grid):
        self.grids.append(grid)
        box = grid.box
        for tx in range(box.left // self.TILE, box.right // self.TILE + 1):
            for ty in range(box.bottom // self.TILE, box.top // self.TILE + 1):
                self.tiles[(tx, ty)].append(grid)

    def cells_over(self, box):
        seen, nodes, areas = set(), [], []
        for tx in range(box.left // self.TILE, box.right // self.TILE + 1):
            for ty in range(box.bottom // self.TILE, box.top // self.TILE + 1):
                for grid in self.tiles.get((tx, ty), []):
                    if id(grid) in seen:
                        continue
                    seen.add(id(grid))
                    found = grid.cells_over(box)
                    nodes.append(found[0])
                    areas.append(found[1])
        if not nodes:
            return np.zeros(0, dtype=np.int64), np.zeros(0)
        return np.concatenate(nodes), np.concatenate(areas)

    def cells_at(self, points):
        found = np.full(len(points), -1, dtype=np.int64)
        for grid in self.grids:
            hit = grid.cells_at(points)
            found = np.where(hit >= 0, hit, found)
        return found


def via_arrays(cuts, dbu):
    """Cut arrays as (outline box, cut boxes), grouped as the own extraction groups them."""
    found = []
    for outline, inside in cut_groups(cuts, dbu):
        boxes = box_array(inside)
        if len(boxes):
            found.append((outline.bbox(), boxes))
    return found


# ---------------------------------------------------------------- solving

def solve(count, first, second, conductance, injection, fixed):
    """Node voltages with the fixed nodes at zero and the injections (mA) at the others.

    A part of the wiring that no pin reaches floats; its injections must
    balance, and its node of the largest injection is held at zero.
    """
    joined = sparse.coo_matrix((np.ones(len(first)), (first, second)), shape=(count, count))
    _, groups = csgraph.connected_components(joined, directed=False)
    held = np.zeros(count, dtype=bool)
    held[list(fixed)] = True
    for group in np.unique(groups):
        members = np.nonzero(groups == group)[0]
        if held[members].any():
            continue
        inflow = injection[members]
        if not np.any(inflow):
            held[members] = True
            continue
        if abs(inflow.sum()) > 1e-9 * np.abs(inflow).sum():
            raise CurrentError(f"{abs(inflow.sum()):.3g} mA enters a part of the wiring that no pin reaches")
        held[members[np.argmax(np.abs(inflow))]] = True

    free = np.nonzero(~held)[0]
    voltage = np.zeros(count)
    if not len(free):
        return voltage
    position = np.full(count, -1)
    position[free] = np.arange(len(free))
    rows = np.concatenate([first, second, first, second])
    columns = np.concatenate([first, second, second, first])
    values = np.concatenate([conductance, conductance, -conductance, -conductance])
    keep = (position[rows] >= 0) & (position[columns] >= 0)
    matrix = sparse.csc_matrix((values[keep], (position[rows[keep]], position[columns[keep]])),
                               shape=(len(free), len(free)))
    voltage[free] = linalg.spsolve(matrix, injection[free])
    if not np.all(np.isfinite(voltage)):
        raise CurrentError("the wiring network cannot be solved")
    return voltage


# ---------------------------------------------------------------- one net

def net_findings(prepared, name, sinks, result, longest=CELL_UM):
    """Solve the wiring of one net and add its densities and via currents to result.

    sinks holds (metal, boxes, mA) of every terminal, positive for current
    that leaves the wiring there; a pin net's current enters at its pins,
    which are held at zero volts.
    """
    net = prepared.nets[name]
    stack, dbu = prepared.stack, prepared.dbu
    cell = prepared.cell
    arrays, marks = {}, defaultdict(list)
    for cut, (bottom, top) in connect.CUTS.items():
        if net.shapes[cut].is_empty():
            continue
        arrays[cut] = via_arrays(net.shapes[cut], dbu)
        for outline, _ in arrays[cut]:
            marks[bottom].append(outline)
            marks[top].append(outline)
    # the labels of the nets without a pin were only added for the deck
    pins = [(metal, box) for metal, region in net.labels for box in boxes_of(region)] if name in prepared.pins else []
    for metal, box in pins:
        marks[metal].append(box)
    for metal, boxes, _ in sinks:
        marks[metal] += boxes

    layers, edges, count = {}, [], 0
    for metal in connect.METALS:
        if net.shapes[metal].is_empty():
            continue
        layers[metal] = Layer()
        sheet = stack.conductors[metal].sheet_ohm
        marked = np.array([(box.left, box.bottom, box.right, box.top) for box in marks[metal]],
                          dtype=np.int64).reshape(-1, 4)
        for polygon in net.shapes[metal].merged().each():
            grid = Grid(metal, polygon, marked, int(round(longest / dbu)), count)
            count += grid.count
            layers[metal].add(grid)
            for first, second, conductance, axis, line, across, length in grid.edges(sheet):
                edges.append((first, second, conductance, (grid, axis, line, across, length)))

    # one conductance for every cut, between the cells under its centre
    via_first, via_second, via_conductance, via_array = [], [], [], []
    array_keys = []
    for cut, found in arrays.items():
        bottom, top = connect.CUTS[cut]
        via = stack.vias[cut]
        boxes = np.concatenate([cut_boxes for _, cut_boxes in found])
        numbers = np.concatenate([np.full(len(cut_boxes), len(array_keys) + number)
                                  for number, (_, cut_boxes) in enumerate(found)])
        array_keys += [(cut, number) for number in range(len(found))]
        centres = np.stack([(boxes[:, 0] + boxes[:, 2]) / 2, (boxes[:, 1] + boxes[:, 3]) / 2], axis=1)
        lower = layers[bottom].cells_at(centres) if bottom in layers else np.full(len(boxes), -1)
        upper = layers[top].cells_at(centres) if top in layers else np.full(len(boxes), -1)
        missing = np.nonzero((lower < 0) | (upper < 0))[0]
        if len(missing):
            x, y = centres[missing[0]] * dbu
            raise CurrentError(f"{cell}: net {name} has a {cut} cut at ({x:.2f}, {y:.2f}) without "
                               f"{bottom} and {top} on both sides")
        area = (boxes[:, 2] - boxes[:, 0]) * (boxes[:, 3] - boxes[:, 1]) * dbu * dbu
        via_first.append(lower)
        via_second.append(upper)
        via_conductance.append(area / (via.cut_ohm * via.area_um2))
        via_array.append(numbers)

    injection = np.zeros(count)
    for metal, boxes, value in sinks:
        nodes, areas = [], []
        for box in boxes:
            found = layers[metal].cells_over(box) if metal in layers else (np.zeros(0, dtype=np.int64), np.zeros(0))
            nodes.append(found[0])
            areas.append(found[1])
        nodes, areas = np.concatenate(nodes), np.concatenate(areas)
        if not areas.sum() > 0:
            raise CurrentError(f"{cell}: net {name} has a terminal place on {metal} that lies on none of "
                               f"its {metal}")
        np.add.at(injection, nodes, -value * areas / areas.sum())
    fixed = set()
    for metal, box in pins:
        if metal in layers:
            fixed.update(layers[metal].cells_over(box)[0].tolist())
    if name in prepared.pins and not fixed:
        raise CurrentError(f"{cell}: the pin of net {name} lies on none of its metal")

    empty = [np.zeros(0, dtype=np.int64)]
    first = np.concatenate([item[0] for item in edges] + via_first + empty)
    second = np.concatenate([item[1] for item in edges] + via_second + empty)
    conductance = np.concatenate([item[2] for item in edges] + via_conductance + [np.zeros(0)])
    try:
        voltage = solve(count, first, second, conductance, injection, fixed)
    except CurrentError as error:
        raise CurrentError(f"{cell}: net {name}: {error}") from None
    flow = conductance * (voltage[first] - voltage[second])

    # densities along every line across the flow, in runs of one direction
    start = 0
    for first_nodes, _, _, (grid, axis, line, across, length) in edges:
        size = len(first_nodes)
        chord_findings(name, grid, axis, line, across, length, flow[start:start + size], dbu, result)
        start += size

    if via_array:
        totals = np.bincount(np.concatenate(via_array), weights=flow[start:], minlength=len(array_keys))
        for (cut, number), value in zip(array_keys, totals):
            outline, cut_boxes = arrays[cut][number]
            centre = outline.center()
            result.add(Finding(name, cut, centre.x * dbu, centre.y * dbu, abs(float(value)), float(len(cut_boxes)),
                               True, CUT_LIMITS[cut]))


def chord_findings(name, grid, axis, line, across, length, flow, dbu, result):
    if not len(flow):
        return
    order = np.lexsort((across, line))
    line, across, length, flow = line[order], across[order], length[order], flow[order]
    sign = np.sign(flow)
    breaks = np.ones(len(flow), dtype=bool)
    breaks[1:] = (line[1:] != line[:-1]) | (across[1:] != across[:-1] + 1) | (sign[1:] != sign[:-1])
    starts = np.nonzero(breaks)[0]
    current = np.abs(np.add.reduceat(flow, starts))
    width = np.add.reduceat(length, starts)
    density = current / width
    worst = int(np.argmax(density))
    limit = WIDTH_LIMITS[grid.layer]
    over = np.nonzero(density > limit * (1 + TOLERANCE))[0]
    for index in sorted(set(over.tolist()) | {worst}):
        begin = starts[index]
        end = starts[index + 1] - 1 if index + 1 < len(starts) else len(flow) - 1
        if axis == 0:
            x = grid.xs[line[begin]]
            y = (grid.ys[across[begin]] + grid.ys[across[end] + 1]) / 2
        else:
            y = grid.ys[line[begin]]
            x = (grid.xs[across[begin]] + grid.xs[across[end] + 1]) / 2
        result.add(Finding(name, grid.layer, x * dbu, y * dbu, float(current[index]), float(width[index] * dbu),
                           False, limit))


# ---------------------------------------------------------------- one cell

def evaluate(prepared, currents, longest=CELL_UM):
    """Densities of every net that carries current, for one set of design currents."""
    currents = checked_currents(currents, f"{prepared.cell} currents")
    flows, sources = terminal_currents(prepared, currents)
    result = CellResult(prepared.cell)
    by_net = defaultdict(list)
    for key, value in flows.items():
        by_net[prepared.terminal_net[key]].append((key, value))
    for name in sorted(set(by_net) | {name for name, value in currents.items() if value > 0}):
        terminals = by_net.get(name, [])
        design = name in currents
        total = currents[name] if design else sum(value for key, value in terminals if key in sources)
        result.nets[name] = NetResult(name, total, design)
    contact_findings(prepared, flows, result.nets)
    for name, terminals in sorted(by_net.items()):
        sinks = [(*sink_place(prepared, key), -value if key in sources else value)
                 for key, value in terminals if value > 0]
        net_findings(prepared, name, sinks, result.nets[name], longest)
    return result


# ---------------------------------------------------------------- blocks

def instance_pins(layout, top):
    """Pin boxes of every instance of a block, keyed by (instance cell, pin), in the top cell's units."""
    found = {}
    for instance in top.each_inst():
        child = instance.cell
        for metal in connect.METALS:
            pin_index = layout.find_layer(*tech.layer(f"{metal}.pin"))
            text_index = layout.find_layer(*tech.layer(f"{metal}.text"))
            if pin_index is None or text_index is None:
                continue
            boxes = [shape.bbox() for shape in child.shapes(pin_index).each() if not shape.is_text()]
            for shape in child.shapes(text_index).each():
                if not shape.is_text():
                    continue
                point = kdb.Point(shape.text.x, shape.text.y)
                for box in boxes:
                    if box.contains(point):
                        found.setdefault((child.name, shape.text.string), []).append(
                            (metal, box.transformed(instance.cplx_trans)))
                        break
    return found


def check_block(cell, module, values, gds, stack=None):
    """The block's own wiring between the pins of its instances, each pin at its instance's current.

    Every instance is checked alone, so here each net's current enters and
    leaves at the instance pins that the block joins, signed so that each
    internal net balances. A port's label takes the rest.
    """
    stack = stack or stacks.load()
    layout, top = read_gds(gds, cell)
    pins = instance_pins(layout, top)
    connect.flatten_blocks(layout, top)
    nets = connect.nets(layout, top)
    labelled = {name for name, net in nets.items() if net.labelled}
    prepared = Prepared(cell, layout.dbu, nets, [], {}, {}, stack, labelled)
    result = CellResult(cell)
    for net_name, flows in sorted(module.pin_currents(values).items()):
        if net_name not in nets or not nets[net_name].labelled:
            raise CurrentError(f"{cell}: net {net_name} has a design current but no label in the layout")
        sinks = []
        for child, pin, value in flows:
            places = pins.get((child, pin))
            if not places:
                raise CurrentError(f"{cell}: net {net_name} takes {value:g} mA at pin {pin} of {child}, "
                                   "which the layout does not hold")
            metal, box = places[0]
            sinks.append((metal, [box], value))
        total = max(sum(value for _, _, value in sinks if value > 0), -sum(value for _, _, value in sinks if value < 0))
        result.nets[net_name] = NetResult(net_name, total, True)
        net_findings(prepared, net_name, [sink for sink in sinks if sink[2] != 0], result.nets[net_name])
    return result


def check_cell(cell, designs="designs", build="build", work=None):
    """Design currents of a built cell against the limits; a cell without any skips the deck."""
    from ..build import BLOCKS
    start = time.monotonic()
    result = CellResult(cell)
    if cell in BLOCKS:
        try:
            module = BLOCKS[cell]
            values = module.load(Path(designs) / f"{cell}.toml")
            result = check_block(cell, module, values, Path(build) / "gds" / f"{cell}.gds")
        except (CurrentError, PexError, tech.TechError, params.ParamError) as error:
            result = CellResult(cell, error=str(error))
        except Exception as error:
            result = CellResult(cell, error=f"the check stopped: {type(error).__name__}: {error}")
        result.seconds = time.monotonic() - start
        return result
    try:
        currents = design_currents(cell, designs)
        gds = Path(build) / "gds" / f"{cell}.gds"
        if any(value > 0 for value in currents.values()):
            prepared = prepare(gds, cell, Path(work or Path(build) / "current") / cell)
            result = evaluate(prepared, currents)
        else:
            layout, top = read_gds(gds, cell)
            drawn = connect.nets(layout, top)
            for name in currents:
                if name not in drawn or not drawn[name].labelled:
                    raise CurrentError(f"{cell}: net {name} has a design current but is no pin of the layout")
    except (CurrentError, PexError, tech.TechError) as error:
        result = CellResult(cell, error=str(error))
    except Exception as error:
        result = CellResult(cell, error=f"the check stopped: {type(error).__name__}: {error}")
    result.seconds = time.monotonic() - start
    return result


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13rf.checks.current",
                                     description="fail a cell whose design currents exceed the density limits")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--designs", default="designs")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=1, help="cells checked at once")
    args = parser.parse_args(argv)
    tasks = [(cell, args.designs, args.build) for cell in args.cells]
    if args.jobs > 1 and len(tasks) > 1:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            results = pool.map(check_cell, *zip(*tasks))
            results = list(results)
    else:
        results = [check_cell(*task) for task in tasks]
    failed = 0
    for result in results:
        for line in result.lines():
            print(line)
        print(f"{result.cell}: checked in {result.seconds:.1f} s")
        failed += not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
