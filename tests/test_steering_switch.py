# ----------------------------------------------------------------------
# test_steering_switch.py  switch netlist, layout and parameter file
# ----------------------------------------------------------------------

import re

import gdstk
import pytest

from sg13rf import draw, params, tech
from sg13rf.primitives import steering_switch

PORTS = ["S0", "S1", "S2", "S3", "VBH", "VBL", "BO_base", "BD_base", "BO_f0", "BD_f0",
         "BO_f1", "BD_f1", "BO_f2", "BD_f2", "BO_f3", "BD_f3", "VDD", "VSS"]

# drops f3 and narrows f2, so both views must change
SHORTER = {"base": 2, "f0": 1, "f1": 2, "f2": 3}


@pytest.fixture(scope="module")
def values(designs):
    return params.load(designs / "steering_switch.toml", steering_switch.SCHEMA)


@pytest.fixture(scope="module")
def built(values):
    return steering_switch.build(values)


@pytest.fixture(scope="module")
def shorter(values):
    return steering_switch.build(dict(values, fingers=SHORTER))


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

def test_ports(built):
    assert built.subckt.ports == PORTS
    assert built.subckt.text().splitlines()[0] == ".subckt steering_switch " + " ".join(PORTS)


def test_pass_widths_follow_weights(built, values):
    unit = values["unit_width_um"]
    for finger, weight in values["fingers"].items():
        found = switches_of(built.subckt, finger)
        assert found
        for device in found:
            assert device["w"] == pytest.approx(unit * weight), device
            assert device["ng"] == weight
            assert device["m"] == 1
            assert device["model"] == "sg13_hv_pmos"
            assert device["bulk"] == "VDD"


def test_switch_senses(built):
    for finger in ["f0", "f1", "f2", "f3"]:
        select, complement = f"S{finger[1:]}", f"SB{finger[1:]}"
        gates = {(device["drain"], device["source"]): device["gate"]
                 for device in switches_of(built.subckt, finger)}
        assert gates == {(f"BO_{finger}", "VBH"): complement, (f"BO_{finger}", "VBL"): select,
                         (f"BD_{finger}", "VBH"): select, (f"BD_{finger}", "VBL"): complement}
    gates = {(device["drain"], device["source"]): device["gate"]
             for device in switches_of(built.subckt, "base")}
    assert gates == {("BO_base", "VBH"): "VSS", ("BD_base", "VBL"): "VSS"}


def test_one_inverter_per_steered_finger(built):
    for index in range(4):
        driving = [device for device in devices(built.subckt) if device["drain"] == f"SB{index}"]
        assert sorted(device["model"] for device in driving) == ["sg13_hv_nmos", "sg13_hv_pmos"]
        for device in driving:
            assert device["gate"] == f"S{index}"
            supply = "VSS" if device["model"] == "sg13_hv_nmos" else "VDD"
            assert (device["source"], device["bulk"]) == (supply, supply)
    assert len(devices(built.subckt)) == 2 + 4 * 4 + 2 * 4


# ---------------------------------------------------------------- layout

def test_layout_pass_devices_per_finger(built, values):
    rows = pass_references(built)
    weights = list(values["fingers"].values())
    assert [len(row) for row in rows] == [2, 4, 4, 4, 4]
    unit = values["unit_width_um"]
    for row, weight in zip(rows, weights):
        for reference in row:
            assert gate_width(reference.cell) == pytest.approx(unit * weight, rel=1e-6)


def test_layout_inverters(built):
    inverters = [reference for reference in built.cell.references if reference.cell.name.startswith("nmosHV")]
    assert len(inverters) == 4
    assert built.info["inverters"] == ["f0", "f1", "f2", "f3"]


def test_ports_labelled_on_metal_in_top_cell(built):
    found = labels(built.cell)
    assert set(PORTS) <= set(found)
    assert found["S0"] == "Metal2" and found["BO_f3"] == "Metal2" and found["VBH"] == "Metal3"


# ---------------------------------------------------------------- finger list

def test_finger_list_changes_netlist(shorter, values):
    assert shorter.subckt.ports == [port for port in PORTS if not port.endswith("3")]
    widths = [device["w"] for device in switches_of(shorter.subckt, "f2")]
    assert widths == pytest.approx([3 * values["unit_width_um"]] * 4)
    assert not switches_of(shorter.subckt, "f3")


def test_finger_list_changes_layout(shorter, built, values):
    rows = pass_references(shorter)
    assert [len(row) for row in rows] == [2, 4, 4, 4]
    for reference in rows[-1]:
        assert gate_width(reference.cell) == pytest.approx(3 * values["unit_width_um"], rel=1e-6)
    found = labels(shorter.cell)
    assert "S3" not in found and "BO_f3" not in found and "S2" in found
    assert shorter.info["outline"].height < built.info["outline"].height


# ---------------------------------------------------------------- parameter file

def edit(designs, folder, pattern, text):
    source = (designs / "steering_switch.toml").read_text()
    assert re.search(pattern, source, re.MULTILINE), pattern
    path = folder / "steering_switch.toml"
    path.write_text(re.sub(pattern, text, source, flags=re.MULTILINE))
    return path


@pytest.mark.parametrize("key", list(steering_switch.SCHEMA))
def test_missing_key(designs, tmp_path, key):
    if key == "fingers":
        path = edit(designs, tmp_path, r"^# weight.*\n\[fingers\]\n(.*\n)*", "")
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
    (r"^f2\s*=.*$", "f2   = 4.0", "fingers"),
    (r"^f2\s*=.*$", "f2   = 0", "fingers"),
    (r"^f2\s*=.*$", "f4   = 4", "fingers"),
    (r"^base\s*=.*\n", "", "fingers"),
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
    (r"^f3\s*=.*$", "f3   = 16"),
])
def test_value_at_limit(designs, tmp_path, pattern, text):
    params.load(edit(designs, tmp_path, pattern, text), steering_switch.SCHEMA)


def test_garbled_file(designs, tmp_path):
    path = edit(designs, tmp_path, r"^f1\s*=.*$", "f1 = = 2")
    with pytest.raises(params.ParamError, match="cannot be read") as caught:
        params.load(path, steering_switch.SCHEMA)
    assert str(path) in str(caught.value)
