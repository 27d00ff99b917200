#!/usr/bin/env python3
"""Draw sram_core, the 16 x 16 bitcell array with its tap rows and precharge row, as GDS."""

import sys
from datetime import datetime
from math import pi
from pathlib import Path

import gdstk

from drawing import (DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP,
                     box, port, square, via)

# PITCHES (nm)
ROWS = 16
COLUMNS = 16
GROUPS = (4, 8, 4)                    # rows between tap rows
WIDTH = 6000
HEIGHT = 910
TAP_HEIGHT = 1120
FOOT = 2340                           # precharge row below row 0
MARGIN = 1500                         # supply straps and port ends beside the array

BL_X = 945                            # bitline centre in the left half
VSS_STRAP_X = 945                     # supply strap centre, outside the array


# HALF CELL
# The left half of the bitcell: access and pull-down NMOS on one diffusion,
# pull-up PMOS beside it. The right half is this one turned by 180 degrees, so
# the gate of each inverter reaches across the middle to the other storage node.
def draw_half():
    half = gdstk.Cell("sram_half")
    middle = WIDTH // 2

    # wells and implants
    box(half, NWELL, 1815, -330, middle, HEIGHT + 330)
    box(half, NSDM, 0, -270, 1815, HEIGHT + 270)
    box(half, PSDM, 1815, -270, 2540, HEIGHT + 270)
    box(half, NPC, 2550, 0, middle, HEIGHT)
    box(half, NPC, -185, 270, 185, 640)

    # diffusion: pull-down 1.0 wide, access 0.63 wide, pull-up 0.42 wide
    box(half, DIFF, 475, -145, 1475, 540)
    box(half, DIFF, 475, 360, 1105, HEIGHT + 145)
    box(half, DIFF, 1995, -145, 2415, 600)

    # word line: access gate, joined at the cell edge to the neighbour's
    box(half, POLY, -135, 140, 135, 770)
    box(half, POLY, -135, 620, 1235, 770)
    square(half, LICON, 0, 455, 85)
    box(half, LI, -85, 285, 85, 625)
    square(half, MCON, 0, 455, 85)
    box(half, MET1, -160, 325, 160, 585)
    via(half, 0, 455)
    box(half, MET2, 0, 325, middle, 585)

    # inverter gate, contacted beyond the middle beside the other storage node
    box(half, POLY, 345, 140, 3430, 290)
    box(half, POLY, 3100, 110, 3430, 380)
    box(half, LICON, 3180, 160, 3350, 330)

    # storage node q: both drains and the other inverter's gate
    box(half, LICON, 535, 370, 705, 540)
    box(half, LICON, 2120, 370, 2290, 540)
    box(half, LI, 455, 370, 2900, 540)
    box(half, LI, 2570, 370, 2900, 750)

    # vss: pull-down source, shared with the row below
    box(half, LICON, 1245, -85, 1415, 85)
    box(half, LI, 1245, -170, 1415, 170)
    box(half, MCON, 1245, -85, 1415, 85)
    box(half, MET1, 1200, -160, 1460, 160)
    via(half, 1330, 0)
    box(half, MET2, 0, -130, middle, 130)
    box(half, MET2, 0, HEIGHT - 130, middle, HEIGHT + 130)

    # vdd: pull-up source, shared with the row below
    box(half, LICON, 2120, -85, 2290, 85)
    box(half, LI, 2120, -170, 2290, 170)
    box(half, MCON, 2120, -85, 2290, 85)
    box(half, MET1, 2090, -160, middle, HEIGHT + 160)

    # bitline; its contact to the access device is placed with the array
    box(half, MET1, BL_X - 85, -160, BL_X + 85, HEIGHT + 160)
    return half


def draw_cell(half):
    cell = gdstk.Cell("sram_cell")
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, (WIDTH / 1000, HEIGHT / 1000), rotation=pi))
    return cell


# BITLINE CONTACT
# Shared by the two mirrored rows that meet at it.
def draw_bitline_contact():
    contact = gdstk.Cell("bitline_contact")
    square(contact, LICON, 0, 0, 85)
    box(contact, LI, -85, -170, 85, 170)
    square(contact, MCON, 0, 0, 85)
    box(contact, MET1, -115, -145, 115, 145)
    return contact


