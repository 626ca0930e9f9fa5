# ----------------------------------------------------------------------
# test_pex_extract.py  own extraction of built cells and its failures
# ----------------------------------------------------------------------

import re
from pathlib import Path

import gdstk
import pytest

from sg13rf import devices, draw, params
from sg13rf.build import build_cell
from sg13rf.pex import capacitance
from sg13rf.pex.__main__ import extract_cell
from sg13rf.pex.errors import PexError
from sg13rf.primitives import diffpair

import benchrun
import generators

EPSILON_0 = 8.8541878128e-3



def subckt_ports(path, cell):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise AssertionError(f"{path} has no .subckt {cell}")


def write_cell(folder, name, cell, ports):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    library.write_gds(str(folder / "gds" / f"{name}.gds"))
    (folder / "spice" / f"{name}.spice").write_text(f".subckt {name} {' '.join(ports)}\n.ends {name}\n")


def stale_output(folder, name):
    output = folder / "pex" / f"{name}.spice"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("* left from an earlier run\n")
    return output


def wire_cell(name, floating=False):
    cell = gdstk.Cell(name)
    draw.rect(cell, "Metal2", draw.Box(0, 0, 20, 1))
    draw.pin(cell, "Metal2", draw.Box(0, 0, 1, 1), "A")
    draw.pin(cell, "Metal2", draw.Box(2, 10, 3, 11), "VSS")
    if floating:
        draw.rect(cell, "Metal3", draw.Box(0, 5, 20, 6))
    return cell


# ---------------------------------------------------------------- a built pair

@pytest.fixture(scope="module")
def pair(tmp_path_factory, designs):
    folder = tmp_path_factory.mktemp("pex_pair")
    build_cell("diffpair", designs, folder)
    extract_cell("diffpair", folder)
    values = params.load(designs / "diffpair.toml", diffpair.SCHEMA)
    return folder, (folder / "pex" / "diffpair.spice").read_text(), values


def test_netlist_keeps_the_schematic_port_order(pair):
    folder, _, _ = pair
    assert subckt_ports(folder / "pex" / "diffpair.spice", "diffpair") == \
        subckt_ports(folder / "spice" / "diffpair.spice", "diffpair")


def test_every_emitter_has_its_own_node(pair):
    _, text, values = pair
    devices_found = [line.split() for line in text.splitlines() if line.startswith("XQ")]
    assert len(devices_found) == 2 * values["units_per_side"]
    emitters = {words[3] for words in devices_found}
    assert len(emitters) == 2 * values["units_per_side"]
    assert all(re.fullmatch(r"E[12]__q\d+_e", node) for node in emitters)


def test_wires_carry_corner_and_temperature(pair):
    _, text, _ = pair
    resistors = [line for line in text.splitlines() if line.startswith("Rw")]
    assert resistors
    assert all(re.search(r" scale=\{wire_\w+\}$", line) for line in resistors)
    assert any("tc1=0.0035" in line for line in resistors)
    assert re.search(r"^\.param wire_Via1 = \{1 \+ \S+\*wire_corner \+ \S+\*wire_corner\*wire_corner\}$",
                     text, re.MULTILINE)


def test_capacitors_join_the_emitter_nodes(pair):
    _, text, _ = pair
    capacitors = [line.split() for line in text.splitlines() if line.startswith("Cw")]
    assert any({"E1", "E2"} == {words[1], words[2]} for words in capacitors)
    assert all(float(words[3]) > 0 for words in capacitors)


# ---------------------------------------------------------------- failures leave no netlist

def test_missing_interconnect_file_leaves_no_netlist(tmp_path):
    write_cell(tmp_path, "wire", wire_cell("wire"), ["A", "VSS"])
    output = stale_output(tmp_path, "wire")
    with pytest.raises(PexError, match="interconnect file .* does not exist"):
        extract_cell("wire", tmp_path, itf=tmp_path / "none.itf")
    assert not output.exists()


