# ----------------------------------------------------------------------
# test_params.py  design parameter files against their schemas
# ----------------------------------------------------------------------

import re
import tomllib

import pytest

from sg13rf import build, params
from sg13rf.primitives import diffpair, guard_ring

SCHEMAS = {"diffpair": diffpair.SCHEMA, "guard_ring": guard_ring.SCHEMA}

# values just past and exactly at each limit
FAILING = [
    ("diffpair", "nx", "0"),
    ("diffpair", "nx", "9"),
    ("diffpair", "units_per_side", "1"),
    ("diffpair", "rows", "1"),
    ("diffpair", "rows", "3"),
    ("diffpair", "rows", "0"),
    ("diffpair", "dummies_per_end", "0"),
    ("diffpair", "dummies_per_end", "5"),
    ("diffpair", "ring_width_um", "0.29"),
    ("diffpair", "ring_width_um", "5.01"),
    ("diffpair", "ring_gap_um", "0.29"),
    ("diffpair", "ring_gap_um", "5.01"),
    ("diffpair", "tail_ma", "0.09"),
    ("diffpair", "tail_ma", "20.01"),
    ("diffpair", "feed_width_um", "1.99"),
    ("diffpair", "feed_width_um", "20.01"),
    ("guard_ring", "region_width_um", "0.99"),
    ("guard_ring", "region_height_um", "0.99"),
    ("guard_ring", "ring_width_um", "0.29"),
    ("guard_ring", "ring_width_um", "5.01"),
]

PASSING = [
    ("diffpair", "nx", "1"),
    ("diffpair", "nx", "8"),
    ("diffpair", "units_per_side", "2"),
    ("diffpair", "rows", "2"),
    ("diffpair", "rows", "4"),
    ("diffpair", "dummies_per_end", "1"),
    ("diffpair", "dummies_per_end", "4"),
    ("diffpair", "ring_width_um", "0.3"),
    ("diffpair", "ring_width_um", "5.0"),
    ("diffpair", "ring_gap_um", "0.3"),
    ("diffpair", "ring_gap_um", "5.0"),
    ("diffpair", "tail_ma", "0.1"),
    ("diffpair", "tail_ma", "20.0"),
    ("diffpair", "feed_width_um", "2.0"),
    ("diffpair", "feed_width_um", "20.0"),
    ("guard_ring", "region_width_um", "1.0"),
    ("guard_ring", "region_height_um", "1.0"),
    ("guard_ring", "ring_width_um", "0.3"),
    ("guard_ring", "ring_width_um", "5.0"),
]

WRONG_TYPES = [
    ("diffpair", "nx", "2.0"),
    ("diffpair", "nx", '"2"'),
    ("diffpair", "nx", "true"),
    ("diffpair", "rows", "[2]"),
    ("diffpair", "ring_width_um", '"0.8"'),
    ("diffpair", "ring_width_um", "true"),
    ("diffpair", "cell", "3"),
    ("guard_ring", "region_width_um", "{ value = 20.0 }"),
]


# copy of a shipped design, key set or removed
def edit(designs, folder, design, key, text=None, extra=""):
    source = (designs / f"{design}.toml").read_text()
    pattern = re.compile(rf"^{key}\s*=.*$", re.MULTILINE)
    assert pattern.search(source), f"{design}.toml has no key {key}"
    source = pattern.sub("" if text is None else f"{key} = {text}", source)
    path = folder / f"{design}.toml"
    path.write_text(source.rstrip("\n") + "\n" + extra)
    return path


def assert_names(error, key, path):
    assert f"'{key}'" in str(error)
    assert str(path) in str(error)


# ---------------------------------------------------------------- shipped files

@pytest.mark.parametrize("design", list(build.PRIMITIVES))
def test_shipped_design_loads(designs, design):
    path = designs / f"{design}.toml"
    values = params.load(path, build.PRIMITIVES[design].SCHEMA)
    assert values["cell"] == design
    assert set(values) == set(build.PRIMITIVES[design].SCHEMA)
    assert values == tomllib.loads(path.read_text())


def test_integer_accepted_for_float(designs, tmp_path):
    path = edit(designs, tmp_path, "guard_ring", "region_width_um", "20")
    values = params.load(path, guard_ring.SCHEMA)
    assert values["region_width_um"] == 20.0
    assert isinstance(values["region_width_um"], float)


