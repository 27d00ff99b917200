#!/usr/bin/env python3
"""Render two column stacks under the core's foot as a PNG (run with $PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Implants, npc and pin shapes hide the devices, so only these layers are shown.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}
STACK = ["write_driver", "sense_amp", "output_latch"]
COLUMNS = 2
FOOT = -2.34                          # the core's foot, in um


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout")
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/column_stack.png")
    colours = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # The cells are placed by their own edges: each top edge at y = 0, 6 um wide.
    layout = db.Layout()
    layout.read(str(folder / "sram_core.gds"))
    for name in STACK:
        layout.read(str(folder / f"{name}.gds"))
    top = layout.create_cell("column_stack")
    top.insert(db.DCellInstArray(layout.cell("sram_core").cell_index(), db.DTrans()))
    y = FOOT
    for name in STACK:
        cell = layout.cell(name)
        for column in range(16):
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(column * 6.0, y)))
        y -= cell.dbbox().height()
    picture = folder / "column_stack.gds"
    layout.write(str(picture))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(picture), True)
    view.load_layer_props(str(colours))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_box(db.DBox(-0.5, y - 0.5, COLUMNS * 6.0 + 0.5, 4.0))

    target.parent.mkdir(parents=True, exist_ok=True)
    width = 450
    view.save_image(str(target), width, int(width * (4.5 - y) / (COLUMNS * 6.0 + 1.0)))


if __name__ == "__main__":
    main()
