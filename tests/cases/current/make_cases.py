# ----------------------------------------------------------------------
# make_cases.py  current-density check cases on kit rppd devices
# ----------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from sg13rf import devices, draw, tech
from sg13rf.primitives.guard_ring import draw_ring

CELL = "current_cases"
DEVICE = "rppd"
SETTINGS = {"w": "6u", "l": "2u", "b": "0"}
SLOT = 12.0
PAD = 5.0
WIRE_LENGTH = 10.0
PIN_LENGTH = 0.5
RING_WIDTH = 0.8
RING_GAP = 1.0

LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# Test wires: a width at which the limit current is a few mA. The check
# applies the per-width limits at every width, so the narrow top-metal wires
# need no DRC-clean width here.
WIRES = {"Metal1": 0.5, "Metal2": 0.5, "Metal3": 0.5, "Metal4": 0.5, "Metal5": 0.5,
         "TopMetal1": 0.2, "TopMetal2": 0.2}

# The via case joins Metal2 to Metal3 through a 2 x 2 array, or the same
# array one cut short.
VIA_CUTS = 4
VIA_WIRE = 2.0
CENTRE_WIDTH = 1.0

# The bridge of the series case is a net of its own without a pin.
SERIES_WIDTH = 0.5


@dataclass
class Case:
    net: str
    returns: list
    info: dict = field(default_factory=dict)


@dataclass
class Cases:
    path: Path
    cell: str
    cases: dict


# ---------------------------------------------------------------- drawing

def cut_rules(cut):
    if cut == "TopVia1":
        return tech.rule("TV1.a"), tech.rule("TV1.b"), max(tech.rule("TV1.c"), tech.rule("TV1.d"))
    if cut == "TopVia2":
        return tech.rule("TV2.a"), tech.rule("TV2.b"), max(tech.rule("TV2.c"), tech.rule("TV2.d"))
    size, space = draw.cut_rules(cut)
    return size, space, draw.enclosure(cut)


