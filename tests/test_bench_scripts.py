# ----------------------------------------------------------------------
# test_bench_scripts.py  emitter-wiring and output-capacitance benches
# ----------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
from pathlib import Path

import pytest

from sg13rf import tech

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wiring = load("diffpair_emitter_wiring")
outputs = load("steering_quad_outputs")


def header(folder, corner="typ", temperature=27, wire_corner=0):
    """The models and corner lines that signoff writes, for one corner."""
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    path = folder / "header.spice"
    path.write_text(f".lib {models / 'cornerHBT.lib'} hbt_{corner}\n.temp {temperature}\n"
                    f".param wire_corner={wire_corner}\n")
    return path


# A pair whose emitters hang off known resistors: E1 feeds two emitters
# through 1 ohm and then 2 ohm each, E2 feeds two through 3 ohm shared.
PAIR = """* test pair
.subckt diffpair C1 C2 B1 B2 E1 E2 VSS
XQ1 C1 B1 E1__q1_e VSS npn13G2 Nx=2
XQ2 C1 B1 E1__q2_e VSS npn13G2 Nx=2
XQ3 C2 B2 E2__q3_e VSS npn13G2 Nx=2
XQ4 C2 B2 E2__q4_e VSS npn13G2 Nx=2
XD1 VSS VSS VSS VSS npn13G2 Nx=2
Rw1 E1 E1__m 1 scale={wire_Metal3}
Rw2 E1__m E1__q1_e 2 scale={wire_Metal3}
Rw3 E1__m E1__q2_e 2 scale={wire_Metal3}
Rw4 E2 E2__m 3
Rw5 E2__m E2__q3_e 1m
Rw6 E2__m E2__q4_e 1m
.param wire_Metal3 = {1 + 0.5*wire_corner}
.ends diffpair
"""


# ---------------------------------------------------------------- emitter wiring

def test_emitter_nodes_by_side():
    nodes = wiring.emitter_nodes(PAIR)
    assert nodes == {"E1": ["E1__q1_e", "E1__q2_e"], "E2": ["E2__q3_e", "E2__q4_e"]}


def test_emitter_nodes_lower_case_model():
    nodes = wiring.emitter_nodes(PAIR.replace("npn13G2 Nx=2", "npn13g2 nx=2"))
    assert len(nodes["E1"]) == 2


@pytest.mark.parametrize("text, problem", [
    (PAIR.replace(".subckt diffpair", ".subckt other"), "no npn13G2 emitter on E1"),
    (PAIR.replace("XQ3 C2 B2 E2__q3_e VSS", "XQ3 C2 B2 E1__q3_e VSS").replace(
        "XQ4 C2 B2 E2__q4_e VSS", "XQ4 C2 B2 E1__q4_e VSS"), "no npn13G2 emitter on E2"),
    (PAIR.replace("XQ1 C1 B1 E1__q1_e VSS", "XQ1 C1 B1 E1__q1_e"), "with 3 nodes"),
])
def test_emitter_nodes_fail(text, problem):
    with pytest.raises(wiring.BenchError, match=problem):
        wiring.emitter_nodes(text)


@pytest.mark.parametrize("larger", ["E1", "E2"])
def test_largest_side_either_order(larger):
    drops = {"E1": 0.002, "E2": 0.001} if larger == "E1" else {"E1": 0.001, "E2": 0.002}
    nodes = {"E1": ["a"], "E2": ["b"]}
    values = {"i(vm1)": 0.003, "i(vm2)": 0.003, "v(e1)": 0.6, "v(e2)": 0.6,
              "v(xdut.a)": 0.6 + drops["E1"], "v(xdut.b)": 0.6 + drops["E2"]}
    found = wiring.figures(wiring.wiring(values, nodes))
    assert found["wiring_max_ohm"] == pytest.approx(2 / 3)
    assert found[f"wiring_{larger.lower()}_ohm"] == pytest.approx(2 / 3)
    assert found["wiring_diff_pct"] == pytest.approx(50.0)


def test_side_without_current_fails():
    values = {"i(vm1)": 0.0, "i(vm2)": 0.003, "v(e1)": 0.6, "v(e2)": 0.6, "v(xdut.a)": 0.6, "v(xdut.b)": 0.6}
    with pytest.raises(wiring.BenchError, match="E1 carries no current"):
        wiring.wiring(values, {"E1": ["a"], "E2": ["b"]})


