# ----------------------------------------------------------------------
# test_steering_switch.py  switch netlist, layout and parameter file
# ----------------------------------------------------------------------

import re

import gdstk
import pytest

from sg13rf import draw, params, tech
from sg13rf.primitives import steering_switch

import fingercases
import sizes

values = sizes.values_fixture("steering_switch", steering_switch.SCHEMA)


def steered(table):
    """Steered finger names of a finger list, f0 first."""
    return [finger["name"] for finger in table[1:]]


def weights(table):
    return {finger["name"]: finger["weight"] for finger in table}



def expected_ports(table):
    """Selects, the two levels, both lines of every finger from base on, then the supplies."""
    lines = [f"{kind}_{name}" for name in ["base"] + steered(table) for kind in ("BO", "BD")]
    return [f"S{name[1:]}" for name in steered(table)] + ["VBH", "VBL"] + lines + ["VDD", "VSS"]


def shortened(table):
    """Drops the last steered finger and narrows the one before, so both views must change."""
    names = steered(table)
    assert len(names) >= 2 and weights(table)[names[-2]] >= 2, "the design needs two steered fingers for this test"
    shorter = [dict(finger) for finger in table[:-1]]
    shorter[-1]["weight"] -= 1
    return shorter


@pytest.fixture(scope="module")
def built(values):
    return steering_switch.build(values)


@pytest.fixture(scope="module")
def shorter(values):
    return steering_switch.build(dict(values, fingers=shortened(values["fingers"])))


def devices(subckt):
    """Netlist lines as dictionaries of nodes, model and sizes."""
    found = []
    for line in subckt.lines:
        words = line.split()
        sizes = dict(word.split("=") for word in words[6:])
        found.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
                      "bulk": words[4], "model": words[5],
                      "w": float(sizes["w"].rstrip("u")), "ng": int(sizes["ng"]), "m": int(sizes["m"])})
    return found


def switches_of(subckt, finger):
    lines = {f"BO_{finger}", f"BD_{finger}"}
    return [device for device in devices(subckt)
            if device["drain"] in lines and device["source"] in ("VBH", "VBL")]


def gate_width(cell):
    """Drawn gate width of a MOS cell: GatPoly over Activ, divided by the gate length."""
    poly = cell.get_polygons(**layer_filter("GatPoly.drawing"))
    activ = cell.get_polygons(**layer_filter("Activ.drawing"))
    gates = gdstk.boolean(poly, activ, "and")
    length = min(min(polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0] for polygon in gates),
                 min(polygon.bounding_box()[1][1] - polygon.bounding_box()[0][1] for polygon in gates))
    return sum(polygon.area() for polygon in gates) / length


def layer_filter(name):
    layer, datatype = tech.layer(name)
    return {"layer": layer, "datatype": datatype}


def pass_references(built):
    """Pass devices in the layout, by row from the bottom, found from the drawn cells."""
    plan = built.info["plan"]
    rows = {}
    for reference in built.cell.references:
        if not reference.cell.name.startswith("pmosHV") or reference.origin[0] < plan.pass_x - 1:
            continue
        row = round(reference.origin[1] / plan.pitch)
        rows.setdefault(row, []).append(reference)
    return [rows[row] for row in sorted(rows)]


def labels(cell):
    texts = {}
    for metal in draw.METALS:
        layer, texttype = tech.layer(metal + ".text")
        for label in cell.labels:
            if (label.layer, label.texttype) == (layer, texttype):
                texts[label.text] = metal
    return texts


# ---------------------------------------------------------------- netlist

def test_ports(built, values):
    ports = expected_ports(values["fingers"])
    assert built.subckt.ports == ports
    assert built.subckt.text().splitlines()[0] == ".subckt steering_switch " + " ".join(ports)


def test_pass_widths_follow_weights(built, values):
    unit = values["unit_width_um"]
    for finger, weight in weights(values["fingers"]).items():
        found = switches_of(built.subckt, finger)
        assert found
        for device in found:
            assert device["w"] == pytest.approx(unit * weight), device
            assert device["ng"] == weight
            assert device["m"] == 1
            assert device["model"] == "sg13_hv_pmos"
            assert device["bulk"] == "VDD"


def test_switch_senses(built, values):
    for finger in steered(values["fingers"]):
        select, complement = f"S{finger[1:]}", f"SB{finger[1:]}"
        gates = {(device["drain"], device["source"]): device["gate"]
                 for device in switches_of(built.subckt, finger)}
        assert gates == {(f"BO_{finger}", "VBH"): complement, (f"BO_{finger}", "VBL"): select,
                         (f"BD_{finger}", "VBH"): select, (f"BD_{finger}", "VBL"): complement}
    gates = {(device["drain"], device["source"]): device["gate"]
             for device in switches_of(built.subckt, "base")}
    assert gates == {("BO_base", "VBH"): "VSS", ("BD_base", "VBL"): "VSS"}


def test_netlist_is_build_netlist(built, values):
    assert steering_switch.netlist(values).text() == built.subckt.text()