# ---------------------------------------------------------------- unreadable files

def test_garbled_toml(designs, tmp_path):
    path = edit(designs, tmp_path, "diffpair", "nx", "= 2")
    with pytest.raises(params.ParamError, match="cannot be read") as caught:
        params.load(path, diffpair.SCHEMA)
    assert str(path) in str(caught.value)


def test_binary_file(tmp_path):
    path = tmp_path / "diffpair.toml"
    path.write_bytes(b"\xff\xfe\x00nx = 2")
    with pytest.raises(params.ParamError, match="cannot be read"):
        params.load(path, diffpair.SCHEMA)


def test_missing_file(tmp_path):
    with pytest.raises(params.ParamError, match="does not exist"):
        params.load(tmp_path / "absent.toml", diffpair.SCHEMA)


# ---------------------------------------------------------------- keys

@pytest.mark.parametrize("design, key", [(design, key) for design, schema in SCHEMAS.items()
                                         for key in schema])
def test_missing_key(designs, tmp_path, design, key):
    path = edit(designs, tmp_path, design, key, None)
    with pytest.raises(params.ParamError, match="missing key") as caught:
        params.load(path, SCHEMAS[design])
    assert_names(caught.value, key, path)


def test_unknown_key(designs, tmp_path):
    path = edit(designs, tmp_path, "diffpair", "nx", "2", extra="ring_widht_um = 0.8\n")
    with pytest.raises(params.ParamError, match="unknown key") as caught:
        params.load(path, diffpair.SCHEMA)
    assert_names(caught.value, "ring_widht_um", path)


@pytest.mark.parametrize("extra", ["alpha = 1\nzeta = 1\n", "zeta = 1\nalpha = 1\n"])
def test_unknown_keys_first_by_name(designs, tmp_path, extra):
    path = edit(designs, tmp_path, "guard_ring", "cell", '"guard_ring"', extra=extra)
    with pytest.raises(params.ParamError) as caught:
        params.load(path, guard_ring.SCHEMA)
    assert_names(caught.value, "alpha", path)


def test_unknown_table(designs, tmp_path):
    path = edit(designs, tmp_path, "guard_ring", "cell", '"guard_ring"', extra="[extra]\nnx = 2\n")
    with pytest.raises(params.ParamError, match="unknown key") as caught:
        params.load(path, guard_ring.SCHEMA)
    assert_names(caught.value, "extra", path)


@pytest.mark.parametrize("design, key, text", WRONG_TYPES)
def test_wrong_type(designs, tmp_path, design, key, text):
    path = edit(designs, tmp_path, design, key, text)
    with pytest.raises(params.ParamError, match="must be") as caught:
        params.load(path, SCHEMAS[design])
    assert_names(caught.value, key, path)


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("design, key, text", FAILING)
def test_value_past_limit(designs, tmp_path, design, key, text):
    path = edit(designs, tmp_path, design, key, text)
    with pytest.raises(params.ParamError, match="must") as caught:
        params.load(path, SCHEMAS[design])
    assert_names(caught.value, key, path)


@pytest.mark.parametrize("design, key, text", PASSING)
def test_value_at_limit(designs, tmp_path, design, key, text):
    path = edit(designs, tmp_path, design, key, text)
    values = params.load(path, SCHEMAS[design])
    assert values[key] == pytest.approx(float(text))


# ---------------------------------------------------------------- build entry

def test_build_rejects_other_cell_name(designs, tmp_path):
    path = edit(designs, tmp_path, "guard_ring", "cell", '"ring"')
    with pytest.raises(params.ParamError, match="key 'cell' is 'ring'"):
        build.build_cell("guard_ring", designs=tmp_path, out=tmp_path / "build")
    assert path.is_file()
    assert not (tmp_path / "build").exists()


def test_build_rejects_unknown_cell(tmp_path):
    with pytest.raises(params.ParamError, match="no generator for cell 'inductor'"):
        build.build_cell("inductor", designs=tmp_path, out=tmp_path / "build")


def test_build_main_reports_failure(designs, tmp_path, capsys):
    edit(designs, tmp_path, "guard_ring", "ring_width_um", "5.01")
    status = build.main(["guard_ring", "--designs", str(tmp_path), "--out", str(tmp_path / "build")])
    assert status == 1
    assert "ring_width_um" in capsys.readouterr().err
