# ----------------------------------------------------------------------
# test_pex_resistance.py  wire resistance, stack data and corner scaling
# ----------------------------------------------------------------------

import json
import re
import shutil
import subprocess

import klayout.db as kdb
import klayout.pex as kpex
import pytest

from sg13rf.pex import connect, extract, network, resistance
from sg13rf.pex import stack as stacks
from sg13rf.pex.errors import PexError

import benchrun
import generators




@pytest.fixture(scope="module")
def stack():
    return stacks.load()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path, cases, _, _ = generators.load("pex").write_cases(tmp_path_factory.mktemp("pex_cases"))
    layout, top = connect.read_layout(path, "pex_cases")
    return connect.nets(layout, top), cases


def port(layer, box, node):
    x0, y0, x1, y1 = (round(value * 1000) for value in box)
    return network.Port(layer, kdb.Polygon(kdb.Box(x0, y0, x1, y1)), node)


def network_of(drawn, stack, name, nodes):
    """Resistors of a case net, with a port node for each named tap."""
    nets, cases = drawn
    case = cases[name]
    ports = [port(layer, box, node) for tap, node in nodes for layer, box in case.taps[tap]]
    return network.extract(case.net, extract.net_geometry(nets[case.net], []), ports, stack, 0.001), case


def within(value, expected, fraction):
    return abs(value / expected - 1) <= fraction


# ---------------------------------------------------------------- hand checks

@pytest.mark.parametrize("name", ["metal3_wire", "metal1_wire"])
def test_straight_wire_is_sheet_times_squares(drawn, stack, name):
    resistors, case = network_of(drawn, stack, name, [("near", "A"), ("far", "B")])
    expected = stack.conductors[case.info["layer"]].sheet_ohm * case.info["length"] / case.info["width"]
    assert within(resistance.between(resistors, "A", "B"), expected, 0.01)


def test_failed_mesh_falls_back_to_square_counting(drawn, stack, monkeypatch):
    class Failing:
        def extract(self, *args):
            raise RuntimeError("triangulation failed")

    monkeypatch.setattr(network.kpex.RExtractor, "tesselation_extractor", lambda *args: Failing())
    nets, cases = drawn
    case = cases["metal3_wire"]
    notes = []
    ports = [port(layer, box, node) for tap, node in (("near", "A"), ("far", "B")) for layer, box in case.taps[tap]]
    resistors = network.extract(case.net, extract.net_geometry(nets[case.net], []), ports, stack, 0.001, notes)
    expected = stack.conductors["Metal3"].sheet_ohm * case.info["length"] / case.info["width"]
    assert within(resistance.between(resistors, "A", "B"), expected, 0.01)
    assert len(notes) == 1
    assert notes[0].startswith(f"net {case.net}: Metal3 polygon at ") and "square counting" in notes[0]


def test_printed_note_names_the_cell(monkeypatch, capsys):
    from sg13rf.pex import __main__ as command
    result = extract.Extracted("diffpair", [])
    result.notes = ["net VSS: Metal1 polygon at (0,0;1,1) um by square counting"]
    monkeypatch.setattr(command, "extract_cell", lambda cell, build: result)
    assert command.main(["diffpair"]) == 0
    assert "  note: diffpair: net VSS: Metal1 polygon" in capsys.readouterr().out


def test_via_array_is_cut_resistance_over_count(drawn, stack):
    resistors, case = network_of(drawn, stack, "via_array", [("top", "T"), ("bottom", "B")])
    cuts = [resistor for resistor in resistors if resistor.layer == "Via1"]
    parallel = 1 / sum(1 / resistor.ohm for resistor in cuts)
    per_cut = stack.vias["Via1"].cut_ohm
    assert case.info["cuts"] == 36
    assert within(parallel, per_cut / case.info["cuts"], 0.01)
    assert within(resistance.between(resistors, "T", "B"), per_cut / case.info["cuts"], 0.01)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_centre_feed_is_a_quarter_of_end_feed(drawn, stack, order):
    end_fed, _ = network_of(drawn, stack, "end_fed", [("near", "F"), ("far", "T")])
    nets, cases = drawn
    case = cases["centre_fed"]
    ports = [port(layer, box, "T") for layer, box in (case.taps["ends"][index] for index in order)]
    ports += [port(layer, box, "F") for layer, box in case.taps["feed"]]
    centre_fed = network.extract(case.net, extract.net_geometry(nets[case.net], []), ports, stack, 0.001)
    assert within(resistance.between(centre_fed, "F", "T"), resistance.between(end_fed, "F", "T") / 4, 0.01)


