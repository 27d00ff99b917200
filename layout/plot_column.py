#!/usr/bin/env python3
"""Render two column stacks under the core's foot as a PNG (run with $PYTHON_EXE)."""

import sys
from pathlib import Path

import klayout.db as db

from plot_core import save_picture

STACK = ["write_driver", "sense_amp", "output_latch"]
COLUMNS = 2
FOOT = -2.34                          # the core's foot, in um
WIDTH = 450                           # picture width in pixels


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout")
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/column_stack.png")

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

    box = db.DBox(-0.5, y - 0.5, COLUMNS * 6.0 + 0.5, 4.0)
    save_picture(picture, target, WIDTH, int(WIDTH * box.height() / box.width()),
                 top=top.cell_index(), box=box)


if __name__ == "__main__":
    main()
