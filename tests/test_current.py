# ----------------------------------------------------------------------
# test_current.py  current-density check and the design currents
# ----------------------------------------------------------------------

import random

import pytest

from sg13rf import devices, params
from sg13rf.build import build_cell
from sg13rf.checks import current
from sg13rf.density import CUT_LIMITS, WIDTH_LIMITS, DensityError
from sg13rf.pex.lvs import Device
from sg13rf.primitives import cap_array, guard_ring, resistor_pair, steering_switch, tail_mirror

import generators

CASES = generators.load("current")

# just under and just over a limit
UNDER, OVER = 0.995, 1.005


@pytest.fixture(scope="module")
def cases(device_cache, tmp_path_factory):
    device = devices.fetch_one(CASES.DEVICE, CASES.SETTINGS, device_cache)
    return CASES.write_cases(tmp_path_factory.mktemp("current_cases"), device)


# The kit's deck runs once; every test then solves its own currents.
@pytest.fixture(scope="module")
def prepared(cases, tmp_path_factory):
    return current.prepare(cases.path, cases.cell, tmp_path_factory.mktemp("current_work"))


def design(case, value):
    """The case's net and its return pins, sharing the same current."""
    table = {case.net: value}
    for name in case.returns:
        table[name] = value / len(case.returns)
    return table


def output(result):
    return "\n".join(result.lines())


# ---------------------------------------------------------------- wires

@pytest.mark.parametrize("layer", list(CASES.WIRES))
def test_wire_just_under_the_limit_passes(cases, prepared, layer):
    case = cases.cases[layer]
    limit_ma = WIDTH_LIMITS[layer] * case.info["width"]
    result = current.evaluate(prepared, design(case, UNDER * limit_ma))
    assert result.passed, output(result)
    worst = result.nets[case.net].worst
    assert (worst.layer, worst.net) == (layer, case.net)
    assert worst.fraction == pytest.approx(UNDER, rel=1e-6)
    assert worst.size == pytest.approx(case.info["width"])


@pytest.mark.parametrize("layer", list(CASES.WIRES))
def test_wire_just_over_the_limit_fails(cases, prepared, layer):
    case = cases.cases[layer]
    limit_ma = WIDTH_LIMITS[layer] * case.info["width"]
    result = current.evaluate(prepared, design(case, OVER * limit_ma))
    assert not result.passed
    [(finding, _)] = result.failures
    assert (finding.net, finding.layer) == (case.net, layer)
    assert finding.fraction == pytest.approx(OVER, rel=1e-6)
    wire = case.info["wire"]
    assert wire.x0 <= finding.x <= wire.x1 and wire.y0 <= finding.y <= wire.y1
    line = finding.line(cases.cell)
    assert line.startswith(f"current: {cases.cell} net {case.net} {layer} at (")
    assert f"in {case.info['width']:.2f} um is" in line and f"limit {WIDTH_LIMITS[layer]:.2f} mA/um" in line
    assert f"FAIL {cases.cell}: 1 net layer over the limit" in output(result)


# ---------------------------------------------------------------- cut arrays

def test_via_array_with_exactly_enough_cuts_passes(cases, prepared):
    case = cases.cases["via_enough"]
    assert case.info["cuts"] == CASES.VIA_CUTS
    result = current.evaluate(prepared, design(case, CASES.VIA_CUTS * CUT_LIMITS["Via2"]))
    assert result.passed, output(result)
    via = result.nets[case.net].layers["Via2"]
    assert (via.size, via.fraction) == (CASES.VIA_CUTS, pytest.approx(1.0, rel=1e-6))


def test_via_array_one_cut_short_fails(cases, prepared):
    case = cases.cases["via_short"]
    assert case.info["cuts"] == CASES.VIA_CUTS - 1
    value = CASES.VIA_CUTS * CUT_LIMITS["Via2"]
    result = current.evaluate(prepared, design(case, value))
    assert not result.passed
    [(finding, _)] = result.failures
    assert (finding.net, finding.layer, finding.size) == (case.net, "Via2", CASES.VIA_CUTS - 1)
    assert finding.density == pytest.approx(value / (CASES.VIA_CUTS - 1))
    assert "in 3 cuts is 0.53 mA per cut, limit 0.40 mA per cut" in finding.line(cases.cell)


# ---------------------------------------------------------------- worst of several nets

