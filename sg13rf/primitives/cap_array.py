# ----------------------------------------------------------------------
# cap_array.py  cap_cmim unit array joined into row groups
# ----------------------------------------------------------------------

import math

import gdstk

from .. import draw, params, tech
from ..netlist import Subckt
from ..params import on_step
from .common import Built, load_device, um
from .guard_ring import draw_ring

DEVICE = "cmim"
MODEL = "cap_cmim"


class LayoutError(ValueError):
    pass


# ---------------------------------------------------------------- parameters

def unit_side(value):
    """From MIM.a up to the side of a square of MIM.g."""
    low, high = tech.rule("Mim.a"), math.sqrt(tech.rule("Mim.g"))
    if not low - 1e-9 <= value <= high + 1e-9:
        return f"must lie from {low:g} (MIM.a) to {high:g} (square root of MIM.g), not {value}"
    return on_step(value)


def top_metal_space(value):
    """Plate notches and shield gaps, both on TopMetal1."""
    low = tech.rule("TM1.b")
    if not low - 1e-9 <= value <= 10.0:
        return f"must lie from {low:g} (TM1.b) to 10, not {value}"
    return on_step(value)


def strap_width(value):
    low = max(tech.rule("TM1.a"), tech.rule("TV2.a") + 2 * tech.rule("TV2.c"))
    if not low - 1e-9 <= value <= 20.0:
        return f"must lie from {low:g} (TM1.a, TV2.a and TV2.c) to 20, not {value}"
    return on_step(value)


def bus_width(value):
    low = max(tech.rule("TM2.a"), tech.rule("TV2.a") + 2 * tech.rule("TV2.d"))
    if not low - 1e-9 <= value <= 10.0:
        return f"must lie from {low:g} (TM2.a, TV2.a and TV2.d) to 10, not {value}"
    return on_step(value)


SCHEMA = {
    "cell":            (str, None),
    "unit_width_um":   (float, unit_side),
    "unit_length_um":  (float, unit_side),
    "rows":            (int, params.between(1, 32)),
    "columns":         (int, params.between(1, 32)),
    "groups":          (int, params.between(1, 8)),
    "unit_space_um":   (float, top_metal_space),
    "shield_space_um": (float, top_metal_space),
    "strap_width_um":  (float, strap_width),
    "bus_width_um":    (float, bus_width),
    "ring_width_um":   (float, params.between(0.3, 5.0)),
    "ring_gap_um":     (float, params.between(0.3, 5.0)),
}


# ---------------------------------------------------------------- grouping

def row_groups(rows, groups):
    """Group of every row, from the bottom, numbered from 1.

    Rows are dealt out in mirrored blocks (1 2 2 1 1 2 ...), so with an
    even number of rows per group all groups share one centroid.
    """
    if rows % groups:
        raise LayoutError(f"{groups} groups do not divide {rows} rows into whole rows")
    order = []
    for block in range(rows // groups):
        numbers = list(range(1, groups + 1))
        order += numbers if block % 2 == 0 else numbers[::-1]
    return order


def centroid(placements, group):
    found = [placement["center"] for placement in placements if placement["group"] == group]
    if not found:
        raise LayoutError(f"no unit belongs to group {group}")
    return (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))


def ports(groups):
    names = []
    for group in range(1, groups + 1):
        names += [f"T{group}", f"B{group}"]
    return names + ["VSS"]


def units(values):
    """Every unit as (row, column, group), row by row from the bottom."""
    order = row_groups(values["rows"], values["groups"])
    return [(row, column, group) for row, group in enumerate(order) for column in range(values["columns"])]


def netlist(values):
    subckt = Subckt(values["cell"], ports(values["groups"]))
    size = {"w": um(values["unit_width_um"]), "l": um(values["unit_length_um"])}
    for row, column, group in units(values):
        subckt.add(f"Xunit_{row}_{column}", [f"T{group}", f"B{group}"], MODEL, **size)
    return subckt


def design_currents(values):
    """Capacitors, shields and ring carry no DC current."""
    return {}


def device_settings(values):
    return {"w": um(values["unit_width_um"]), "l": um(values["unit_length_um"])}


# ---------------------------------------------------------------- drawing helpers