def test_branches_give_one_network_in_either_order(drawn, stack):
    found = []
    for name in ("branches_short_first", "branches_long_first"):
        nets, cases = drawn
        case = cases[name]
        ports = [port(layer, box, tap.upper()) for tap in case.taps for layer, box in case.taps[tap]]
        resistors = network.extract(case.net, extract.net_geometry(nets[case.net], []), ports, stack, 0.001)
        found.append(resistance.from_node(resistors, "FEED", ["SHORT", "LONG"]))
    first, second = found
    assert first["SHORT"] < first["LONG"]
    for tap in ("SHORT", "LONG"):
        assert first[tap] == pytest.approx(second[tap], rel=1e-9)


def test_branch_resistance_against_squares(drawn, stack):
    """Trunk and branch squares counted, with the corner square as half."""
    resistors, _ = network_of(drawn, stack, "branches_short_first", [("feed", "F"), ("short", "S"), ("long", "L")])
    sheet = stack.conductors["Metal2"].sheet_ohm
    short = sheet * ((10.0 - 0.1) + (8.0 - 0.5 - 0.1))
    long = sheet * ((15.0 - 0.1) + (16.0 - 0.5 - 0.1))
    found = resistance.from_node(resistors, "F", ["S", "L"])
    assert within(found["S"], short, 0.05)
    assert within(found["L"], long, 0.05)


def test_port_off_the_net_fails(drawn, stack):
    nets, cases = drawn
    case = cases["metal3_wire"]
    ports = [port("Metal3", (0, -0.5, 0.1, 0.5), "A"), port("Metal3", (0, 5, 0.1, 6), "B")]
    with pytest.raises(PexError, match="do not touch"):
        network.extract(case.net, extract.net_geometry(nets[case.net], []), ports, stack, 0.001)


def test_net_without_ports_fails(drawn, stack):
    nets, cases = drawn
    case = cases["metal3_wire"]
    with pytest.raises(PexError, match="has no node"):
        network.extract(case.net, extract.net_geometry(nets[case.net], []), [], stack, 0.001)


# ---------------------------------------------------------------- effective resistance

def test_effective_resistance_of_series_and_parallel():
    resistors = [network.Resistor("A", "B", 2.0, "Metal1"), network.Resistor("B", "C", 3.0, "Metal1"),
                 network.Resistor("A", "C", 5.0, "Metal2")]
    assert resistance.between(resistors, "A", "C") == pytest.approx(2.5)
    assert resistance.between(resistors, "C", "A") == pytest.approx(2.5)


def test_effective_resistance_of_open_node_fails():
    resistors = [network.Resistor("A", "B", 2.0, "Metal1"), network.Resistor("C", "D", 3.0, "Metal1")]
    with pytest.raises(PexError, match="not joined"):
        resistance.between(resistors, "A", "C")
    with pytest.raises(PexError, match="not in the network"):
        resistance.between(resistors, "A", "E")


# ---------------------------------------------------------------- interconnect file

def itf_copy(tmp_path, edit=None):
    text = stacks.itf_file().read_text()
    if edit:
        old, new = edit
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "stack.itf"
    path.write_text(text)
    return path


def test_kit_stack_reads(stack):
    assert stack.conductors["Metal3"].sheet_ohm == pytest.approx(0.088)
    assert stack.vias["Via2"].cut_ohm == pytest.approx(9.0)
    assert (stack.vias["ContIntActiv"].bottom, stack.vias["Cont"].bottom) == ("Activ", "GatPoly")


def test_missing_interconnect_file_fails(tmp_path):
    with pytest.raises(PexError, match="does not exist"):
        stacks.load(tmp_path / "none.itf")


def test_garbled_interconnect_line_fails(tmp_path):
    path = itf_copy(tmp_path, ("CONDUCTOR Metal3            {", "CONDUCTOR Metal3            {{"))
    with pytest.raises(PexError, match="cannot read"):
        stacks.load(path)