@pytest.mark.parametrize("first, second", [(0.6, 0.9), (0.9, 0.6)])
def test_worst_net_is_the_one_with_more_current(cases, prepared, first, second):
    one, two = cases.cases["Metal3"], cases.cases["second"]
    result = current.evaluate(prepared, {**design(one, first), **design(two, second)})
    limit_ma = WIDTH_LIMITS["Metal3"] * one.info["width"]
    assert result.passed, output(result)
    assert result.nets[one.net].worst.fraction == pytest.approx(first / limit_ma, rel=1e-6)
    assert result.nets[two.net].worst.fraction == pytest.approx(second / limit_ma, rel=1e-6)
    expected = one.net if first > second else two.net
    assert result.worst.net == expected
    assert result.worst.fraction == pytest.approx(max(first, second) / limit_ma, rel=1e-6)
    assert f"({expected}, Metal3 at" in result.lines()[-1]


# ---------------------------------------------------------------- hand calculation

def test_centre_fed_wire_carries_half_on_each_side(cases, prepared):
    case = cases.cases["centre"]
    result = current.evaluate(prepared, design(case, 2.0))
    wire = result.nets[case.net].layers["Metal2"]
    # 2 mA at the middle pin, 1 mA to each end, in 1 um of Metal2
    assert wire.current_ma == pytest.approx(1.0, rel=0.01)
    assert wire.density == pytest.approx(1.0 / case.info["width"], rel=0.01)
    assert wire.fraction == pytest.approx(0.5, rel=0.01)


def test_current_passes_through_a_resistor_into_a_net_without_pin(cases, prepared):
    case = cases.cases["series"]
    result = current.evaluate(prepared, design(case, 0.4))
    assert result.passed, output(result)
    [bridge] = [net for net in result.nets.values() if not net.design]
    assert bridge.current_ma == pytest.approx(0.4)
    assert bridge.layers["Metal1"].density == pytest.approx(0.4 / case.info["width"], rel=1e-3)
    assert any(line.startswith(f"{cases.cell}: {bridge.name} ") and line.endswith("(through devices)")
               for line in result.lines())


# ---------------------------------------------------------------- device shares

def weights(kind, parameters, nets):
    device = Device("X1", kind, parameters, {})
    prepared = current.Prepared("cell", 0.001, {}, [device], {(0, name): net for name, net in nets.items()},
                                {}, None, set())
    return {name: current.weight(prepared, 0, name) for name in nets}


MOS_SIZE = {"W": 10.0, "L": 1.0}


@pytest.mark.parametrize("nets, carries", [
    ({"D": "OUT", "G": "REF", "S": "VSS", "B": "VSS"}, True),
    ({"D": "VSS", "G": "REF", "S": "REF", "B": "VSS"}, True),
    ({"D": "OUT", "G": "VSS", "S": "VSS", "B": "VSS"}, False),
    ({"D": "VSS", "G": "VSS", "S": "OUT", "B": "VSS"}, False),
    ({"D": "OUT", "G": "REF", "S": "OUT", "B": "VSS"}, False),
])
def test_mos_carries_unless_off_or_shorted(nets, carries):
    found = weights("sg13_hv_nmos", MOS_SIZE, nets)
    assert found == {"D": 10.0 * carries, "G": 0.0, "S": 10.0 * carries, "B": 0.0}


def test_npn_shares_by_emitter_count_unless_its_base_is_on_its_emitter():
    nets = {"C": "C1", "B": "B1", "E": "E1", "S": "VSS"}
    assert weights("npn13G2", {"Nx": 2.0, "m": 1.0}, nets) == {"C": 2.0, "B": 2.0, "E": 2.0, "S": 0.0}
    assert set(weights("npn13G2", {"Nx": 2.0}, dict(nets, B="E1")).values()) == {0.0}


def test_rppd_shares_by_squares():
    found = weights("rppd", {"w": 3.0, "l": 0.6}, {"rppd_1": "A", "rppd_2": "B", "rppd_sub": "VSS"})
    assert found == {"rppd_1": pytest.approx(5.0), "rppd_2": pytest.approx(5.0), "rppd_sub": 0.0}


# ---------------------------------------------------------------- wrong currents

def test_current_on_a_net_without_terminals_fails(cases, prepared):
    with pytest.raises(current.CurrentError, match="net LONE has a design current of 1 mA but no device terminal"):
        current.evaluate(prepared, {"LONE": 1.0})


def test_current_on_a_net_the_layout_lacks_fails(prepared):
    with pytest.raises(current.CurrentError, match="net NOWHERE has a design current but is no pin"):
        current.evaluate(prepared, {"NOWHERE": 1.0})


