# ----------------------------------------------------------------------
# test_pex_extract.py  own extraction of built cells and its failures
# ----------------------------------------------------------------------

import importlib.util
import re
from collections import namedtuple
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from sg13rf import devices, draw, params, tech
from sg13rf.build import build_cell
from sg13rf.pex import capacitance, connect, extract, lvs, resistance
from sg13rf.pex import stack as stacks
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


def test_labelled_island_is_left_out(tmp_path):
    """A labelled net with no device and no port, as the unused base lines of a finger of weight 0."""
    cell = wire_cell("island")
    draw.rect(cell, "Metal3", draw.Box(0, 5, 20, 6))
    cell.add(gdstk.Label("ISLAND", (10, 5.5), **draw.text_layer("Metal3")))
    write_cell(tmp_path, "island", cell, ["A", "VSS"])
    result = extract_cell("island", tmp_path)
    text = (tmp_path / "pex" / "island.spice").read_text()
    body = [line for line in text.splitlines() if not line.startswith("*")]
    assert not any("ISLAND" in line for line in body)
    assert any("net ISLAND reaches no device and no port" in note for note in result.notes)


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

def load_bench():
    spec = importlib.util.spec_from_file_location("bench", Path(__file__).parent.parent / "benches"
                                                  / "diffpair_emitter_wiring.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


@pytest.fixture(scope="module")
def wiring_tt(pair, tmp_path_factory):
    """The emitter-wiring bench at tt on the pair's own extraction."""
    folder, _, _ = pair
    work = tmp_path_factory.mktemp("emitter_wiring")
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    header = work / "header.spice"
    header.write_text(f".lib {models / 'cornerHBT.lib'} hbt_typ\n.temp 27\n.param wire_corner=0\n")
    benchrun.spiceinit(work)
    return load_bench().run(header, folder / "pex" / "diffpair.spice", work)


def test_emitter_wiring_bench_against_network(pair, wiring_tt):
    """The bench's operating point against a solve of the extracted resistors, 1 A split evenly."""
    _, text, _ = pair
    Resistor = namedtuple("Resistor", "a b ohm")
    resistors = [Resistor(*line.split()[1:3], float(line.split()[3])) for line in text.splitlines()
                 if line.startswith("Rw")]
    nodes = load_bench().emitter_nodes(text)
    for side in ("E1", "E2"):
        net = [r for r in resistors if r.a.split("__")[0] == side]
        solved = resistance.shared_feed(net, side, nodes[side])
        assert wiring_tt[f"wiring_{side.lower()}_ohm"] == pytest.approx(solved, rel=0.01)


# ---------------------------------------------------------------- emitter wiring against a count of the drawn cuts

def line_drops(sources, sink, ohm_per_um):
    """Drop along a strap from the near edge of each source span to the near edge of the sink span.

    sources are (low, high, current). Each stretch of the strap carries the
    current of every source beyond it on the same side of the sink, and a
    source over the sink has no drop.
    """
    near, far = sink
    drops = []
    for low, high, _ in sources:
        if high < near:
            beyond = [(edge, current) for _, edge, current in sources if edge < near]
            start, end, outside = high, near, lambda edge, point: edge <= point
        elif low > far:
            beyond = [(edge, current) for edge, _, current in sources if edge > far]
            start, end, outside = far, low, lambda edge, point: edge >= point
        else:
            drops.append(0.0)
            continue
        edges = sorted({start, end} | {edge for edge, _ in beyond if start < edge < end})
        drop = 0.0
        for first, second in zip(edges, edges[1:]):
            middle = (first + second) / 2
            drop += ohm_per_um * (second - first) * sum(current for edge, current in beyond if outside(edge, middle))
        drops.append(drop)
    return drops


def box_um(region, dbu):
    return region.bbox().to_dtype(dbu)


def counted_emitter_wiring(net, stack, dbu):
    """Mean emitter-to-pin resistance of one side at tt, by counting the drawn cuts and straps.

    Cut and sheet values are the typical ones of wire_corners.toml, and
    each device carries an equal share of 1 A. The Via1 to Via4 arrays of
    a device lie stacked under its Metal4 pad, so the plates between them
    add no squares. The Metal5 straps run along x to the TopVia1 arrays of
    the feed, and the TopMetal1 feed runs along y to the pin. A strap's
    squares are counted between array edges, because the extraction takes
    each array outline as one node and leaves out the strap under it.
    """
    per_cut = {name: stack.spreads[name].typical for name in ("Via1", "Via2", "Via3", "Via4", "TopVia1")}
    pads = list(net.shapes["Metal4"].each())
    share = 1.0 / len(pads)

    # each device's stack of cut arrays, and its Via4 array on its strap
    stacks_ohm, landings = [], []
    for pad in pads:
        inside = {name: net.shapes[name] & kdb.Region(pad) for name in ("Via1", "Via2", "Via3", "Via4")}
        assert all(not cuts.is_empty() for cuts in inside.values()), pad
        stacks_ohm.append(sum(per_cut[name] / cuts.count() for name, cuts in inside.items()))
        landings.append(inside["Via4"])

    # straps to the feed
    straps = list(net.shapes["Metal5"].each())
    sheet = {name: stack.spreads[name].typical for name in ("Metal5", "TopMetal1")}
    voltages = [0.0] * len(pads)
    feed_sources = []
    for strap in straps:
        on_strap = [index for index, landing in enumerate(landings) if not landing.inside(kdb.Region(strap)).is_empty()]
        arrays = net.shapes["TopVia1"] & kdb.Region(strap)
        assert on_strap and not arrays.is_empty(), strap
        outline = box_um(kdb.Region(strap), dbu)
        sink = box_um(arrays, dbu)
        spans = [box_um(landings[index], dbu) for index in on_strap]
        drops = line_drops([(span.left, span.right, share) for span in spans], (sink.left, sink.right),
                           sheet["Metal5"] / outline.height())
        strap_current = share * len(on_strap)
        for index, drop in zip(on_strap, drops):
            voltages[index] += drop + strap_current * per_cut["TopVia1"] / arrays.count()
        feed_sources.append((sink.bottom, sink.top, strap_current, on_strap))

    # feed to the pin
    (metal, pin), = net.labels
    assert metal == "TopMetal1"
    pin_box = box_um(pin, dbu)
    feed_width = box_um(net.shapes["TopMetal1"], dbu).width()
    drops = line_drops([(low, high, current) for low, high, current, _ in feed_sources],
                       (pin_box.bottom, pin_box.top), sheet["TopMetal1"] / feed_width)
    for (_, _, _, on_strap), drop in zip(feed_sources, drops):
        for index in on_strap:
            voltages[index] += drop
    return sum(share * ohm + voltage for ohm, voltage in zip(stacks_ohm, voltages)) / len(pads)


def test_emitter_wiring_against_counted_cuts(pair, wiring_tt):
    """The bench's figure at tt within 5 % of a count of the pair's drawn cuts and straps."""
    folder, _, values = pair
    layout, top = connect.read_layout(folder / "gds" / "diffpair.gds", "diffpair")
    nets = connect.nets(layout, top)
    stack = stacks.load()
    for side in ("E1", "E2"):
        assert nets[side].shapes["Metal4"].count() == values["units_per_side"]
        counted = counted_emitter_wiring(nets[side], stack, layout.dbu)
        assert wiring_tt[f"wiring_{side.lower()}_ohm"] == pytest.approx(counted, rel=0.05), side


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_line_drops_by_hand(order):
    """Two sources left of the sink share the stretch next to it; one right of it; one over it."""
    sources = [(0.0, 1.0, 1.0), (3.0, 4.0, 2.0), (12.0, 13.0, 1.0)]
    sources = [sources[index] for index in order] + [(5.0, 7.0, 5.0)]
    drops = dict(zip([source[0] for source in sources], line_drops(sources, (6.0, 10.0), 0.5)))
    assert drops[0.0] == pytest.approx(0.5 * (3.0 * 1.0 + 2.0 * 3.0))
    assert drops[3.0] == pytest.approx(0.5 * 2.0 * 3.0)
    assert drops[12.0] == pytest.approx(0.5 * 2.0 * 1.0)
    assert drops[5.0] == 0.0


# ---------------------------------------------------------------- emitter windows

@pytest.fixture(scope="module", params=[1, 2, 4])
def single(request, tmp_path_factory):
    """One npn13G2 of each Nx, extracted, with the annotated layout and the devices that the deck found."""
    nx = request.param
    folder = tmp_path_factory.mktemp(f"pex_npn_nx{nx}")
    name = generators.load("pex").write_npn(folder, nx)
    result = extract_cell(name, folder)
    work = folder / "pex" / name
    layout, top = connect.read_layout(work / f"{name}.gds", name)
    found = lvs.read_devices(work / "lvs" / f"{name}.lvsdb", name)
    Single = namedtuple("Single", "nx name result nets found windows")
    return Single(nx, name, result, connect.nets(layout, top), found, extract.window_shapes(layout, top))


def claim(single, nets=None, windows=None):
    return extract.claim_terminals(single.name, single.found, nets or single.nets, extract.Joins(single.found),
                                   windows or single.windows)


def emitter_windows(single):
    return single.windows[extract.WINDOWS[("npn13G2", "E")][0]]


def test_emitter_claims_every_window(single):
    devices_found, claims, _ = claim(single)
    assert [device.kind for device in devices_found] == ["npn13G2"]
    entries = [entry for entry in claims["E"] if entry[1] == "E"]
    assert len(entries) == 1
    place = entries[0][3]
    windows = emitter_windows(single)
    assert windows.count() == single.nx
    assert place.merged().count() == single.nx
    assert all(not place.interacting(kdb.Region(window)).is_empty() for window in windows.each())

    ports, nodes = extract.terminal_ports(single.nets["E"], claims["E"], devices_found)
    assert set(nodes.values()) == {"E__q1_e"}
    assert len(ports) == single.nx


def test_emitter_node_joins_every_via1_cut(single):
    """One emitter node, and from it to the pin the Via1 cuts of every window in parallel."""
    lines = [line.split() for line in single.result.devices]
    assert len(lines) == 1 and lines[0][3] == "E__q1_e"
    cuts = single.nets["E"].shapes["Via1"].count()
    assert cuts > 0
    expected = stacks.load().vias["Via1"].cut_ohm / cuts
    emitter = [resistor for resistor in single.result.resistors if resistor.a.split("__")[0] == "E"]
    assert resistance.between(emitter, "E", "E__q1_e") == pytest.approx(expected, rel=0.02)


def test_missing_windows_fail_with_the_device_named(single):
    device = next(device for device in single.found if device.kind == "npn13G2")
    layer = extract.WINDOWS[("npn13G2", "E")][0]
    named = re.escape(f"npn13G2 {device.name}")
    with pytest.raises(PexError, match=rf"0 {re.escape(layer)} windows found inside {named} for terminal E, "
                                       rf"where Nx = {single.nx}"):
        claim(single, windows={layer: kdb.Region()})
    with pytest.raises(PexError, match=rf"no {re.escape(layer)} shapes were read for terminal E of {named}"):
        claim(single, windows={"Metal9.drawing": kdb.Region()})


@pytest.mark.parametrize("change", [-1, 1])
def test_window_count_off_by_one_fails(single, change):
    """One window fewer, or a stray window inside the device, against Nx."""
    layer = extract.WINDOWS[("npn13G2", "E")][0]
    windows = list(emitter_windows(single).each())
    if change < 0:
        changed = kdb.Region(windows[:-1])
    else:
        changed = kdb.Region(windows) + kdb.Region(windows[0]).moved(500, 0)
    with pytest.raises(PexError, match=rf"{single.nx + change} {re.escape(layer)} windows found inside "
                                       rf"npn13G2 \$\d+ for terminal E, where Nx = {single.nx}"):
        claim(single, windows={layer: changed})


def test_windows_off_the_deck_terminal_fail(single):
    layer = extract.WINDOWS[("npn13G2", "E")][0]
    with pytest.raises(PexError, match=r"terminal E of npn13G2 \$\d+ lies outside the windows"):
        claim(single, windows={layer: emitter_windows(single).moved(300, 0)})


def test_window_without_emitter_metal_fails(single):
    """A window whose Metal1 is gone has no path, whether or not the other windows have."""
    last = kdb.Region(list(emitter_windows(single).each())[-1])
    nets = dict(single.nets)
    emitter = nets["E"]
    shapes = dict(emitter.shapes, Metal1=emitter.shapes["Metal1"] - last)
    nets["E"] = connect.Net(emitter.name, emitter.labelled, shapes, emitter.labels)
    with pytest.raises(PexError, match=r"npn13G2 \$\d+ meets no Metal1 of net E"):
        claim(single, nets=nets)
