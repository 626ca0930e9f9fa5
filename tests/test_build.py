# ----------------------------------------------------------------------
# test_build.py  failed builds leave nothing; equal builds, equal bytes
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import gdstk
import pytest

from sg13rf import build, devices, draw, netlist, params
from sg13rf.primitives import common

from conftest import ROOT

# cap_array passes its schema with 3 groups and fails on the rule that the
# groups divide the rows
BROKEN = ("cap_array", r"^groups\s*=.*$", "groups          = 3", "3 groups do not divide 4 rows")


def designs_with(folder, designs, broken=None):
    """Copies of the shipped designs, one of them with a broken rule."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in designs.glob("*.toml"):
        shutil.copy(path, folder / path.name)
    if broken:
        cell, pattern, text, _ = broken
        source = (folder / f"{cell}.toml").read_text()
        assert re.search(pattern, source, re.MULTILINE), pattern
        (folder / f"{cell}.toml").write_text(re.sub(pattern, text, source, flags=re.MULTILINE))
    return folder


def old_outputs(out, cell):
    """Outputs of an earlier build, and the picture, layout copy and current result made from them."""
    paths = build.outputs(cell, out)
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("earlier build\n")
    picture, extraction, current = build.derived(cell, out)
    picture.parent.mkdir(parents=True, exist_ok=True)
    picture.write_bytes(b"\x89PNG earlier build")
    for folder in (extraction, current):
        folder.mkdir(parents=True)
        (folder / f"{cell}.gds").write_text("earlier layout copy\n")
    return paths


def leftovers(out, cell):
    """Every file or folder of the cell's name under out."""
    return sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.stem == cell)


# ---------------------------------------------------------------- failed builds

def test_failed_cell_leaves_nothing_and_others_build(designs, tmp_path, capsys):
    folder = designs_with(tmp_path / "designs", designs, BROKEN)
    out = tmp_path / "build"
    old_outputs(out, "cap_array")
    status = build.main(["cap_array", "guard_ring", "--designs", str(folder), "--out", str(out)])
    assert status == 1
    assert leftovers(out, "cap_array") == []
    assert (out / "gds" / "guard_ring.gds").stat().st_size > 0
    assert (out / "spice" / "guard_ring.spice").stat().st_size > 0
    error = capsys.readouterr().err
    assert "build failed for 1 of 2 cells" in error
    assert re.search(r"^  cap_array: LayoutError: .*" + BROKEN[3], error, re.MULTILINE), error


def test_every_failed_cell_named(designs, tmp_path, capsys):
    folder = designs_with(tmp_path / "designs", designs, BROKEN)
    source = (folder / "guard_ring.toml").read_text()
    (folder / "guard_ring.toml").write_text(re.sub(r"^ring_width_um\s*=.*$", "ring_width_um = 5.01",
                                                   source, flags=re.MULTILINE))
    out = tmp_path / "build"
    status = build.main(["guard_ring", "cap_array", "nothing", "--designs", str(folder), "--out", str(out)])
    assert status == 1
    error = capsys.readouterr().err
    assert "build failed for 3 of 3 cells" in error
    for cell, reason in (("guard_ring", "ring_width_um"), ("cap_array", BROKEN[3]),
                         ("nothing", "no generator for cell 'nothing'")):
        assert re.search(rf"^  {cell}: .*{re.escape(reason)}", error, re.MULTILINE), (cell, error)
    assert not list(out.rglob("*.gds"))


def test_failed_write_leaves_neither_file(designs, tmp_path, monkeypatch):
    out = tmp_path / "build"
    old_outputs(out, "guard_ring")

    def broken_write(path, title, subckts):
        path.write_text("half a netlist")
        raise OSError("disk full")

    monkeypatch.setattr(netlist, "write", broken_write)
    with pytest.raises(OSError, match="disk full"):
        build.build_cell("guard_ring", designs, out)
    assert leftovers(out, "guard_ring") == []


def test_good_build_replaces_old_files(designs, tmp_path):
    out = tmp_path / "build"
    gds, spice, extracted = old_outputs(out, "guard_ring")
    build.build_cell("guard_ring", designs, out)
    assert gds.read_bytes()[:2] == b"\x00\x06"
    assert spice.read_text().startswith("* guard_ring.spice  written by sg13rf.build")
    assert not extracted.exists()
    assert leftovers(out, "guard_ring") == ["gds/guard_ring.gds", "spice/guard_ring.spice"]


# ---------------------------------------------------------------- printed area