def test_missing_printed_value_fails():
    with pytest.raises(wiring.BenchError, match=r"no value for v\(e2\)"):
        wiring.parse_values("v(e1) = 6.0e-01\n", ["v(e1)", "v(e2)"])


def test_garbled_printed_value_fails():
    with pytest.raises(wiring.BenchError, match=r"no value for v\(e1\)"):
        wiring.parse_values("v(e1) = six\n", ["v(e1)"])


@pytest.mark.parametrize("corner, wire_corner, scale", [("typ", 0, 1.0), ("wcs", 1, 1.5)])
def test_pair_against_hand(tmp_path, corner, wire_corner, scale):
    """E1: 1 ohm plus half of 2 ohm for each of two equal emitters, so 2 ohm; E2: 3 ohm."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PAIR)
    found = wiring.run(header(tmp_path, corner, 27, wire_corner), netlist, tmp_path)
    assert found["wiring_e1_ohm"] == pytest.approx(2.0 * scale, rel=0.01)
    assert found["wiring_e2_ohm"] == pytest.approx(3.0, rel=0.01)
    assert found["wiring_max_ohm"] == pytest.approx(max(2.0 * scale, 3.0), rel=0.01)


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wiring.main() == 1
    assert "none.spice" in capsys.readouterr().err


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PAIR.replace("Rw4 E2 E2__m 3", "Rw4 E2 E2__m {undefined_parameter}"))
    with pytest.raises(wiring.BenchError):
        wiring.run(header(tmp_path), netlist, tmp_path)


# ---------------------------------------------------------------- output capacitance

ARRAY = """* test array
.subckt steering_quad X1 X2 OUT1 OUT2 VDD VSS
Cw1 OUT1 VDD 10f
Cw2 OUT1__q3_c X1 2.5e-15
Cw3 OUT2 VSS 11f
Cw4 OUT1 OUT1__q3_c 40f
Cw5 OUT1 OUT2 1f
.ends steering_quad
"""


def test_output_caps_against_hand():
    """OUT1: 10 + 2.5 + 1 fF (the 40 fF inside its own net does not count); OUT2: 11 + 1 fF."""
    totals = outputs.output_caps(ARRAY)
    assert totals["OUT1"] == pytest.approx(13.5e-15)
    assert totals["OUT2"] == pytest.approx(12.0e-15)
    found = outputs.figures(totals)
    assert found["out_cap_max_ff"] == pytest.approx(13.5)
    assert found["out_cap_diff_ff"] == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [(13.5, 12.0), (12.0, 13.5)])
def test_larger_output_either_order(first, second):
    found = outputs.figures({"OUT1": first * 1e-15, "OUT2": second * 1e-15})
    assert found["out_cap_max_ff"] == pytest.approx(13.5)
    assert found["out_cap_diff_ff"] == pytest.approx(1.5)


@pytest.mark.parametrize("word, farad", [("2.5e-15", 2.5e-15), ("3f", 3e-15), ("3fF", 3e-15), ("0.1p", 1e-13)])
def test_values(word, farad):
    assert outputs.value(word) == pytest.approx(farad)


@pytest.mark.parametrize("text, problem", [
    (ARRAY.replace("Cw1 OUT1 VDD 10f", "Cw1 OUT1 VDD ten"), "cannot read the value"),
    (ARRAY.replace("Cw3 OUT2 VSS 11f", "Cw3 OUT2 VSS"), "without a value"),
    (ARRAY.replace(".subckt steering_quad", ".subckt other"), "no .subckt steering_quad"),
    (ARRAY.replace("Cw3 OUT2 VSS 11f\n", "").replace("Cw5 OUT1 OUT2 1f\n", ""), "gives OUT2 no capacitance"),
])
def test_output_caps_fail(text, problem):
    with pytest.raises(outputs.BenchError, match=problem):
        outputs.output_caps(text)


def test_output_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_WIRE_CORNER", "0")
    assert outputs.main() == 1
    assert "none.spice" in capsys.readouterr().err


# ---------------------------------------------------------------- output capacitance at the wire corners

# ARRAY with every capacitor scaled as the extraction writes it, by
# 1 + 0.25 c + 0.05 c^2: 0.8, 1 and 1.3 at wire_corner = -1, 0 and 1.
SCALED = ARRAY.replace(".subckt steering_quad X1 X2 OUT1 OUT2 VDD VSS\n",
                       ".subckt steering_quad X1 X2 OUT1 OUT2 VDD VSS\n"
                       ".param wire_cap = {1 + 0.25*wire_corner + 0.05*wire_corner*wire_corner}\n")
SCALED = "\n".join(line + " scale={wire_cap}" if line.startswith("Cw") else line for line in SCALED.splitlines())


@pytest.mark.parametrize("wire_corner, scale", [(-1, 0.8), (0, 1.0), (1, 1.3)])
def test_output_caps_at_each_corner(wire_corner, scale):
    totals = outputs.output_caps(SCALED, wire_corner=wire_corner)
    assert totals["OUT1"] == pytest.approx(13.5e-15 * scale)
    assert totals["OUT2"] == pytest.approx(12.0e-15 * scale)


def test_written_scale_reaches_the_bench():
    """A netlist from the extraction's writer, read at wire_corner = 1: 16/13 of the capacitors."""
    from sg13rf.pex import extract
    from sg13rf.pex import stack as stacks

    result = extract.Extracted("steering_quad", ["X1", "X2", "OUT1", "OUT2", "VDD", "VSS"])
    result.capacitors = [("OUT1", "VDD", 10e-15), ("OUT1", "OUT2", 1e-15), ("OUT2", "VSS", 11e-15)]
    text = extract.netlist_text(result, stacks.load(), "steering_quad")
    for wire_corner, scale in ((-1, 10 / 13), (0, 1.0), (1, 16 / 13)):
        totals = outputs.output_caps(text, wire_corner=wire_corner)
        assert totals["OUT1"] == pytest.approx(11e-15 * scale, rel=1e-5)
        assert totals["OUT2"] == pytest.approx(12e-15 * scale, rel=1e-5)


