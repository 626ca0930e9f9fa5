# ----------------------------------------------------------------------
# test_steering_quad.py  steering array arrangement and netlist
# ----------------------------------------------------------------------

import copy
from pathlib import Path

import gdstk
import pytest

from sg13rf import params, tech
from sg13rf.primitives import hbt, steering_quad

import fingercases
from fingercases import with_weights

SECOND_SIZE = Path(__file__).parent / "cases" / "sizes" / "steering_quad.toml"


# the shipped size and a second size
@pytest.fixture(scope="module", params=["shipped", "second"])
def values(request, designs):
    path = designs / "steering_quad.toml" if request.param == "shipped" else SECOND_SIZE
    return params.load(path, steering_quad.SCHEMA)


@pytest.fixture(scope="module")
def built(values):
    return steering_quad.build(values)


def devices(built, **match):
    return [p for p in built.info["placements"] if all(p[k] == v for k, v in match.items())]


def distance(a, b):
    return max(abs(a[0] - b[0]), abs(a[1] - b[1]))



def units(subckt, finger, role, side):
    """Unit devices of one finger, role and side in a netlist."""
    return sum(1 for line in subckt.lines
               if line.startswith("XQ") and line.split()[2:4] == [f"B{role}_{finger}", f"X{side}"])


# ---------------------------------------------------------------- units

def test_unit_count_is_weight(built, values):
    for finger in values["fingers"]:
        for role in "OD":
            for side in (1, 2):
                assert len(devices(built, finger=finger["name"], role=role, side=side)) == finger["weight"]


def test_total_devices(built, values):
    real = [p for p in built.info["placements"] if not p["dummy"]]
    assert len(real) == 4 * sum(f["weight"] for f in values["fingers"])
    assert len(built.subckt.lines) == len(built.info["placements"])


# ---------------------------------------------------------------- centroids

def test_output_and_dump_share_centroid(built, values):
    center = hbt.centroid(built.info["placements"], lambda p: not p["dummy"], "any role")
    for finger in values["fingers"]:
        output = steering_quad.finger_centroid(built.info["placements"], finger["name"], "O")
        dump = steering_quad.finger_centroid(built.info["placements"], finger["name"], "D")
        assert distance(output, dump) <= tech.grid(), finger
        assert distance(output, center) <= tech.grid(), finger


def test_even_fingers_balanced_on_each_side(built, values):
    for finger in values["fingers"]:
        if finger["weight"] % 2:
            continue
        for side in (1, 2):
            output = steering_quad.finger_centroid(built.info["placements"], finger["name"], "O", side)
            dump = steering_quad.finger_centroid(built.info["placements"], finger["name"], "D", side)
            assert distance(output, dump) <= tech.grid(), finger


def test_centroid_check_sees_swapped_roles(built):
    placements = copy.deepcopy(built.info["placements"])
    first = next(p for p in placements if p["finger"] == "f3" and p["role"] == "O")
    first["role"] = "D"
    output = steering_quad.finger_centroid(placements, "f3", "O")
    dump = steering_quad.finger_centroid(placements, "f3", "D")
    assert distance(output, dump) > tech.grid()


# ---------------------------------------------------------------- dummies and ring

def test_dummies_at_row_ends(built, values):
    """Inside the row ends a dummy is a hole, and the holes are those that columns() gives."""
    dummies = values["dummies_per_end"]
    holes = steering_quad.columns(values["fingers"]).count(None)
    for row in range(steering_quad.ROWS):
        line = sorted(devices(built, row=row), key=lambda p: p["column"])
        assert all(p["dummy"] and not p["hole"] for p in line[:dummies] + line[-dummies:])
        assert [p["dummy"] for p in line[dummies:-dummies]] == [p["hole"] for p in line[dummies:-dummies]]
        assert sum(p["hole"] for p in line) == holes


def test_devices_inside_ring(built, values):
    inner = built.info["ring"].grow(-values["ring_width_um"])
    for reference in built.cell.references:
        (x0, y0), (x1, y1) = reference.bounding_box()
        assert inner.x0 < x0 and x1 < inner.x1 and inner.y0 < y0 and y1 < inner.y1


# ---------------------------------------------------------------- netlist

def test_ports(built, values):
    lines = [f"B{role}_{finger['name']}" for finger in values["fingers"] for role in "OD"]
    assert built.subckt.ports == ["X1", "X2", "OUT1", "OUT2", "VDD"] + lines + ["VSS"]