def test_failed_capacitance_run_leaves_no_netlist(tmp_path):
    write_cell(tmp_path, "wire", wire_cell("wire"), ["A", "VSS"])
    output = stale_output(tmp_path, "wire")
    program = tmp_path / "kpex"
    program.write_text("#!/bin/sh\nexit 3\n")
    program.chmod(0o755)
    with pytest.raises(PexError, match="wire: kpex exited with status 3"):
        extract_cell("wire", tmp_path, kpex=program)
    assert not output.exists()


def test_floating_net_leaves_no_netlist(tmp_path):
    write_cell(tmp_path, "floating", wire_cell("floating", floating=True), ["A", "VSS"])
    output = stale_output(tmp_path, "floating")
    with pytest.raises(PexError, match=r"floating: net net_\d+ has no node"):
        extract_cell("floating", tmp_path)
    assert not output.exists()


def test_unknown_device_leaves_no_netlist(tmp_path):
    path = devices.fetch_one("rhigh", {"w": "0.5u", "l": "0.96u"})
    device = gdstk.read_gds(str(path)).top_level()[0]
    cell = wire_cell("unknown")
    draw.place(cell, device, (40, 0))
    write_cell(tmp_path, "unknown", cell, ["A", "VSS"])
    output = stale_output(tmp_path, "unknown")
    with pytest.raises(PexError, match="unknown: device .* of kind rhigh is not known"):
        extract_cell("unknown", tmp_path)
    assert not output.exists()


def test_port_without_label_leaves_no_netlist(tmp_path):
    write_cell(tmp_path, "wire", wire_cell("wire"), ["A", "B", "VSS"])
    output = stale_output(tmp_path, "wire")
    with pytest.raises(PexError, match="port B is no labelled net"):
        extract_cell("wire", tmp_path)
    assert not output.exists()


# ---------------------------------------------------------------- capacitance against its hand value

def test_plate_capacitance_against_hand(tmp_path):
    """Parallel plate through the interconnect file's dielectrics, and a fringe on each edge.

    The fringe per edge is half of the side term of Sakurai's line formula,
    1.40 (T/H)^0.222 eps per um.
    """
    _, _, plate_path, case = generators.load("pex").write_cases(tmp_path / "cases")
    caps = capacitance.extract_caps(plate_path, "pex_plate", tmp_path / "kpex")
    side = case.info["size"]
    below = [(0.64, 4.1), (0.04, 6.5), (0.16, 4.1), (0.4, 3.95)]
    height = sum(thickness for thickness, _ in below)
    plate = EPSILON_0 * side * side / sum(thickness / k for thickness, k in below)
    fringe = 4 * side * 1.40 * (0.42 / height) ** 0.222 * 4.1 * EPSILON_0
    expected = (plate + fringe) * 1e-15
    found = caps[("PLATE", capacitance.GROUND)]
    assert 0.7 * expected < found < 1.3 * expected


# ---------------------------------------------------------------- emitter wiring, two ways

def test_emitter_wiring_bench_against_network(pair, tmp_path):
    """The bench's operating point against a solve of the extracted resistors, 1 A split evenly."""
    import importlib.util
    from collections import namedtuple

    from sg13rf.pex import resistance
    from sg13rf import tech

    folder, text, _ = pair
    spec = importlib.util.spec_from_file_location("bench", Path(__file__).parent.parent / "benches"
                                                  / "diffpair_emitter_wiring.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models / 'cornerHBT.lib'} hbt_typ\n.temp 27\n.param wire_corner=0\n")
    benchrun.spiceinit(tmp_path)
    found = bench.run(header, folder / "pex" / "diffpair.spice", tmp_path)

    Resistor = namedtuple("Resistor", "a b ohm")
    resistors = [Resistor(*line.split()[1:3], float(line.split()[3])) for line in text.splitlines()
                 if line.startswith("Rw")]
    nodes = bench.emitter_nodes(text)
    for side in ("E1", "E2"):
        net = [r for r in resistors if r.a.split("__")[0] == side]
        solved = resistance.shared_feed(net, side, nodes[side])
        assert found[f"wiring_{side.lower()}_ohm"] == pytest.approx(solved, rel=0.01)
