# ----------------------------------------------------------------------
# make_cases.py  hand-check layouts of the own extraction
# ----------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from sg13rf import draw
from sg13rf.primitives import guard_ring, hbt

WIRE_LENGTH = 100.0
TAP = 0.1

# guard ring of the single npn13G2 cases, as the pair draws it
RING_GAP = 0.6
RING_WIDTH = 0.8


@dataclass
class Case:
    net: str
    taps: dict = field(default_factory=dict)
    info: dict = field(default_factory=dict)


def across(layer, x, y, width):
    """A tap of TAP length across a horizontal wire, from x on."""
    return (layer, (x, y - width / 2, x + TAP, y + width / 2))


def straight(cell, name, layer, y, width, length=WIRE_LENGTH):
    """A horizontal wire with a tap at each end; the squares lie between the taps."""
    draw.rect(cell, layer, draw.Box(0, y - width / 2, length, y + width / 2))
    draw.pin(cell, layer, draw.Box(0, y - width / 2, TAP, y + width / 2), name)
    return Case(name, {"near": [across(layer, 0, y, width)], "far": [across(layer, length - TAP, y, width)]},
                {"layer": layer, "width": width, "length": length - 2 * TAP})


def via_array(cell, name, y, size=3.0):
    box = draw.Box(0, y, size, y + size)
    draw.rect(cell, "Metal1", box)
    draw.rect(cell, "Metal2", box)
    count = draw.cut_array(cell, "Via1", box.grow(-draw.enclosure("Via1")))
    draw.pin(cell, "Metal2", draw.Box(0, y, TAP, y + size), name)
    plate = (0, y, size, y + size)
    return Case(name, {"top": [("Metal2", plate)], "bottom": [("Metal1", plate)]}, {"cuts": count, "size": size})


def centre_fed(cell, name, y, width=1.0, length=WIRE_LENGTH):
    """One wire with a feed at its centre and taps at both ends."""
    draw.rect(cell, "Metal3", draw.Box(0, y - width / 2, length, y + width / 2))
    draw.pin(cell, "Metal3", draw.Box(0, y - width / 2, TAP, y + width / 2), name)
    ends = [across("Metal3", 0, y, width), across("Metal3", length - TAP, y, width)]
    return Case(name, {"feed": [across("Metal3", (length - TAP) / 2, y, width)], "ends": ends},
                {"width": width, "length": length})


def branches(cell, name, y, order):
    """A Metal2 trunk with two branches of unequal length, drawn in the given order."""
    trunk = draw.Box(0, y - 0.5, 20, y + 0.5)
    shapes = {"short": draw.Box(9.5, y, 10.5, y + 8), "long": draw.Box(14.5, y, 15.5, y + 16)}
    draw.rect(cell, "Metal2", trunk)
    for branch in order:
        draw.rect(cell, "Metal2", shapes[branch])
    draw.pin(cell, "Metal2", draw.Box(0, y - 0.5, TAP, y + 0.5), name)
    taps = {"feed": [("Metal2", (0, y - 0.5, TAP, y + 0.5))],
            "short": [("Metal2", (9.5, y + 8 - TAP, 10.5, y + 8))],
            "long": [("Metal2", (14.5, y + 16 - TAP, 15.5, y + 16))]}
    return Case(name, {key: taps[key] for key in ["feed", *order]}, {"order": order})


def plate(cell, name, y, size=50.0):
    draw.rect(cell, "Metal1", draw.Box(0, y, size, y + size))
    draw.pin(cell, "Metal1", draw.Box(0, y, 1, y + 1), name)
    return Case(name, info={"size": size})


def write_cases(folder):
    """Write pex_cases.gds and pex_plate.gds into folder; return their paths and cases."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = gdstk.Cell("pex_cases")
    cases = {
        "metal3_wire": straight(cell, "M3WIRE", "Metal3", 0, 1.0),
        "metal1_wire": straight(cell, "M1WIRE", "Metal1", 10, 0.5),
        "via_array": via_array(cell, "VIAS", 20),
        "end_fed": straight(cell, "ENDFED", "Metal3", 30, 1.0),
        "centre_fed": centre_fed(cell, "CTRFED", 40),
        "branches_short_first": branches(cell, "BRANCHA", 50, ["short", "long"]),
        "branches_long_first": branches(cell, "BRANCHB", 80, ["long", "short"]),
    }
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = folder / "pex_cases.gds"
    library.write_gds(str(path))

    plate_cell = gdstk.Cell("pex_plate")
    plate_case = plate(plate_cell, "PLATE", 0)
    draw.pin(plate_cell, "Metal1", draw.Box(200, 0, 201, 1), "VSS")
    plate_library = gdstk.Library(unit=1e-6, precision=1e-9)
    plate_library.add(plate_cell)
    plate_path = folder / "pex_plate.gds"
    plate_library.write_gds(str(plate_path))
    return path, cases, plate_path, plate_case


def write_npn(folder, nx):
    """One npn13G2 of Nx windows in a guard ring, pins on its own pads; returns the cell name.

    The layout goes to folder/gds and a schematic with the ports only to
    folder/spice, where the own extraction looks for them.
    """
    folder = Path(folder)
    name = f"pex_npn_nx{nx}"
    device = hbt.load(nx)
    cell = gdstk.Cell(name)
    draw.place(cell, device.cell, (0, 0))
    draw.pin(cell, "Metal1", device.collector, "C")
    draw.pin(cell, "Metal1", device.base, "B")
    draw.pin(cell, "Metal2", device.emitter, "E")
    outer = guard_ring.draw_ring(cell, device.activ.grow(RING_GAP), RING_WIDTH)
    draw.pin(cell, "Metal1", draw.Box(outer.x0 + RING_WIDTH, outer.y1 - RING_WIDTH, outer.x1 - RING_WIDTH, outer.y1),
             "VSS")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    for sub in ("gds", "spice"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    library.write_gds(str(folder / "gds" / f"{name}.gds"))
    (folder / "spice" / f"{name}.spice").write_text(
        f"* {name}.spice  written by tests/cases/pex/make_cases.py\n"
        f".subckt {name} C B E VSS\nXQ1 C B E VSS npn13G2 Nx={nx}\n.ends {name}\n")
    return name
