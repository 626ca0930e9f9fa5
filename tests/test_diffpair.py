# ----------------------------------------------------------------------
# test_diffpair.py  common-centroid pair placement, ring and netlist
# ----------------------------------------------------------------------

from pathlib import Path

import gdstk
import pytest

from sg13rf import draw, params, tech
from sg13rf.primitives import diffpair, hbt

SIDES = {"A": ["C1", "B1", "E1", "VSS"], "B": ["C2", "B2", "E2", "VSS"], "D": ["VSS"] * 4}
SECOND_SIZE = Path(__file__).parent / "cases" / "sizes" / "diffpair.toml"


# the shipped size and a second size
@pytest.fixture(scope="module", params=["shipped", "second"])
def values(request, designs):
    path = designs / "diffpair.toml" if request.param == "shipped" else SECOND_SIZE
    return params.load(path, diffpair.SCHEMA)


@pytest.fixture(scope="module")
def built(values):
    return diffpair.build(values)


def centroid_offset(placements):
    (ax, ay), (bx, by) = (diffpair.centroid(placements, role) for role in "AB")
    return abs(ax - bx), abs(ay - by)


def inside(box, outer):
    return (box.x0 >= outer.x0 - 1e-9 and box.y0 >= outer.y0 - 1e-9
            and box.x1 <= outer.x1 + 1e-9 and box.y1 <= outer.y1 + 1e-9)


# ---------------------------------------------------------------- centroid

def test_centroids_coincide(built):
    dx, dy = centroid_offset(built.info["placements"])
    assert dx <= tech.grid()
    assert dy <= tech.grid()


def test_centroid_check_sees_moved_device(built):
    pitch_x, _ = built.info["pitch"]
    placements = [dict(placement) for placement in built.info["placements"]]
    moved = next(placement for placement in placements if placement["role"] == "A")
    x, y = moved["center"]
    moved["center"] = (x + pitch_x, y)
    dx, dy = centroid_offset(placements)
    assert dx > tech.grid()
    assert dy <= tech.grid()


def test_centroid_needs_role(built):
    with pytest.raises(diffpair.LayoutError, match="no device has role C"):
        diffpair.centroid(built.info["placements"], "C")


# ---------------------------------------------------------------- placement

def test_dummy_at_row_ends(built, values):
    rows = {}
    for placement in built.info["placements"]:
        rows.setdefault(placement["row"], []).append(placement)
    assert sorted(rows) == list(range(values["rows"]))
    for row in rows.values():
        row.sort(key=lambda placement: placement["column"])
        assert row[0]["role"] == "D"
        assert row[-1]["role"] == "D"
        assert [placement["role"] for placement in row[1:-1]].count("D") == 0


def test_device_counts(built, values):
    units, dummies = values["units_per_side"], 2 * values["dummies_per_end"] * values["rows"]
    assert built.info["counts"] == {"A": units, "B": units, "D": dummies}
    assert len(built.cell.references) == 2 * units + dummies
    assert len({reference.cell.name for reference in built.cell.references}) == 1


def test_devices_inside_ring(built, values):
    inner = built.info["ring"].grow(-values["ring_width_um"])
    for reference in built.cell.references:
        (x0, y0), (x1, y1) = reference.bounding_box()
        assert inside(draw.Box(x0, y0, x1, y1), inner), (reference.origin, inner)


def test_ring_box_is_drawn_ring(built):
    layer, datatype = tech.layer("Activ.drawing")
    points = [point for polygon in built.cell.get_polygons(depth=0, layer=layer, datatype=datatype)
              for point in polygon.points]
    x0, y0 = min(x for x, _ in points), min(y for _, y in points)
    x1, y1 = max(x for x, _ in points), max(y for _, y in points)
    ring = built.info["ring"]
    assert (x0, y0, x1, y1) == pytest.approx((ring.x0, ring.y0, ring.x1, ring.y1))


# ---------------------------------------------------------------- netlist

def test_netlist_ports(built):
    assert built.subckt.ports == ["C1", "C2", "B1", "B2", "E1", "E2", "VSS"]
    assert built.subckt.text().splitlines()[0] == ".subckt diffpair C1 C2 B1 B2 E1 E2 VSS"


def test_netlist_follows_placement(built, values):
    lines = built.subckt.lines
    placements = built.info["placements"]
    assert len(lines) == len(placements)
    for placement, line in zip(placements, lines):
        words = line.split()
        assert words[1:5] == SIDES[placement["role"]], (placement, line)
        assert words[5:] == ["npn13G2", f"Nx={values['nx']}"]


def test_netlist_is_build_netlist(built, values):
    assert diffpair.netlist(values).text() == built.subckt.text()