def test_shipped_ports(designs):
    values = params.load(designs / "steering_quad.toml", steering_quad.SCHEMA)
    assert steering_quad.ports(values["fingers"]) == ["X1", "X2", "OUT1", "OUT2", "VDD",
                                                      "BO_base", "BD_base", "BO_f0", "BD_f0", "BO_f1", "BD_f1",
                                                      "BO_f2", "BD_f2", "BO_f3", "BD_f3", "VSS"]


def test_netlist_roles(built, values):
    nodes = [line.split()[1:5] for line in built.subckt.lines if line.startswith("XQ")]
    for collector, base, emitter, bulk in nodes:
        role = base[1]
        side = emitter[1]
        assert collector == (f"OUT{side}" if role == "O" else "VDD")
        assert bulk == "VSS"
    for finger in values["fingers"]:
        bases = [n[1] for n in nodes]
        assert bases.count(f"BO_{finger['name']}") == 2 * finger["weight"]
        assert bases.count(f"BD_{finger['name']}") == 2 * finger["weight"]


def test_netlist_is_build_netlist(built, values):
    assert steering_quad.netlist(values).text() == built.subckt.text()


def test_finger_list_drives_layout_and_netlist(values):
    last = values["fingers"][-1]
    smaller = dict(values, fingers=values["fingers"][:-1] + [{"name": last["name"], "weight": last["weight"] // 2}])
    built = steering_quad.build(smaller)
    total = sum(f["weight"] for f in smaller["fingers"])
    assert sum(1 for line in built.subckt.lines if f"BO_{last['name']} " in line) == last["weight"]
    assert len([p for p in built.info["placements"] if not p["dummy"]]) == 4 * total
    assert len(built.cell.references) == len(built.info["placements"])


def test_even_fingers_build_round_a_centre_hole(values):
    """Every weight made even: no finger takes the centre, which becomes a hole carrying the X feeds."""
    even = with_weights(values, **{f["name"]: f["weight"] + f["weight"] % 2 for f in values["fingers"]})
    built = steering_quad.build(even)
    centre = built.info["centre_column"]
    assert {p["row"] for p in devices(built, column=centre, hole=True)} == set(range(steering_quad.ROWS))
    assert built.subckt.text() == steering_quad.netlist(even).text()
    for finger in even["fingers"]:
        for side in (1, 2):
            output = steering_quad.finger_centroid(built.info["placements"], finger["name"], "O", side)
            dump = steering_quad.finger_centroid(built.info["placements"], finger["name"], "D", side)
            assert distance(output, dump) <= tech.grid(), finger


# ---------------------------------------------------------------- feeds and straps

def labels(cell, metal):
    layer, texttype = tech.layer(metal + ".text")
    return {label.text: label.origin for label in cell.get_labels(depth=0, layer=layer, texttype=texttype)}


def test_feeds_on_centre_columns(built):
    check_feeds(built)


def check_feeds(built):
    """X feeds on the centre column, output feeds one column either side, side 2 two rows below side 1."""
    pitch_x, pitch_y = built.info["pitch"]
    centre = built.info["centre_column"]
    found = labels(built.cell, "Metal4")
    middle = next(p["center"][0] for p in built.info["placements"] if p["column"] == centre)
    assert found["X1"][0] == pytest.approx(middle, abs=0.01)
    assert found["X2"][0] == pytest.approx(middle, abs=0.01)
    assert found["OUT1"][0] == pytest.approx(middle - pitch_x, abs=0.01)
    assert found["OUT2"][0] == pytest.approx(middle + pitch_x, abs=0.01)
    for first, second in (("X1", "X2"), ("OUT1", "OUT2")):
        assert found[second][1] == pytest.approx(found[first][1] - 2 * pitch_y, abs=0.01)


def test_base_buses_clear_of_outputs(built):
    """No Metal5 bus runs over an output track."""
    layer, datatype = tech.layer("Metal5.drawing")
    for polygon in built.cell.get_polygons(depth=0, layer=layer, datatype=datatype):
        (_, y0), (_, y1) = polygon.bounding_box()
        for track in built.info["outputs"]:
            assert y1 <= track.y0 - 0.5 or y0 >= track.y1 + 0.5, (y0, y1, track)


def test_supply_clear_of_outputs(built):
    """Supply straps and bars keep at least 1 um from the output tracks in the plane."""
    for supply in built.info["supplies"]:
        for track in built.info["outputs"]:
            gap_x = max(supply.x0 - track.x1, track.x0 - supply.x1)
            gap_y = max(supply.y0 - track.y1, track.y0 - supply.y1)
            assert max(gap_x, gap_y) >= 1.0, (supply, track)


def test_design_currents(values):
    currents = steering_quad.design_currents(values)
    total = sum(f["weight"] for f in values["fingers"])
    unit = values["side_ma"] / total
    assert currents["OUT1"] == currents["OUT2"] == pytest.approx(values["side_ma"])
    assert currents["X1"] == currents["VDD"] == pytest.approx(2 * total * unit)
    assert currents["BO_f0"] == pytest.approx(2 * unit / hbt.BETA_MIN)


# ---------------------------------------------------------------- columns

def check_columns(fingers):
    """The properties that columns() promises, for any finger list."""
    order = steering_quad.columns(fingers)
    middle = len(order) // 2
    odd = [f["name"] for f in fingers if f["weight"] % 2]
    assert len(order) % 2 == 1
    assert order[middle] == (odd[0] if odd else None)
    for finger in fingers:
        assert order.count(finger["name"]) == finger["weight"]

    # each further odd finger: one unit whose mirror is a hole, every other column mirrored
    singles = [c for c, name in enumerate(order) if name is not None and order[-1 - c] is None]
    assert sorted(order[c] for c in singles) == sorted(odd[1:])
    assert order.count(None) == len(odd[1:]) + (0 if odd else 1)
    for column, name in enumerate(order):
        if name is not None and column not in singles and column != middle:
            assert order[-1 - column] == name, (column, order)
    return order


def test_columns_mirror_pairs(values):
    order = check_columns(values["fingers"])
    odd = [f for f in values["fingers"] if f["weight"] % 2]
    if len(odd) <= 1:
        assert order == order[::-1]


@pytest.mark.parametrize("weights", [
    {"f0": 0}, {"f1": 3}, {"f1": 3, "f2": 5}, {"f0": 2, "f1": 0, "f2": 0}, {"f0": 0, "f1": 0, "f2": 0},
    {"base": 1, "f0": 1, "f1": 1, "f2": 1}, {"f0": 16, "f1": 15},
])
def test_columns_for_edited_weights(values, weights):
    check_columns(with_weights(values, **weights)["fingers"])


def test_zero_weight_has_no_column(values):
    last = values["fingers"][-1]["name"]
    order = steering_quad.columns(with_weights(values, **{last: 0})["fingers"])
    assert last not in order


# ---------------------------------------------------------------- f3 at 7 and at 0

# These edit finger f3 of the shipped file as the VGA faults do: dropped_unit
# takes it from 8 to 7 (two odd weights, an even sum), dropped_finger to 0.

shipped, seven, zero = fingercases.fault_fixtures(steering_quad)


def test_seven_netlist(seven):
    values, built = seven
    assert built.subckt.text() == steering_quad.netlist(values).text()
    for finger in values["fingers"]:
        for role in "OD":
            for side in (1, 2):
                assert units(built.subckt, finger["name"], role, side) == finger["weight"], (finger, role, side)
    assert units(built.subckt, "f3", "O", 1) == 7
    assert len(built.subckt.lines) == len(built.info["placements"])


def test_seven_holes(seven):
    values, built = seven
    odd = [f["name"] for f in values["fingers"] if f["weight"] % 2]
    holes = devices(built, hole=True)
    assert len(holes) == 4 * (len(odd) - 1)
    assert all(p["dummy"] and p["finger"] is None for p in holes)
    assert sum(1 for line in built.subckt.lines if line.startswith("XD")) == len(devices(built, dummy=True))


def test_seven_centroids(seven):
    """Point symmetry holds with holes, so every finger's output and dump share the array centre.

    A hole breaks the symmetry of a side: the k-th further odd finger of
    weight w has its centroid on each side k / w column pitches off the
    centre (f3 at 7: one seventh of a pitch). Every other finger stays on
    the centre on each side.
    """
    values, built = seven
    placements = built.info["placements"]
    pitch_x = built.info["pitch"][0]
    center = hbt.centroid(placements, lambda p: not p["dummy"], "any role")
    centre_x = next(p["center"][0] for p in placements if p["column"] == built.info["centre_column"])
    assert abs(center[0] - centre_x) <= tech.grid()
    for finger in values["fingers"]:
        output = steering_quad.finger_centroid(placements, finger["name"], "O")
        dump = steering_quad.finger_centroid(placements, finger["name"], "D")
        assert distance(output, dump) <= tech.grid(), finger
        assert distance(output, center) <= tech.grid(), finger

    odd = [f["name"] for f in values["fingers"] if f["weight"] % 2]
    offsets = {name: 0.0 for name in (f["name"] for f in values["fingers"])}
    for step, name in enumerate(odd[1:], start=1):
        offsets[name] = step * pitch_x / next(f["weight"] for f in values["fingers"] if f["name"] == name)
    assert offsets["f3"] == pytest.approx(pitch_x / 7)
    for name, offset in offsets.items():
        for side in (1, 2):
            x, _ = hbt.centroid(placements, lambda p: p["finger"] == name and p["side"] == side, name)
            assert abs(abs(x - centre_x) - offset) <= tech.grid(), (name, side)
            assert abs(x - centre_x) <= pitch_x


def test_seven_feeds_on_centre_finger(seven):
    values, built = seven
    odd = [f["name"] for f in values["fingers"] if f["weight"] % 2]
    assert {p["finger"] for p in devices(built, column=built.info["centre_column"])} == {odd[0]}
    check_feeds(built)


def test_hole_ties_reach_ring_alone(seven):
    """Each hole's Metal2 reaches the ring and keeps more than the Metal2 space from every other Metal2."""
    _, built = seven
    layer, datatype = tech.layer("Metal2.drawing")
    flat = built.cell.copy("flat").flatten()
    metal = gdstk.boolean(flat.get_polygons(layer=layer, datatype=datatype), [], "or")
    holes = devices(built, hole=True)
    assert holes
    ties = [polygon for polygon in metal if any(polygon.contain(p["center"]) for p in holes)]
    others = [polygon for polygon in metal if not any(polygon.contain(p["center"]) for p in holes)]
    ring, region = built.info["ring"], built.info["region"]
    layer, datatype = tech.layer("Via1.drawing")
    cuts = [polygon.bounding_box() for polygon in flat.get_polygons(layer=layer, datatype=datatype)]
    for tie in ties:
        (x0, y0), (x1, y1) = tie.bounding_box()
        up = y1 == pytest.approx(ring.y1)
        assert up or y0 == pytest.approx(ring.y0)
        assert not any(tie.contain(p["center"]) for p in devices(built, dummy=False))
        band = (region.y1, ring.y1) if up else (ring.y0, region.y0)
        assert any(x0 <= a[0] and b[0] <= x1 and band[0] <= a[1] and b[1] <= band[1] for a, b in cuts)
    assert not gdstk.boolean(gdstk.offset(ties, tech.rule("Mn.b")), others, "and")


def test_zero_netlist(zero, shipped):
    values, built = zero
    assert built.subckt.text() == steering_quad.netlist(values).text()
    assert built.subckt.ports == steering_quad.ports(shipped["fingers"])
    assert not any("_f3 " in line for line in built.subckt.lines)
    for finger in values["fingers"]:
        for role in "OD":
            for side in (1, 2):
                assert units(built.subckt, finger["name"], role, side) == finger["weight"]
    assert not devices(built, finger="f3")
    assert steering_quad.design_currents(values)["BO_f3"] == 0


def test_zero_keeps_bus_pins(zero):
    _, built = zero
    assert {"BO_f3", "BD_f3"} <= set(labels(built.cell, "Metal5"))


def test_missing_key(tmp_path, designs):
    text = (designs / "steering_quad.toml").read_text().replace("line_width_um   = 0.6\n", "")
    path = tmp_path / "steering_quad.toml"
    path.write_text(text)
    with pytest.raises(params.ParamError, match="line_width_um"):
        params.load(path, steering_quad.SCHEMA)


# ---------------------------------------------------------------- rules name their keys

@pytest.mark.parametrize("change, keys", [
    ({"line_width_um": 1.0}, "line_width_um"),
    ({"x_bus_width_um": 4.0}, "x_bus_width_um"),
        ({"supply_strap_um": 0.5}, "supply_strap_um"),
    ({"bus_width_um": 1.0}, "fingers, bus_width_um"),
])
def test_rule_errors_name_keys(values, change, keys):
    with pytest.raises(steering_quad.LayoutError, match=keys):
        steering_quad.build(dict(values, **change))
