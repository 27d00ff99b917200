#!/usr/bin/env python3
"""Draw the column circuits write_driver, sense_amp and output_latch, one GDS each."""

import sys
from datetime import datetime
from pathlib import Path

import gdstk

from drawing import MET1, MET2, box, port

# COLUMN FRAME (nm)
# Each cell is one column wide, its top edge at y = 0. Under the core's foot
# the stack is write_driver, sense_amp, output_latch, joined by abutment.
WIDTH = 6000
BL_X = 945                            # bitline centres, as in the core
BLB_X = WIDTH - BL_X
SA_Q_X = 2400                         # amplifier outputs, sense_amp foot to output_latch top
SA_QB_X = WIDTH - SA_Q_X
LINE = 170                            # width of the vertical met1 lines that cross an edge


# WRITE DRIVER
def draw_write_driver():
    cell = gdstk.Cell("write_driver")
    return cell


# SENSE AMPLIFIER
def draw_sense_amp():
    cell = gdstk.Cell("sense_amp")
    return cell


# OUTPUT LATCH
def draw_output_latch():
    cell = gdstk.Cell("output_latch")
    return cell


CELLS = {
    "write_driver": draw_write_driver,
    "sense_amp": draw_sense_amp,
    "output_latch": draw_output_latch,
}


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS.items():
        top = draw()
        library = gdstk.Library("batram", unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        # A fixed timestamp keeps a rebuilt GDS byte for byte the same.
        library.write_gds(folder / f"{name}.gds", timestamp=datetime(1970, 1, 1))


if __name__ == "__main__":
    main()
