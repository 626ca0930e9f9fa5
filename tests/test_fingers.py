# ----------------------------------------------------------------------
# test_fingers.py  finger list shared by steering array and switches
# ----------------------------------------------------------------------

import re

import pytest

from sg13rf import params
from sg13rf.primitives import fingers, steering_quad, steering_switch

import sizes

MODULES = {"steering_quad": steering_quad, "steering_switch": steering_switch}
FILES = [(folder, cell) for folder in sizes.FOLDERS for cell in MODULES]
BLOCK = re.compile(r"^fingers = \[\n(.*\n)*?\]\n", re.MULTILINE)


def entry(name, weight):
    return f'{{ name = "{name}", weight = {weight} }}'


def with_fingers(folder, cell, tmp_path, entries):
    """The cell's design file with its finger list replaced by entries, given as TOML text."""
    source = (sizes.FOLDERS[folder] / f"{cell}.toml").read_text()
    assert BLOCK.search(source), f"{cell}.toml holds no finger list"
    path = tmp_path / f"{cell}.toml"
    path.write_text(BLOCK.sub(lambda _: "fingers = [\n" + "".join(f"    {e},\n" for e in entries) + "]\n",
                              source))
    return path


def shipped_entries(folder, cell):
    values = params.load(sizes.FOLDERS[folder] / f"{cell}.toml", MODULES[cell].SCHEMA)
    return [entry(finger["name"], finger["weight"]) for finger in values["fingers"]]


# ---------------------------------------------------------------- one check

def test_both_primitives_use_the_check():
    for module in MODULES.values():
        assert module.SCHEMA["fingers"] == (list, fingers.check_fingers)


@pytest.mark.parametrize("folder, cell", FILES)
def test_design_lists_pass(folder, cell):
    values = params.load(sizes.FOLDERS[folder] / f"{cell}.toml", MODULES[cell].SCHEMA)
    names = [finger["name"] for finger in values["fingers"]]
    assert names == ["base"] + [f"f{index}" for index in range(len(names) - 1)]


def test_steered_selects(designs):
    values = params.load(designs / "steering_quad.toml", steering_quad.SCHEMA)
    found = fingers.steered(values["fingers"])
    assert [finger["name"] for finger in found] == [finger["name"] for finger in values["fingers"][1:]]
    assert [finger["select"] for finger in found] == [f"S{index}" for index in range(len(found))]
    assert [finger["weight"] for finger in found] == [finger["weight"] for finger in values["fingers"][1:]]


# ---------------------------------------------------------------- refused lists

# Each case replaces the whole finger list of a design file.
BAD = {
    "empty":            ([], "must list the base finger"),
    "base only":        ([entry("base", 2)], "at least one steered finger 'f0'"),
    "no weight":        (['{ name = "base", weight = 2 }', '{ name = "f0" }'], "entry 2 must hold exactly the keys"),
    "extra key":        (['{ name = "base", weight = 2, unit = 1 }', entry("f0", 1)], "entry 1 must hold exactly"),
    "not a table":      (["2", entry("f0", 1)], "entry 1 must hold exactly the keys"),
    "base not first":   ([entry("f0", 1), entry("base", 2)], "entry 1 must be finger 'base', not 'f0'"),
    "out of order":     ([entry("base", 2), entry("f1", 1), entry("f0", 2)], "entry 2 must be finger 'f0', not 'f1'"),
    "gap":              ([entry("base", 2), entry("f0", 1), entry("f2", 2)], "entry 3 must be finger 'f1', not 'f2'"),
    "other name":       ([entry("base", 2), entry("a", 1)], "entry 2 must be finger 'f0', not 'a'"),
    "name not text":    (['{ name = 0, weight = 2 }', entry("f0", 1)], "entry 1 must be finger 'base', not 0"),
    "repeated":         ([entry("base", 2), entry("f0", 1), entry("f0", 1)], "must not name finger 'f0' twice"),
    "repeated base":    ([entry("base", 2), entry("base", 2)], "must not name finger 'base' twice"),
    "base weight 0":    ([entry("base", 0), entry("f0", 1)], "finger 'base' must .* from 1 to 16, not 0"),
    "base weight 17":   ([entry("base", 17), entry("f0", 1)], "finger 'base' must .* from 1 to 16, not 17"),
    "steered 17":       ([entry("base", 2), entry("f0", 17)], "finger 'f0' must .* from 0 to 16, not 17"),
    "steered -1":       ([entry("base", 2), entry("f0", -1)], "finger 'f0' must .* from 0 to 16, not -1"),
    "float weight":     ([entry("base", 2), entry("f0", 2.0)], "finger 'f0' must have a whole weight .* not 2.0"),
    "bool weight":      ([entry("base", 2), entry("f0", "true")], "finger 'f0' must have a whole weight .* not True"),
    "text weight":      ([entry("base", 2), entry("f0", '"2"')], "finger 'f0' must have a whole weight .* not '2'"),
}


