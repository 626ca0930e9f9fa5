# ----------------------------------------------------------------------
# test_pex_capacitance.py  kpex capacitance table reader and its failures
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from sg13rf.pex.capacitance import extract_caps, parse_caps
from sg13rf.pex.errors import PexError

# diffpair table of a kpex 0.6.12 run, cut to the nets B1, B2 and VSS
SAMPLE = Path(__file__).resolve().parent / "fixtures" / "kpex" / "diffpair_k25d_pex_netlist.csv"
HEADER = "Device;Net1;Net2;Capacitance [fF];Resistance [Ω]"


@pytest.fixture
def layout(tmp_path):
    path = tmp_path / "diffpair.gds"
    path.write_bytes(b"")
    return path


def fake_kpex(folder, body):
    program = folder / "kpex"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    return program


def write_table(folder, lines):
    path = folder / "diffpair_k25d_pex_netlist.csv"
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


# ---------------------------------------------------------------- sample

def test_sample_is_read():
    caps = parse_caps(SAMPLE, "diffpair")
    expected = {
        ("B1", "B2"):  17.705e-15,
        ("B1", "VSS"):  2.216e-15,
        ("B1", "0"):    5.846e-15,
        ("B2", "VSS"):  1.671e-15,
        ("B2", "0"):    4.469e-15,
        ("VSS", "0"):  17.966e-15,
    }
    assert caps.keys() == expected.keys()
    for key, farads in expected.items():
        assert caps[key] == pytest.approx(farads, rel=1e-9)


def test_pair_order_is_fixed(tmp_path):
    table = write_table(tmp_path, [HEADER, "C1;VSS;B1;2.0;", "C2;VSUBS;B2;1.0;"])
    assert parse_caps(table, "diffpair") == pytest.approx({("B1", "VSS"): 2e-15, ("B2", "0"): 1e-15})


# ---------------------------------------------------------------- failures

@pytest.mark.parametrize("line", [
    "C29;B1;B2;1.2.3;",
    "C29;B1;B2;17.705",
    "C29;B1;;17.705;",
    "C29;B1;B1;1.0;",
    "C29;B1;B2;-1.0;",
    "X29;B1;B2;1.0;",
])
def test_garbled_line_fails(tmp_path, line):
    table = write_table(tmp_path, SAMPLE.read_text(encoding="utf-8").splitlines() + [line])
    with pytest.raises(PexError, match=r"diffpair: .* line 8 cannot be parsed"):
        parse_caps(table, "diffpair")


def test_missing_table_fails(tmp_path):
    with pytest.raises(PexError, match="diffpair: kpex wrote no capacitance table"):
        parse_caps(tmp_path / "diffpair_k25d_pex_netlist.csv", "diffpair")


@pytest.mark.parametrize("lines", [
    [],
    [HEADER],
    [HEADER, "R1;B1;B2;;12.5"],
    ["* NGSPICE file created by KLayout-PEX", ".SUBCKT diffpair B1 B2 VSS", ".ENDS diffpair"],
])
def test_no_capacitance_section_fails(tmp_path, lines):
    with pytest.raises(PexError, match="diffpair: .* has no capacitance section"):
        parse_caps(write_table(tmp_path, lines), "diffpair")


def test_missing_kpex_fails(tmp_path, layout):
    with pytest.raises(PexError, match="diffpair: kpex is not installed"):
        extract_caps(layout, "diffpair", tmp_path / "run", program=tmp_path / "kpex")


def test_failing_kpex_fails(tmp_path, layout):
    program = fake_kpex(tmp_path, "echo 'no layout read'; exit 3")
    with pytest.raises(PexError, match=r"diffpair: kpex exited with status 3 \(no layout read"):
        extract_caps(layout, "diffpair", tmp_path / "run", program=program)


def test_silent_kpex_fails(tmp_path, layout):
    program = fake_kpex(tmp_path, "exit 0")
    with pytest.raises(PexError, match="diffpair: kpex wrote no capacitance table"):
        extract_caps(layout, "diffpair", tmp_path / "run", program=program)


def test_slow_kpex_fails(tmp_path, layout):
    program = fake_kpex(tmp_path, "sleep 30")
    with pytest.raises(PexError, match="diffpair: kpex timed out after 1 s"):
        extract_caps(layout, "diffpair", tmp_path / "run", timeout_s=1, program=program)


def test_run_folder_is_used_once(tmp_path, layout):
    (tmp_path / "run" / "kpex").mkdir(parents=True)
    program = fake_kpex(tmp_path, "exit 0")
    with pytest.raises(PexError, match="diffpair: run folder .* was used before"):
        extract_caps(layout, "diffpair", tmp_path / "run", program=program)
