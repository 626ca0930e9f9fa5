# ----------------------------------------------------------------------
# test_pex_corners.py  wiring capacitance scale at the wire corners
# ----------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from sg13rf.pex import extract
from sg13rf.pex import stack as stacks
from sg13rf.pex.errors import PexError

import benchrun

# Hand values from section 2.17: TopMetal2 to TopMetal1 has both the
# largest max/typ (16/13) and the smallest min/typ (10/13).
HAND = {-1: 10 / 13, 0: 1.0, 1: 16 / 13}
PLATE_FARAD = 1.5e-12
FREQUENCY = 1e6


@pytest.fixture(scope="module")
def stack():
    return stacks.load()


def plate(capacitors=(("A", "B", PLATE_FARAD),)):
    result = extract.Extracted("plate", ["A", "B"])
    result.capacitors = list(capacitors)
    return result


def corner_file(folder, text, name="corners.toml"):
    path = folder / name
    path.write_text(text)
    return path


def entry_text(name, minimum, typical, maximum):
    return f"[area_capacitance.{name}]\nmin    = {minimum}\ntyp    = {typical}\nmax    = {maximum}\n"


def capacitance_file(folder, entries, name="corners.toml"):
    """The shipped resistance entries with the given area capacitance entries, in that order."""
    head = stacks.CORNER_FILE.read_text().split("[area_capacitance.", 1)[0]
    return corner_file(folder, head + "\n".join(entry_text(*entry) for entry in entries), name)


SHIPPED = [(name, spread.minimum, spread.typical, spread.maximum)
           for name, spread in stacks.read_capacitances().items()]


def replaced(name, values):
    return [(name, *values) if entry[0] == name else entry for entry in SHIPPED]


# ---------------------------------------------------------------- plate capacitor in ngspice

