# ----------------------------------------------------------------------
# test_resistor_pair.py  rppd pair order, joins, parameters, hand value
# ----------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from sg13rf import draw, params, tech
from sg13rf.primitives import resistor_pair
from sg13rf.primitives.resistor_pair import LayoutError

import benchrun
import sizes

ROOT = Path(__file__).resolve().parent.parent

values = sizes.values_fixture("resistor_pair", resistor_pair.SCHEMA)


@pytest.fixture(scope="module")
def built(values):
    return resistor_pair.build(values)


def offset(placements):
    (ax, ay), (bx, by) = (resistor_pair.centroid(placements, role) for role in "AB")
    return abs(ax - bx), abs(ay - by)


def index_centroid(row, role):
    found = [index for index, name in enumerate(row) if name == role]
    return sum(found) / len(found)


def instances(subckt):
    """Netlist lines as (name, bottom, top, bulk, model)."""
    return [tuple(line.split()[:5]) for line in subckt.lines]


# ---------------------------------------------------------------- segment order

def test_row_counts(built, values):
    count_a, count_b = resistor_pair.segment_counts(values)
    dummies = values["dummies_per_end"]
    assert built.info["counts"] == {"A": count_a, "B": count_b, "D": 2 * dummies}
    assert len(built.info["row"]) == count_a + count_b + 2 * dummies


