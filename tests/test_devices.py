# ----------------------------------------------------------------------
# test_devices.py  kit PCell runs and the device cache
# ----------------------------------------------------------------------

import shutil

import gdstk
import pytest

from sg13rf import devices

DEVICE = "npn13G2"


def partial(path):
    return path.with_name(path.name + ".tmp")


def no_klayout(requests, cache):
    raise AssertionError(f"klayout was run for {requests}")


def width(path):
    (x0, _), (x1, _) = gdstk.read_gds(str(path)).top_level()[0].bounding_box()
    return x1 - x0


# A stale partial file is left for Nx=1 before the first run, as an
# interrupted run would leave it.
@pytest.fixture(scope="session")
def drawn(device_cache):
    stale = partial(devices.cache_path(DEVICE, {"Nx": 1}, device_cache))
    stale.write_bytes(b"partial")
    return devices.fetch([(DEVICE, {"Nx": 1}), (DEVICE, {"Nx": 2})], device_cache)


# ---------------------------------------------------------------- cache key

def test_key_ignores_parameter_order():
    forward = devices.key(DEVICE, {"Nx": 2, "le": "0.9u"})
    backward = devices.key(DEVICE, {"le": "0.9u", "Nx": 2})
    assert forward == backward


def test_key_reads_values_as_text():
    assert devices.key(DEVICE, {"Nx": 2}) == devices.key(DEVICE, {"Nx": "2"})


@pytest.mark.parametrize("other", [
    (DEVICE, {"Nx": 3}),
    (DEVICE, {"Nx": 2, "le": "0.9u"}),
    ("pnpMPA", {"Nx": 2}),
])
def test_key_follows_device_and_parameters(other):
    assert devices.key(DEVICE, {"Nx": 2}) != devices.key(*other)


def test_cache_path_is_whole_gds(tmp_path):
    path = devices.cache_path(DEVICE, {"Nx": 2}, tmp_path)
    assert path.parent == tmp_path
    assert path.name == devices.cell_name(DEVICE, {"Nx": 2}) + ".gds"


# ---------------------------------------------------------------- drawn devices

def test_same_parameters_same_file(drawn, device_cache, monkeypatch):
    monkeypatch.setattr(devices, "run", no_klayout)
    assert devices.fetch_one(DEVICE, {"Nx": 2}, device_cache) == drawn[1]
    assert devices.fetch_one(DEVICE, {"Nx": "2"}, device_cache) == drawn[1]
    assert devices.fetch([(DEVICE, {"Nx": 1}), (DEVICE, {"Nx": 2})], device_cache) == drawn


def test_different_parameters_different_files(drawn):
    one, two = drawn
    assert one != two
    assert one.is_file() and two.is_file()
    assert width(two) > width(one)


def test_cell_named_after_key(drawn):
    for path, nx in zip(drawn, (1, 2)):
        cells = gdstk.read_gds(str(path)).top_level()
        assert [cell.name for cell in cells] == [devices.cell_name(DEVICE, {"Nx": nx})]


def test_no_partial_file_left(drawn, device_cache):
    stale = partial(devices.cache_path(DEVICE, {"Nx": 1}, device_cache))
    assert sorted(device_cache.glob("*.tmp")) == [stale]
    assert gdstk.read_gds(str(drawn[0])).top_level()


# ---------------------------------------------------------------- stale partial file

def test_partial_file_is_not_cached(tmp_path, monkeypatch):
    target = devices.cache_path(DEVICE, {"Nx": 3}, tmp_path)
    partial(target).write_bytes(b"partial")
    asked = []

    def fake_run(requests, cache):
        asked.extend(requests)
        library = gdstk.Library()
        library.new_cell(devices.cell_name(DEVICE, {"Nx": 3})).add(gdstk.rectangle((0, 0), (1, 1)))
        library.write_gds(str(target))

    monkeypatch.setattr(devices, "run", fake_run)
    assert devices.fetch_one(DEVICE, {"Nx": 3}, tmp_path) == target
    assert asked == [(DEVICE, {"Nx": "3"})]


def test_partial_file_is_never_returned(tmp_path, monkeypatch):
    target = devices.cache_path(DEVICE, {"Nx": 3}, tmp_path)
    partial(target).write_bytes(b"partial")
    monkeypatch.setattr(devices, "run", lambda requests, cache: None)
    with pytest.raises(devices.DeviceError, match=r"npn13G2\(Nx=3\): klayout wrote no"):
        devices.fetch_one(DEVICE, {"Nx": 3}, tmp_path)


# ---------------------------------------------------------------- failed runs

def test_unknown_parameter(tmp_path):
    with pytest.raises(devices.DeviceError) as caught:
        devices.fetch_one(DEVICE, {"Nx": 2, "Wrong": 1}, tmp_path)
    assert "npn13G2(Nx=2, Wrong=1)" in str(caught.value)
    assert "unknown parameters Wrong" in str(caught.value)
    assert not list(tmp_path.glob("*.gds"))


def test_unknown_pcell(tmp_path):
    with pytest.raises(devices.DeviceError) as caught:
        devices.fetch_one("npn99", {"Nx": 2}, tmp_path)
    assert "npn99(Nx=2)" in str(caught.value)
    assert "no such PCell" in str(caught.value)
    assert not list(tmp_path.glob("*.gds"))


def test_klayout_run_fails(tmp_path, monkeypatch):
    program = tmp_path / "klayout"
    program.write_text("#!/bin/sh\necho 'cannot open display' >&2\nexit 1\n")
    program.chmod(0o755)
    monkeypatch.setattr(devices, "klayout_command", lambda: str(program))
    cache = tmp_path / "devices"
    with pytest.raises(devices.DeviceError) as caught:
        devices.fetch_one(DEVICE, {"Nx": 2}, cache)
    assert "npn13G2(Nx=2)" in str(caught.value)
    assert "cannot open display" in str(caught.value)
    assert not list(cache.iterdir())


def test_klayout_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name, *args, **kwargs: None)
    with pytest.raises(devices.DeviceError, match="klayout is not on PATH"):
        devices.fetch_one(DEVICE, {"Nx": 2}, tmp_path)


def test_klayout_missing_names_device(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name, *args, **kwargs: None)
    with pytest.raises(devices.DeviceError, match=r"npn13G2\(Nx=2\)"):
        devices.fetch_one(DEVICE, {"Nx": 2}, tmp_path)
