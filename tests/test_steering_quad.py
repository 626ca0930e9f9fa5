# ----------------------------------------------------------------------
# test_steering_quad.py  steering array arrangement and netlist
# ----------------------------------------------------------------------

import copy
from pathlib import Path

import pytest

from sg13rf import params, tech
from sg13rf.primitives import hbt, steering_quad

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
    dummies = values["dummies_per_end"]
    for row in range(steering_quad.ROWS):
        line = sorted(devices(built, row=row), key=lambda p: p["column"])
        assert all(p["dummy"] for p in line[:dummies] + line[-dummies:])
        assert not any(p["dummy"] for p in line[dummies:-dummies])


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


def test_finger_list_drives_layout_and_netlist(values):
    last = values["fingers"][-1]
    smaller = dict(values, fingers=values["fingers"][:-1] + [{"name": last["name"], "weight": last["weight"] // 2}])
    built = steering_quad.build(smaller)
    total = sum(f["weight"] for f in smaller["fingers"])
    assert sum(1 for line in built.subckt.lines if f"BO_{last['name']} " in line) == last["weight"]
    assert len([p for p in built.info["placements"] if not p["dummy"]]) == 4 * total
    assert len(built.cell.references) == len(built.info["placements"])


def test_even_total_rejected(values):
    even = [f for f in values["fingers"] if f["weight"] % 2 == 0]
    with pytest.raises(steering_quad.LayoutError, match="fingers: the weights add up to .*must be odd"):
        steering_quad.build(dict(values, fingers=even))


# ---------------------------------------------------------------- feeds and straps

def labels(cell, metal):
    layer, texttype = tech.layer(metal + ".text")
    return {label.text: label.origin for label in cell.get_labels(depth=0, layer=layer, texttype=texttype)}


def test_feeds_on_centre_columns(built):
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

def test_columns_mirror_pairs(values):
    fingers = values["fingers"]
    order = steering_quad.columns(fingers)
    assert len(order) == sum(f["weight"] for f in fingers)
    assert order == order[::-1]
    odd = [f["name"] for f in fingers if f["weight"] % 2]
    if odd:
        assert order[len(order) // 2] == odd[0]
    for finger in fingers:
        assert order.count(finger["name"]) == finger["weight"]


@pytest.mark.parametrize("fingers, problem", [
    ([], "at least one finger"),
    ([{"name": "a", "weight": 1}, {"name": "b", "weight": 3}], "more than one finger of odd weight"),
    ([{"name": "a", "weight": 2}, {"name": "a", "weight": 2}], "twice"),
    ([{"name": "a", "weight": 0}], "at least 1"),
    ([{"name": "a", "weight": 2.0}], "whole weight"),
    ([{"name": "A", "weight": 2}], "bad finger name"),
    ([{"name": "a", "weight": 2, "extra": 1}], "exactly the keys"),
    ([{"name": "a"}], "exactly the keys"),
])
def test_bad_fingers(tmp_path, designs, fingers, problem):
    text = (designs / "steering_quad.toml").read_text()
    start = text.index("fingers = [")
    body = "fingers = [" + ", ".join(
        "{ " + ", ".join(f"{k} = {v!r}".replace("'", '"') for k, v in f.items()) + " }" for f in fingers) + "]\n"
    path = tmp_path / "steering_quad.toml"
    path.write_text(text[:start] + body)
    with pytest.raises(params.ParamError, match=problem):
        params.load(path, steering_quad.SCHEMA)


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
