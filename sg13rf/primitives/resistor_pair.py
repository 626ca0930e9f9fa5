# ----------------------------------------------------------------------
# resistor_pair.py  interdigitated rppd pair with dummy segments
# ----------------------------------------------------------------------

import json
import math
from functools import lru_cache

import gdstk

from .. import draw, params, tech
from ..density import check_cuts, check_width
from ..netlist import Subckt
from ..params import on_step, rule_between
from .common import Built, boxes, count_cuts, load_device, region_box, um
from .guard_ring import draw_ring

PORTS = ["A1", "A2", "B1", "B2", "VSS"]
DEVICE = "rppd"
JOINS = ("parallel", "series")
ARRANGEMENTS = ("interdigitated", "mirrored")


class LayoutError(ValueError):
    pass


# ---------------------------------------------------------------- parameters

def ratio_pair(value):
    if len(value) != 2:
        return f"must hold two segment counts [A, B], not {value!r}"
    for count in value:
        if not isinstance(count, int) or isinstance(count, bool) or not 1 <= count <= 16:
            return f"must hold two whole numbers from 1 to 16, not {value!r}"
    return None


def join_name(value):
    return None if value in JOINS else f"must be one of {', '.join(JOINS)}, not {value!r}"


def arrangement_name(value):
    return None if value in ARRANGEMENTS else f"must be one of {', '.join(ARRANGEMENTS)}, not {value!r}"


SCHEMA = {
    "cell":              (str, None),
    "ratio":             (list, ratio_pair),
    "segments_per_unit": (int, params.between(1, 32)),
    "join":              (str, join_name),
    "arrangement":       (str, arrangement_name),
    "segment_width_um":  (float, params.all_of(rule_between("Rppd.a", 20.0), on_step)),
    "segment_length_um": (float, params.all_of(rule_between("Rppd.e", 50.0), on_step)),
    "segment_space_um":  (float, params.between(0.2, 5.0)),
    "dummies_per_end":   (int, params.between(1, 4)),
    "pad_length_um":     (float, params.between(0.5, 5.0)),
    "track_width_um":    (float, params.between(0.5, 5.0)),
    "ring_width_um":     (float, params.between(0.3, 5.0)),
    "ring_gap_um":       (float, params.between(0.3, 5.0)),
    "current_ma":        (float, params.between(0.001, 20.0)),
}


def segment_settings(values):
    """Straight PCell, so LVS reads the drawn length."""
    return {"w": um(values["segment_width_um"]), "l": um(values["segment_length_um"]), "b": "0"}


@lru_cache(maxsize=None)
def current_limit():
    """The PCell's Imax per um of width (rppd ipspec, A/m), in mA/um."""
    path = tech.klayout_dir() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        value = json.loads(path.read_text())["techParams"]["rppdG2_ipspec"]
        return float(value) * 1e-3
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LayoutError(f"no rppd current limit in {path}: {error!r}") from None


# ---------------------------------------------------------------- arrangement

def segment_counts(values):
    first, second = values["ratio"]
    return first * values["segments_per_unit"], second * values["segments_per_unit"]


def spread(count_a, count_b):
    """count_a A and count_b B, each kind as evenly spaced as it goes."""
    total = count_a + count_b
    step = total / count_a
    marks = [index * step + (step - 1) / 2 for index in range(count_a)]
    order = ["B"] * total
    for mark in marks:
        order[int(mark)] = "A"
    return order


def palindrome(count_a, count_b):
    """A group that reads the same both ways, the odd kind in the middle."""
    middle = ["A"] if count_a % 2 else ["B"] if count_b % 2 else []
    half_a, half_b = count_a // 2, count_b // 2
    if half_a == 0 or half_b == 0:
        half = ["A"] * half_a + ["B"] * half_b
    else:
        half = spread(half_a, half_b)
    return half + middle + half[::-1]


