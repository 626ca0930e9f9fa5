# ----------------------------------------------------------------------
# test_tech.py  kit layer map, rule values and their failures
# ----------------------------------------------------------------------

import json

import pytest

from sg13rf import tech


@pytest.fixture
def fresh_tables():
    tech.layers.cache_clear()
    tech.rules.cache_clear()
    yield
    tech.layers.cache_clear()
    tech.rules.cache_clear()


def write_json(folder, data):
    path = folder / "rules.json"
    path.write_text(json.dumps(data))
    return path


def write_layers(folder, body):
    path = folder / "layers.lyp"
    path.write_text("<?xml version='1.0' encoding='UTF-8'?>\n" + body)
    return path


# ---------------------------------------------------------------- kit values

@pytest.mark.parametrize("name, expected", [
    ("Metal1.drawing", (8, 0)),
    ("Metal1.pin",     (8, 2)),
    ("Metal1.text",    (8, 25)),
    ("Activ.drawing",  (1, 0)),
    ("pSD.drawing",    (14, 0)),
    ("Cont.drawing",   (6, 0)),
])
def test_layer_from_kit(name, expected):
    assert tech.layer(name) == expected


@pytest.mark.parametrize("name, expected", [
    ("M1.a",   0.16),
    ("M1_a",   0.16),
    ("Cnt.a",  0.16),
    ("Cnt.b1", 0.2),
    ("Cnt.c",  0.07),
    ("pSD.c1", 0.03),
])
def test_rule_from_kit(name, expected):
    assert tech.rule(name) == pytest.approx(expected)


def test_grid_from_kit():
    assert tech.grid() == pytest.approx(0.005)


@pytest.mark.parametrize("value, expected", [
    (0.0074, 0.005),
    (0.0076, 0.01),
    (-0.0074, -0.005),
    (1.2345, 1.235),
])
def test_snap_to_grid(value, expected):
    assert tech.snap(value) == pytest.approx(expected)


@pytest.mark.parametrize("value, expected", [
    (0.005, 0.005),
    (0.0051, 0.01),
    (0.0099, 0.01),
    (-0.0074, -0.005),
])
def test_snap_up_to_grid(value, expected):
    assert tech.snap_up(value) == pytest.approx(expected)


# ---------------------------------------------------------------- kit location

def test_pdk_root_unset(monkeypatch, fresh_tables):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.TechError, match="PDK_ROOT is not set"):
        tech.layer("Metal1.drawing")
    with pytest.raises(tech.TechError, match="PDK_ROOT is not set"):
        tech.rule("M1.a")


def test_pdk_root_empty(monkeypatch, fresh_tables, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.TechError, match="does not exist"):
        tech.layer("Metal1.drawing")
    with pytest.raises(tech.TechError, match="does not exist"):
        tech.rule("M1.a")


def test_kit_folder_empty(monkeypatch, fresh_tables, tmp_path):
    (tmp_path / tech.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.TechError, match="layer file .* does not exist"):
        tech.layer("Metal1.drawing")
    with pytest.raises(tech.TechError, match="rule file .* does not exist"):
        tech.rule("M1.a")


def test_wrong_kit(fresh_tables):
    with pytest.raises(tech.TechError, match="unknown kit 'nokit'"):
        tech.kit_root("nokit")
    with pytest.raises(tech.TechError, match="nokit"):
        tech.layer("Metal1.drawing", kit="nokit")
    with pytest.raises(tech.TechError, match="nokit"):
        tech.rule("M1.a", kit="nokit")


# ---------------------------------------------------------------- rule file

def test_rule_file_reads(tmp_path):
    path = write_json(tmp_path, {"drc_rules": {"grid": 0.005, "M1_a": 0.16}})
    assert tech.read_rules(path) == {"grid": 0.005, "M1_a": 0.16}


def test_rule_file_garbled(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"grid": 0.005, "M1_a": ')
    with pytest.raises(tech.TechError, match="cannot be read"):
        tech.read_rules(path)


@pytest.mark.parametrize("data", [
    {"rules": {"grid": 0.005}},
    {},
    [0.005],
    {"drc_rules": [0.005]},
    {"drc_rules": {"M1_a": 0.16}},
])
def test_rule_file_without_table(tmp_path, data):
    with pytest.raises(tech.TechError, match="rules.json"):
        tech.read_rules(write_json(tmp_path, data))


def test_rule_file_missing(tmp_path):
    with pytest.raises(tech.TechError, match="does not exist"):
        tech.read_rules(tmp_path / "absent.json")


def test_boolean_rule_value(tmp_path, monkeypatch):
    table = tech.read_rules(write_json(tmp_path, {"drc_rules": {"grid": 0.005, "M1_a": True}}))
    monkeypatch.setattr(tech, "rules", lambda kit=tech.KIT: table)
    with pytest.raises(tech.TechError):
        tech.rule("M1.a")


# ---------------------------------------------------------------- layer file

def test_layer_file_reads(tmp_path):
    path = write_layers(tmp_path, "<layer-properties>"
                        "<properties><name>Metal1.drawing</name><source>8/0@1</source></properties>"
                        "<properties><name>Metal1.pin</name><source>8/2</source></properties>"
                        "</layer-properties>")
    assert tech.read_layers(path) == {"Metal1.drawing": (8, 0), "Metal1.pin": (8, 2)}


def test_layer_file_garbled(tmp_path):
    path = write_layers(tmp_path, "<layer-properties><properties><name>Metal1.drawing</name>"
                        "<source>8/0</source></properties")
    with pytest.raises(tech.TechError, match="cannot be read"):
        tech.read_layers(path)


def test_layer_file_bad_source(tmp_path):
    path = write_layers(tmp_path, "<layer-properties><properties><name>Metal1.drawing</name>"
                        "<source>eight/0</source></properties></layer-properties>")
    with pytest.raises(tech.TechError, match="Metal1.drawing"):
        tech.read_layers(path)


def test_layer_file_without_layers(tmp_path):
    path = write_layers(tmp_path, "<layer-properties></layer-properties>")
    with pytest.raises(tech.TechError, match="names no layers"):
        tech.read_layers(path)


def test_layer_file_missing(tmp_path):
    with pytest.raises(tech.TechError, match="does not exist"):
        tech.read_layers(tmp_path / "absent.lyp")


# ---------------------------------------------------------------- unknown names

@pytest.mark.parametrize("name", ["Metal9.drawing", "Metal1", "metal1.drawing", ""])
def test_unknown_layer(name):
    with pytest.raises(tech.TechError, match="no layer named"):
        tech.layer(name)


@pytest.mark.parametrize("name", ["M9.a", "M1.zz", "LBE.h", ""])
def test_unknown_rule(name):
    with pytest.raises(tech.TechError, match="no numeric rule"):
        tech.rule(name)