def test_one_inverter_per_steered_finger(built, values):
    count = len(steered(values["fingers"]))
    for index in range(count):
        driving = [device for device in devices(built.subckt) if device["drain"] == f"SB{index}"]
        assert sorted(device["model"] for device in driving) == ["sg13_hv_nmos", "sg13_hv_pmos"]
        for device in driving:
            assert device["gate"] == f"S{index}"
            supply = "VSS" if device["model"] == "sg13_hv_nmos" else "VDD"
            assert (device["source"], device["bulk"]) == (supply, supply)
    assert len(devices(built.subckt)) == 2 + 4 * count + 2 * count


# ---------------------------------------------------------------- layout

def test_layout_pass_devices_per_finger(built, values):
    rows = pass_references(built)
    assert [len(row) for row in rows] == [2] + [4] * len(steered(values["fingers"]))
    unit = values["unit_width_um"]
    for row, weight in zip(rows, weights(values["fingers"]).values()):
        for reference in row:
            assert gate_width(reference.cell) == pytest.approx(unit * weight, rel=1e-6)


def test_layout_inverters(built, values):
    inverters = [reference for reference in built.cell.references if reference.cell.name.startswith("nmosHV")]
    assert len(inverters) == len(steered(values["fingers"]))
    assert built.info["inverters"] == steered(values["fingers"])


def test_ports_labelled_on_metal_in_top_cell(built, values):
    found = labels(built.cell)
    assert set(expected_ports(values["fingers"])) <= set(found)
    last = steered(values["fingers"])[-1]
    assert found["S0"] == "Metal2" and found[f"BO_{last}"] == "Metal2" and found["VBH"] == "Metal3"


# ---------------------------------------------------------------- finger list

def test_finger_list_changes_netlist(shorter, values):
    table = shortened(values["fingers"])
    dropped, narrowed = steered(values["fingers"])[-1], steered(table)[-1]
    assert shorter.subckt.ports == expected_ports(table)
    widths = [device["w"] for device in switches_of(shorter.subckt, narrowed)]
    assert widths == pytest.approx([weights(table)[narrowed] * values["unit_width_um"]] * 4)
    assert not switches_of(shorter.subckt, dropped)


def test_finger_list_changes_layout(shorter, built, values):
    table = shortened(values["fingers"])
    dropped, narrowed = steered(values["fingers"])[-1], steered(table)[-1]
    rows = pass_references(shorter)
    assert [len(row) for row in rows] == [2] + [4] * len(steered(table))
    for reference in rows[-1]:
        assert gate_width(reference.cell) == pytest.approx(weights(table)[narrowed] * values["unit_width_um"],
                                                           rel=1e-6)
    found = labels(shorter.cell)
    assert f"S{dropped[1:]}" not in found and f"BO_{dropped}" not in found and f"S{narrowed[1:]}" in found
    assert shorter.info["outline"].height < built.info["outline"].height


# ---------------------------------------------------------------- f3 at 7 and at 0

# These edit finger f3 of the shipped file as the VGA faults do: dropped_unit
# takes it from 8 to 7, dropped_finger to 0.

shipped, seven, zero = fingercases.fault_fixtures(steering_switch)


def test_seven(seven):
    values, built = seven
    assert built.subckt.text() == steering_switch.netlist(values).text()
    unit = values["unit_width_um"]
    found = switches_of(built.subckt, "f3")
    assert len(found) == 4
    assert all(device["ng"] == 7 and device["w"] == pytest.approx(7 * unit) for device in found)
    row = pass_references(built)[steered(values["fingers"]).index("f3") + 1]
    assert len(row) == 4
    for reference in row:
        assert gate_width(reference.cell) == pytest.approx(7 * unit, rel=1e-6)


def test_zero_netlist(zero, shipped):
    """No pass devices for f3, but its inverter and every port stay."""
    values, built = zero
    assert built.subckt.text() == steering_switch.netlist(values).text()
    assert built.subckt.ports == expected_ports(shipped["fingers"])
    assert not switches_of(built.subckt, "f3")
    inverter = [device for device in devices(built.subckt) if device["drain"] == "SB3"]
    assert sorted(device["model"] for device in inverter) == ["sg13_hv_nmos", "sg13_hv_pmos"]
    assert all(device["gate"] == "S3" for device in inverter)
    for finger in steered(values["fingers"]):
        if finger != "f3":
            assert len(switches_of(built.subckt, finger)) == 4
    assert "BO_f3" not in steering_switch.design_currents(values)


def test_zero_layout(zero, shipped):
    """The row of f3 keeps its inverter and its pins; its line pins sit on stubs with no device."""
    values, built = zero
    rows = pass_references(built)
    assert [len(row) for row in rows] == [2] + [4] * (len(steered(values["fingers"])) - 1)
    assert not [entry for entry in built.info["devices"] if entry["finger"] == "f3"]
    assert built.info["inverters"] == steered(values["fingers"])
    inverters = [reference for reference in built.cell.references if reference.cell.name.startswith("nmosHV")]
    assert len(inverters) == len(steered(values["fingers"]))
    found = labels(built.cell)
    assert set(expected_ports(shipped["fingers"])) <= set(found)
    assert found["S3"] == found["BO_f3"] == found["BD_f3"] == "Metal2"