def order(count_a, count_b):
    """Common-centroid row of A and B segments (ABBA ABBA for 1:1)."""
    if count_a < 1 or count_b < 1:
        raise LayoutError(f"each resistor needs a segment, not A {count_a} and B {count_b}")
    if count_a % 2 and count_b % 2:
        raise LayoutError(f"A has {count_a} and B {count_b} segments, both odd, so no row puts "
                          "their centroids together; make one of ratio x segments_per_unit even")
    groups = math.gcd(count_a, count_b)
    unit_a, unit_b = count_a // groups, count_b // groups
    if unit_a % 2 and unit_b % 2:
        # groups is even here: a group and its mirror share one centre
        group = spread(unit_a, unit_b)
        return (group + group[::-1]) * (groups // 2)
    return palindrome(unit_a, unit_b) * groups


def arrangement(values):
    """Row of segments. Mirrored puts A on the left and B on the right with dummies between them."""
    dummies = ["D"] * values["dummies_per_end"]
    if values["arrangement"] == "mirrored":
        count_a, count_b = segment_counts(values)
        if count_a != count_b:
            raise LayoutError(f"a mirrored pair needs equal resistors, not ratio {values['ratio']}")
        return dummies + ["A"] * count_a + dummies + ["B"] * count_b + dummies
    return dummies + order(*segment_counts(values)) + dummies


def centroid(placements, role):
    found = [placement["center"] for placement in placements if placement["role"] == role]
    if not found:
        raise LayoutError(f"no segment has role {role}")
    return (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))


# ---------------------------------------------------------------- circuit

def chains(row, join, mirrored=False):
    """Nets at the bottom and top head of every A and B segment, by column.

    In a mirrored row the chain of B starts at the right end, so B is the
    mirror image of A.
    """
    ends = {}
    for role in "AB":
        columns = [column for column, name in enumerate(row) if name == role]
        if mirrored and role == "B":
            columns.reverse()
        first, last = f"{role}1", f"{role}2"
        for step, column in enumerate(columns):
            if join == "parallel":
                ends[column] = (first, last)
                continue
            low = first if step == 0 else f"{role}_{step}"
            high = last if step == len(columns) - 1 else f"{role}_{step + 1}"
            ends[column] = (low, high) if step % 2 == 0 else (high, low)
    return ends


def netlist(values, row=None):
    """Segments in row order; the row is worked out from values when not given."""
    if row is None:
        row = arrangement(values)
    subckt = Subckt(values["cell"], PORTS)
    size = {"w": um(values["segment_width_um"]), "l": um(values["segment_length_um"]), "b": 0, "m": 1}
    ends = chains(row, values["join"], values["arrangement"] == "mirrored")
    numbers = {"A": 0, "B": 0, "D": 0}
    for column, role in enumerate(row):
        numbers[role] += 1
        bottom, top = ends.get(column, ("VSS", "VSS"))
        subckt.add(f"XR{role}{numbers[role]}", [bottom, top, "VSS"], DEVICE, **size)
    return subckt


def design_currents(values):
    """Each resistor carries current_ma from its first pin to its second."""
    return {pin: values["current_ma"] for pin in ("A1", "A2", "B1", "B2")}


def segment_current(values, role):
    """Current of one segment of resistor A or B, in mA."""
    count = dict(zip("AB", segment_counts(values)))[role]
    return values["current_ma"] / (count if values["join"] == "parallel" else 1)


def check_current(values):
    count_a, count_b = segment_counts(values)
    width = values["segment_width_um"]
    limit = current_limit()
    for role, count in (("A", count_a), ("B", count_b)):
        share = values["current_ma"] / (count if values["join"] == "parallel" else 1)
        if share > limit * width + 1e-12:
            raise LayoutError(f"{share:.3g} mA in a {width:g} um segment of {role} is over the kit's "
                              f"rppd limit of {limit:g} mA/um")


# ---------------------------------------------------------------- floor plan