# TAP ROW
# Substrate taps between the columns and well taps in each column's n-well.
# With the well taps of the precharge row, two tap rows hold every diffusion
# within 6 um of a tap contact, the latch-up distance that the kit's Magic
# rules give for the band near the pads. Elsewhere LU.2 and LU.3 allow 15 um.
def draw_tap_row():
    tap = gdstk.Cell("sram_tap")
    middle = WIDTH // 2

    box(tap, NWELL, 1815, 0, WIDTH - 1815, TAP_HEIGHT)
    box(tap, NSDM, 2200, 270, WIDTH - 2200, TAP_HEIGHT - 270)
    box(tap, TAP, 2325, 415, WIDTH - 2325, 705)
    box(tap, LI, middle - 525, 475, middle + 525, 645)
    for x in (middle - 360, middle, middle + 360):
        square(tap, LICON, x, 560, 85)
        square(tap, MCON, x, 560, 85)

    for edge in (0, WIDTH):
        box(tap, PSDM, edge - 2200, 270, edge + 2200, TAP_HEIGHT - 270)
        box(tap, TAP, edge - 1685, 415, edge + 1685, 705)
        box(tap, LI, edge - 505, 475, edge + 505, 645)
        for x in (edge - 340, edge, edge + 340):
            square(tap, LICON, x, 560, 85)
        square(tap, MCON, edge, 560, 85)
        box(tap, MET1, edge - 160, 430, edge + 160, 690)
        via(tap, edge, 560)

    box(tap, MET2, 0, 430, WIDTH, 690)
    box(tap, MET1, 2090, 0, WIDTH - 2090, TAP_HEIGHT)
    box(tap, MET1, BL_X - 85, 0, BL_X + 85, TAP_HEIGHT)
    box(tap, MET1, WIDTH - BL_X - 85, 0, WIDTH - BL_X + 85, TAP_HEIGHT)
    return tap


