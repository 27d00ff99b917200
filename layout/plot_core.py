#!/usr/bin/env python3
"""Render the core's GDS as a PNG with the kit's layer colours (run with $PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

# Implants, npc and pin shapes hide the devices, so only these layers are shown.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}


def save_picture(source, target, width, height, top=None, box=None):
    """Draw the top cell of a GDS, or the one given, over the whole of it or over box."""
    colours = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(source), True)
    view.load_layer_props(str(colours))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    if top is not None:
        view.select_cell(top, 0)
    view.max_hier()
    if box is None:
        view.zoom_fit()
    else:
        view.zoom_box(box)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, height)


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/sram_core.gds")
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/sram_core.png")
    save_picture(source, target, 1600, 330)


if __name__ == "__main__":
    main()