def fill(cell, cut, box):
    """As many cuts as fit in box inside the enclosure; returns the count."""
    size, space, margin = cut_rules(cut)
    inner = box.grow(-margin)
    count_x = int((inner.width - size) // (size + space)) + 1
    count_y = int((inner.height - size) // (size + space)) + 1
    for i in range(count_x):
        for j in range(count_y):
            x, y = inner.x0 + i * (size + space), inner.y0 + j * (size + space)
            draw.rect(cell, cut, draw.Box(x, y, x + size, y + size))
    return count_x * count_y


def stack(cell, box, top):
    """Pads from Metal1 up to top over box, joined by full cut arrays."""
    for level in LEVELS[:LEVELS.index(top) + 1]:
        draw.rect(cell, level, box)
    for cut in CUTS[:LEVELS.index(top)]:
        fill(cell, cut, box)


class Slot:
    """One rppd with its top head as the return pin and a pad under its bottom head."""

    def __init__(self, cell, device, x, returned):
        self.x = x
        draw.place(cell, device.cell, (x - device.body.x0, -device.body.y0))
        bottom, self.top = (head.moved(x - device.body.x0, -device.body.y0) for head in device.heads)
        self.pad = draw.Box(bottom.x0, bottom.y1 - PAD, bottom.x1, bottom.y1)
        draw.rect(cell, "Metal1", self.pad)
        if returned:
            draw.pin(cell, "Metal1", self.top, returned)


class Device:
    def __init__(self, path):
        self.cell = gdstk.read_gds(str(path)).top_level()[0]
        layer, datatype = tech.layer("PolyRes.drawing")
        points = [point for polygon in self.cell.get_polygons(layer=layer, datatype=datatype)
                  for point in polygon.points]
        (x0, y0), (x1, y1) = gdstk.Polygon(points).bounding_box()
        self.body = draw.Box(x0, y0, x1, y1)
        layer, datatype = tech.layer("Metal1.pin")
        heads = []
        for polygon in self.cell.get_polygons(layer=layer, datatype=datatype):
            (a, b), (c, d) = polygon.bounding_box()
            heads.append(draw.Box(a, b, c, d))
        self.heads = sorted(heads, key=lambda box: box.y0)


def wire_case(cell, slot, layer, width, net):
    """A straight wire on layer from the pad down to its pin; it carries the whole current."""
    if layer != "Metal1":
        stack(cell, slot.pad, layer)
    middle = tech.snap(slot.pad.center[0])
    top = slot.pad.y0
    wire = draw.Box(middle - width / 2, top - WIRE_LENGTH, middle + width / 2, top)
    draw.rect(cell, layer, wire)
    draw.pin(cell, layer, draw.Box(wire.x0, wire.y0, wire.x1, wire.y0 + PIN_LENGTH), net)
    return {"layer": layer, "width": width, "wire": wire}


def via_case(cell, slot, net, short):
    """Metal2 pad to a Metal3 square through a 2 x 2 Via2 array, or one cut less.

    The Metal3 wire to the pin is wide enough that only the cuts can fail.
    """
    stack(cell, slot.pad, "Metal2")
    size, space, margin = cut_rules("Via2")
    middle_x, middle_y = (tech.snap(value) for value in slot.pad.center)
    span = 2 * size + space
    side = max(VIA_WIRE, span + 2 * margin)
    square = draw.Box(middle_x - side / 2, middle_y - side / 2, middle_x + side / 2, middle_y + side / 2)
    draw.rect(cell, "Metal3", square)
    first_x, first_y = middle_x - span / 2, middle_y - span / 2
    count = 0
    for i in range(2):
        for j in range(2):
            if short and (i, j) == (1, 1):
                continue
            x, y = first_x + i * (size + space), first_y + j * (size + space)
            draw.rect(cell, "Via2", draw.Box(x, y, x + size, y + size))
            count += 1
    wire = draw.Box(middle_x - VIA_WIRE / 2, slot.pad.y0 - WIRE_LENGTH, middle_x + VIA_WIRE / 2, square.y0)
    draw.rect(cell, "Metal3", wire)
    draw.pin(cell, "Metal3", draw.Box(wire.x0, wire.y0, wire.x1, wire.y0 + PIN_LENGTH), net)
    return {"cuts": count, "square": square}


def centre_case(cell, left, right, net):
    """A Metal2 wire between two pads, fed by its pin at the middle."""
    stack(cell, left.pad, "Metal2")
    stack(cell, right.pad, "Metal2")
    y = tech.snap(left.pad.y0 + CENTRE_WIDTH / 2)
    wire = draw.Box(left.pad.x1, y - CENTRE_WIDTH / 2, right.pad.x0, y + CENTRE_WIDTH / 2)
    draw.rect(cell, "Metal2", wire)
    middle = tech.snap(wire.center[0])
    draw.pin(cell, "Metal2", draw.Box(middle - CENTRE_WIDTH / 2, wire.y0, middle + CENTRE_WIDTH / 2, wire.y1), net)
    return {"width": CENTRE_WIDTH, "wire": wire}


def series_case(cell, first, second):
    """Two resistors in series through a Metal1 bridge between their top heads, which has no pin."""
    bridge = []
    for slot in (first, second):
        middle = tech.snap(slot.top.center[0])
        bridge.append(draw.rect(cell, "Metal1", draw.Box(middle - SERIES_WIDTH / 2, slot.top.y0,
                                                         middle + SERIES_WIDTH / 2, slot.top.y1 + 2.0)))
    bar = draw.rect(cell, "Metal1", draw.Box(bridge[0].x0, bridge[0].y1 - SERIES_WIDTH, bridge[1].x1, bridge[0].y1))
    for slot, net in ((first, "S_IN"), (second, "S_OUT")):
        draw.pin(cell, "Metal1", draw.Box(slot.pad.x0, slot.pad.y0, slot.pad.x1, slot.pad.y0 + PIN_LENGTH), net)
    return {"width": SERIES_WIDTH, "bar": bar}


# ---------------------------------------------------------------- cases

def write_cases(folder, device_path):
    """Write current_cases.gds into folder; return its path and the cases."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    device = Device(device_path)
    cell = gdstk.Cell(CELL)
    cases = {}
    slot = 0

    def next_slot(returned):
        nonlocal slot
        placed = Slot(cell, device, slot * SLOT, returned)
        slot += 1
        return placed

    for layer, width in WIRES.items():
        net = f"W_{layer.upper()}"
        info = wire_case(cell, next_slot(f"R_{layer.upper()}"), layer, width, net)
        cases[layer] = Case(net, [f"R_{layer.upper()}"], info)
    info = wire_case(cell, next_slot("R_SECOND"), "Metal3", WIRES["Metal3"], "W_SECOND")
    cases["second"] = Case("W_SECOND", ["R_SECOND"], info)
    cases["via_enough"] = Case("VIA_ENOUGH", ["R_ENOUGH"],
                               via_case(cell, next_slot("R_ENOUGH"), "VIA_ENOUGH", False))
    cases["via_short"] = Case("VIA_SHORT", ["R_SHORT"],
                              via_case(cell, next_slot("R_SHORT"), "VIA_SHORT", True))
    left, right = next_slot("R_LEFT"), next_slot("R_RIGHT")
    cases["centre"] = Case("CENTRE", ["R_LEFT", "R_RIGHT"], centre_case(cell, left, right, "CENTRE"))

    first, second = next_slot(None), next_slot(None)
    cases["series"] = Case("S_IN", ["S_OUT"], series_case(cell, first, second))

    # a wire and its pin without any device
    lone = draw.Box(slot * SLOT, -10, slot * SLOT + 1, 0)
    draw.rect(cell, "Metal2", lone)
    draw.pin(cell, "Metal2", draw.Box(lone.x0, lone.y0, lone.x1, lone.y0 + 1), "LONE")
    cases["lone"] = Case("LONE", [], {"wire": lone})

    # substrate ring, which gives the rppd bulk terminals their net
    outer = draw_ring(cell, draw.bounding_box(cell).grow(RING_GAP), RING_WIDTH)
    draw.pin(cell, "Metal1", draw.Box(outer.x0, outer.y1 - RING_WIDTH, outer.x1, outer.y1), "VSS")

    library = gdstk.Library("written by tests/cases/current/make_cases.py", unit=1e-6, precision=1e-9)
    library.add(cell, device.cell)
    path = folder / f"{CELL}.gds"
    library.write_gds(str(path))
    return Cases(path, CELL, cases)


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="write the current-density check cases into a folder")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    found = write_cases(args.folder, devices.fetch_one(DEVICE, SETTINGS))
    print(found.path)
    for name, case in found.cases.items():
        print(f"{name:12} {case.net:12} {' '.join(case.returns)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