def test_output_main_prints_the_corner_figures(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCALED)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_WIRE_CORNER", "1")
    assert outputs.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["out_cap_max_ff"]) == pytest.approx(13.5 * 1.3)
    assert float(printed["out_cap_diff_ff"]) == pytest.approx(1.5 * 1.3)


@pytest.mark.parametrize("value, problem", [(None, "SIGNOFF_WIRE_CORNER is not set"),
                                            ("slow", "SIGNOFF_WIRE_CORNER is 'slow'"),
                                            ("nan", "SIGNOFF_WIRE_CORNER is 'nan'")])
def test_output_without_a_readable_corner_fails(tmp_path, monkeypatch, capsys, value, problem):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCALED)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    if value is None:
        monkeypatch.delenv("SIGNOFF_WIRE_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_WIRE_CORNER", value)
    assert outputs.main() == 1
    assert problem in capsys.readouterr().err


@pytest.mark.parametrize("text, problem", [
    (SCALED, "wire_corner is not set"),
    (SCALED.replace(".param wire_cap", ".param wire_other"), "wire_cap is not set"),
    (SCALED.replace("Cw1 OUT1 VDD 10f scale={wire_cap}", "Cw1 OUT1 VDD 10f scale={wire_cap} m=2"),
     "unknown capacitor setting m"),
    (SCALED.replace("Cw1 OUT1 VDD 10f scale={wire_cap}", "Cw1 OUT1 VDD 10f scale"), "cannot read the setting"),
    (SCALED.replace("0.25*wire_corner", "0.25*wire_corner)"), "cannot evaluate"),
    (SCALED.replace("{1 + 0.25", "{-2 + 0.25"), "is -2"),
    (SCALED.replace(".param wire_cap = {", ".param wire_cap {"), "cannot read the .param line"),
])
def test_scaled_output_caps_fail(text, problem):
    wire_corner = None if problem == "wire_corner is not set" else 0
    with pytest.raises(outputs.BenchError, match=re.escape(problem)):
        outputs.output_caps(text, wire_corner=wire_corner)


def test_emitter_on_pin_node_is_zero_drop(tmp_path):
    """An emitter on the pin node itself, as Magic writes a net without wire resistance, adds no drop."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PAIR.replace("XQ3 C2 B2 E2__q3_e VSS", "XQ3 C2 B2 E2 VSS")
                       .replace("XQ4 C2 B2 E2__q4_e VSS", "XQ4 C2 B2 E2 VSS"))
    found = wiring.run(header(tmp_path), netlist, tmp_path)
    assert found["wiring_e2_ohm"] == pytest.approx(0.0, abs=1e-6)
    assert found["wiring_e1_ohm"] == pytest.approx(2.0, rel=0.01)


def test_no_wiring_on_either_side():
    found = wiring.figures({"E1": 0.0, "E2": 0.0})
    assert found["wiring_max_ohm"] == 0.0
    assert found["wiring_diff_pct"] == 0.0