# ---------------------------------------------------------------- rules between keys

def narrowest_unit(values):
    """Four tracks with their spaces across a unit, and a Via1 landing in half a track pitch."""
    landing = tech.rule("V1.a") / 2 + tech.rule("V1.c1")
    return round(max(4 * (values["track_width_um"] + tech.rule("Mn.e")), 8 * landing), 2)


def test_unit_just_under_four_tracks_fails(values):
    unit = round(narrowest_unit(values) - 0.01, 2)
    changed = dict(values, unit_width_um=unit, inverter_nmos_width_um=0.5, inverter_pmos_width_um=0.5)
    with pytest.raises(steering_switch.LayoutError, match="four tracks of track_width_um .* unit_width_um"):
        steering_switch.Plan(changed)


def test_unit_at_four_tracks_plans(values):
    unit = narrowest_unit(values)
    changed = dict(values, unit_width_um=unit, inverter_nmos_width_um=0.5, inverter_pmos_width_um=0.5)
    assert len(steering_switch.Plan(changed).tracks) == 4


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_inverter_wider_than_unit_fails(values, kind):
    changed = dict(values, **{f"inverter_{kind}_width_um": round(values["unit_width_um"] + 0.01, 2)})
    with pytest.raises(steering_switch.LayoutError, match="must not exceed unit_width_um") as caught:
        steering_switch.Plan(changed)
    assert f"inverter_{kind}_width_um" in str(caught.value)


# ---------------------------------------------------------------- parameter file

FINGER = r'^\s*\{{ name = "{}",\s*weight = \d+ \}},$'


def edit(designs, folder, pattern, text):
    source = (designs / "steering_switch.toml").read_text()
    assert re.search(pattern, source, re.MULTILINE), pattern
    path = folder / "steering_switch.toml"
    path.write_text(re.sub(pattern, text, source, flags=re.MULTILINE))
    return path


@pytest.mark.parametrize("key", list(steering_switch.SCHEMA))
def test_missing_key(designs, tmp_path, key):
    if key == "fingers":
        path = edit(designs, tmp_path, r"^# weight.*\nfingers = \[\n(.*\n)*?\]\n", "")
    else:
        path = edit(designs, tmp_path, rf"^{key}\s*=.*\n", "")
    with pytest.raises(params.ParamError, match="missing key") as caught:
        params.load(path, steering_switch.SCHEMA)
    assert f"'{key}'" in str(caught.value)


@pytest.mark.parametrize("pattern, text, key", [
    (r"^unit_width_um\s*=.*$", 'unit_width_um = "four"', "unit_width_um"),
    (r"^unit_width_um\s*=.*$", "unit_width_um = 4.005", "unit_width_um"),
    (r"^pass_length_um\s*=.*$", "pass_length_um = 0.39", "pass_length_um"),
    (r"^inverter_nmos_length_um\s*=.*$", "inverter_nmos_length_um = 0.44", "inverter_nmos_length_um"),
    (r"^track_width_um\s*=.*$", "track_width_um = 0.29", "track_width_um"),
    (FINGER.format("f2"), '    { name = "f2", weight = 4.0 },', "fingers"),
    (FINGER.format("f2"), '    { name = "f2", weight = 17 },', "fingers"),
    (FINGER.format("f2"), '    { name = "f4", weight = 4 },', "fingers"),
    (FINGER.format("base") + "\n", "", "fingers"),
    (FINGER.format("base"), '    { name = "base", weight = 0 },', "fingers"),
])
def test_bad_value_names_key(designs, tmp_path, pattern, text, key):
    path = edit(designs, tmp_path, pattern, text)
    with pytest.raises(params.ParamError, match="must") as caught:
        params.load(path, steering_switch.SCHEMA)
    assert f"'{key}'" in str(caught.value)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("pattern, text", [
    (r"^pass_length_um\s*=.*$", "pass_length_um = 0.4"),
    (r"^inverter_nmos_length_um\s*=.*$", "inverter_nmos_length_um = 0.45"),
    (FINGER.format("f3"), '    { name = "f3", weight = 16 },'),
    (FINGER.format("f3"), '    { name = "f3", weight = 0 },'),
    (FINGER.format("base"), '    { name = "base", weight = 1 },'),
])
def test_value_at_limit(designs, tmp_path, pattern, text):
    params.load(edit(designs, tmp_path, pattern, text), steering_switch.SCHEMA)


def test_garbled_file(designs, tmp_path):
    path = edit(designs, tmp_path, FINGER.format("f1"), '    { name = "f1", weight = = 2 },')
    with pytest.raises(params.ParamError, match="cannot be read") as caught:
        params.load(path, steering_switch.SCHEMA)
    assert str(path) in str(caught.value)
