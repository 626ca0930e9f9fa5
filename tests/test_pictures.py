# ----------------------------------------------------------------------
# test_pictures.py  cell pictures for the datasheet
# ----------------------------------------------------------------------

import pytest

from sg13rf.build import build_cell
from sg13rf.views import pictures

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(scope="module")
def built(designs, tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build_cell("guard_ring", designs, out)
    return out


def test_picture_written(built, tmp_path):
    png = pictures.picture(built / "gds" / "guard_ring.gds", tmp_path / "guard_ring.png", width=400, height=300)
    data = png.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert len(data) > 1000
    assert not list(tmp_path.glob("*.partial.png"))


def test_main_writes_build_pictures(built, capsys):
    assert pictures.main(["guard_ring", "--build", str(built)]) == 0
    assert (built / "pictures" / "guard_ring.png").stat().st_size > 0
    assert "pictured guard_ring" in capsys.readouterr().out


def test_missing_layout_fails(tmp_path):
    stale = tmp_path / "absent.png"
    stale.write_bytes(PNG_SIGNATURE)
    with pytest.raises(pictures.PictureError, match="does not exist"):
        pictures.picture(tmp_path / "absent.gds", stale)
    assert not stale.exists()


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is no GDS stream")
    with pytest.raises(pictures.PictureError):
        pictures.picture(gds, tmp_path / "garbled.png")
    assert not (tmp_path / "garbled.png").exists()


def test_missing_layer_file_fails(built, tmp_path):
    with pytest.raises(pictures.PictureError, match="layer properties"):
        pictures.picture(built / "gds" / "guard_ring.gds", tmp_path / "guard_ring.png",
                         layers=tmp_path / "absent.lyp")


def test_main_names_missing_cell(built, capsys):
    assert pictures.main(["guard_ring", "nothing", "--build", str(built)]) == 1
    error = capsys.readouterr().err
    assert "picture nothing" in error and "no picture of 1 of 2 cells: nothing" in error
    assert (built / "pictures" / "guard_ring.png").is_file()
