# ----------------------------------------------------------------------
# guard_ring.py  closed ptap substrate ring
# ----------------------------------------------------------------------

import gdstk

from .. import draw, params, tech
from ..netlist import Subckt
from .common import Built

SCHEMA = {
    "cell":             (str, None),
    "region_width_um":  (float, params.at_least(1.0)),
    "region_height_um": (float, params.at_least(1.0)),
    "ring_width_um":    (float, params.between(0.3, 5.0)),
}


def design_currents(values):
    """The ring carries no DC current."""
    return {}


def draw_ring(cell, region, width):
    """Ring of Activ, pSD, contacts and Metal1 just outside region; returns its outer box."""
    outer = draw.Box(tech.snap(region.x0 - width), tech.snap(region.y0 - width),
                     tech.snap(region.x1 + width), tech.snap(region.y1 + width))
    inner = outer.grow(-width)
    draw.ring(cell, "Activ", outer, width)
    draw.ring(cell, "Metal1", outer, width)
    implant = tech.rule("pSD.c1")
    draw.ring(cell, "pSD", outer.grow(implant), width + 2 * implant)

    # contacts, horizontal bars full length, vertical bars between them
    margin = tech.rule("Cnt.c")
    for y0, y1 in ((outer.y0, inner.y0), (inner.y1, outer.y1)):
        draw.cut_array(cell, "Cont", draw.Box(outer.x0, y0, outer.x1, y1).grow(-margin))
    space = tech.rule("Cnt.b1")
    for x0, x1 in ((outer.x0, inner.x0), (inner.x1, outer.x1)):
        draw.cut_array(cell, "Cont", draw.Box(x0 + margin, inner.y0 + space, x1 - margin, inner.y1 - space))
    return outer


def netlist(values):
    return Subckt(values["cell"], ["VSS"])


def build(values):
    width = values["ring_width_um"]
    cell = gdstk.Cell(values["cell"])
    region = draw.Box(0, 0, values["region_width_um"], values["region_height_um"])
    outer = draw_ring(cell, region, width)
    draw.pin(cell, "Metal1", draw.Box(outer.x0 + width, outer.y1 - width, outer.x1 - width, outer.y1), "VSS")
    return Built(cell, netlist(values), info={"ring": outer, "region": region})
