"""Small PNG of a drawn block for the docs, from its GDS (run with the Python that has klayout)."""

import argparse
import os
import sys
from pathlib import Path

PIXELS = 640


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return path


def render(gds, png, pixels=PIXELS):
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"{gds}: no such file")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # keep the block's aspect ratio inside a square of `pixels`
    box = view.active_cellview().cell.dbbox()
    scale = pixels / max(box.width(), box.height())
    width, height = max(int(box.width() * scale), 64), max(int(box.height() * scale), 64)
    view.save_image(str(png), width, height)
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kudlna.layout_png")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        width, height = render(args.gds, args.png)
    except (ValueError, ImportError) as error:
        print(f"kudlna.layout_png: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {width:.2f} x {height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
