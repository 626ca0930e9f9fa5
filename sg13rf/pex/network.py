# ----------------------------------------------------------------------
# network.py  resistor network of one net
# ----------------------------------------------------------------------

import math
from collections import defaultdict
from dataclasses import dataclass

import klayout.db as kdb
import klayout.pex as kpex

from .errors import PexError

# Below this an element is a short. Two named nodes are never merged, so a
# short between them is written at this value.
SHORT_OHM = 1e-4


@dataclass(frozen=True)
class Port:
    layer: str
    shape: object
    node: str


@dataclass(frozen=True)
class Resistor:
    a: str
    b: str
    ohm: float
    layer: str


# Cuts of one layer closer than this (um) form one array, with one port on
# each conductor over the array's outline and the conductance of all its cuts.
# The metal under an array is then one node. With one port for every cut, the
# pair's emitter wiring came out 4.5 % higher, and the netlists of the larger
# cells grew past what ngspice runs in the time that CI allows.
ARRAY_GAP_UM = 0.5

# Share of a node's total conductance under which a mesh element is left out.
# A coarse mesh also gives a few small negative elements, which are left out
# below NEGATIVE_SHARE and stop the extraction above it.
PRUNE = 1e-4
NEGATIVE_SHARE = 0.01

# Least ratio of shortest edge to circumradius in the refined triangle mesh
# (min_b of the tesselation extractor), where 1.0 asks for angles of at least
# 30 degrees.
MESH_MIN_B = 1.0


# ---------------------------------------------------------------- extraction

def extract(net_name, geometry, ports, stack, dbu, notes=None):
    """Resistors of one net between its named port nodes.

    geometry maps conductor and via names of the stack to regions, and every
    port is a Port whose shape is a convex polygon inside its conductor.
    Ports with one node name are the same node. Each conductor polygon is
    meshed by klayout.pex's tesselation extractor with its ports and via
    arrays as polygon ports, and each via array is one resistor.
    """
    for name in geometry:
        if name not in stack.conductors and name not in stack.vias:
            raise PexError(f"net {net_name}: no conductor or via {name} in the interconnect stack")
    if not ports:
        raise PexError(f"net {net_name} has no node")
    for port in ports:
        if not isinstance(port.shape, kdb.Polygon):
            raise PexError(f"net {net_name}: port {port.node} on {port.layer} is not a polygon")
        if port.layer not in stack.conductors:
            raise PexError(f"net {net_name}: port {port.node} lies on {port.layer}, which is no conductor")

    notes = [] if notes is None else notes
    landing = defaultdict(list)
    for port in ports:
        landing[port.layer].append((port.shape, port.node))

    # via arrays, each a resistor with a port on either conductor
    elements = []
    for name, via in stack.vias.items():
        cuts = geometry.get(name)
        if cuts is None or cuts.is_empty():
            continue
        for index, (pieces, conductance) in enumerate(via_arrays(cuts, via, dbu)):
            bottom, top = ("via", name, index, "bottom"), ("via", name, index, "top")
            elements.append((bottom, top, 1.0 / conductance, name))
            for piece in pieces:
                landing[via.bottom].append((piece, bottom))
                landing[via.top].append((piece, top))

    # mesh of every conductor polygon
    counter = [0]
    touched = set()
    for layer, conductor in stack.conductors.items():
        region = geometry.get(layer)
        if region is None or region.is_empty() or not landing.get(layer):
            continue
        for polygon in region.merged().each():
            local = []
            shape = kdb.Region(polygon)
            for port_shape, node in landing[layer]:
                inside = kdb.Region(port_shape) & shape
                if inside.is_empty():
                    continue
                touched.add((layer, node))
                local.append((inside, node))
            local, shorts = join_overlaps(local)
            elements += [(first, second, 0.0, layer) for first, second in shorts]
            elements += mesh(polygon, local, conductor.sheet_ohm, layer, dbu, net_name, counter, notes)

    # ports that touch no wiring
    for layer, entries in landing.items():
        for _, node in entries:
            if (layer, node) not in touched:
                label = node if isinstance(node, str) else f"{node[1]} array"
                raise PexError(f"net {net_name}: port nodes ['{label}'] do not touch the net's wiring on {layer}")
    return reduce(elements, net_name)


