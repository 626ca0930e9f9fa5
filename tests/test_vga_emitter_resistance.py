# ----------------------------------------------------------------------
# test_vga_emitter_resistance.py  fixed emitter resistance study
# ----------------------------------------------------------------------

import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("vga_emitter_resistance",
                                              ROOT / "benches" / "vga_emitter_resistance.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

TT = {"name": "tt", "temp": 27, "res": "typ", "params": {"wire_corner": 0}}
HOT = {"name": "slow_hot", "temp": 85, "res": "wcs", "params": {"wire_corner": 1}}

# Two emitters a side, each on its own wire to a shared node and on to one
# degeneration end. In closed form, with 1 mA shared evenly: the mean drop of side 1
# is 0.5 mA x (2 + 4) / 2 + 1 mA x 1 over 1 mA, which is 2.5 ohm; side 2 is
# 0.5 x (1 + 1) / 2 + 3 = 3.5 ohm. T: each end is 1 ohm from T, and no net
# current flows from T to the drain, so the differential drop per side is 1 ohm.
NETLIST = """* synthetic block
.subckt vga VDD VSS
.param wire_Metal1 = {1 + 0.2*wire_corner + 0*wire_corner*wire_corner}
XQ1 C B E1__q1_e VSS npn13G2 Nx=2
XQ2 C B E1__q2_e VSS npn13G2 Nx=2
XQ3 C B E2__q3_e VSS npn13G2 Nx=2
XQ4 C B E2__q4_e VSS npn13G2 Nx=2
XR1 E1__r1_rppd_1 T__r1_rppd_2 VSS rppd w=3u l=0.55u b=0 ps=0u
XR2 E2__r2_rppd_1 T__r2_rppd_2 VSS rppd w=3u l=0.55u b=0 ps=0u
XM1 T__m1_d G VSS VSS sg13_hv_nmos w=10u l=2u ng=1
Rw1 E1__q1_e E1__mid 2 scale={wire_Metal1}
Rw2 E1__q2_e E1__mid 4 scale={wire_Metal1}
Rw3 E1__mid E1__r1_rppd_1 1 scale={wire_Metal1}
Rw4 E2__q3_e E2__mid 1 scale={wire_Metal1}
Rw5 E2__q4_e E2__mid 1 scale={wire_Metal1}
Rw6 E2__mid E2__r2_rppd_1 3 scale={wire_Metal1}
Rw7 T__r1_rppd_2 T 1 scale={wire_Metal1}
Rw8 T__r2_rppd_2 T 1 scale={wire_Metal1}
Rw9 T T__m1_d 1 scale={wire_Metal1}
.ends vga
"""


@pytest.fixture
def found():
    return study.read_netlist(NETLIST)


def test_side_wiring_against_the_hand_values(found, tmp_path):
    emitters, heads, _, _ = study.terminals(found["devices"])
    wiring = study.side_wiring(found, emitters, heads, TT, tmp_path)
    assert wiring["E1"] == pytest.approx(2.5, rel=1e-4)
    assert wiring["E2"] == pytest.approx(3.5, rel=1e-4)


def test_tail_wiring_against_the_hand_value(found, tmp_path):
    _, _, tails, drains = study.terminals(found["devices"])
    assert study.tail_wiring(found, tails, drains, TT, tmp_path) == pytest.approx(1.0, rel=1e-4)


def test_wiring_follows_the_corner_scale(found, tmp_path):
    emitters, heads, _, _ = study.terminals(found["devices"])
    wiring = study.side_wiring(found, emitters, heads, HOT, tmp_path)
    assert wiring["E1"] == pytest.approx(2.5 * 1.2, rel=1e-4)


def test_heads_are_positive_and_under_the_segment(found, tmp_path):
    emitters, heads, _, _ = study.terminals(found["devices"])
    head, resistor = study.head_resistance(found, heads, TT, tmp_path)
    assert 0 < head < resistor


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XQ3 C B E2__q3_e", "XQ3 C B X__q3_e").replace("XQ4 C B E2__q4_e", "XQ4 C B X__q4_e"),
     "no npn13G2 emitter on net E2"),
    (lambda text: text.replace("XM1 T__m1_d", "XM1 X__m1_d"), "no sg13_hv_nmos drain on net T"),
    (lambda text: text.replace("Rw9 T T__m1_d 1", "Rw9 T T__m1_d one"), "wire resistor without a value"),
    (lambda text: text.replace(".subckt vga", ".subckt other").replace(".ends vga", ".ends other"),
     "no subcircuit vga"),
])
def test_garbled_netlist_fails(edit, message):
    with pytest.raises(study.BenchError, match=message):
        found = study.read_netlist(edit(NETLIST))
        study.terminals(found["devices"])