def test_missing_conductor_fails(tmp_path):
    text = itf_copy(tmp_path).read_text()
    path = tmp_path / "stack.itf"
    path.write_text(re.sub(r"^CONDUCTOR Metal3 .*$", "", text, flags=re.MULTILINE)
                    .replace("TO=Metal3", "TO=Metal4").replace("FROM=Metal3", "FROM=Metal4"))
    with pytest.raises(PexError, match="no conductor Metal3"):
        stacks.load(path)


def test_via_to_unknown_conductor_fails(tmp_path):
    path = itf_copy(tmp_path, ("FROM=Metal4    TO=Metal5", "FROM=Metal4    TO=Metal9"))
    with pytest.raises(PexError, match="Via4 joins Metal9"):
        stacks.load(path)


def test_corner_file_must_agree_with_interconnect_file(tmp_path):
    text = stacks.CORNER_FILE.read_text()
    path = tmp_path / "corners.toml"
    path.write_text(text.replace("typ    = 0.088\nmax    = 0.103", "typ    = 0.090\nmax    = 0.103", 1))
    with pytest.raises(PexError, match="Metal2: typical 0.09"):
        stacks.load(corner_path=path)


def test_unordered_corner_entry_fails(tmp_path):
    text = stacks.CORNER_FILE.read_text()
    path = tmp_path / "corners.toml"
    path.write_text(text.replace("min    = 5.0\ntyp    = 9.0", "min    = 9.5\ntyp    = 9.0", 1))
    with pytest.raises(PexError, match="Via1 is not ordered"):
        stacks.load(corner_path=path)


def test_missing_corner_entry_fails(tmp_path):
    text = stacks.CORNER_FILE.read_text()
    path = tmp_path / "corners.toml"
    path.write_text(text.replace("[TopVia2]", "[TopVia9]"))
    with pytest.raises(PexError, match="no entry for TopVia2"):
        stacks.load(corner_path=path)


# ---------------------------------------------------------------- corner scaling

# Hand values: the typical value moved to the specification's minimum or
# maximum, times 1 + TC1 (T - 27 C).
SCALING_CASES = [(corner, temperature) for corner in (-1, 0, 1) for temperature in (-40, 27, 85)]