def convex_pieces(region):
    """The merged region as convex polygons, which the extractor takes as ports."""
    pieces = []
    for polygon in region.merged().each():
        if polygon.is_box():
            pieces.append(polygon)
        else:
            pieces.extend(kdb.Polygon(part) for part in polygon.decompose_convex())
    return pieces


def cut_groups(cuts, dbu):
    """Each array outline with its cuts; cuts closer than ARRAY_GAP_UM are one array."""
    half = int(round(ARRAY_GAP_UM / 2 / dbu))
    merged = cuts.merged()
    for outline in merged.sized(half).sized(-half).merged().each():
        yield outline, merged & kdb.Region(outline)


def via_arrays(cuts, via, dbu):
    """Cut arrays as (convex pieces of the array outline, conductance of its cuts)."""
    found = []
    for outline, inside in cut_groups(cuts, dbu):
        area = sum(cut.area() for cut in inside.each()) * dbu * dbu
        if area <= 0:
            continue
        found.append((convex_pieces(kdb.Region(outline)), area / (via.cut_ohm * via.area_um2)))
    return found


def join_overlaps(local):
    """Ports that overlap on one polygon become one port, and their nodes are shorted.

    Cut arrays stacked over each other meet their metal at one place, and
    the metal between them is only its thickness.
    """
    parent = list(range(len(local)))

    def find(item):
        while parent[item] != item:
            item = parent[item]
        return item

    for first in range(len(local)):
        for second in range(first + 1, len(local)):
            if find(first) != find(second) and not (local[first][0] & local[second][0]).is_empty():
                parent[find(second)] = find(first)
    groups = defaultdict(list)
    for index in range(len(local)):
        groups[find(index)].append(index)
    joined, shorts = [], []
    for members in groups.values():
        nodes = sorted({local[index][1] for index in members}, key=sort_key)
        region = kdb.Region()
        for index in members:
            region += local[index][0]
        for other in nodes[1:]:
            shorts.append((nodes[0], other))
        joined += [(piece, nodes[0]) for piece in convex_pieces(region)]
    return joined, shorts


def mesh(polygon, local, sheet_ohm, layer, dbu, net_name, counter, notes):
    """Resistors of one conductor polygon between its port nodes.

    The tesselation extractor reduces its triangle mesh to a resistor between
    every pair of ports. A pair whose conductance is under PRUNE of the
    smaller total at its two ends is left out.
    """
    nodes = sorted({node for _, node in local}, key=sort_key)
    if len(nodes) < 2:
        return []

    # mesh, or square counting where it fails
    shapes = [shape for shape, _ in local]
    try:
        network = kpex.RExtractor.tesselation_extractor(dbu, MESH_MIN_B, 0.0, False).extract(polygon, [], shapes)
    except RuntimeError:
        # KLayout's triangulation stops on some long port shapes and prints an
        # ERROR line of its own. Square counting then serves for this polygon.
        network = kpex.RExtractor.square_counting_extractor(dbu).extract(polygon, [], shapes)
        notes.append(f"net {net_name}: {layer} polygon at {polygon.bbox().to_dtype(dbu)} um by square counting, "
                     f"because KLayout's triangulation of it failed")
    try:
        return prune(named_elements(network, local, sheet_ohm, layer, net_name, counter))
    except PexError as error:
        first = error

    # A long strip with ports along it can come out of the coarse mesh with a
    # large negative element. The mesh is refined to triangles about the
    # strip's width, and square counting serves if that fails too.
    box = polygon.bbox()
    area = float(min(box.width(), box.height())) ** 2 / 2
    try:
        network = kpex.RExtractor.tesselation_extractor(dbu, MESH_MIN_B, area, False).extract(polygon, [], shapes)
        elements = prune(named_elements(network, local, sheet_ohm, layer, net_name, counter))
        notes.append(f"net {net_name}: {layer} polygon at {box.to_dtype(dbu)} um on a refined mesh ({first})")
        return elements
    except (RuntimeError, PexError):
        pass
    network = kpex.RExtractor.square_counting_extractor(dbu).extract(polygon, [], shapes)
    try:
        elements = prune(named_elements(network, local, sheet_ohm, layer, net_name, counter))
    except PexError as error:
        raise PexError(f"net {net_name}: {error} in the polygon at {polygon.bbox()}") from None
    notes.append(f"net {net_name}: {layer} polygon at {box.to_dtype(dbu)} um by square counting ({first})")
    return elements