class Segment:
    """The rppd PCell and its shapes, with the body's lower-left corner at the origin."""

    def __init__(self, values):
        device = load_device(DEVICE, segment_settings(values))
        self.cell = device.cell
        self.body = region_box(self.cell, "PolyRes.drawing")
        heads = device.pins["Metal1"]
        if len(heads) != 2:
            raise LayoutError(f"the rppd PCell has {len(heads)} Metal1 pins, not 2")
        self.bottom, self.top = heads

    def min_space(self):
        """Body space at which neighbouring PCells keep every layer's own space."""
        needs = []
        for layer_name, rule in (("SalBlock.drawing", "Sal.b"), ("pSD.drawing", "pSD.b"),
                                 ("EXTBlock.drawing", "EXTB.b"), ("GatPoly.drawing", "Gat.b"),
                                 ("Metal1.drawing", "M1.e")):
            found = boxes(self.cell, layer_name)
            overhang = max(self.body.x0 - min(box.x0 for box in found),
                           max(box.x1 for box in found) - self.body.x1)
            needs.append(tech.rule(rule) + 2 * overhang)
        return tech.snap_up(max(needs + [tech.rule("Mn.e") - 2 * (self.bottom.x0 - self.body.x0)]))


def levels(tracks, first):
    """Track rows by greedy interval colouring; at a tie the first resistor's net goes nearer."""
    space = tech.rule("Mn.e")
    taken = []
    for track in sorted(tracks, key=lambda t: (t["x0"], t["net"][0] != first, t["net"])):
        level = 0
        while any(other["level"] == level and track["x0"] < other["x1"] + space
                  and other["x0"] < track["x1"] + space for other in taken):
            level += 1
        track["level"] = level
        taken.append(track)
    return tracks


# ---------------------------------------------------------------- layout

