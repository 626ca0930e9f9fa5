# ----------------------------------------------------------------------
# test_netlist.py  SPICE subcircuit writer and name checks
# ----------------------------------------------------------------------

import pytest

from sg13rf.netlist import NetlistError, Subckt, format_value, write

NODES = ["C", "B", "E", "VSS"]


# ---------------------------------------------------------------- ports

@pytest.mark.parametrize("ports", [
    ["C1", "C2", "B1", "B2", "E1", "E2", "VSS"],
    ["VSS", "E2", "E1", "B2", "B1", "C2", "C1"],
])
def test_port_order_as_given(ports):
    text = Subckt("pair", ports).text()
    assert text.splitlines()[0] == ".subckt pair " + " ".join(ports)
    assert text.splitlines()[-1] == ".ends pair"


@pytest.mark.parametrize("ports", [
    ["A", "B", "A"],
    ["VSS", "VSS"],
])
def test_duplicate_port(ports):
    with pytest.raises(NetlistError, match="lists a port twice"):
        Subckt("pair", ports)


# ---------------------------------------------------------------- instances

def test_parameters_as_given():
    subckt = Subckt("pair", NODES)
    subckt.add("Q1", NODES, "npn13G2", Nx=2)
    subckt.add("XQ2", NODES, "npn13G2", Nx=2, m=4)
    subckt.add("XQ3", NODES, "npn13G2", m=4, Nx=2)
    assert subckt.lines == [
        "XQ1 C B E VSS npn13G2 Nx=2",
        "XQ2 C B E VSS npn13G2 Nx=2 m=4",
        "XQ3 C B E VSS npn13G2 m=4 Nx=2",
    ]


@pytest.mark.parametrize("value, expected", [
    (2, "2"),
    ("2", "2"),
    (0.5, "0.5"),
    (1e-6, "1e-06"),
    ("0.9u", "0.9u"),
])
def test_value_format(value, expected):
    assert format_value(value) == expected


@pytest.mark.parametrize("first, second", [
    ("Q1", "Q1"),
    ("Q1", "XQ1"),
    ("XQ1", "Q1"),
    ("XQ1", "xq1"),
    ("xq1", "XQ1"),
])
def test_duplicate_instance(first, second):
    subckt = Subckt("pair", NODES)
    subckt.add(first, NODES, "npn13G2")
    with pytest.raises(NetlistError, match="two instances"):
        subckt.add(second, NODES, "npn13G2")


# ---------------------------------------------------------------- bad names

@pytest.mark.parametrize("name", ["", "1pair", "pair amp", "pair-amp", "pair.amp", None, 7])
def test_bad_subckt_name(name):
    with pytest.raises(NetlistError, match="bad subcircuit name"):
        Subckt(name, NODES)


@pytest.mark.parametrize("port", ["", "1C", "C 1", "C-1", "C\t", None])
def test_bad_port_name(port):
    with pytest.raises(NetlistError, match="bad port name"):
        Subckt("pair", ["VSS", port])


@pytest.mark.parametrize("name", ["", "Q 1", "Q-1", "1Q", None])
def test_bad_instance_name(name):
    with pytest.raises(NetlistError, match="bad instance name"):
        Subckt("pair", NODES).add(name, NODES, "npn13G2")


@pytest.mark.parametrize("node", ["", "C 1", "C=1", "1C", None])
def test_bad_node_name(node):
    with pytest.raises(NetlistError, match="bad node name"):
        Subckt("pair", NODES).add("Q1", ["C", node, "E", "VSS"], "npn13G2")


def test_bad_instance_leaves_no_line():
    subckt = Subckt("pair", NODES)
    with pytest.raises(NetlistError):
        subckt.add("Q1", ["C", "B E", "E", "VSS"], "npn13G2")
    assert subckt.lines == []
    subckt.add("Q1", NODES, "npn13G2")
    assert subckt.lines == ["XQ1 C B E VSS npn13G2"]


@pytest.mark.parametrize("kind", ["subcircuit", "port", "instance", "node"])
def test_name_with_trailing_newline(kind):
    with pytest.raises(NetlistError):
        if kind == "subcircuit":
            Subckt("pair\n", NODES)
        elif kind == "port":
            Subckt("pair", ["C\n", "VSS"])
        elif kind == "instance":
            Subckt("pair", NODES).add("Q1\n", NODES, "npn13G2")
        else:
            Subckt("pair", NODES).add("Q1", ["C\n", "B", "E", "VSS"], "npn13G2")


@pytest.mark.parametrize("model, params", [
    ("npn13G2 x", {"Nx": 2}),
    ("", {"Nx": 2}),
    ("npn13G2", {"N x": 2}),
    ("npn13G2", {"Nx=1 m": 2}),
])
def test_bad_model_or_parameter_name(model, params):
    with pytest.raises(NetlistError):
        Subckt("pair", NODES).add("Q1", NODES, model, **params)


# ---------------------------------------------------------------- values

@pytest.mark.parametrize("value", ["a b", "0.9 u", "\t2", "2\n", "", True, False])
def test_bad_parameter_value(value):
    with pytest.raises(NetlistError, match="parameter value"):
        Subckt("pair", NODES).add("Q1", NODES, "npn13G2", Nx=value)


# ---------------------------------------------------------------- file

def test_write_file(tmp_path):
    subckt = Subckt("pair", ["C", "VSS"])
    subckt.add("Q1", ["C", "C", "VSS", "VSS"], "npn13G2", Nx=2)
    path = tmp_path / "pair.spice"
    text = write(path, "pair.spice  test deck", [subckt])
    assert path.read_text() == text
    assert text.splitlines() == [
        "* pair.spice  test deck",
        "",
        ".subckt pair C VSS",
        "XQ1 C C VSS VSS npn13G2 Nx=2",
        ".ends pair",
    ]
