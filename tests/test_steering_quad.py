# ----------------------------------------------------------------------
# test_steering_quad.py  steering array arrangement and netlist
# ----------------------------------------------------------------------

import copy

import pytest

from sg13rf import params, tech
from sg13rf.primitives import hbt, steering_quad

FINGERS = [{"name": "base", "weight": 2}, {"name": "f0", "weight": 1}, {"name": "f1", "weight": 2},
           {"name": "f2", "weight": 4}, {"name": "f3", "weight": 8}]


@pytest.fixture(scope="module")
def values(designs):
    return params.load(designs / "steering_quad.toml", steering_quad.SCHEMA)


@pytest.fixture(scope="module")
def built(values):
    return steering_quad.build(values)


def devices(built, **match):
    return [p for p in built.info["placements"] if all(p[k] == v for k, v in match.items())]


def distance(a, b):
    return max(abs(a[0] - b[0]), abs(a[1] - b[1]))


# ---------------------------------------------------------------- units

def test_design_file_fingers(values):
    assert values["fingers"] == FINGERS


@pytest.mark.parametrize("finger", FINGERS, ids=lambda f: f["name"])
def test_unit_count_is_weight(built, finger):
    for role in "OD":
        for side in (1, 2):
            assert len(devices(built, finger=finger["name"], role=role, side=side)) == finger["weight"]


def test_total_devices(built, values):
    real = [p for p in built.info["placements"] if not p["dummy"]]
    assert len(real) == 4 * sum(f["weight"] for f in FINGERS)
    assert len(built.subckt.lines) == len(built.info["placements"])


# ---------------------------------------------------------------- centroids

@pytest.mark.parametrize("finger", FINGERS, ids=lambda f: f["name"])
def test_output_and_dump_share_centroid(built, finger):
    center = hbt.centroid(built.info["placements"], lambda p: not p["dummy"], "any role")
    output = steering_quad.finger_centroid(built.info["placements"], finger["name"], "O")
    dump = steering_quad.finger_centroid(built.info["placements"], finger["name"], "D")
    assert distance(output, dump) <= tech.grid()
    assert distance(output, center) <= tech.grid()


@pytest.mark.parametrize("finger", [f for f in FINGERS if f["weight"] % 2 == 0], ids=lambda f: f["name"])
def test_even_fingers_balanced_on_each_side(built, finger):
    for side in (1, 2):
        output = steering_quad.finger_centroid(built.info["placements"], finger["name"], "O", side)
        dump = steering_quad.finger_centroid(built.info["placements"], finger["name"], "D", side)
        assert distance(output, dump) <= tech.grid()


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

def test_ports(built):
    assert built.subckt.ports == ["X1", "X2", "OUT1", "OUT2", "VDD",
                                  "BO_base", "BD_base", "BO_f0", "BD_f0", "BO_f1", "BD_f1",
                                  "BO_f2", "BD_f2", "BO_f3", "BD_f3", "VSS"]


def test_netlist_roles(built):
    nodes = [line.split()[1:5] for line in built.subckt.lines if line.startswith("XQ")]
    for collector, base, emitter, bulk in nodes:
        role = base[1]
        side = emitter[1]
        assert collector == (f"OUT{side}" if role == "O" else "VDD")
        assert bulk == "VSS"
    for finger in FINGERS:
        bases = [n[1] for n in nodes]
        assert bases.count(f"BO_{finger['name']}") == 2 * finger["weight"]
        assert bases.count(f"BD_{finger['name']}") == 2 * finger["weight"]


def test_finger_list_drives_layout_and_netlist(values):
    smaller = dict(values, fingers=[f if f["name"] != "f3" else {"name": "f3", "weight": 4} for f in FINGERS])
    built = steering_quad.build(smaller)
    assert sum(1 for line in built.subckt.lines if "BO_f3" in line) == 8
    assert len([p for p in built.info["placements"] if not p["dummy"]]) == 4 * 13
    assert len(built.cell.references) == len(built.info["placements"])


# ---------------------------------------------------------------- columns

def test_columns_mirror_pairs():
    order = steering_quad.columns(FINGERS)
    assert len(order) == 17
    assert order == order[::-1]
    assert order[8] == "f0"
    for finger in FINGERS:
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
