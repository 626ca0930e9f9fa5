# ----------------------------------------------------------------------
# common.py  shared result type and device loading
# ----------------------------------------------------------------------

import datetime
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import devices, draw, tech
from ..netlist import Subckt

GDS_TIME = datetime.datetime(2000, 1, 1)


@dataclass
class Built:
    cell: gdstk.Cell
    subckt: Subckt
    children: list = field(default_factory=list)
    info: dict = field(default_factory=dict)

    def write(self, gds_path, spice_path, title):
        """Both files or neither, each written under a temporary name first."""
        from .. import netlist
        targets = [Path(gds_path), Path(spice_path)]
        partials = [target.with_name(target.name + ".partial") for target in targets]
        for path in targets + partials:
            path.unlink(missing_ok=True)
            path.parent.mkdir(parents=True, exist_ok=True)

        # cells by name and a fixed time, so equal layouts give equal files
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *sorted(self.cell.dependencies(True), key=lambda cell: cell.name))
        try:
            library.write_gds(str(partials[0]), timestamp=GDS_TIME)
            netlist.write(partials[1], title, [self.subckt])
            for partial, target in zip(partials, targets):
                partial.replace(target)
        except BaseException:
            for path in targets + partials:
                path.unlink(missing_ok=True)
            raise


@dataclass
class Device:
    """A cached kit device read back as a gdstk cell, with its pin shapes."""
    cell: gdstk.Cell
    pins: dict
    outline: draw.Box


# one cell a device file, so a layout that places a device twice holds one cell of its name
LOADED = {}


def load_device(name, params):
    path = devices.fetch_one(name, params)
    if path not in LOADED:
        cell = gdstk.read_gds(str(path)).top_level()[0]
        LOADED[path] = Device(cell, pin_shapes(cell), draw.bounding_box(cell))
    return LOADED[path]


def pin_shapes(cell):
    """Pin rectangles of a device cell, keyed by layer name, lowest first."""
    from .. import tech
    found = {}
    for metal in draw.METALS:
        layer, datatype = tech.layer(metal + ".pin")
        boxes = []
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append(draw.Box(x0, y0, x1, y1))
        if boxes:
            found[metal] = sorted(boxes, key=lambda box: box.y0)
    return found


def region_box(cell, layer_name):
    from .. import tech
    layer, datatype = tech.layer(layer_name)
    polygons = cell.get_polygons(layer=layer, datatype=datatype)
    if not polygons:
        raise ValueError(f"cell {cell.name} has nothing on {layer_name}")
    xs = [x for polygon in polygons for x, _ in polygon.points]
    ys = [y for polygon in polygons for _, y in polygon.points]
    return draw.Box(min(xs), min(ys), max(xs), max(ys))


# ---------------------------------------------------------------- boxes

def um(value):
    return f"{round(value, 4):g}u"


def boxes(cell, layer_name):
    layer, datatype = tech.layer(layer_name)
    found = []
    for polygon in cell.get_polygons(layer=layer, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(draw.Box(x0, y0, x1, y1))
    return found


def union(found):
    return draw.Box(min(box.x0 for box in found), min(box.y0 for box in found),
                    max(box.x1 for box in found), max(box.y1 for box in found))


def span(x_range, y_range):
    return draw.Box(x_range[0], y_range[0], x_range[1], y_range[1])


def overlap(first, second):
    return draw.Box(max(first.x0, second.x0), max(first.y0, second.y0),
                    min(first.x1, second.x1), min(first.y1, second.y1))


def cuts(cell, cut, box):
    return draw.cut_array(cell, cut, box.grow(-draw.enclosure(cut)))


def count_cuts(cut, box):
    """Cuts that cuts() and draw.via_stack() place in box, drawn into a scratch cell."""
    return draw.cut_array(gdstk.Cell("count"), cut, box.grow(-draw.enclosure(cut)))
