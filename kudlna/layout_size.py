"""Width and height of each drawn block as its own signoff run extracted it (run with the Python that has klayout)."""

import argparse
import hashlib
import json
import sys
from pathlib import Path

RUNS = Path("build/signoff")


def run_gds(block, runs=RUNS):
    return Path(runs) / block / "cells" / block / "flat.gds"


def bounding_box(gds):
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"{gds}: no such file")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{gds}: empty layout")
    return box.width(), box.height()


def measure(blocks, runs=RUNS):
    sizes = {}
    for block in blocks:
        gds = run_gds(block, runs)
        width, height = bounding_box(gds)
        sizes[block] = {
            "width_um": round(width, 4),
            "height_um": round(height, 4),
            "gds": str(gds),
            "sha256": hashlib.sha256(gds.read_bytes()).hexdigest(),
        }
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kudlna.layout_size")
    parser.add_argument("blocks", nargs="+")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the blocks' signoff runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        sizes = measure(args.blocks, args.runs)
    except (ValueError, ImportError) as error:
        print(f"kudlna.layout_size: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(sizes, indent=2) + "\n")
    for block, size in sizes.items():
        print(f"{block}: {size['width_um']:.2f} x {size['height_um']:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
