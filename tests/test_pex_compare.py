# ----------------------------------------------------------------------
# test_pex_compare.py  net-by-net comparison of two extracted netlists
# ----------------------------------------------------------------------

import pytest

from sg13rf.pex import compare
from sg13rf.pex.errors import PexError

OWN = """\
* pair.spice  own extraction
.subckt pair A B VSS
.param wire_Metal1 = {1 + 0.227273*wire_corner + 0*wire_corner*wire_corner}
XM1 A__m1_d B__m1_g VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XM2 A__m2_d B__m2_g VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
Rw1 A A__m1_d 2 tc1=0.0034 scale={wire_Metal1}
Rw2 A A__m2_d 4 tc1=0.0034 scale={wire_Metal1}
Rw3 B B__m1_g 1 scale={wire_Metal1}
Rw4 B B__m2_g 1 scale={wire_Metal1}
Cw1 A B 2e-15
Cw2 A__m1_d VSS 3e-15
Cw3 B__m2_g VSS 1e-15
.ends pair
"""

MAGIC = """\
* pair, extracted by Magic
.subckt pair A B VSS
X0 A__t1 B VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 A__t2 B VSS VSS sg13_hv_nmos w=1u l=0.45u
Rw0 A A__t1 1.5
Rw1 A A__t2 5
Cw0 A B 2.5e-15
Cw1 A__t1 VSS 1e-15
Cw2 A__t2 VSS 1e-15
.ends pair
"""


def write(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pair.spice").write_text(text)
    return folder


@pytest.fixture
def folders(tmp_path):
    return write(tmp_path / "own", OWN), write(tmp_path / "magic", MAGIC)


def netlist(tmp_path, body, ports="A B VSS"):
    path = tmp_path / "pair.spice"
    path.write_text(f"* test\n.subckt pair {ports}\n{body}\n.ends pair\n")
    return compare.read_netlist(path, "pair")


# ---------------------------------------------------------------- totals

def test_totals_of_a_pair(folders):
    result = compare.compare("pair", *folders)
    caps = {pair[0]: values for pair, values in result.capacitance.items()}
    assert caps["A"] == pytest.approx((5e-15, 4.5e-15))
    assert caps["B"] == pytest.approx((3e-15, 2.5e-15))
    assert caps["VSS"] == pytest.approx((4e-15, 2e-15))
    own, magic = result.reaches["A"]
    assert (own.terminals, magic.terminals) == (2, 2)
    assert (own.largest, magic.largest) == pytest.approx((4.0, 5.0))
    assert result.reaches["B"][1].largest is None


def test_capacitor_counted_once_per_net(tmp_path):
    caps = compare.net_capacitance(netlist(tmp_path, "\n".join([
        "Cw1 A__1 A__2 7e-15",
        "Cw2 A__1 B 2e-15",
        "Cw3 A__2 VSS 1e-15",
        "Cw4 A VSS 0.5e-15",
    ])))
    assert caps["A"] == pytest.approx(3.5e-15)
    assert caps["B"] == pytest.approx(2e-15)
    assert caps["VSS"] == pytest.approx(1.5e-15)


def test_typical_scale_is_read(tmp_path):
    wires = netlist(tmp_path, "\n".join([
        ".param wire_Metal2 = {1.5 + 0.2*wire_corner + 0.1*wire_corner*wire_corner}",
        "Rw1 A A__1 2 tc1=0.0035 scale={wire_Metal2}",
    ])).resistors
    assert wires[0].ohm == pytest.approx(3.0)


def test_typical_capacitor_scale_is_read(tmp_path):
    caps = netlist(tmp_path, "\n".join([
        ".param wire_cap = {1.25 + 0.23*wire_corner + 0*wire_corner*wire_corner}",
        "Cw1 A B 2e-15 scale={wire_cap}",
        "Cw2 A VSS 1e-15 scale=2",
        "Cw3 B VSS 1e-15",
    ])).capacitors
    assert [farad for _, _, farad in caps] == pytest.approx([2.5e-15, 2e-15, 1e-15])


# ---------------------------------------------------------------- order

@pytest.mark.parametrize("values", [(2, 5), (5, 2)])
def test_largest_terminal_in_either_order(tmp_path, values):
    found = compare.reach(netlist(tmp_path, "\n".join([
        "X1 A__1 B VSS VSS sg13_hv_nmos w=1u l=1u",
        "X2 A__2 B VSS VSS sg13_hv_nmos w=1u l=1u",
        f"Rw1 A A__1 {values[0]}",
        f"Rw2 A A__2 {values[1]}",
    ])), "A")
    assert found.largest == pytest.approx(5.0)
    assert found.shared == pytest.approx(3.5 / 2)


@pytest.mark.parametrize("first", [True, False])
def test_unlabelled_nets_pair_by_their_devices(tmp_path, first):
    own_lines = ["XM1 net_8 S0 VSS VSS sg13_hv_nmos w=1u l=1u", "XM2 net_12 S1 VSS VSS sg13_hv_nmos w=1u l=1u",
                 "Cw1 net_8 VSS 1e-15", "Cw2 net_12 VSS 2e-15"]
    magic_lines = ["X0 sb1 S1 VSS VSS sg13_hv_nmos w=1u l=1u", "X1 sb0 S0 VSS VSS sg13_hv_nmos w=1u l=1u",
                   "Cw0 sb0 VSS 1.5e-15", "Cw1 sb1 VSS 2e-15"]
    if not first:
        own_lines.reverse()
    for folder, lines in (("own", own_lines), ("magic", magic_lines)):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "pair.spice").write_text(".subckt pair S0 S1 VSS\n" + "\n".join(lines) + "\n.ends\n")
    result = compare.compare("pair", tmp_path / "own", tmp_path / "magic")
    assert sorted(result.pairs) == [("S0", "S0"), ("S1", "S1"), ("VSS", "VSS"), ("net_12", "sb1"), ("net_8", "sb0")]
    assert result.capacitance[("net_8", "sb0")] == pytest.approx((1e-15, 1.5e-15))


