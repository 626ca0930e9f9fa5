# ----------------------------------------------------------------------
# test_cap_array.py  grouping, plate order, parameters and bench
# ----------------------------------------------------------------------

import math
import re

import pytest

from sg13rf import draw, params, tech
from sg13rf.primitives import cap_array

import benchrun
import sizes

values = sizes.values_fixture("cap_array", cap_array.SCHEMA)


@pytest.fixture(scope="module")
def built(values):
    return cap_array.build(values)


def instances(subckt):
    found = []
    for line in subckt.lines:
        words = line.split()
        sizes = dict(word.split("=") for word in words[4:])
        found.append({"name": words[0], "top": words[1], "bottom": words[2], "model": words[3], **sizes})
    return found


def layer_filter(name):
    layer, datatype = tech.layer(name)
    return {"layer": layer, "datatype": datatype}


def boxes(cell, name):
    found = []
    for polygon in cell.get_polygons(**layer_filter(name), depth=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(draw.Box(x0, y0, x1, y1))
    return found


def labels(cell):
    texts = {}
    for metal in draw.METALS + ["TopMetal1", "TopMetal2"]:
        layer, texttype = tech.layer(metal + ".text")
        for label in cell.labels:
            if (label.layer, label.texttype) == (layer, texttype):
                texts[label.text] = (metal, label.origin)
    return texts


def inside(point, box):
    return box.x0 <= point[0] <= box.x1 and box.y0 <= point[1] <= box.y1


def ports(groups):
    """T and B of every group in turn, then VSS."""
    return [f"{plate}{group}" for group in range(1, groups + 1) for plate in "TB"] + ["VSS"]


def per_group(values):
    return values["rows"] * values["columns"] // values["groups"]


# ---------------------------------------------------------------- grouping

@pytest.mark.parametrize("rows, groups, order", [
    (4, 2, [1, 2, 2, 1]),
    (6, 2, [1, 2, 2, 1, 1, 2]),
    (6, 3, [1, 2, 3, 3, 2, 1]),
    (3, 1, [1, 1, 1]),
])
def test_row_order(rows, groups, order):
    assert cap_array.row_groups(rows, groups) == order


@pytest.mark.parametrize("rows, groups", [(4, 3), (5, 2), (2, 4)])
def test_groups_must_divide_rows(rows, groups):
    with pytest.raises(cap_array.LayoutError, match=f"{groups} groups do not divide {rows} rows"):
        cap_array.row_groups(rows, groups)


def test_build_refuses_uneven_groups(values):
    with pytest.raises(cap_array.LayoutError, match="3 groups do not divide 4 rows"):
        cap_array.build(dict(values, groups=3))


# the strap lies on the top plate, which the PCell draws inside the MIM plate
def top_plate_height(values):
    unit = cap_array.load_device(cap_array.DEVICE, cap_array.device_settings(values))
    return cap_array.plate_box(unit.cell, "TopMetal1.drawing").height


def test_strap_just_past_top_plate_fails(values):
    strap = round(top_plate_height(values) + 0.01, 2)
    with pytest.raises(cap_array.LayoutError, match=f"strap_width_um {strap:g} is wider than the top plate"):
        cap_array.build(dict(values, strap_width_um=strap))


def test_strap_as_wide_as_top_plate_builds(values):
    strap = round(top_plate_height(values), 2)
    built = cap_array.build(dict(values, strap_width_um=strap))
    assert len(built.info["placements"]) == values["rows"] * values["columns"]


def test_units_per_group(built, values):
    found = instances(built.subckt)
    assert len(found) == values["rows"] * values["columns"] == len(built.cell.references)
    for group in range(1, values["groups"] + 1):
        assert sum(1 for unit in found if unit["top"] == f"T{group}") == per_group(values)
        assert sum(1 for placement in built.info["placements"] if placement["group"] == group) == per_group(values)


def test_groups_share_centroid(built, values):
    first = cap_array.centroid(built.info["placements"], 1)
    for group in range(2, values["groups"] + 1):
        assert math.dist(first, cap_array.centroid(built.info["placements"], group)) <= tech.grid()


def test_pins_per_group(built, values):
    assert built.subckt.ports == ports(values["groups"])
    found = labels(built.cell)
    assert set(ports(values["groups"])) <= set(found)
    for group in range(1, values["groups"] + 1):
        assert found[f"T{group}"][0] == "TopMetal2"
        assert found[f"B{group}"][0] == "Metal4"
    assert found["VSS"][0] == "Metal1"


def test_four_groups(values):
    built = cap_array.build(dict(values, rows=8, groups=4))
    assert built.subckt.ports == ports(4)
    tops = [unit["top"] for unit in instances(built.subckt)]
    assert all(tops.count(f"T{group}") == 2 * values["columns"] for group in range(1, 5))
    assert set(labels(built.cell)) >= set(built.subckt.ports)


# ---------------------------------------------------------------- plate order

def test_top_plate_comes_first(built, values):
    for unit in instances(built.subckt):
        group = unit["top"][1:]
        assert unit["top"] == f"T{group}" and unit["bottom"] == f"B{group}"
        assert unit["model"] == "cap_cmim"
        assert unit["w"] == f"{values['unit_width_um']:g}u" and unit["l"] == f"{values['unit_length_um']:g}u"


def test_buses_reach_own_rows_only(built, values):
    """TopVia2 on a top bus and Via4 on a bottom bus appear exactly at the rows of its group."""
    pitch = built.info["pitch"][1]
    for via, buses in (("TopVia2", built.info["top_buses"]), ("Via4", built.info["bottom_buses"])):
        cuts = boxes(built.cell, via + ".drawing")
        for group, bus in buses.items():
            rows = {round((cut.center[1] - values["unit_length_um"] / 2) / pitch)
                    for cut in cuts if inside(cut.center, bus)}
            expected = {row for row, owner in enumerate(built.info["order"]) if owner == group}
            assert rows == expected, (via, group)


def test_pins_on_own_buses(built, values):
    found = labels(built.cell)
    for group in range(1, values["groups"] + 1):
        assert inside(found[f"T{group}"][1], built.info["top_buses"][group])
        assert inside(found[f"B{group}"][1], built.info["bottom_buses"][group])


# ---------------------------------------------------------------- parameter file

def edit(designs, folder, pattern, text):
    source = (designs / "cap_array.toml").read_text()
    assert re.search(pattern, source, re.MULTILINE), pattern
    path = folder / "cap_array.toml"
    path.write_text(re.sub(pattern, text, source, flags=re.MULTILINE))
    return path


@pytest.mark.parametrize("key", list(cap_array.SCHEMA))
def test_missing_key(designs, tmp_path, key):
    path = edit(designs, tmp_path, rf"^{key}\s*=.*\n", "")
    with pytest.raises(params.ParamError, match="missing key") as caught:
        params.load(path, cap_array.SCHEMA)
    assert f"'{key}'" in str(caught.value)


@pytest.mark.parametrize("key, text", [
    ("unit_width_um", '"thirteen"'),
    ("unit_width_um", "1.13"),
    ("unit_width_um", "75.01"),
    ("unit_length_um", "13.005"),
    ("rows", "4.0"),
    ("rows", "0"),
    ("groups", "0"),
    ("unit_space_um", "1.63"),
    ("shield_space_um", "1.63"),
    ("strap_width_um", "1.89"),
    ("bus_width_um", "1.99"),
])
def test_bad_value_names_key(designs, tmp_path, key, text):
    path = edit(designs, tmp_path, rf"^{key}\s*=.*$", f"{key} = {text}")
    with pytest.raises(params.ParamError, match="must") as caught:
        params.load(path, cap_array.SCHEMA)
    assert f"'{key}'" in str(caught.value)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("key, text", [
    ("unit_width_um", "1.14"),
    ("unit_length_um", "75.0"),
    ("unit_space_um", "1.64"),
    ("strap_width_um", "1.9"),
    ("bus_width_um", "2.0"),
])
def test_value_at_limit(designs, tmp_path, key, text):
    params.load(edit(designs, tmp_path, rf"^{key}\s*=.*$", f"{key} = {text}"), cap_array.SCHEMA)


def test_garbled_file(designs, tmp_path):
    path = edit(designs, tmp_path, r"^rows\s*=.*$", "rows = = 4")
    with pytest.raises(params.ParamError, match="cannot be read") as caught:
        params.load(path, cap_array.SCHEMA)
    assert str(path) in str(caught.value)


# ---------------------------------------------------------------- bench

def models():
    return tech.kit_root() / "libs.tech" / "ngspice" / "models"


def model_value(file_name, pattern):
    match = re.search(pattern, (models() / file_name).read_text(), re.IGNORECASE | re.DOTALL)
    assert match, f"{pattern} not in {file_name}"
    return float(match.group(1))


def area_capacitance():
    """cap_carea of the typical corner, F/um2."""
    return model_value("cornerCAP.lib", r"\.LIB cap_typ\s.*?cap_carea\s*=\s*([0-9.eE+-]+)")


def perimeter_capacitance():
    """CJSW of cmim_core, F/um."""
    return model_value("capacitors_mod.lib", r"\.model cmim_core C \(.*?CJSW=([0-9.eE+-]+)")


def unit_capacitance(width, length):
    return area_capacitance() * width * length + perimeter_capacitance() * 2 * (width + length)


def run_bench(folder, netlist, library="cap_typ", seed=None):
    return benchrun.run(folder, "cap_array_value", "cap_array", netlist, ("cornerCAP.lib", library), seed, timeout=60)


@pytest.fixture(scope="module")
def schematic(values):
    return cap_array.netlist(values).text()


def resized(text, unit, length):
    """One unit of the netlist given another length."""
    pattern = rf"^({unit} .* l=)\S+"
    assert re.search(pattern, text, re.MULTILINE)
    return re.sub(pattern, rf"\g<1>{length}u", text, flags=re.MULTILINE)


def loaded(text, node, farads):
    return text.replace(".ends", f"Cextra {node} 0 {farads}\n.ends")


def test_hand_capacitance(tmp_path, schematic, values):
    """Each group against N x (CJ w l + CJSW 2 (w + l)) at tt.

    The schematic holds no parasitics, and the model's 55 mohm in series
    moves C by under 1e-8 at 1 GHz, so 0.1 % is loose for the simulator
    and still eight times tighter than the perimeter term (0.8 %).
    """
    run, figures = run_bench(tmp_path, schematic)
    assert run.returncode == 0, run.stdout + run.stderr
    hand = per_group(values) * unit_capacitance(values["unit_width_um"], values["unit_length_um"]) * 1e12
    for name in ("cap_1_pf", "cap_2_pf", "cap_min_pf", "cap_max_pf"):
        assert figures[name] == pytest.approx(hand, rel=1e-3), name
    assert abs(figures["cap_diff_pct"]) < 1e-6
    assert abs(figures["shunt_max_ff"]) < 1e-3


@pytest.mark.parametrize("smaller", [1, 2])
def test_hand_difference_both_orders(tmp_path, schematic, values, smaller):
    """Half a unit less in one group; the sign and the pick follow it."""
    width, length = values["unit_width_um"], values["unit_length_um"]
    row = cap_array.row_groups(values["rows"], values["groups"]).index(smaller)
    run, figures = run_bench(tmp_path, resized(schematic, f"Xunit_{row}_0", length / 2))
    assert run.returncode == 0, run.stdout + run.stderr
    full = per_group(values) * unit_capacitance(width, length)
    short = full - unit_capacitance(width, length) + unit_capacitance(width, length / 2)
    own = {1: short, 2: full} if smaller == 1 else {1: full, 2: short}
    assert figures["cap_1_pf"] == pytest.approx(own[1] * 1e12, rel=1e-3)
    assert figures["cap_2_pf"] == pytest.approx(own[2] * 1e12, rel=1e-3)
    assert figures["cap_min_pf"] == pytest.approx(short * 1e12, rel=1e-3)
    assert figures["cap_max_pf"] == pytest.approx(full * 1e12, rel=1e-3)
    difference = 200 * (own[1] - own[2]) / (own[1] + own[2])
    assert figures["cap_diff_pct"] == pytest.approx(difference, rel=1e-2)
    assert figures["cap_diff_abs_pct"] == pytest.approx(abs(difference), rel=1e-2)


@pytest.mark.parametrize("node, other", [("T1", "T2"), ("T2", "T1")])
def test_hand_shunt_both_orders(tmp_path, schematic, node, other):
    """10 fF from one top plate to ground is its shunt and nobody else's."""
    run, figures = run_bench(tmp_path, loaded(schematic, node, "10f"))
    assert run.returncode == 0, run.stdout + run.stderr
    assert figures[f"shunt_{node[1]}_ff"] == pytest.approx(10.0, rel=1e-3)
    assert abs(figures[f"shunt_{other[1]}_ff"]) < 1e-3
    assert figures["shunt_max_ff"] == pytest.approx(10.0, rel=1e-3)
    assert figures["shunt_diff_ff"] == pytest.approx(10.0, rel=1e-3)
    assert figures["cap_diff_pct"] == pytest.approx(0.0, abs=1e-6)


def test_mismatch_sample(tmp_path, schematic, values):
    """One seeded sample differs, by less than five hand sigmas.

    The kit scales each cap_cmim by 1 + (agauss(1, 0.01) - 1) / sqrt(w l),
    so the sigma of the group difference is 1 % x sqrt(2 / N) / sqrt(w l).
    """
    mismatch = (models() / "capacitors_mod_mismatch.lib").read_text()
    sigma_unit = float(re.search(r"cap_carea_mm='agauss\(1,\s*([0-9.]+)", mismatch).group(1))
    sigma = (100 * sigma_unit * math.sqrt(2 / per_group(values))
             / math.sqrt(values["unit_width_um"] * values["unit_length_um"]))
    run, figures = run_bench(tmp_path, schematic, library="cap_typ_mismatch", seed=11)
    assert run.returncode == 0, run.stdout + run.stderr
    assert 1e-6 < figures["cap_diff_abs_pct"] < 5 * sigma


@pytest.mark.parametrize("netlist", ["", "* no cell\n.subckt other A B\n.ends other\n"], ids=["empty", "other cell"])
def test_bench_fails_without_cell(tmp_path, netlist):
    run, figures = run_bench(tmp_path, netlist)
    assert run.returncode != 0 or "cap_1_pf" not in figures
    assert "cap_min_pf" not in figures
