# ----------------------------------------------------------------------
# pictures.py  PNG of each built cell for the datasheet
# ----------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

import klayout.lay as lay

from .. import tech

WIDTH = 1600
HEIGHT = 1200
BACKGROUND = "#ffffff"


class PictureError(RuntimeError):
    pass


def picture(gds, png, layers=None, width=WIDTH, height=HEIGHT):
    """Every level of the layout's top cell, fitted, in the kit's colours."""
    gds, png = Path(gds), Path(png)
    png.unlink(missing_ok=True)
    if not gds.is_file():
        raise PictureError(f"layout {gds} does not exist; run make cells")
    layers = Path(layers) if layers else tech.layer_file()
    if not layers.is_file():
        raise PictureError(f"layer properties {layers} do not exist")

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds} cannot be read: {error}") from None
    if view.active_cellview().cell is None:
        raise PictureError(f"{gds} holds no top cell")
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # KLayout picks the format from the name, so the partial file ends in .png too
    png.parent.mkdir(parents=True, exist_ok=True)
    partial = png.with_name(png.stem + ".partial.png")
    try:
        view.save_image(str(partial), width, height)
        if not partial.is_file() or partial.stat().st_size == 0:
            raise PictureError(f"KLayout wrote no picture of {gds}")
        partial.replace(png)
    finally:
        partial.unlink(missing_ok=True)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of each built cell, in the kit's layer colours")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    build = Path(args.build)
    failed = {}
    for cell in args.cells:
        start = time.monotonic()
        try:
            path = picture(build / "gds" / f"{cell}.gds", build / "pictures" / f"{cell}.png")
        except (PictureError, tech.TechError) as error:
            failed[cell] = str(error)
            print(f"picture {cell}: {error}", file=sys.stderr)
            continue
        print(f"pictured {cell}: {path} in {time.monotonic() - start:.1f} s")
    if failed:
        print(f"no picture of {len(failed)} of {len(args.cells)} cells: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