def test_pin_net_fed_by_a_device_needs_a_current(cases, prepared):
    case = cases.cases["Metal3"]
    with pytest.raises(current.CurrentError, match=f"net {case.returns[0]} needs a design current"):
        current.evaluate(prepared, {case.net: 1.0})


@pytest.mark.parametrize("value", [-1.0, float("nan"), "1"])
def test_unreadable_current_fails(cases, prepared, value):
    with pytest.raises(current.CurrentError, match="no current of zero or more mA"):
        current.evaluate(prepared, {cases.cases["Metal3"].net: value})


# ---------------------------------------------------------------- missing and garbled files

@pytest.fixture
def built_guard_ring(designs, tmp_path):
    build_cell("guard_ring", designs, tmp_path)
    return tmp_path


def test_missing_layout_fails(designs, tmp_path):
    result = current.check_cell("tail_mirror", designs, tmp_path)
    assert not result.passed
    assert "tail_mirror.gds does not exist" in result.error


@pytest.mark.parametrize("damage", ["garbled", "truncated"])
def test_garbled_layout_fails(designs, built_guard_ring, damage):
    path = built_guard_ring / "gds" / "guard_ring.gds"
    text = path.read_bytes()
    path.write_bytes(random.Random(5).randbytes(2048) if damage == "garbled" else text[:len(text) // 2])
    result = current.check_cell("guard_ring", designs, built_guard_ring)
    assert not result.passed
    assert ("not a GDS file" if damage == "garbled" else "cannot read") in result.error


def test_missing_designs_file_fails(built_guard_ring, tmp_path):
    result = current.check_cell("guard_ring", tmp_path / "nothing", built_guard_ring)
    assert not result.passed and "parameter file does not exist" in result.error


def test_garbled_designs_file_fails(designs, built_guard_ring, tmp_path):
    folder = tmp_path / "designs"
    folder.mkdir()
    (folder / "guard_ring.toml").write_text((designs / "guard_ring.toml").read_text() + "ring_width_um = = 1\n")
    result = current.check_cell("guard_ring", folder, built_guard_ring)
    assert not result.passed and "cannot be read" in result.error


def test_command_fails_on_a_missing_cell_and_passes_a_quiet_one(designs, built_guard_ring, capsys):
    assert current.main(["guard_ring", "--designs", str(designs), "--build", str(built_guard_ring)]) == 0
    assert "PASS guard_ring: no design current" in capsys.readouterr().out
    assert current.main(["guard_ring", "tail_mirror", "--designs", str(designs),
                         "--build", str(built_guard_ring)]) == 1
    printed = capsys.readouterr().out
    assert "PASS guard_ring" in printed and "FAIL tail_mirror: layout" in printed


def test_cell_without_generator_fails(designs, tmp_path):
    result = current.check_cell("nocell", designs, tmp_path)
    assert not result.passed and "no generator for cell 'nocell'" in result.error


# ---------------------------------------------------------------- design currents of the generators

def load(designs, module):
    return params.load(designs / f"{module.__name__.rsplit('.', 1)[1]}.toml", module.SCHEMA)


def test_cells_without_dc_current(designs):
    assert guard_ring.design_currents(load(designs, guard_ring)) == {}
    assert cap_array.design_currents(load(designs, cap_array)) == {}


def test_resistor_pair_currents(designs):
    values = load(designs, resistor_pair)
    assert resistor_pair.design_currents(values) == {pin: values["current_ma"] for pin in ("A1", "A2", "B1", "B2")}


def test_tail_mirror_currents(designs):
    values = load(designs, tail_mirror)
    found = tail_mirror.design_currents(values)
    reference = values["reference_current_ma"]
    assert found == pytest.approx({"REF": reference, "OUT": values["ratio"] * reference,
                                   "VSS": (1 + values["ratio"]) * reference})


def test_steering_switch_currents(designs):
    values = load(designs, steering_switch)
    found = steering_switch.design_currents(values)
    unit = values["unit_base_current_ua"] * 1e-3 * steering_switch.UNITS_PER_WEIGHT
    weights = {finger["name"]: finger["weight"] for finger in values["fingers"]}
    steered = sum(weight for name, weight in weights.items() if name != "base")
    assert found["BO_base"] == pytest.approx(weights["base"] * unit)
    assert found["BD_base"] == pytest.approx(weights["base"] * unit)
    for name, weight in weights.items():
        if name != "base":
            # each line has a pass device to either level
            assert found[f"BO_{name}"] == pytest.approx(2 * weight * unit)
            assert found[f"BD_{name}"] == pytest.approx(2 * weight * unit)
    for level in ("VBH", "VBL"):
        assert found[level] == pytest.approx((weights["base"] + 2 * steered) * unit)
    assert "VDD" not in found and "VSS" not in found


# ---------------------------------------------------------------- generators sized against the limits

def test_tail_mirror_out_strap_just_narrow_enough(designs):
    values = load(designs, tail_mirror)
    least = tail_mirror.design_currents(values)["OUT"] / WIDTH_LIMITS["Metal3"]
    assert values["out_strap_width_um"] >= least
    tail_mirror.check_currents(*mirror_inputs(dict(values, out_strap_width_um=least)))
    with pytest.raises(DensityError, match="the OUT strap .* change out_strap_width_um"):
        tail_mirror.check_currents(*mirror_inputs(dict(values, out_strap_width_um=least - 0.01)))


def test_tail_mirror_refuses_a_reference_current_its_columns_cannot_carry(designs):
    values = load(designs, tail_mirror)
    with pytest.raises(DensityError, match="column .* change reference_current_ma, ref_units and unit_fingers"):
        tail_mirror.build(dict(values, reference_current_ma=4 * values["reference_current_ma"]))


def mirror_inputs(values):
    unit = tail_mirror.unit_part(tail_mirror.unit_settings(values))
    table = tail_mirror.roles(values)
    grid = tail_mirror.arrangement(values["ref_units"], values["legs"], values["rows"])
    return values, unit, tail_mirror.Plan(values, unit), grid, table


def test_resistor_pair_refuses_a_narrow_track(designs):
    values = load(designs, resistor_pair)
    least = values["current_ma"] / WIDTH_LIMITS["Metal4"]
    with pytest.raises(DensityError, match="the track of .* change track_width_um"):
        resistor_pair.build(dict(values, track_width_um=least - 0.05))


def test_steering_switch_refuses_a_base_current_its_columns_cannot_carry(designs):
    values = load(designs, steering_switch)
    with pytest.raises(DensityError, match="a pass column of base"):
        steering_switch.build(dict(values, unit_base_current_ua=200.0))


# ---------------------------------------------------------------- blocks

class Scaled:
    """A block module whose pin currents are the shipped ones times a factor."""

    def __init__(self, module, factor, drop=None, extra=None):
        self.module, self.factor, self.drop, self.extra = module, factor, drop, extra

    def pin_currents(self, values):
        found = {net: [(child, pin, value * self.factor) for child, pin, value in flows]
                 for net, flows in self.module.pin_currents(values).items() if net != self.drop}
        if self.extra:
            net, entry = self.extra
            found[net] = found.get(net, []) + [entry]
        return found


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    import gdstk
    from sg13rf.blocks import vga
    source = generators.CASES.parent.parent / "designs" / "vga.toml"
    values = vga.load(source)
    built = vga.build(values, source)
    path = tmp_path_factory.mktemp("block") / "vga.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(built.cell, *built.cell.dependencies(True))
    library.write_gds(str(path))
    return vga, values, path


def test_block_wiring_passes(block):
    module, values, path = block
    result = current.check_block("vga", module, values, path)
    assert result.passed, result.lines()
    assert {"E1", "T", "X1", "OUTP", "VDD", "VSS"} <= set(result.nets)


def test_block_just_past_its_worst_limit(block):
    module, values, path = block
    worst = current.check_block("vga", module, values, path).worst.fraction
    assert current.check_block("vga", Scaled(module, UNDER / worst), values, path).passed
    result = current.check_block("vga", Scaled(module, OVER / worst), values, path)
    assert not result.passed
    assert result.worst.fraction == pytest.approx(OVER, rel=1e-6)


def test_block_pin_that_the_layout_lacks_fails(block):
    module, values, path = block
    with pytest.raises(current.CurrentError, match="pin NOPIN of vga_pair"):
        current.check_block("vga", Scaled(module, 1.0, extra=("E1", ("vga_pair", "NOPIN", 1.0))), values, path)


def test_block_net_without_a_label_fails(block):
    module, values, path = block
    with pytest.raises(current.CurrentError, match="net NOLABEL has a design current but no label"):
        current.check_block("vga", Scaled(module, 1.0, extra=("NOLABEL", ("vga_pair", "E1", 1.0))), values, path)


def test_block_internal_nets_balance(block):
    module, values, _ = block
    for net, flows in module.pin_currents(values).items():
        if net in ("VDD", "VSS", "VBH", "VBL", "VCM"):
            continue
        assert sum(value for _, _, value in flows) == pytest.approx(0.0, abs=1e-12), net
