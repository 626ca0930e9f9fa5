# ----------------------------------------------------------------------
# test_guard_ring.py  closed ptap ring checked with klayout.db
# ----------------------------------------------------------------------

import gdstk
import klayout.db as kdb
import pytest

from sg13rf import draw, tech
from sg13rf.primitives import guard_ring

import sizes

RING_LAYERS = ["Activ", "pSD", "Metal1"]

values = sizes.values_fixture("guard_ring", guard_ring.SCHEMA)


def region(layout, name):
    index = layout.layer(*tech.layer(name + ".drawing"))
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def written(cell, folder):
    path = folder / f"{cell.name}.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return read(path)


# ---------------------------------------------------------------- ring check

def ring_problems(layout):
    problems = []
    merged = {name: region(layout, name) for name in RING_LAYERS}

    # closed rings
    for name, shapes in merged.items():
        polygons = list(shapes.each())
        holes = [polygon.holes() for polygon in polygons]
        if holes != [1]:
            problems.append(f"{name} is not one closed ring: holes per polygon {holes}")

    # contacts on the ring
    contacts = region(layout, "Cont")
    if contacts.is_empty():
        problems.append("no contacts")
    for name in ("Activ", "Metal1"):
        outside = contacts - merged[name]
        if not outside.is_empty():
            problems.append(f"{outside.count()} contacts stick out of {name}")

    # VSS label on the ring
    index = layout.layer(*tech.layer("Metal1.text"))
    labels = [text for text in kdb.Texts(layout.top_cell().begin_shapes_rec(index)).each()
              if text.string == "VSS"]
    if not labels:
        problems.append("no VSS label on Metal1")
    for text in labels:
        point = kdb.Point(text.x, text.y)
        for name in ("Metal1", "Activ"):
            if not any(polygon.inside(point) for polygon in merged[name].each()):
                problems.append(f"VSS label at {point} is not over the {name} ring")
    return problems


# ---------------------------------------------------------------- damage

def layer_polygons(cell, name):
    layer, datatype = tech.layer(name + ".drawing")
    return [polygon for polygon in cell.polygons
            if polygon.layer == layer and polygon.datatype == datatype]


def remove_right_bar(cell, outer):
    for name in RING_LAYERS:
        for polygon in layer_polygons(cell, name):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 > outer.center[0] and y1 - y0 > outer.height / 2:
                cell.remove(polygon)


# slot across the left bar, between two contacts
def cut_gap(cell, outer, width, gap):
    layer, datatype = tech.layer("Metal1.drawing")
    metal = layer_polygons(cell, "Metal1")
    tops = sorted(polygon.bounding_box()[1][1] for polygon in layer_polygons(cell, "Cont")
                  if polygon.bounding_box()[1][0] < outer.x0 + width
                  and polygon.bounding_box()[1][1] > outer.center[1])
    y = tech.snap(tops[0] + tech.rule("Cnt.b") / 2)
    slot = gdstk.rectangle((outer.x0 - 1, y), (outer.x0 + width + 1, y + gap))
    cell.remove(*metal)
    cell.add(*gdstk.boolean(metal, slot, "not", layer=layer, datatype=datatype))


def add_stray_contact(cell, outer):
    size = tech.rule("Cnt.a")
    x, y = outer.center
    draw.rect(cell, "Cont", draw.Box(x, y, x + size, y + size))


def move_label(cell, outer):
    label = next(label for label in cell.labels if label.text == "VSS")
    label.origin = outer.center


# ---------------------------------------------------------------- good ring

def test_ring_is_closed(values, tmp_path):
    built = guard_ring.build(values)
    built.write(tmp_path / "guard_ring.gds", tmp_path / "guard_ring.spice", "guard_ring.spice  test")
    assert ring_problems(read(tmp_path / "guard_ring.gds")) == []


def test_ring_follows_values(values, tmp_path):
    built = guard_ring.build(values)
    layout = written(built.cell, tmp_path)
    width = values["ring_width_um"]
    scale = 1 / layout.dbu
    outer = kdb.Box(*(round(value * scale) for value in (-width, -width,
                                                         values["region_width_um"] + width,
                                                         values["region_height_um"] + width)))
    hole = kdb.Box(0, 0, round(values["region_width_um"] * scale),
                   round(values["region_height_um"] * scale))
    for name in ("Activ", "Metal1"):
        (polygon,) = list(region(layout, name).each())
        assert polygon.bbox() == outer
        assert kdb.Polygon(list(polygon.each_point_hole(0))).bbox() == hole
    ring = built.info["ring"]
    assert (ring.x0, ring.y0, ring.x1, ring.y1) == pytest.approx(
        (-width, -width, values["region_width_um"] + width, values["region_height_um"] + width))


def test_ring_netlist(values):
    assert guard_ring.build(values).subckt.text() == ".subckt guard_ring VSS\n.ends guard_ring\n"


@pytest.mark.parametrize("width", [0.3, 5.0])
def test_ring_at_width_limits(values, tmp_path, width):
    built = guard_ring.build(dict(values, ring_width_um=width))
    assert ring_problems(written(built.cell, tmp_path)) == []


@pytest.mark.parametrize("size", [(1.0, 1.0), (1.0, 20.0), (20.0, 1.0)])
def test_ring_at_region_limits(values, tmp_path, size):
    built = guard_ring.build(dict(values, region_width_um=size[0], region_height_um=size[1]))
    assert ring_problems(written(built.cell, tmp_path)) == []


# ---------------------------------------------------------------- damaged ring

def test_open_ring_fails(values, tmp_path):
    built = guard_ring.build(values)
    remove_right_bar(built.cell, built.info["ring"])
    problems = ring_problems(written(built.cell, tmp_path))
    for name in RING_LAYERS:
        assert any(problem.startswith(f"{name} is not one closed ring") for problem in problems)


def test_metal_gap_fails(values, tmp_path):
    built = guard_ring.build(values)
    cut_gap(built.cell, built.info["ring"], values["ring_width_um"], tech.grid())
    assert ring_problems(written(built.cell, tmp_path)) == [
        "Metal1 is not one closed ring: holes per polygon [0]"]


def test_stray_contact_fails(values, tmp_path):
    built = guard_ring.build(values)
    add_stray_contact(built.cell, built.info["ring"])
    problems = ring_problems(written(built.cell, tmp_path))
    assert "1 contacts stick out of Activ" in problems
    assert "1 contacts stick out of Metal1" in problems


def test_label_off_ring_fails(values, tmp_path):
    built = guard_ring.build(values)
    move_label(built.cell, built.info["ring"])
    problems = ring_problems(written(built.cell, tmp_path))
    assert any("not over the Metal1 ring" in problem for problem in problems)


# ---------------------------------------------------------------- ring drawing

# Box sorts its corners, so a bar past half the box must be refused
# before the inner box is formed.
@pytest.mark.parametrize("width", [5.0, 5.5, 7.0])
def test_ring_too_wide_for_box(width):
    with pytest.raises(ValueError, match="does not fit"):
        draw.ring(gdstk.Cell("ring"), "Metal1", draw.Box(0, 0, 20, 10), width)


def test_ring_just_fits_box():
    cell = gdstk.Cell("ring")
    draw.ring(cell, "Metal1", draw.Box(0, 0, 20, 10), 4.995)
    assert len(cell.polygons) == 4


@pytest.mark.parametrize("corners", [(0, 0, 20, 10), (20, 10, 0, 0), (20, 0, 0, 10)])
def test_box_corners_any_order(corners):
    box = draw.Box(*corners)
    assert (box.x0, box.y0, box.x1, box.y1) == (0, 0, 20, 10)