@pytest.mark.parametrize("corner", [-1, 0, 1])
def test_plate_capacitor_at_each_corner(stack, tmp_path, corner):
    """The current of a 1 V AC source across the plate, as capacitance, against the hand scale."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = "\n".join([
        "plate capacitor at a wire corner", extract.netlist_text(plate(), stack, "plate"),
        f".param wire_corner={corner}",
        "X1 a 0 plate", "Va a 0 dc 0 ac 1",
        ".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let farad = -imag(i(va)) / (2 * pi * {FREQUENCY:g})", "echo plate_farad = $&farad",
        ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    benchrun.spiceinit(tmp_path)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"^plate_farad = (\S+)$", run.stdout, re.MULTILINE)
    assert len(found) == 1, run.stdout + run.stderr
    assert float(found[0]) == pytest.approx(PLATE_FARAD * HAND[corner], rel=1e-3)


# ---------------------------------------------------------------- netlist lines

def test_every_capacitor_carries_the_scale(stack):
    text = extract.netlist_text(plate([("A", "B", 1e-15), ("A", "VSS", 2e-15)]), stack, "plate")
    capacitors = [line for line in text.splitlines() if line.startswith("Cw")]
    assert len(capacitors) == 2
    assert all(line.endswith(" scale={wire_cap}") for line in capacitors)
    params = re.findall(r"^\.param wire_cap = \{1 \+ (\S+)\*wire_corner \+ (\S+)\*wire_corner\*wire_corner\}$",
                        text, re.MULTILINE)
    assert len(params) == 1
    linear, square = map(float, params[0])
    for corner, ratio in HAND.items():
        assert 1 + linear * corner + square * corner * corner == pytest.approx(ratio, rel=1e-5)


def test_no_scale_without_capacitors(stack):
    assert "wire_cap" not in extract.netlist_text(plate([]), stack, "plate")


def test_shipped_scale_is_the_widest_ratio(stack):
    spread = stack.capacitance_spread()
    assert spread.minimum == pytest.approx(10 / 13)
    assert spread.maximum == pytest.approx(16 / 13)
    assert spread.typical == 1.0


# ---------------------------------------------------------------- order of the entries

@pytest.mark.parametrize("first", [True, False])
def test_extreme_entry_first_or_last(tmp_path, first):
    entries = SHIPPED[:]
    extreme = entries.pop([name for name, *_ in entries].index("TopMetal2-TopMetal1"))
    entries = [extreme] + entries if first else entries + [extreme]
    capacitances = stacks.read_capacitances(capacitance_file(tmp_path, entries))
    assert list(capacitances)[0 if first else -1] == "TopMetal2-TopMetal1"
    spread = stacks.capacitance_spread(capacitances)
    assert (spread.minimum, spread.maximum) == pytest.approx((10 / 13, 16 / 13))


@pytest.mark.parametrize("first", [True, False])
def test_extremes_from_two_entries_in_either_order(tmp_path, first):
    """Largest max/typ from Metal1-Substrate (50/37), smallest min/typ from TopMetal2-TopMetal1 (10/13)."""
    entries = replaced("Metal1-Substrate", (31, 37, 50))
    if not first:
        entries.reverse()
    capacitances = stacks.read_capacitances(capacitance_file(tmp_path, entries))
    assert list(capacitances) == [entry[0] for entry in entries]
    spread = stacks.capacitance_spread(capacitances)
    assert (spread.minimum, spread.maximum) == pytest.approx((10 / 13, 50 / 37))
    linear, square = spread.scale_terms()
    for corner, ratio in ((-1, 10 / 13), (0, 1.0), (1, 50 / 37)):
        assert 1 + linear * corner + square * corner * corner == pytest.approx(ratio)


# ---------------------------------------------------------------- data file failures

def test_missing_entry_fails(tmp_path):
    entries = [entry for entry in SHIPPED if entry[0] != "Metal3-Metal4"]
    with pytest.raises(PexError, match="has no area capacitance Metal3-Metal4"):
        stacks.load(corner_path=capacitance_file(tmp_path, entries))


def test_missing_table_fails(tmp_path):
    path = capacitance_file(tmp_path, [])
    with pytest.raises(PexError, match=r"has no \[area_capacitance\] table"):
        stacks.load(corner_path=path)


@pytest.mark.parametrize("values", [(68.001, 68, 82), (54, 68, 67.999), (82, 68, 54), (0, 0, 0)])
def test_entry_out_of_order_fails(tmp_path, values):
    entries = replaced("Metal2-Metal3", values)
    with pytest.raises(PexError, match="area capacitance Metal2-Metal3 is not ordered"):
        stacks.load(corner_path=capacitance_file(tmp_path, entries))


@pytest.mark.parametrize("values", [(68, 68, 82), (54, 68, 68), (68, 68, 68)])
def test_entry_at_its_bounds_is_read(tmp_path, values):
    entries = replaced("Metal2-Metal3", values)
    found = stacks.read_capacitances(capacitance_file(tmp_path, entries))
    assert (found["Metal2-Metal3"].minimum, found["Metal2-Metal3"].maximum) == (values[0], values[2])


@pytest.mark.parametrize("body, missing", [
    ('min    = 54\ntyp    = "sixty-eight"\nmax    = 82\n', "'typ'"),
    ("min    = 54\ntyp    = 68\n", "'max'"),
    ("min    = 54\ntyp    = true\nmax    = 82\n", "'typ'"),
    ("min    = 54\ntyp    = 68\nmax    = inf\n", "'max'"),
])
def test_garbled_entry_fails(tmp_path, body, missing):
    text = capacitance_file(tmp_path, SHIPPED).read_text()
    start = text.index("[area_capacitance.TopMetal1-Metal5]\n") + len("[area_capacitance.TopMetal1-Metal5]\n")
    end = text.index("\n[area_capacitance.", start) + 1
    path = corner_file(tmp_path, text[:start] + body + text[end:], "garbled.toml")
    with pytest.raises(PexError, match=f"area capacitance TopMetal1-Metal5 has no readable {missing}"):
        stacks.load(corner_path=path)


def test_entry_that_is_no_table_fails(tmp_path):
    text = capacitance_file(tmp_path, SHIPPED).read_text()
    path = corner_file(tmp_path, text.replace("[area_capacitance.Metal1-Activ]\nmin    = 49.0\ntyp    = 59.0\n"
                                              "max    = 69.0\n", "[area_capacitance]\nMetal1-Activ = 59.0\n"),
                       "flat.toml")
    with pytest.raises(PexError, match="area capacitance Metal1-Activ has no readable"):
        stacks.load(corner_path=path)


def test_unknown_entry_fails(tmp_path):
    entries = SHIPPED + [("Metal5-Metal6", 54, 68, 82)]
    with pytest.raises(PexError, match="area capacitance Metal5-Metal6 is not one of"):
        stacks.load(corner_path=capacitance_file(tmp_path, entries))


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(PexError, match="does not exist"):
        stacks.read_capacitances(tmp_path / "none.toml")


def test_empty_capacitance_set_fails():
    with pytest.raises(PexError, match="no area capacitances"):
        stacks.capacitance_spread({})