def cut_array(cell, layer_name, box, size, space):
    """Square cuts of one size, centred in box; at least one must fit."""
    if box.width < size - 1e-9 or box.height < size - 1e-9:
        raise LayoutError(f"no {layer_name} fits in {box}")
    pitch = size + space
    count_x = int(math.floor((box.width - size) / pitch + 1e-9)) + 1
    count_y = int(math.floor((box.height - size) / pitch + 1e-9)) + 1
    x_start = tech.snap(box.center[0] - ((count_x - 1) * pitch + size) / 2)
    y_start = tech.snap(box.center[1] - ((count_y - 1) * pitch + size) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x, y = x_start + i * pitch, y_start + j * pitch
            draw.rect(cell, layer_name, draw.Box(x, y, x + size, y + size))
    return count_x * count_y


def top_via(cell, box):
    """TopVia2 array joining a TopMetal1 strap to a TopMetal2 bus."""
    margin = max(tech.rule("TV2.c"), tech.rule("TV2.d"))
    return cut_array(cell, "TopVia2", box.grow(-margin), tech.rule("TV2.a"), tech.rule("TV2.b"))


def plate_box(cell, layer_name):
    layer, datatype = tech.layer(layer_name)
    polygons = cell.get_polygons(layer=layer, datatype=datatype)
    if not polygons:
        raise LayoutError(f"the {DEVICE} PCell drew nothing on {layer_name}")
    (x0, y0), (x1, y1) = gdstk.Polygon([point for polygon in polygons for point in polygon.points]).bounding_box()
    return draw.Box(x0, y0, x1, y1)


# ---------------------------------------------------------------- layout

def lane_index(group, groups):
    """Side and place of a group's buses; groups g and G + 1 - g mirror."""
    half = (groups + 1) // 2
    return (1, group - 1) if group <= half else (-1, groups - group)


def build(values):
    name = values["cell"]
    order = row_groups(values["rows"], values["groups"])
    groups = values["groups"]
    width, length = values["unit_width_um"], values["unit_length_um"]
    strap, bus = values["strap_width_um"], values["bus_width_um"]

    unit = load_device(DEVICE, device_settings(values))
    mim = plate_box(unit.cell, "MIM.drawing")
    top_plate = plate_box(unit.cell, "TopMetal1.drawing")
    inset_x, inset_y = top_plate.x0 - mim.x0, top_plate.y0 - mim.y0
    if strap > top_plate.height + 1e-9:
        raise LayoutError(f"strap_width_um {strap} is wider than the top plate of {top_plate.height:g} um")

    # a grounded TopMetal1 line runs between every two rows and outside the
    # outer ones, so that every row sees the same neighbours
    shield, shield_space = tech.rule("TM1.a"), values["shield_space_um"]
    row_space = tech.snap_up(2 * shield_space + shield - 2 * inset_y)
    enclosure = tech.rule("Mim.c")
    if row_space - 2 * enclosure < tech.rule("Mn.f") - 1e-9:
        raise LayoutError("the rows leave no Metal5 space (M5.f) between bottom plates")
    if values["unit_space_um"] + 2 * inset_x < tech.rule("TM1.b") - 1e-9:
        raise LayoutError("the top plates of a row leave a notch under TM1.b")
    pitch_x = tech.snap(width + values["unit_space_um"])
    pitch_y = tech.snap(length + row_space)
    cell = gdstk.Cell(name)
    placements = []

    # units, each placed with its MIM corner on the pitch grid
    for row, column, group in units(values):
        x, y = column * pitch_x, row * pitch_y
        draw.place(cell, unit.cell, (x - mim.x0, y - mim.y0))
        placements.append({"row": row, "column": column, "group": group,
                           "mim": draw.Box(x, y, x + width, y + length),
                           "center": (x + width / 2, y + length / 2)})

    array = draw.Box(0, 0, (values["columns"] - 1) * pitch_x + width, (values["rows"] - 1) * pitch_y + length)
    bottom_plates = array.grow(enclosure)

    # buses: the top bus on TopMetal2 over the bottom bus on Metal4, half
    # of the groups at each side, so that no row crosses another group
    bus_space = tech.rule("TM2.b")
    lanes = {}
    for group in range(1, groups + 1):
        side, place = lane_index(group, groups)
        step = place * (bus + bus_space)
        if side > 0:
            x0 = tech.snap(bottom_plates.x1 + bus_space + step)
        else:
            x0 = tech.snap(bottom_plates.x0 - bus_space - bus - step)
        lanes[group] = (x0, x0 + bus)
    span = (bottom_plates.y0, bottom_plates.y1)
    tops = {group: draw.rect(cell, "TopMetal2", draw.Box(lane[0], span[0], lane[1], span[1]))
            for group, lane in lanes.items()}
    bottoms = {group: draw.rect(cell, "Metal4", draw.Box(lane[0], span[0], lane[1], span[1]))
               for group, lane in lanes.items()}
    outer_left = min([bottom_plates.x0] + [lane[0] for lane in lanes.values()])
    outer_right = max([bottom_plates.x1] + [lane[1] for lane in lanes.values()])

    # rows: one Metal5 plate, one TopMetal1 strap over the tops, both
    # running out to the buses of the row's group
    for row, group in enumerate(order):
        y = row * pitch_y
        middle = tech.snap(y + length / 2)
        band = (tech.snap(middle - strap / 2), tech.snap(middle + strap / 2))
        lane = lanes[group]
        draw.rect(cell, "Metal5", draw.Box(bottom_plates.x0, y - enclosure, bottom_plates.x1, y + length + enclosure))
        if lane_index(group, groups)[0] > 0:
            reach = (bottom_plates.x1, lane[1])
            strap_box = draw.Box(inset_x, band[0], lane[1], band[1])
        else:
            reach = (lane[0], bottom_plates.x0)
            strap_box = draw.Box(lane[0], band[0], array.x1 - inset_x, band[1])
        draw.rect(cell, "Metal5", draw.Box(reach[0], band[0], reach[1], band[1]))
        draw.via_stack(cell, draw.Box(lane[0], band[0], lane[1], band[1]), "Metal4", "Metal5")
        draw.rect(cell, "TopMetal1", strap_box)
        top_via(cell, draw.Box(lane[0], band[0], lane[1], band[1]))

    # shields, dropped to Metal1 at both ends, a wide-metal space beyond the buses
    pad = shield
    gap = tech.rule("Mn.f")
    ends = (tech.snap(outer_left - gap - pad), tech.snap(outer_right + gap))
    shields = []
    for index in range(values["rows"] + 1):
        y1 = tech.snap(index * pitch_y + inset_y - shield_space)
        band = (y1 - shield, y1)
        shields.append(draw.rect(cell, "TopMetal1", draw.Box(ends[0], band[0], ends[1] + pad, band[1])))
        for x0 in ends:
            box = draw.Box(x0, band[0], x0 + pad, band[1])
            draw.via_stack(cell, box, "Metal1", "Metal5")
            cut_array(cell, "TopVia1", box.grow(-max(tech.rule("TV1.c"), tech.rule("TV1.d"))),
                      tech.rule("TV1.a"), tech.rule("TV1.b"))

    # substrate ring, touching the Metal1 pads of the shields
    ring_gap = values["ring_gap_um"]
    region = draw.Box(ends[0], shields[0].y0 - ring_gap, ends[1] + pad, shields[-1].y1 + ring_gap)
    ring_width = values["ring_width_um"]
    outer = draw_ring(cell, region, ring_width)

    # pins: tops at the upper ends, bottoms at the lower ends
    for group in range(1, groups + 1):
        head = tops[group]
        draw.pin(cell, "TopMetal2", draw.Box(head.x0, head.y1 - bus, head.x1, head.y1), f"T{group}")
        foot = bottoms[group]
        draw.pin(cell, "Metal4", draw.Box(foot.x0, foot.y0, foot.x1, foot.y0 + bus), f"B{group}")
    draw.pin(cell, "Metal1", draw.Box(outer.x0 + ring_width, outer.y1 - ring_width,
                                      outer.x1 - ring_width, outer.y1), "VSS")

    info = {"placements": placements, "order": order, "array": array, "ring": outer,
            "pitch": (pitch_x, pitch_y), "outline": outer,
            "mim_area_um2": len(placements) * width * length, "shields": shields,
            "top_buses": tops, "bottom_buses": bottoms}
    return Built(cell, netlist(values), info=info)
