#!/usr/bin/env python3
"""Renders the drawn blocks to the PNG pictures in doc/, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

# pixels per um
SCALE = 36


def render(gds, png, properties):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(png), int(box.width() * SCALE), int(box.height() * SCALE))


def main(built, doc):
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for name in ("cam_segment", "sl_receiver"):
        render(Path(built) / f"{name}.gds", Path(doc) / f"{name}.png", properties)


if __name__ == "__main__":
    main(*(sys.argv[1:] or ["build/layout", "doc"]))