def test_even_one_to_one_row_is_abba(values):
    """Equal even counts give ABBA groups between the dummies."""
    even = dict(values, ratio=[1, 1], segments_per_unit=2 * max(1, values["segments_per_unit"] // 2))
    dummies = "D" * values["dummies_per_end"]
    row = "".join(resistor_pair.arrangement(even))
    assert row == dummies + "ABBA" * (even["segments_per_unit"] // 2) + dummies


def test_centroids_coincide(built):
    dx, dy = offset(built.info["placements"])
    assert dx <= tech.grid()
    assert dy <= tech.grid()


def test_centroid_check_sees_shifted_segment(built):
    placements = [dict(placement) for placement in built.info["placements"]]
    moved = next(placement for placement in placements if placement["role"] == "A")
    x, y = moved["center"]
    moved["center"] = (x + built.info["pitch"], y)
    dx, dy = offset(placements)
    assert dx > tech.grid()
    assert dy <= tech.grid()


def test_centroid_needs_role(built):
    with pytest.raises(LayoutError, match="no segment has role C"):
        resistor_pair.centroid(built.info["placements"], "C")


@pytest.mark.parametrize("dummies", [1, 2])
def test_dummies_at_both_ends(values, dummies):
    row = resistor_pair.arrangement(dict(values, dummies_per_end=dummies))
    assert row[:dummies] == ["D"] * dummies
    assert row[-dummies:] == ["D"] * dummies
    assert "D" not in row[dummies:-dummies]


def test_dummies_drawn_at_row_ends(built, values):
    line = sorted(built.info["placements"], key=lambda placement: placement["center"][0])
    dummies = values["dummies_per_end"]
    ends = line[:dummies] + line[-dummies:]
    assert [placement["role"] for placement in ends] == ["D"] * 2 * dummies
    assert all(not placement["dummy"] for placement in line[dummies:-dummies])


@pytest.mark.parametrize("counts", [(2, 2), (4, 4), (6, 6), (2, 4), (4, 2), (1, 2), (2, 1), (3, 6),
                                    (2, 6), (6, 2), (5, 2), (3, 4), (8, 2)])
def test_order_is_common_centroid(counts):
    row = resistor_pair.order(*counts)
    assert (row.count("A"), row.count("B")) == counts
    assert index_centroid(row, "A") == pytest.approx(index_centroid(row, "B"))


@pytest.mark.parametrize("counts", [(1, 1), (3, 3), (3, 5), (1, 3)])
def test_order_refuses_two_odd_counts(counts):
    with pytest.raises(LayoutError, match="both odd"):
        resistor_pair.order(*counts)


# ---------------------------------------------------------------- ratio

@pytest.mark.parametrize("ratio, counts", [([1, 1], (2, 2)), ([1, 2], (2, 4)), ([2, 1], (4, 2))])
def test_ratio_sets_segment_counts(values, ratio, counts):
    changed = dict(values, ratio=ratio, segments_per_unit=2)
    assert resistor_pair.segment_counts(changed) == counts
    built = resistor_pair.build(changed)
    assert (built.info["counts"]["A"], built.info["counts"]["B"]) == counts
    names = [line[0] for line in instances(built.subckt)]
    assert (sum(name.startswith("XRA") for name in names), sum(name.startswith("XRB") for name in names)) == counts
    assert len(built.cell.references) == sum(counts) + 2 * values["dummies_per_end"]
    dx, _ = offset(built.info["placements"])
    assert dx <= tech.grid()


def test_impossible_ratio_fails_clearly(values):
    with pytest.raises(LayoutError, match=r"A has 3 and B 3 segments, both odd") as caught:
        resistor_pair.build(dict(values, segments_per_unit=3))
    assert "ratio" in str(caught.value) and "segments_per_unit" in str(caught.value)


# ---------------------------------------------------------------- joins

def test_parallel_join(values):
    parallel = dict(values, join="parallel")
    lines = instances(resistor_pair.netlist(parallel, resistor_pair.arrangement(parallel)))
    for name, bottom, top, bulk, model in lines:
        role = name[2]
        expected = ("VSS", "VSS") if role == "D" else (f"{role}1", f"{role}2")
        assert (bottom, top, bulk, model) == (*expected, "VSS", "rppd")
    assert len(lines) == sum(resistor_pair.segment_counts(values)) + 2 * values["dummies_per_end"]


def chain(lines, role):
    """Walk from role1 to role2 through the segments; returns the nets passed."""
    ends = [(bottom, top) for name, bottom, top, _, _ in lines if name.startswith(f"XR{role}")]
    net, passed = f"{role}1", [f"{role}1"]
    while ends:
        step = next(pair for pair in ends if net in pair)
        ends.remove(step)
        net = step[1] if step[0] == net else step[0]
        passed.append(net)
    return passed


def test_series_join(values):
    series = dict(values, join="series")
    lines = instances(resistor_pair.netlist(series, resistor_pair.arrangement(series)))
    for role, count in zip("AB", resistor_pair.segment_counts(values)):
        passed = chain(lines, role)
        assert passed[0] == f"{role}1" and passed[-1] == f"{role}2"
        assert len(passed) == count + 1 and len(set(passed)) == count + 1


def test_series_tracks_follow_netlist(values):
    series = dict(values, join="series", current_ma=1.0)
    built = resistor_pair.build(series)
    pitch = built.info["pitch"]
    lines = instances(built.subckt)
    head = built.info["segment"].bottom.width
    for track in built.info["tracks"]:
        columns = [column for column, line in enumerate(lines) if track["net"] in line[1:3]]
        assert track["columns"] == len(columns) == (1 if track["net"] in resistor_pair.PORTS else 2)
        assert track["box"].width == pytest.approx((columns[-1] - columns[0]) * pitch + head, abs=1e-6)
    nets = {track["net"] for track in built.info["tracks"]}
    assert nets == {net for line in lines for net in line[1:3]} - {"VSS"}


def test_current_limit(values):
    series = dict(values, join="series", segment_width_um=3.0)
    limit = resistor_pair.current_limit() * 3.0
    resistor_pair.check_current(dict(series, current_ma=limit))
    with pytest.raises(LayoutError, match="over the kit's rppd limit"):
        resistor_pair.check_current(dict(series, current_ma=limit * 1.01))
    resistor_pair.check_current(values)


# ---------------------------------------------------------------- layout rules

def test_segment_space_below_rules_fails(values):
    with pytest.raises(LayoutError, match="segment_space_um 0.8 is under 0.82"):
        resistor_pair.build(dict(values, segment_space_um=0.8))


def test_ring_gap_below_rules_fails(values):
    with pytest.raises(LayoutError, match="ring_gap_um 0.33 is under 0.34"):
        resistor_pair.build(dict(values, ring_gap_um=0.33))


def test_spaces_at_rules_build(values):
    built = resistor_pair.build(dict(values, segment_space_um=0.82, ring_gap_um=0.34))
    assert built.info["pitch"] == pytest.approx(values["segment_width_um"] + 0.82)


def test_pins_on_metal_in_top_cell(built):
    found = {}
    for metal in draw.METALS:
        layer, texttype = tech.layer(metal + ".text")
        for label in built.cell.labels:
            if (label.layer, label.texttype) == (layer, texttype):
                found[label.text] = metal
    assert found == {"A1": "Metal4", "A2": "Metal4", "B1": "Metal4", "B2": "Metal4", "VSS": "Metal1"}
    assert built.subckt.ports == ["A1", "A2", "B1", "B2", "VSS"]


def test_segments_inside_ring(built, values):
    inner = built.info["ring"].grow(-values["ring_width_um"])
    for reference in built.cell.references:
        (x0, y0), (x1, y1) = reference.bounding_box()
        assert inner.x0 < x0 and x1 < inner.x1 and inner.y0 < y0 and y1 < inner.y1


# ---------------------------------------------------------------- parameter file

def edit(designs, folder, pattern, text):
    source = (designs / "resistor_pair.toml").read_text()
    assert re.search(pattern, source, re.MULTILINE), pattern
    path = folder / "resistor_pair.toml"
    path.write_text(re.sub(pattern, text, source, flags=re.MULTILINE))
    return path


@pytest.mark.parametrize("key", list(resistor_pair.SCHEMA))
def test_missing_key(designs, tmp_path, key):
    path = edit(designs, tmp_path, rf"^{key}\s*=.*\n", "")
    with pytest.raises(params.ParamError, match=f"missing key '{key}'"):
        params.load(path, resistor_pair.SCHEMA)


@pytest.mark.parametrize("key, text", [
    ("ratio", "[1]"),
    ("ratio", "[0, 1]"),
    ("ratio", "[1, 17]"),
    ("ratio", "[1.0, 1]"),
    ("ratio", '"1:1"'),
    ("join", '"serial"'),
    ("segments_per_unit", "0"),
    ("segment_width_um", "0.49"),
    ("segment_width_um", "3.005"),
    ("segment_length_um", "0.49"),
    ("dummies_per_end", "0"),
    ("current_ma", "20.5"),
])
def test_bad_value_names_key(designs, tmp_path, key, text):
    path = edit(designs, tmp_path, rf"^{key}\s*=.*$", f"{key} = {text}")
    with pytest.raises(params.ParamError, match="must") as caught:
        params.load(path, resistor_pair.SCHEMA)
    assert f"'{key}'" in str(caught.value)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("key, text", [("segment_width_um", "0.5"), ("segment_length_um", "0.5"),
                                       ("ratio", "[16, 1]"), ("join", '"series"')])
def test_value_at_limit(designs, tmp_path, key, text):
    params.load(edit(designs, tmp_path, rf"^{key}\s*=.*$", f"{key} = {text}"), resistor_pair.SCHEMA)


def test_garbled_file(designs, tmp_path):
    path = edit(designs, tmp_path, r"^join\s*=.*$", "join = = parallel")
    with pytest.raises(params.ParamError, match="cannot be read") as caught:
        params.load(path, resistor_pair.SCHEMA)
    assert str(path) in str(caught.value)


# ---------------------------------------------------------------- bench and hand value

def models():
    return tech.kit_root() / "libs.tech" / "ngspice" / "models"


def model_number(text, pattern, where):
    found = re.search(pattern, text)
    assert found, f"{pattern} not in {where}"
    return float(found.group(1))


def rppd_model(corner="res_typ"):
    """Sheet, width offsets and end resistance of the kit's rppd model, in SI units."""
    corners = (models() / "cornerRES.lib").read_text()
    section = corners[corners.index(f".LIB {corner}\n"):corners.index(f".ENDL {corner}")]
    device = (models() / "resistors_mod.lib").read_text()
    device = device[device.index(".subckt rppd"):device.index(".ends rppd")]
    return {"sheet": model_number(section, r"rsh_rppd\s*=\s*([\d.eE+-]+)", "cornerRES.lib"),
            "width_offset": model_number(device, r"weff=w\+([\d.eE+-]+)", "resistors_mod.lib"),
            "model_offset": model_number(device, r"\+xw=([\d.eE+-]+)", "resistors_mod.lib") * 1e-6,
            "end": model_number(device, r"\+rzspec=([\d.eE+-]+)", "resistors_mod.lib")}


def hand_value(values):
    """One resistor at tt and 27 C: sheet part plus two heads, per segment, then joined."""
    model = rppd_model()
    width, length = values["segment_width_um"] * 1e-6, values["segment_length_um"] * 1e-6
    segment = (model["sheet"] * length / (width + model["width_offset"] + model["model_offset"])
               + 2 * model["end"] / width)
    return joined(segment, resistor_pair.segment_counts(values)[0], values["join"])


def joined(segment, count, join):
    return segment / count if join == "parallel" else segment * count


def run_bench(folder, subckt, library="res_typ", seed=None):
    """The value bench on a written netlist; returns its printed figures."""
    netlist = "* no cell\n" if subckt is None else subckt.text()
    _, figures = benchrun.run(folder, "resistor_pair_value", "resistor_pair", netlist,
                              ("cornerRES.lib", library), seed, timeout=60)
    return figures


def schematic(values):
    return resistor_pair.netlist(values, resistor_pair.arrangement(values))


# The hand value leaves out the model's voltage and field terms (dfinf and
# ecrit), which move 42 mV across the resistor by under 0.01 %. 0.05 % holds
# that with margin and still sees the model's second width offset (xw, 0.14 %).
@pytest.mark.parametrize("join", ["parallel", "series"])
def test_value_against_hand(values, tmp_path, join):
    changed = dict(values, join=join)
    figures = run_bench(tmp_path, schematic(changed))
    expected = hand_value(changed)
    assert figures["ra_ohm"] == pytest.approx(expected, rel=5e-4)
    assert figures["rb_ohm"] == pytest.approx(expected, rel=5e-4)
    assert figures["ratio"] == pytest.approx(1.0, abs=1e-9)
    assert abs(figures["ratio_err_pct"]) < 1e-9


def value_limits():
    rows = tomllib.loads((ROOT / "signoff" / "primitives" / "resistor_pair.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "resistor_value_a")
    return row["min"], row["max"]


# The rows hold the extracted value, which adds the wiring to this one.
# They are the specification of the shipped design, so only that is held to them.
def test_shipped_is_degeneration_value(designs):
    low, high = value_limits()
    assert low < hand_value(params.load(designs / "resistor_pair.toml", resistor_pair.SCHEMA)) < high


def drop_segment(subckt, prefix):
    """The same cell with one segment of a resistor taken out."""
    line = next(line for line in subckt.lines if line.startswith(prefix))
    subckt.lines.remove(line)
    return subckt


# Unequal resistors in both orders: the sign of ratio_err_pct follows RA - RB.
@pytest.mark.parametrize("prefix", ["XRA", "XRB"])
def test_ratio_sense(values, tmp_path, prefix, request):
    sizes.miss(request, "second", "a dropped segment changes the voltage across the others, and the rppd "
               "model's voltage terms then move the ratio by about 1e-5 at the second size (2 um segments)")
    parallel = dict(values, join="parallel")
    count_a, count_b = resistor_pair.segment_counts(parallel)
    if prefix == "XRA":
        count_a -= 1
    else:
        count_b -= 1
    ratio = joined(1.0, count_a, "parallel") / joined(1.0, count_b, "parallel")
    figures = run_bench(tmp_path, drop_segment(schematic(parallel), prefix))
    assert figures["ratio"] == pytest.approx(ratio, rel=1e-6)
    assert figures["ratio_err_pct"] == pytest.approx(100 * (ratio - 1), rel=1e-5)


def test_mismatch_moves_ratio(values, tmp_path):
    figures = run_bench(tmp_path, schematic(values), library="res_typ_mismatch", seed=3)
    assert abs(figures["ratio_err_pct"]) > 0.01
    assert abs(figures["ratio_err_pct"]) < 3.0


def test_bench_without_cell_prints_nothing(tmp_path):
    assert run_bench(tmp_path, None) == {}