@pytest.mark.parametrize("folder, cell", FILES)
@pytest.mark.parametrize("case", list(BAD))
def test_bad_list_refused(tmp_path, folder, cell, case):
    entries, problem = BAD[case]
    path = with_fingers(folder, cell, tmp_path, entries)
    with pytest.raises(params.ParamError, match=problem) as caught:
        params.load(path, MODULES[cell].SCHEMA)
    assert f"{path}: key 'fingers' " in str(caught.value)


@pytest.mark.parametrize("cell", MODULES)
def test_list_not_a_list(designs, tmp_path, cell):
    source = (designs / f"{cell}.toml").read_text()
    path = tmp_path / f"{cell}.toml"
    path.write_text(BLOCK.sub("fingers = 5\n", source))
    with pytest.raises(params.ParamError, match="key 'fingers' must be list, not 5"):
        params.load(path, MODULES[cell].SCHEMA)


@pytest.mark.parametrize("cell", MODULES)
@pytest.mark.parametrize("text", ['{ name = "f0", weight = = 1 }', '{ name = "f0", weight = 1'])
def test_garbled_list_refused(designs, tmp_path, cell, text):
    path = with_fingers("shipped", cell, tmp_path, [entry("base", 2), text])
    with pytest.raises(params.ParamError, match="cannot be read"):
        params.load(path, MODULES[cell].SCHEMA)


@pytest.mark.parametrize("cell", MODULES)
def test_truncated_file_refused(designs, tmp_path, cell):
    source = (designs / f"{cell}.toml").read_text()
    path = tmp_path / f"{cell}.toml"
    path.write_text(source[:source.index("fingers = [") + len("fingers = [") + 8])
    with pytest.raises(params.ParamError, match="cannot be read"):
        params.load(path, MODULES[cell].SCHEMA)


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("cell", MODULES)
@pytest.mark.parametrize("base, steered", [(1, 0), (16, 16), (1, 16), (16, 0)])
def test_weights_at_limits_pass(tmp_path, cell, base, steered):
    path = with_fingers("shipped", cell, tmp_path, [entry("base", base), entry("f0", steered), entry("f1", 0)])
    values = params.load(path, MODULES[cell].SCHEMA)
    assert [finger["weight"] for finger in values["fingers"]] == [base, steered, 0]


@pytest.mark.parametrize("cell", MODULES)
def test_design_weights_edited_to_zero_pass(tmp_path, cell):
    """The block's dropped_finger fault, every steered weight 0 of the shipped list."""
    entries = shipped_entries("shipped", cell)
    zero = entries[:1] + [entry(f"f{index}", 0) for index in range(len(entries) - 1)]
    values = params.load(with_fingers("shipped", cell, tmp_path, zero), MODULES[cell].SCHEMA)
    assert all(finger["weight"] == 0 for finger in values["fingers"][1:])


def test_check_direct():
    assert fingers.check_fingers([{"name": "base", "weight": 1}, {"name": "f0", "weight": 0}]) is None
    assert "twice" in fingers.check_fingers([{"name": "base", "weight": 1}, {"name": "base", "weight": 1}])
    assert "whole weight" in fingers.check_fingers([{"name": "base", "weight": True}, {"name": "f0", "weight": 1}])
    assert "exactly the keys" in fingers.check_fingers([("base", 1), {"name": "f0", "weight": 1}])
