# ----------------------------------------------------------------------
# draw.py  gdstk shapes, vias, rings and pins
# ----------------------------------------------------------------------

import math

import gdstk
import numpy

from . import tech

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# the whole stack, with the thick top metals
STACK = METALS + ["TopMetal1", "TopMetal2"]
STACK_VIAS = VIAS | {"Metal5": "TopVia1", "TopMetal1": "TopVia2"}


class Box:
    """Axis-aligned rectangle in um."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((x0, x1))
        self.y0, self.y1 = sorted((y0, y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def __repr__(self):
        return f"Box({self.x0:g}, {self.y0:g}, {self.x1:g}, {self.y1:g})"


def gds(name):
    layer, datatype = tech.layer(name)
    return {"layer": layer, "datatype": datatype}


# ---------------------------------------------------------------- shapes

def rect(cell, layer_name, box):
    """Draw a rectangle on a kit layer ('Metal1' means Metal1.drawing)."""
    if "." not in layer_name:
        layer_name += ".drawing"
    x0, y0, x1, y1 = (tech.snap(value) for value in (box.x0, box.y0, box.x1, box.y1))
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty rectangle on {layer_name}: {box}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), **gds(layer_name)))
    return Box(x0, y0, x1, y1)


def wire(cell, layer_name, start, end, width):
    """Straight horizontal or vertical wire from start to end, both centre points."""
    (xa, ya), (xb, yb) = start, end
    if xa != xb and ya != yb:
        raise ValueError(f"wire on {layer_name} from {start} to {end} is not straight")
    half = width / 2
    return rect(cell, layer_name, Box(min(xa, xb) - half, min(ya, yb) - half,
                                      max(xa, xb) + half, max(ya, yb) + half))


def ring(cell, layer_name, outer, width):
    """Closed rectangular ring of four overlapping bars inside the outer box."""
    if 2 * width >= min(outer.width, outer.height):
        raise ValueError(f"ring on {layer_name} of width {width} does not fit in {outer}")
    inner = outer.grow(-width)
    rect(cell, layer_name, Box(outer.x0, outer.y0, outer.x1, inner.y0))
    rect(cell, layer_name, Box(outer.x0, inner.y1, outer.x1, outer.y1))
    rect(cell, layer_name, Box(outer.x0, outer.y0, inner.x0, outer.y1))
    rect(cell, layer_name, Box(inner.x1, outer.y0, outer.x1, outer.y1))


# ---------------------------------------------------------------- cuts

def cut_rules(cut):
    if cut == "Cont":
        return tech.rule("Cnt.a"), tech.rule("Cnt.b1")
    if cut == "Via1":
        return tech.rule("V1.a"), tech.rule("V1.b1")
    if cut == "TopVia1":
        return tech.rule("TV1.a"), tech.rule("TV1.b")
    if cut == "TopVia2":
        return tech.rule("TV2.a"), tech.rule("TV2.b")
    return tech.rule("Vn.a"), tech.rule("Vn.b1")


def cut_array(cell, cut, box):
    """Fill the box with as many centred square cuts as fit.

    The box is the cut region itself, so the caller takes the metal enclosure
    off first.
    """
    size, space = cut_rules(cut)
    pitch = size + space
    count_x = int(math.floor((box.width - size) / pitch + 1e-9)) + 1
    count_y = int(math.floor((box.height - size) / pitch + 1e-9)) + 1
    if box.width < size - 1e-9 or box.height < size - 1e-9:
        raise ValueError(f"no {cut} fits in {box}")

    x_start = tech.snap(box.center[0] - ((count_x - 1) * pitch + size) / 2)
    y_start = tech.snap(box.center[1] - ((count_y - 1) * pitch + size) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = x_start + i * pitch
            y = y_start + j * pitch
            rect(cell, cut, Box(x, y, x + size, y + size))
    return count_x * count_y


def enclosure(cut):
    """Metal enclosure used around every cut (the endcap value, on all sides)."""
    if cut == "Cont":
        return max(tech.rule("M1.c1"), tech.rule("Cnt.c"))
    if cut == "Via1":
        return max(tech.rule("V1.c1"), tech.rule("Mn.c"))
    if cut == "TopVia1":
        return max(tech.rule("TV1.c"), tech.rule("TV1.d"))
    if cut == "TopVia2":
        return max(tech.rule("TV2.c"), tech.rule("TV2.d"))
    return max(tech.rule("Vn.c1"), tech.rule("Mn.c"))


def via_stack(cell, box, bottom, top):
    """Metal pads on every level from bottom to top, joined by cut arrays over the box."""
    first, last = STACK.index(bottom), STACK.index(top)
    if last <= first:
        raise ValueError(f"via stack from {bottom} to {top} goes nowhere")
    for level in range(first, last + 1):
        rect(cell, STACK[level], box)
    for level in range(first, last):
        cut = STACK_VIAS[STACK[level]]
        margin = enclosure(cut)
        cut_array(cell, cut, box.grow(-margin))
    return box


# ---------------------------------------------------------------- pins

def pin(cell, metal, box, name):
    """Port on metal: drawing, pin shape and a text label at its centre."""
    rect(cell, metal, box)
    rect(cell, metal + ".pin", box)
    x, y = (tech.snap(value) for value in box.center)
    cell.add(gdstk.Label(name, (x, y), **text_layer(metal)))


def text_layer(metal):
    layer, datatype = tech.layer(metal + ".text")
    return {"layer": layer, "texttype": datatype}


# ---------------------------------------------------------------- placement

def place(cell, child, origin, rotation=0.0, mirror_x=False):
    reference = gdstk.Reference(child, (tech.snap(origin[0]), tech.snap(origin[1])),
                                rotation=math.radians(rotation), x_reflection=mirror_x)
    cell.add(reference)
    return reference


def layout_area(cell):
    """Area of the bounding box of every drawn shape, labels aside, as signoff gives a cell's area."""
    points = [polygon.points for polygon in cell.get_polygons()]
    if not points:
        raise ValueError(f"cell {cell.name} is empty")
    corners = numpy.concatenate(points)
    low, high = corners.min(axis=0), corners.max(axis=0)
    return float((high[0] - low[0]) * (high[1] - low[1]))


def bounding_box(cell):
    box = cell.bounding_box()
    if box is None:
        raise ValueError(f"cell {cell.name} is empty")
    (x0, y0), (x1, y1) = box
    return Box(x0, y0, x1, y1)
