#!/usr/bin/env python3
"""Plot of the drawn core for doc/ewa_core.png, made from the GDS that make layout writes."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py LAYOUT.gds IMAGE.png", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"plot.py: {source} is missing; run make layout first", file=sys.stderr)
        return 1
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(source), True)
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.max_hier()
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    if top is None or top.name != "ewa_core":
        print(f"plot.py: {source} has no single top cell ewa_core", file=sys.stderr)
        return 1

    # the core is long and flat, so the image keeps its aspect ratio
    box = top.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.01, box.height() * 0.04)))
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), WIDTH, height)
    print(f"wrote {target}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