@pytest.mark.parametrize("corner,temperature", SCALING_CASES)
def test_corner_scaling_in_ngspice(stack, tmp_path, corner, temperature):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    result = extract.Extracted("scaled", ["A", "B", "C", "D"])
    result.resistors = [network.Resistor("A", "B", 8.712, "Metal3"), network.Resistor("C", "D", 0.25, "Via1")]
    deck = "\n".join([
        "corner scaling", extract.netlist_text(result, stack, "scaled"),
        f".param wire_corner={corner}", f".temp {temperature}",
        "X1 a 0 c 0 scaled", "Ia 0 a 1", "Ic 0 c 1",
        ".control", "op", "echo wire_ohm = $&v(a)", "echo via_ohm = $&v(c)", ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    benchrun.spiceinit(tmp_path)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+_ohm) = (\S+)$", run.stdout, re.MULTILINE))
    assert set(figures) == {"wire_ohm", "via_ohm"}, run.stdout + run.stderr
    pick = {-1: "minimum", 0: "typical", 1: "maximum"}[corner]
    metal = stack.spreads["Metal3"]
    wire = 8.712 * getattr(metal, pick) / metal.typical * (1 + metal.tc_ppm * 1e-6 * (temperature - 27))
    via = 0.25 * getattr(stack.spreads["Via1"], pick) / 9.0
    assert float(figures["wire_ohm"]) == pytest.approx(wire, rel=1e-4)
    assert float(figures["via_ohm"]) == pytest.approx(via, rel=1e-4)


def test_scale_terms_give_the_three_values():
    spread = stacks.Spread(5.0, 9.0, 20.0, 0.0)
    linear, square = spread.scale_terms()
    for corner, value in ((-1, 5.0), (0, 9.0), (1, 20.0)):
        assert 9.0 * (1 + linear * corner + square * corner * corner) == pytest.approx(value)


# ---------------------------------------------------------------- limits of the mesh

def cuts_at(gap):
    size = 190
    step = size + round(gap * 1000)
    return kdb.Region([kdb.Box(x, 0, x + size, size) for x in (0, step)])


@pytest.mark.parametrize("gap,arrays", [(0.49, 1), (0.51, 2)])
def test_cuts_within_the_gap_are_one_array(stack, gap, arrays):
    found = network.via_arrays(cuts_at(gap), stack.vias["Via1"], 0.001)
    assert len(found) == arrays
    assert sum(conductance for _, conductance in found) == pytest.approx(2 / 9.0)


def test_many_ports_on_a_line(stack):
    wire = kdb.Region(kdb.Box(0, 0, 100000, 1000))
    starts = range(0, 100000, 4000)
    ports = [network.Port("Metal3", kdb.Polygon(kdb.Box(x, 0, x + 100, 1000)), f"T{number}")
             for number, x in enumerate(starts)]
    resistors = network.extract("W", {"Metal3": wire}, ports, stack, 0.001)
    squares = (starts[-1] - 100 * (len(starts) - 1)) / 1000
    assert resistance.between(resistors, "T0", ports[-1].node) == pytest.approx(0.088 * squares, rel=1e-3)


@pytest.mark.parametrize("share,kept", [(0.5, False), (2.0, True)])
def test_weak_mesh_element_is_pruned(share, kept):
    weak = 1 / (share * network.PRUNE * 2.0)
    elements = [("A", "B", 1.0, "Metal1"), ("A", "C", 1.0, "Metal1"), ("B", "C", weak, "Metal1")]
    assert (("B", "C", weak, "Metal1") in network.prune(elements)) == kept


@pytest.mark.parametrize("ohm,kept", [(0.5 * network.SHORT_OHM, False), (2 * network.SHORT_OHM, True)])
def test_inner_node_behind_a_short_is_joined(ohm, kept):
    elements = [("A", ("W", 1), ohm, "Metal1"), (("W", 1), "B", 1.0, "Metal1"), (("W", 1), "C", 1.0, "Metal2")]
    resistors = network.reduce(elements, "W")
    assert any(resistor.a == "A" and resistor.b == "W__1" for resistor in resistors) == kept


@pytest.mark.parametrize("share,kept", [(0.5, False), (2.0, None)])
def test_negative_mesh_element(share, kept):
    weak = -1 / (share * network.NEGATIVE_SHARE * 2.0)
    elements = [("A", "B", 1.0, "Metal1"), ("A", "C", 1.0, "Metal1"), ("B", "C", weak, "Metal1")]
    if kept is None:
        with pytest.raises(PexError, match="negative resistor"):
            network.prune(elements)
    else:
        assert ("B", "C", weak, "Metal1") not in network.prune(elements)


# ---------------------------------------------------------------- a mesh with a negative element

def test_negative_mesh_falls_back_to_square_counting():
    """The VGA's VBH column, whose coarse mesh gives a negative element, is taken by square counting.

    Between two ports with none between them, square counting gives the strip
    from centre to centre: 14.5 um over 3 um at 11 mohm/sq, 0.05317 ohm.
    """
    case = json.loads((generators.CASES / "pex" / "negative_mesh.json").read_text())
    polygon = kdb.Polygon([kdb.Point(x, y) for x, y in case["polygon"]])
    local = [(kdb.Polygon([kdb.Point(x, y) for x, y in points]), node) for points, node in case["ports"]]

    # the case still gives the coarse mesh a negative element past the share
    coarse = kpex.RExtractor.tesselation_extractor(case["dbu"], network.MESH_MIN_B, 0.0, False)
    found = network.named_elements(coarse.extract(polygon, [], [shape for shape, _ in local]), local, 0.011,
                                   case["layer"], case["net"], [0])
    with pytest.raises(PexError, match="negative resistor"):
        network.prune(found)

    notes = []
    elements = network.mesh(polygon, local, 0.011, case["layer"], case["dbu"], case["net"], [0], notes)
    assert all(ohm > 0 for _, _, ohm, _ in elements)
    assert len(notes) == 1 and "square counting" in notes[0] and "negative" in notes[0]
    ends = {local[3][1], local[4][1]}
    between = [ohm for a, b, ohm, _ in elements if {a, b} == ends]
    assert between == [pytest.approx(14.5 / 3 * 0.011, rel=1e-3)]