def build(values):
    name = values["cell"]
    row = arrangement(values)
    check_current(values)
    segment = Segment(values)
    space, least = values["segment_space_um"], segment.min_space()
    if space < least - 1e-9:
        raise LayoutError(f"segment_space_um {space:g} is under {least:g} um, the space at which "
                          "the PCells keep the SalBlock, pSD, EXTBlock and metal rules")
    gap = values["ring_gap_um"]
    need = max(tech.rule("EXTB.c") + tech.rule("pSD.c1"), tech.rule("Sal.d"))
    if gap < need - 1e-9:
        raise LayoutError(f"ring_gap_um {gap:g} is under {need:g} um, the space that keeps the ring "
                          "clear of the PCells (EXTB.c, Sal.d)")
    width = segment.body.width
    pitch = tech.snap(width + space)
    pad = values["pad_length_um"]
    track = values["track_width_um"]
    track_space = tech.rule("Mn.e")

    cell = gdstk.Cell(name)
    placements = []
    counts = {"A": 0, "B": 0, "D": 0}
    mirrored = values["arrangement"] == "mirrored"
    ends = chains(row, values["join"], mirrored)
    sides = {"bottom": {}, "top": {}}

    # segments, pads and Via1
    for column, role in enumerate(row):
        x = column * pitch
        draw.place(cell, segment.cell, (x - segment.body.x0, -segment.body.y0))
        counts[role] += 1
        body = segment.body.moved(x - segment.body.x0, -segment.body.y0)
        placements.append({"role": role, "dummy": role == "D", "column": column,
                           "center": body.center, "body": body})
        bottom = segment.bottom.moved(x - segment.body.x0, -segment.body.y0)
        top = segment.top.moved(x - segment.body.x0, -segment.body.y0)
        if role == "D":
            continue
        low = draw.rect(cell, "Metal1", draw.Box(bottom.x0, bottom.y0 - pad, bottom.x1, bottom.y1))
        high = draw.rect(cell, "Metal1", draw.Box(top.x0, top.y0, top.x1, top.y1 + pad))
        share = segment_current(values, role)
        what = f"a segment of {role} (current_ma {values['current_ma']:g}, join {values['join']})"
        check_width("Metal1", share, low.width, "segment_width_um", what)
        for box in (draw.Box(low.x0, low.y0, low.x1, bottom.y0), draw.Box(high.x0, top.y1, high.x1, high.y1)):
            count = draw.cut_array(cell, "Via1", box.grow(-draw.enclosure("Via1")))
            check_cuts("Via1", share, count, "segment_width_um and pad_length_um", what)
        for side, net, head in (("bottom", ends[column][0], low), ("top", ends[column][1], high)):
            entry = sides[side].setdefault(net, {"net": net, "x0": head.x0, "x1": head.x1, "heads": [],
                                                 "role": role})
            entry["x0"], entry["x1"] = min(entry["x0"], head.x0), max(entry["x1"], head.x1)
            entry["heads"].append(head)

    # tracks, B nearer at the bottom and A nearer at the top
    if values["join"] == "parallel" and not mirrored:
        # equal spans, so the two resistors see the same tracks
        for side in sides.values():
            left = min(entry["x0"] for entry in side.values())
            right = max(entry["x1"] for entry in side.values())
            for entry in side.values():
                entry["x0"], entry["x1"] = left, right
    pad_bottom = segment.bottom.y0 - segment.body.y0 - pad
    pad_top = segment.top.y1 - segment.body.y0 + pad
    tracks = []
    for side, first in (("bottom", "B"), ("top", "A")):
        for entry in levels(list(sides[side].values()), first):
            step = entry["level"] * (track + track_space)
            if side == "bottom":
                band = (pad_bottom - step - track, pad_bottom - step)
            else:
                band = (pad_top + step, pad_top + step + track)
            box = draw.via_stack(cell, draw.Box(entry["x0"], band[0], entry["x1"], band[1]), "Metal3", "Metal4")
            # the whole resistor current runs along a track to its pin or next segment
            what = f"the track of {entry['net']} (current_ma {values['current_ma']:g})"
            check_width("Metal4", values["current_ma"], box.height, "track_width_um", what)
            check_cuts("Via3", values["current_ma"], count_cuts("Via3", box), "track_width_um", what)
            share = segment_current(values, entry["role"])
            for head in entry["heads"]:
                riser = draw.rect(cell, "Metal2", draw.Box(head.x0, min(head.y0, box.y0),
                                                           head.x1, max(head.y1, box.y1)))
                what = f"a riser of {entry['role']} (current_ma {values['current_ma']:g}, join {values['join']})"
                check_width("Metal2", share, riser.width, "segment_width_um", what)
                count = draw.cut_array(cell, "Via2", draw.Box(riser.x0, box.y0, riser.x1, box.y1)
                                       .grow(-draw.enclosure("Via2")))
                check_cuts("Via2", share, count, "segment_width_um and track_width_um", what)
            tracks.append({"net": entry["net"], "side": side, "level": entry["level"], "box": box,
                           "columns": len(entry["heads"])})

    # ring around segments and tracks
    extent = draw.bounding_box(cell)
    region = extent.grow(gap)
    ring_width = values["ring_width_um"]
    outer = draw_ring(cell, region, ring_width)

    # dummy heads tied to the ring on Metal1
    dummies = values["dummies_per_end"]
    overlap = ring_width / 2
    for column, edge in ((dummies - 1, region.x0 - overlap), (len(row) - dummies, region.x1 + overlap)):
        x = column * pitch - segment.body.x0
        for head in (segment.bottom, segment.top):
            placed = head.moved(x, -segment.body.y0)
            draw.rect(cell, "Metal1", draw.Box(min(edge, placed.x0), placed.y0, max(edge, placed.x1), placed.y1))

    # The middle dummies of a mirrored row reach the ring straight down and
    # up on Metal1, under the tracks, which lie on Metal3 and Metal4.
    if mirrored:
        first = dummies + segment_counts(values)[0]
        for column in range(first, first + dummies):
            x = column * pitch - segment.body.x0
            for head, edge in ((segment.bottom, region.y0 - overlap), (segment.top, region.y1 + overlap)):
                placed = head.moved(x, -segment.body.y0)
                draw.rect(cell, "Metal1", draw.Box(placed.x0, min(edge, placed.y0), placed.x1, max(edge, placed.y1)))

    # pins
    draw.pin(cell, "Metal1", draw.Box(outer.x0 + ring_width, outer.y1 - ring_width,
                                      outer.x1 - ring_width, outer.y1), "VSS")
    for entry in tracks:
        if entry["net"] not in PORTS:
            continue
        box = entry["box"]
        middle = tech.snap(box.center[0])
        half = min(box.width, box.height) / 2
        draw.pin(cell, "Metal4", draw.Box(middle - half, box.y0, middle + half, box.y1), entry["net"])

    info = {"placements": placements, "row": "".join(row), "counts": counts, "pitch": pitch,
            "tracks": tracks, "ring": outer, "region": region, "segment": segment,
            "outline": outer}
    return Built(cell, netlist(values, row), info=info)