# PRECHARGE ROW
# Two precharge PMOS and the equalizer on one diffusion: the equalizer's strip
# joins the two drains above the pre_n gate.
def draw_precharge():
    precharge = gdstk.Cell("sram_precharge")
    blb_x = WIDTH - BL_X

    box(precharge, NWELL, 0, -2335, WIDTH, -485)
    box(precharge, NWELL, 1815, -485, WIDTH - 1815, 0)
    box(precharge, PSDM, 400, -1720, WIDTH - 400, -270)

    box(precharge, DIFF, 525, -1595, 1365, -665)
    box(precharge, DIFF, 1365, -1085, WIDTH - 1365, -665)
    box(precharge, DIFF, WIDTH - 1365, -1595, WIDTH - 525, -665)

    # pre_n gate, contacted to its metal line at each column edge
    box(precharge, POLY, 0, -1310, WIDTH, -1160)
    box(precharge, POLY, WIDTH // 2 - 75, -1310, WIDTH // 2 + 75, -535)
    for edge in (0, WIDTH):
        box(precharge, NPC, edge - 185, -1420, edge + 185, -1050)
        box(precharge, POLY, edge - 165, -1370, edge + 165, -1100)
        square(precharge, LICON, edge, -1235, 85)
        box(precharge, LI, edge - 85, -1405, edge + 85, -1065)
        square(precharge, MCON, edge, -1235, 85)
        box(precharge, MET1, edge - 160, -1365, edge + 160, -1105)
        via(precharge, edge, -1235)
    box(precharge, MET2, 0, -1365, WIDTH, -1105)

    # bitline drains; the bitlines go on to the foot of the core
    for x in (BL_X, blb_x):
        square(precharge, LICON, x, -810, 85)
        box(precharge, LI, x - 85, -980, x + 85, -640)
        square(precharge, MCON, x, -810, 85)
        box(precharge, MET1, x - 115, -955, x + 115, -665)
        box(precharge, MET1, x - 85, -FOOT, x + 85, 0)

    # vdd sources, tied to the column's vdd strip
    square(precharge, LICON, BL_X, -1450, 85)
    square(precharge, LICON, blb_x, -1450, 85)
    box(precharge, LI, BL_X - 165, -1535, 2290, -1365)
    box(precharge, LI, WIDTH - 2290, -1535, blb_x + 165, -1365)
    box(precharge, MCON, 2120, -1535, 2290, -1365)
    box(precharge, MCON, WIDTH - 2290, -1535, WIDTH - 2120, -1365)
    box(precharge, MET1, 2090, -FOOT, WIDTH - 2090, 0)
    for x in range(2255, WIDTH - 2255 + 1, 340):
        via(precharge, x, -1710)
    box(precharge, MET2, 0, -1860, WIDTH, -1560)

    # well taps under the devices
    box(precharge, NSDM, 1775, -2280, WIDTH - 1775, -1720)
    box(precharge, TAP, 1900, -2155, WIDTH - 1900, -1865)
    box(precharge, LI, 2115, -2095, WIDTH - 2115, -1925)
    for x in range(2280, WIDTH - 2280 + 1, 360):
        square(precharge, LICON, x, -2010, 85)
        square(precharge, MCON, x, -2010, 85)
    return precharge


# CORE
def floor_plan():
    """Bottom edges of the groups of rows and of the tap rows, and the top of the array."""
    groups, taps, y = [], [], 0
    for number, size in enumerate(GROUPS):
        if number:
            taps.append(y)
            y += TAP_HEIGHT
        groups.append((y, size))
        y += size * HEIGHT
    return groups, taps, y


def draw_core(cell, contact, tap, precharge):
    core = gdstk.Cell("sram_core")
    groups, taps, top = floor_plan()
    right = COLUMNS * WIDTH
    pitch = (WIDTH / 1000, 0)

    # array: alternate rows mirrored, so that each edge is shared by two rows
    word_lines = []
    for number, (base, size) in enumerate(groups):
        for row in range(size):
            mirrored = (row + number) % 2 == 1
            y = base + row * HEIGHT + (HEIGHT if mirrored else 0)
            core.add(gdstk.Reference(cell, (0, y / 1000), x_reflection=mirrored,
                                     columns=COLUMNS, rows=1, spacing=pitch))
            word_lines.append(base + row * HEIGHT + HEIGHT // 2)

    # bitline contacts
    # A group of n rows has n + 1 edges, an odd number, so each group gives one
    # bitline a contact more than the other. The middle group starts mirrored,
    # which turns its surplus to bl: bl gets 9 contacts and blb 10, where all
    # groups alike gave 8 and 11. The one left over follows from the 19 edges.
    for number, (base, size) in enumerate(groups):
        for edge in range(size + 1):
            x = BL_X if (edge + number) % 2 else WIDTH - BL_X
            y = base + edge * HEIGHT
            for column in range(COLUMNS):
                core.add(gdstk.Reference(contact, ((column * WIDTH + x) / 1000, y / 1000)))

    for y in taps:
        core.add(gdstk.Reference(tap, (0, y / 1000), columns=COLUMNS, rows=1, spacing=pitch))
    core.add(gdstk.Reference(precharge, (0, 0), columns=COLUMNS, rows=1, spacing=pitch))

    # vss straps at both ends join the vss lines of every edge and tap row
    vss_lines = [base + edge * HEIGHT for base, size in groups for edge in range(size + 1)]
    vss_lines += [y + TAP_HEIGHT // 2 for y in taps]
    for x in (-VSS_STRAP_X, right + VSS_STRAP_X):
        box(core, MET1, x - 165, -130, x + 165, top + 130)
        for y in vss_lines:
            via(core, x, y)
    for y in vss_lines:
        box(core, MET2, -VSS_STRAP_X - 255, y - 130, 0, y + 130)
        box(core, MET2, right, y - 130, right + VSS_STRAP_X + 255, y + 130)

    # ports
    for row, y in enumerate(word_lines):
        box(core, MET2, -MARGIN, y - 130, 0, y + 130)
        box(core, MET2, right, y - 130, right + 300, y + 130)
        port(core, MET2, f"wl{row}", -MARGIN, y - 130, -MARGIN + 300, y + 130)
    for column in range(COLUMNS):
        x = column * WIDTH
        port(core, MET1, f"bl{column}", x + BL_X - 85, -FOOT, x + BL_X + 85, -FOOT + 300)
        port(core, MET1, f"blb{column}", x + WIDTH - BL_X - 85, -FOOT, x + WIDTH - BL_X + 85, -FOOT + 300)
    box(core, MET2, -MARGIN, -1365, 0, -1105)
    box(core, MET2, right, -1365, right + 300, -1105)
    port(core, MET2, "pre_n", -MARGIN, -1365, -MARGIN + 300, -1105)
    box(core, MET2, -MARGIN, -1860, right + MARGIN, -1560)
    port(core, MET2, "vdd", -MARGIN, -1860, -MARGIN + 300, -1560)
    port(core, MET1, "vss", -VSS_STRAP_X - 165, top - 300, -VSS_STRAP_X + 165, top)
    return core


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/sram_core.gds")
    half = draw_half()
    cell = draw_cell(half)
    contact = draw_bitline_contact()
    tap = draw_tap_row()
    precharge = draw_precharge()
    core = draw_core(cell, contact, tap, precharge)

    library = gdstk.Library("batram", unit=1e-6, precision=1e-9)
    library.add(core, cell, half, contact, tap, precharge)
    target.parent.mkdir(parents=True, exist_ok=True)
    # A fixed timestamp keeps a rebuilt GDS byte for byte the same.
    library.write_gds(target, timestamp=datetime(1970, 1, 1))


if __name__ == "__main__":
    main()
