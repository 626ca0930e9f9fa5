# ----------------------------------------------------------------------
# test_rings.py  closed-ring check on drawn and built cells
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from sg13rf import devices, tech
from sg13rf.build import build_cell
from sg13rf.checks import rings

import generators

ROOT = Path(__file__).resolve().parent.parent



@pytest.fixture(scope="module")
def device_gds(device_cache):
    return devices.fetch_one("npn13G2", {"Nx": 1}, device_cache)


@pytest.fixture(scope="module")
def cases(device_gds, tmp_path_factory):
    return generators.load("rings").write_cases(tmp_path_factory.mktemp("rings"), device_gds)


def place(point):
    return f"({point[0]:.3f}, {point[1]:.3f}) um"


def output(result):
    return "\n".join(result.lines())


# ---------------------------------------------------------------- closed rings

def test_closed_ring_around_pair_passes(cases):
    result = rings.check(cases.paths["closed"])
    assert result.passed, output(result)
    assert (result.devices, result.open) == (2, [])
    assert result.lines() == [f"PASS {cases.paths['closed']}: closed, 2 npn13G2 devices, "
                              "each inside a closed ring"]


def test_ring_on_marker_edge_passes(cases):
    result = rings.check(cases.paths["ring_on_marker"])
    assert result.passed, output(result)
    assert result.devices == 1


def test_ring_one_grid_over_marker_fails(cases):
    result = rings.check(cases.paths["ring_over_marker"])
    assert not result.passed
    assert result.open == [pytest.approx(cases.places["A"])]


# ---------------------------------------------------------------- open rings

@pytest.mark.parametrize("name", ["gap_Metal1", "gap_Activ", "gap_pSD", "kissing_corner"])
def test_one_grid_gap_fails(cases, name):
    result = rings.check(cases.paths[name])
    assert not result.passed
    assert result.open == [pytest.approx(cases.places[key]) for key in "AB"]
    text = output(result)
    for key in "AB":
        assert f"{name}: open ring, npn13G2 at {place(cases.places[key])}" in text
    assert result.lines()[-1].startswith(f"FAIL {cases.paths[name]}: {name}, 2 of 2")


# The PCell's own Activ and pSD ring is in every case, so it must be
# shown to be there for the missing-ring case to mean anything.
def test_missing_ring_fails(cases, device_gds):
    layout, top = rings.read(device_gds)
    activ, implant = (rings.shapes(layout, top, name, tech.KIT) for name in ("Activ.drawing", "pSD.drawing"))
    assert any(polygon.holes() for polygon in (activ & implant).merged().each())

    result = rings.check(cases.paths["no_ring"])
    assert not result.passed
    assert (result.devices, len(result.open)) == (2, 2)


def test_ring_around_one_device_fails(cases):
    result = rings.check(cases.paths["one_ringed"])
    assert not result.passed
    assert result.open == [pytest.approx(cases.places["B"])]
    open_lines = [line for line in result.lines() if "open ring" in line]
    assert open_lines == [f"one_ringed: open ring, npn13G2 at {place(cases.places['B'])} "
                          "lies in no closed ring of Activ, pSD and Metal1"]


@pytest.mark.parametrize("name", ["nsd_ring", "no_psd_ring"])
def test_ring_of_wrong_implant_fails(cases, name):
    result = rings.check(cases.paths[name])
    assert not result.passed
    assert len(result.open) == 2


# ---------------------------------------------------------------- inputs

def test_no_device_passes_with_note(cases):
    result = rings.check(cases.paths["no_device"])
    assert result.passed
    assert result.lines() == [f"PASS {cases.paths['no_device']}: no_device, "
                              "no npn13G2 device, nothing to guard"]


# A TRANS marker without an emitter window is no device.
def test_marker_without_emitter_passes(cases):
    result = rings.check(cases.paths["marker_only"])
    assert result.passed
    assert result.devices == 0


@pytest.mark.parametrize("name, message", [
    ("garbled", "not a GDS file"),
    ("truncated", "cannot be read: Unexpected end-of-file"),
    ("empty_cell", "top cell empty_cell is empty"),
    ("no_cell", "holds no cell"),
    ("two_tops", "has 2 top cells (closed, spare)"),
])
def test_bad_file_fails(cases, name, message):
    result = rings.check(cases.paths[name])
    assert not result.passed
    assert result.lines() == [f"FAIL {cases.paths[name]}: " + result.error]
    assert message in result.error


def test_missing_file_fails(tmp_path):
    result = rings.check(tmp_path / "absent.gds")
    assert not result.passed
    assert result.error == "file does not exist"


def test_folder_is_not_a_file(tmp_path):
    assert rings.check(tmp_path).error == "file does not exist"


def test_unknown_kit_fails(cases):
    result = rings.check(cases.paths["closed"], kit="nokit")
    assert not result.passed
    assert "unknown kit 'nokit'" in result.error


# ---------------------------------------------------------------- command line

def test_every_file_must_pass(cases, capsys):
    names = ["closed", "one_ringed", "no_device"]
    assert rings.main([str(cases.paths[name]) for name in names]) == 1
    lines = capsys.readouterr().out.splitlines()
    summaries = [line for line in lines if line.startswith(("PASS ", "FAIL "))]
    assert [line.split()[0] for line in summaries] == ["PASS", "FAIL", "PASS"]
    assert len(lines) == len(summaries) + 1


def test_passing_files_exit_zero(cases, capsys):
    assert rings.main([str(cases.paths["closed"]), str(cases.paths["no_device"])]) == 0
    assert len(capsys.readouterr().out.splitlines()) == 2


def test_no_files_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        rings.main([])
    assert stop.value.code == 2


def module_run(paths, environment):
    return subprocess.run([sys.executable, "-m", "sg13rf.checks.rings", *map(str, paths)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_module_entry(cases):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    assert module_run([cases.paths["closed"]], environment).returncode == 0
    run = module_run([cases.paths["closed"], cases.paths["gap_Metal1"]], environment)
    assert run.returncode == 1
    assert "gap_Metal1: open ring" in run.stdout


def test_no_kit_fails(cases):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    environment["PYTHONPATH"] = str(ROOT)
    run = module_run([cases.paths["closed"]], environment)
    assert run.returncode == 1
    assert "PDK_ROOT is not set" in run.stdout


# ---------------------------------------------------------------- built pair

@pytest.fixture(scope="module")
def pair(designs, tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    built = build_cell("diffpair", designs, out)
    return out / "gds" / "diffpair.gds", sum(built.info["counts"].values())


def test_built_diffpair_passes(pair):
    path, count = pair
    result = rings.check(path)
    assert result.passed, output(result)
    assert result.devices == count


def test_built_diffpair_without_metal_fails(pair, tmp_path):
    path, count = pair
    layout, top = rings.read(path)
    layout.clear_layer(layout.find_layer(*tech.layer("Metal1.drawing")))
    stripped = tmp_path / "stripped.gds"
    layout.write(str(stripped))
    result = rings.check(stripped)
    assert not result.passed
    assert (result.devices, len(result.open)) == (count, count)