def test_netlist_counts(built, values):
    nodes = [tuple(line.split()[1:5]) for line in built.subckt.lines]
    assert nodes.count(tuple(SIDES["A"])) == values["units_per_side"]
    assert nodes.count(tuple(SIDES["B"])) == values["units_per_side"]
    assert nodes.count(tuple(SIDES["D"])) == 2 * values["dummies_per_end"] * values["rows"]


# ---------------------------------------------------------------- feeds

def labels(cell, metal):
    layer, texttype = tech.layer(metal + ".text")
    return {label.text: label.origin for label in cell.get_labels(depth=0, layer=layer, texttype=texttype)}


def test_feeds_at_centre(built):
    """Emitter and collector pins sit halfway along and halfway down the array."""
    array = built.info["array"]
    found = {**labels(built.cell, "TopMetal1"), **labels(built.cell, "Metal4")}
    for net in ("E1", "E2", "C1", "C2"):
        x, y = found[net]
        assert abs(x - array.center[0]) < 6.0, net
        assert y == pytest.approx(array.center[1], abs=0.5), net


def test_emitter_feeds_mirror(built):
    """The two emitter feeds lie the same distance either side of the centre."""
    array = built.info["array"]
    found = labels(built.cell, "TopMetal1")
    assert found["E1"][0] - array.center[0] == pytest.approx(array.center[0] - found["E2"][0], abs=0.01)


def test_design_currents(values):
    currents = diffpair.design_currents(values)
    side = values["tail_ma"] / 2
    assert currents["E1"] == currents["E2"] == currents["C1"] == currents["C2"] == pytest.approx(side)
    assert currents["B1"] == pytest.approx(side / hbt.BETA_MIN)
    assert set(currents) == {"E1", "E2", "C1", "C2", "B1", "B2"}


def test_tail_too_large_for_gap(values):
    with pytest.raises(diffpair.LayoutError, match="tail_ma = 19"):
        diffpair.build(dict(values, tail_ma=19.0))


# ---------------------------------------------------------------- arrangement

def test_arrangement_four_per_side():
    assert diffpair.arrangement(4, 2, 1) == [
        ["D", "A", "B", "B", "A", "D"],
        ["D", "B", "A", "A", "B", "D"],
    ]


@pytest.mark.parametrize("units, rows, dummies", [(4, 2, 1), (8, 2, 1), (8, 4, 2), (12, 2, 1)])
def test_arrangement_balanced(units, rows, dummies):
    grid = diffpair.arrangement(units, rows, dummies)
    assert len(grid) == rows
    for role in "AB":
        cells = [(row, column) for row, roles in enumerate(grid)
                 for column, one in enumerate(roles) if one == role]
        assert len(cells) == units
        mean = (sum(row for row, _ in cells) / units, sum(column for _, column in cells) / units)
        assert mean == pytest.approx(((rows - 1) / 2, (len(grid[0]) - 1) / 2))


@pytest.mark.parametrize("units, rows", [(6, 2), (2, 2), (8, 3), (10, 2), (4, 4)])
def test_arrangement_rejects(units, rows):
    with pytest.raises(diffpair.LayoutError, match="units_per_side = .* and rows = .*multiple of 4"):
        diffpair.arrangement(units, rows, 1)


# ---------------------------------------------------------------- ring bar

def ring_polygon(outer, width, layer, datatype):
    (x0, y0), (x1, y1) = outer
    hole = gdstk.rectangle((x0 + width, y0 + width), (x1 - width, y1 - width))
    return gdstk.boolean(gdstk.rectangle(*outer), hole, "not", layer=layer, datatype=datatype)[0]


@pytest.mark.parametrize("ring_first", [True, False])
def test_ring_bar_picks_widest(ring_first):
    layer, datatype = tech.layer("Activ.drawing")
    ring = ring_polygon(((0, 0), (8, 6)), 0.5, layer, datatype)
    emitter = gdstk.rectangle((3, 2), (5, 4), layer=layer, datatype=datatype)
    cell = gdstk.Cell("device")
    cell.add(*([ring, emitter] if ring_first else [emitter, ring]))
    bar, box = hbt.ring_bar(cell)
    assert bar == pytest.approx(0.5)
    assert (box.x0, box.y0, box.x1, box.y1) == pytest.approx((0, 0, 8, 6))


def test_ring_bar_needs_ring():
    layer, datatype = tech.layer("Activ.drawing")
    cell = gdstk.Cell("device")
    cell.add(gdstk.rectangle((0, 0), (8, 6), layer=layer, datatype=datatype))
    with pytest.raises(hbt.LayoutError, match="no substrate ring"):
        hbt.ring_bar(cell)