# ---------------------------------------------------------------- hand calculation

def test_parallel_feed_against_hand_values(tmp_path):
    """Two 2 ohm wires in parallel to a node, then 3 and 5 ohm to the terminals."""
    body = ["X1 A__t1 B VSS VSS sg13_hv_nmos w=1u l=1u",
            "X2 A__t2 B VSS VSS sg13_hv_nmos w=1u l=1u",
            "Rw1 A A__1 2", "Rw2 A__1 A 2", "Rw3 A__1 A__t1 3", "Rw4 A__1 A__t2 5"]
    found = compare.reach(netlist(tmp_path, "\n".join(body)), "A")
    assert found.largest == pytest.approx(1 + 5)
    assert found.shared == pytest.approx(((1 + 1.5) + (1 + 2.5)) / 2)

    # a third terminal on the pin itself: 1/3 A at each, 0 V at the pin
    found = compare.reach(netlist(tmp_path, "\n".join(body + ["X3 A B VSS VSS sg13_hv_nmos w=1u l=1u"])), "A")
    assert found.terminals == 3
    assert found.shared == pytest.approx(((2 / 3 + 1) + (2 / 3 + 5 / 3) + 0) / 3)


# ---------------------------------------------------------------- failures

@pytest.mark.parametrize("line", [
    "Rw1 A A__1 1.2.3",
    "Rw1 A A__1",
    "Rw1 A B 1",
    "Rw1 A A__1 -1",
    "Rw1 A A__1 1 width=2",
    "Rw1 A A__1 1 scale={wire_Metal9}",
    "Cw1 A B",
    "Cw1 A B 1e-15 m=2",
    "Cw1 A B 1e-15 scale={wire_nocap}",
    "Cw1 A B 1e-15 scale=0",
    "Cw1 A B 1e-15 scale={wire_cap} m=2",
    "Q1 A B VSS npn13G2",
    "Rw1 A A__1 1 scale=0",
    "Rfloat1 A B 1e15",
    "X1 A",
])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(PexError, match=r"pair\.spice:3: "):
        netlist(tmp_path, line)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PexError, match="pair: netlist .*pair.spice does not exist"):
        compare.compare("pair", tmp_path / "own", tmp_path / "magic")


def test_missing_cell_fails(folders):
    (folders[1] / "pair.spice").write_text(MAGIC.replace("pair", "other"))
    with pytest.raises(PexError, match="holds no .subckt pair|the .subckt is not pair"):
        compare.compare("pair", *folders)


def test_terminal_without_path_fails(tmp_path):
    wires = netlist(tmp_path, "\n".join([
        "X1 A__1 B VSS VSS sg13_hv_nmos w=1u l=1u",
        "X2 A__2 B VSS VSS sg13_hv_nmos w=1u l=1u",
        "Rw1 A A__1 1",
        "Rw2 A__2 A__3 1",
    ]))
    with pytest.raises(PexError, match="net A: terminal node A__2 has no path to the pin A"):
        compare.reach(wires, "A")


def test_main_prints_tables_and_fails_on_an_error(folders, capsys):
    assert compare.main(["pair", "--own", str(folders[0]), "--magic", str(folders[1])]) == 0
    printed = capsys.readouterr().out
    assert "A    5.000  4.500  +11.1 % *" in printed
    assert "A    2/2" in printed

    (folders[0] / "pair.spice").write_text(OWN.replace("Cw3 B__m2_g VSS 1e-15", "Cw3 B__m2_g VSS one"))
    assert compare.main(["pair", "--own", str(folders[0]), "--magic", str(folders[1])]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "pair.spice:12: 'one' is no number" in captured.err