def named_elements(network, local, sheet_ohm, layer, net_name, counter):
    """Elements of a polygon's network in ohm, with port and inner node names."""
    names = {}
    for node in network.each_node():
        if node.type() == kpex.RNodeType.PolygonPort:
            names[node.object_id()] = local[node.port_index()][1]
        else:
            counter[0] += 1
            names[node.object_id()] = (net_name, counter[0])
    found = []
    for element in network.each_element():
        ohm = element.resistance() * sheet_ohm
        found.append((names[element.a().object_id()], names[element.b().object_id()], ohm, layer))
    return found


def prune(elements):
    total = defaultdict(float)
    for a, b, ohm, _ in elements:
        if a != b and math.isfinite(ohm) and ohm != 0:
            total[a] += abs(1 / ohm)
            total[b] += abs(1 / ohm)
    kept = []
    for a, b, ohm, layer in elements:
        if a == b or not math.isfinite(ohm):
            continue
        share = abs(1 / ohm) / min(total[a], total[b]) if ohm else 1.0
        if ohm < 0:
            if share >= NEGATIVE_SHARE:
                raise PexError(f"the {layer} mesh gives a negative resistor of {ohm:.4g} ohm between {a} and {b}, "
                               f"{100 * share:.2g} % of their conductance")
            continue
        if share >= PRUNE:
            kept.append((a, b, ohm, layer))
    return kept


# ---------------------------------------------------------------- reduction

def reduce(elements, net_name):
    """Join shorts and the parallel and series elements of one layer, then name the inner nodes."""
    elements = contract_shorts(elements)
    changed = True
    while changed:
        changed = False

        # parallel elements
        merged = defaultdict(float)
        for a, b, ohm, layer in elements:
            if a == b or not math.isfinite(ohm):
                continue
            key = (a, b, layer) if sort_key(a) <= sort_key(b) else (b, a, layer)
            merged[key] += 1.0 / (ohm if ohm < 0 or ohm >= SHORT_OHM else SHORT_OHM)
        if len(merged) != len(elements):
            changed = True
        elements = [(a, b, 1.0 / conductance, layer) for (a, b, layer), conductance in merged.items()
                    if conductance != 0]

        # dead ends and series pairs at inner nodes
        touching = defaultdict(list)
        for index, (a, b, _, _) in enumerate(elements):
            touching[a].append(index)
            touching[b].append(index)
        dropped = set()
        for node, indices in touching.items():
            if not isinstance(node, tuple):
                continue
            live = [i for i in indices if i not in dropped]
            if len(live) == 1:
                dropped.add(live[0])
                changed = True
            elif len(live) == 2:
                first, second = (elements[i] for i in live)
                if first[3] != second[3]:
                    continue
                far_first = first[1] if first[0] == node else first[0]
                far_second = second[1] if second[0] == node else second[0]
                if far_first in (node,) or far_second in (node,) or far_first == far_second:
                    continue
                if any(i in dropped for i in live):
                    continue
                dropped.update(live)
                elements.append((far_first, far_second, first[2] + second[2], first[3]))
                touching[far_first].append(len(elements) - 1)
                touching[far_second].append(len(elements) - 1)
                changed = True
        elements = [element for index, element in enumerate(elements) if index not in dropped]

    # inner node names in order
    ordered = sorted(elements, key=lambda element: (sort_key(element[0]), sort_key(element[1]), element[3]))
    inner = {}
    for a, b, _, _ in ordered:
        for node in (a, b):
            if isinstance(node, tuple) and node not in inner:
                inner[node] = f"{net_name}__{len(inner) + 1}"
    return [Resistor(inner.get(a, a), inner.get(b, b), ohm if ohm < 0 or ohm >= SHORT_OHM else SHORT_OHM, layer)
            for a, b, ohm, layer in ordered]


def contract_shorts(elements):
    """Merge inner nodes into their neighbours through elements under SHORT_OHM."""
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for a, b, ohm, _ in elements:
        if ohm < 0 or ohm >= SHORT_OHM:
            continue
        root_a, root_b = find(a), find(b)
        if root_a == root_b:
            continue
        if isinstance(root_a, tuple):
            parent[root_a] = root_b
        elif isinstance(root_b, tuple):
            parent[root_b] = root_a
    return [(find(a), find(b), ohm, layer) for a, b, ohm, layer in elements]


def sort_key(node):
    return (1, str(node)) if isinstance(node, tuple) else (0, node)