def drawn_area(gds):
    """Bounding box of every shape but the texts, read back with KLayout."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = kdb.Box()
    for layer in layout.layer_indexes():
        box += kdb.Region(top.begin_shapes_rec(layer)).bbox()
    return box.to_dtype(layout.dbu).area()


def test_printed_area_is_the_drawn_bounding_box(designs, tmp_path, capsys):
    assert build.main(["diffpair", "--designs", str(designs), "--out", str(tmp_path)]) == 0
    printed = float(re.search(r"^built diffpair: (\d+) um2", capsys.readouterr().out, re.MULTILINE).group(1))
    assert printed == pytest.approx(drawn_area(tmp_path / "gds" / "diffpair.gds"), abs=0.5)


def test_layout_area_leaves_out_labels():
    cell = gdstk.Cell("area")
    cell.add(gdstk.rectangle((0, 0), (2, 3)), gdstk.Label("far", (50, 50)))
    assert draw.layout_area(cell) == pytest.approx(6.0)
    with pytest.raises(ValueError, match="empty"):
        draw.layout_area(gdstk.Cell("empty"))


# ---------------------------------------------------------------- equal bytes

EQUAL_CELLS = ["guard_ring", "resistor_pair", "cap_array"]


def build_in_process(out, seed):
    """One build in a fresh interpreter; another hash seed reorders any set of names."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONHASHSEED=str(seed))
    run = subprocess.run([sys.executable, "-m", "sg13rf.build", *EQUAL_CELLS, "--out", str(out)],
                         cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    return out


def test_two_builds_byte_equal(tmp_path):
    first, second = build_in_process(tmp_path / "first", 1), build_in_process(tmp_path / "second", 2)
    for cell in EQUAL_CELLS:
        for kind, suffix in (("gds", "gds"), ("spice", "spice")):
            one = (first / kind / f"{cell}.{suffix}").read_bytes()
            other = (second / kind / f"{cell}.{suffix}").read_bytes()
            assert one == other, f"{kind}/{cell}.{suffix} differs between two builds"


def test_changed_design_changes_bytes(designs, tmp_path):
    folder = designs_with(tmp_path / "designs", designs)
    build.build_cell("guard_ring", folder, tmp_path / "first")
    source = (folder / "guard_ring.toml").read_text()
    (folder / "guard_ring.toml").write_text(re.sub(r"^ring_width_um\s*=.*$", "ring_width_um = 1.0",
                                                   source, flags=re.MULTILINE))
    build.build_cell("guard_ring", folder, tmp_path / "second")
    assert (tmp_path / "first" / "gds" / "guard_ring.gds").read_bytes() != \
           (tmp_path / "second" / "gds" / "guard_ring.gds").read_bytes()


def test_device_cache_byte_equal(tmp_path):
    settings = {"w": "1u", "l": "1u"}
    first = devices.fetch_one("ptap1", settings, tmp_path / "first")
    second = devices.fetch_one("ptap1", settings, tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()


# ---------------------------------------------------------------- netlists without layout

def no_drawing(*args, **kwargs):
    raise AssertionError("netlist() drew something")


@pytest.mark.parametrize("cell", list(build.PRIMITIVES))
def test_netlist_without_layout_is_build_netlist(designs, cell, monkeypatch):
    """Every generator's netlist(values) runs with PCells, device loading and drawing cut off."""
    module = build.PRIMITIVES[cell]
    values = params.load(designs / f"{cell}.toml", module.SCHEMA)
    expected = module.build(values).subckt.text()
    for owner, name in ((devices, "fetch"), (devices, "fetch_one"), (common, "load_device"), (gdstk, "Cell"),
                        (gdstk, "read_gds"), (draw, "rect"), (draw, "place"), (draw, "cut_array")):
        monkeypatch.setattr(owner, name, no_drawing)
    assert module.netlist(values).text() == expected


# ---------------------------------------------------------------- make without a design file

def make_dry_run(folder):
    if not shutil.which("make"):
        pytest.fail("make is not on PATH")
    for name in ("Makefile", "requirements.txt", "requirements-pex.txt", "designs", "signoff"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name)
        else:
            shutil.copy(source, folder / name)
    return lambda: subprocess.run(["make", "-n"], cwd=folder, capture_output=True, text=True, timeout=60)


def test_make_runs_with_every_design(tmp_path):
    run = make_dry_run(tmp_path)()
    assert run.returncode == 0, run.stderr
    assert "signoff run signoff/primitives.toml" in run.stdout


@pytest.mark.parametrize("missing", [["diffpair"], ["tail_mirror", "cap_array"]])
def test_make_stops_on_a_missing_design(tmp_path, missing):
    dry_run = make_dry_run(tmp_path)
    for cell in missing:
        (tmp_path / "designs" / f"{cell}.toml").unlink()
    run = dry_run()
    assert run.returncode != 0
    for cell in missing:
        assert f"signoff/primitives/{cell}.toml has no designs/{cell}.toml" in run.stderr, run.stderr
    assert "=none" not in run.stdout
