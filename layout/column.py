#!/usr/bin/env python3
"""Draw the column circuits write_driver, sense_amp and output_latch, one GDS each."""

import sys
from datetime import datetime
from pathlib import Path

import gdstk

from drawing import (DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP, box,
                     licon_column, licons, mcon, mcon_column, poly_contact, port, tap,
                     via_pad)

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
# A strip is one diffusion with vertical gates, given as alternating lengths
# of diffusion and widths of the gates between them: [285, 420, 285] is one
# 0.42 um device with its two end regions. Where two gates of different width
# meet, the wider diffusion stops 80 nm short of the narrower gate.
def _write_strip(cell, x0, top, parts, implant):
    """Draw the strip from x0 along x, hanging from top, and return its gates as (left, right)."""
    gate, step = 150, 80
    gates, regions, widths, x = [], [], [], x0
    for index, length in enumerate(parts):
        if index % 2:
            gates.append((x, x + gate))
            widths.append(length)
            x += gate
        else:
            regions.append((x, x + length))
            x += length

    for (left, right), width in zip(gates, widths):
        box(cell, DIFF, left, top - width, right, top)
    for index, (left, right) in enumerate(regions):
        before = widths[index - 1] if index else widths[index]
        after = widths[index] if index < len(widths) else widths[-1]
        box(cell, DIFF, left, top - min(before, after), right, top)
        if before > after:
            box(cell, DIFF, left, top - before, right - step, top)
        elif after > before:
            box(cell, DIFF, left + step, top - after, right, top)
    box(cell, implant, x0 - 135, top - max(widths) - 125, x + 135, top + 125)
    return gates


def _write_stack(cell, mirror, top, gate_track):
    """One bitline's pull-down pair, its diffusion hanging from top, drawn for BL or
    mirrored for BLB. The data gate's stub crosses both tracks, with its via on gate_track."""
    drain, enable, data, source = top - 125, top - 340, top - 820, top - 1035

    def flip(x0, x1):
        return (WIDTH - x1, WIDTH - x0) if mirror else (x0, x1)

    def at(x):
        return WIDTH - x if mirror else x

    def rect(layer, x0, y0, x1, y1):
        left, right = flip(x0, x1)
        box(cell, layer, left, y0, right, y1)

    rect(DIFF, 445, top - 1160, 1445, top)
    rect(NSDM, 320, top - 1285, 1570, top + 125)

    # gates, contacted on the inner side
    for y in (enable, data):
        rect(POLY, 315, y - 75, 1720, y + 75)
        poly_contact(cell, at(1720), y, tall=False)
    rect(NPC, 1535, data - 200, 1905, enable + 200)

    # drain on the bitline, source to vss
    for x in (605, 945, 1285):
        licons(cell, at(x), [drain, source])
    rect(LI, 520, drain - 165, 1370, drain + 165)
    rect(LI, 440, source - 165, 1370, source + 165)
    mcon(cell, at(945), drain, 230, 290)
    mcon(cell, at(560), source, 230, 370)

    # wen, and the data gate's stub over the x and y tracks
    mcon(cell, at(1720), enable, 320, 260)
    via_pad(cell, at(1720), enable)
    mcon(cell, at(1720), data, 320, 260)
    rect(MET1, 1560, data - 530, 1880, data + 130)
    via_pad(cell, at(1720), gate_track)
    return enable, data, source


def draw_write_driver():
    cell = gdstk.Cell("write_driver")
    height = 4650
    x_track, y_track = -1205, -1605

    # BITLINE PULL-DOWNS
    # BL's stack takes x and BLB's takes y, each through its own track. The
    # diffusion starts 385 nm below the top edge, so that the NSDM keeps
    # 0.38 um from the core's well-tap NSDM, which ends 60 nm above its foot.
    enable, _, stack_source = _write_stack(cell, False, -385, x_track)
    _write_stack(cell, True, -385, y_track)

    # LATCH
    # Both strips put the data, clock, clock, keeper and store gates in the
    # same columns, with x between the clocks. The data, keeper (y) and store
    # (x) gates are shared. The clocks cross, so each strip contacts its own,
    # the PMOS above their strip and the NMOS below theirs.
    x0, p_top, n_top = 1265, -2190, -3635
    p_bottom, n_bottom = p_top - 840, n_top - 420
    p_gates = _write_strip(cell, x0, p_top, [285, 840, 390, 840, 500, 420, 800, 420, 370, 840, 410], PSDM)
    _write_strip(cell, x0, n_top, [285, 420, 390, 420, 500, 420, 800, 420, 370, 420, 410], NSDM)
    box(cell, NWELL, 0, p_bottom - 180, WIDTH, p_top + 180)
    columns = [(left + right) // 2 for left, right in p_gates]
    data, clock_left, clock_right, keeper, store = columns
    ends = x0 + 145, p_gates[-1][1] + 265
    x_node, supply, y_node = p_gates[1][1] + 250, p_gates[4][0] - 165, ends[1]
    p_rows, n_row = [p_top - 210, p_top - 630], n_top - 210
    top_row, gap_row, bottom_row = p_top + 320, p_bottom - 320, n_bottom - 275

    # gate poly, the clocks cut at the gap
    box(cell, POLY, data - 75, bottom_row, data + 75, p_top + 130)
    box(cell, POLY, keeper - 75, n_bottom - 130, keeper + 75, top_row)
    box(cell, POLY, store - 75, n_bottom - 130, store + 75, p_top + 130)
    for column in (clock_left, clock_right):
        box(cell, POLY, column - 75, p_top - 420 - 130 if column == clock_right else p_bottom - 130,
            column + 75, top_row)
        box(cell, POLY, column - 75, bottom_row, column + 75, n_top + 130)

    # diffusion contacts
    for x in (ends[0], x_node, supply, y_node):
        licons(cell, x, p_rows)
        licons(cell, x, [n_row])
        box(cell, LI, x - 85, p_rows[1] - 165, x + 85, p_rows[0] + 165)
        box(cell, LI, x - 85, n_row - 165, x + 85, n_row + 165)

    # supplies on met2 over their strips
    for x in (ends[0], supply):
        mcon(cell, x, p_rows[0], 320, 260)
        via_pad(cell, x, p_rows[0])
        mcon(cell, x, n_row, 320, 260)
        via_pad(cell, x, n_row)

    # x, from both strips' middle contact to the store gate and the x track
    box(cell, LI, x_node - 85, n_row, x_node + 85, p_rows[1])
    poly_contact(cell, store, gap_row, tall=True)
    box(cell, LI, x_node - 85, gap_row - 85, store, gap_row + 85)
    mcon(cell, x_node, p_rows[0], 230, 370)
    box(cell, MET1, x_node - 70, p_rows[0], x_node + 70, x_track)
    via_pad(cell, x_node, x_track)

    # y, from both strips' end contact to the keeper gate and the y track
    box(cell, LI, y_node - 85, n_row, y_node + 85, top_row + 85)
    poly_contact(cell, keeper, top_row, tall=True)
    box(cell, LI, keeper, top_row - 85, y_node, top_row + 85)
    mcon(cell, keeper, top_row, 290, 290)
    box(cell, MET1, keeper - 70, top_row, keeper + 70, y_track)
    via_pad(cell, keeper, y_track)

    # clocks, le_n in the gap and le under the NMOS strip
    le_n_row = p_bottom - 300
    for column in (clock_left, clock_right):
        poly_contact(cell, column, top_row, tall=True)
        poly_contact(cell, column, bottom_row, tall=False)
        mcon(cell, column, top_row, 230, 370)
        mcon(cell, column, bottom_row, 290, 290)
    box(cell, MET1, clock_left - 70, le_n_row, clock_left + 70, top_row)
    via_pad(cell, clock_left, le_n_row)
    via_pad(cell, clock_left, bottom_row)
    jog = clock_right + 475
    box(cell, MET1, clock_right - 70, p_bottom + 80, clock_right + 70, top_row)
    box(cell, MET1, clock_right - 70, p_bottom + 80, jog + 70, p_bottom + 220)
    box(cell, MET1, jog - 70, bottom_row, jog + 70, p_bottom + 220)
    via_pad(cell, jog, bottom_row)
    box(cell, MET1, clock_right - 70, bottom_row, clock_right + 70, le_n_row)
    via_pad(cell, clock_right, le_n_row)

    # d pin on the data gate's contact
    poly_contact(cell, data, bottom_row, tall=False)
    mcon(cell, data, bottom_row, 290, 290)
    npc_low, npc_high = bottom_row - 185, bottom_row + 185
    box(cell, NPC, data - 185, npc_low, clock_right + 185, npc_high)
    for column in (clock_left, clock_right, keeper):
        box(cell, NPC, column - 185, top_row - 185, column + 185, top_row + 185)
    box(cell, NPC, store - 185, gap_row - 185, store + 185, gap_row + 185)

    # TAPS
    # Wells and substrate are tied left of the latch, the substrate right of it too.
    tap(cell, 340, 970, p_rows[0], [485, 825], NSDM)
    box(cell, LI, 340, p_rows[0] - 85, ends[0], p_rows[0] + 85)
    tap(cell, 340, 970, n_row - 45, [485, 825], PSDM)
    box(cell, LI, 340, n_row - 85, ends[0], n_row + 85)
    tap(cell, 5040, 5670, n_row - 45, [5185, 5525], PSDM)
    box(cell, LI, 5185, n_row - 85, 5690, n_row + 85)

    # vss from the bitline stacks down to the rail
    for x in (560, WIDTH - 560):
        box(cell, MET1, x - 70, n_row, x + 70, stack_source)
        mcon(cell, x, n_row, 260, 320)
        via_pad(cell, x, n_row, 260, 320)

    # RAILS, LINES AND PORTS
    box(cell, MET1, BL_X - 85, -height, BL_X + 85, 0)
    box(cell, MET1, BLB_X - 85, -height, BLB_X + 85, 0)
    lines = {"wen": enable, "le_n": le_n_row, "le": bottom_row, "vdd": p_rows[0], "vss": n_row}
    for name, y in lines.items():
        box(cell, MET2, 0, y - 130, WIDTH, y + 130)
        port(cell, MET2, name, 0, y - 130, 300, y + 130)
    box(cell, MET2, 1400, x_track - 130, WIDTH - 1400, x_track + 130)
    box(cell, MET2, 1400, y_track - 130, WIDTH - 1400, y_track + 130)
    port(cell, MET1, "d", data - 145, bottom_row - 145, data + 145, bottom_row + 145)
    port(cell, MET1, "bl", BL_X - 85, -height, BL_X + 85, -height + 300)
    port(cell, MET1, "blb", BLB_X - 85, -height, BLB_X + 85, -height + 300)
    return cell


# SENSE AMPLIFIER
# The left half (bl side) is drawn once and mirrored about x = 3000, so every
# net of the bl side has the shapes of its blb twin. Nets of neither side
# (tail, sae, vdd, vss) are drawn once, symmetric in themselves. Three twin
# pairs must cross from one half to the other: bl and blb above the upper
# input row, bl_drain and blb_drain over the upper latch row, and sa_q_n and
# sa_qb_n over the lower input row. Each pair runs on met2 tracks that swap
# at x = 3000, so each track is half one net and half its twin. Only the
# crossovers in the middle are not mirror images, and each pair has two that
# are mirror images of each other (_sense_band).
SENSE_MIDDLE = WIDTH // 2

# Diffusion rows, top and bottom (nm). The input and latch pairs are each a
# two-row common centroid: I1 and L1 hold A on the left, L2 and I2 on the right.
# In L1 the inner S/D is the source and in L2 the drain, so the strips under
# the drain crossing over L1 are bl_drain and blb_drain themselves.
SENSE_I1 = (-825, -2825)
SENSE_L1 = (-3425, -4925)
SENSE_L2 = (-6015, -7515)
SENSE_I2 = (-8215, -10215)
SENSE_P = (-11495, -12495)
SENSE_HEIGHT = 13315

# Centres of the crossing pairs' four tracks. The vss rail runs between the
# output pair's two crossovers, so both see it at the same distance.
SENSE_BANDS = {"bitlines": -1825, "drains": -4175, "outputs": -9215}


def _sense_band(cell, centre, left, right, middle_gap=0):
    """One twin pair across the middle on four met2 tracks.

    The bl-side net meets its left line at x = left and its right line at
    x = right; its twin meets the mirror images. On the upper two tracks the
    bl-side net steps down in met2 at x = 3000 while its twin passes under in
    met1; the lower two tracks hold the mirror image of that crossover, so
    each net steps down once and passes under once."""
    middle = SENSE_MIDDLE
    half = 200 + middle_gap // 2
    tracks = [centre + half + 400, centre + half, centre - half, centre - half - 400]
    twin_left, twin_right = WIDTH - right, WIDTH - left

    def segment(x0, x1, y):
        box(cell, MET2, x0, y - 130, x1, y + 130)

    # track segments: the bl-side net on the left of tracks 0 and 2 and the
    # right of tracks 1 and 3, its twin elsewhere
    segment(left - 160, middle + 70, tracks[0])
    segment(middle + 210, twin_right + 160, tracks[0])
    segment(twin_left - 160, middle - 210, tracks[1])
    segment(middle - 70, right + 160, tracks[1])
    segment(left - 160, middle - 210, tracks[2])
    segment(middle - 70, twin_right + 160, tracks[2])
    segment(twin_left - 160, middle + 70, tracks[3])
    segment(middle + 210, right + 160, tracks[3])

    # crossovers: a met2 step at the middle, and a met1 path under it that
    # rises on the far side
    for upper, lower, side in ((tracks[0], tracks[1], 1), (tracks[2], tracks[3], -1)):
        box(cell, MET2, middle - 70, lower - 130, middle + 70, upper + 130)
        rise = middle + side * 370
        box(cell, MET1, min(middle - side * 370 - 160, rise - 85), lower - 85,
            max(middle - side * 370 + 160, rise + 85), lower + 85)
        box(cell, MET1, rise - 85, lower, rise + 85, upper)
        via_pad(cell, middle - side * 370, lower, 320, 260, met2=False)
        via_pad(cell, rise, upper, 320, 260, met2=False)

    # ends on the lines
    for x in (left, twin_right):
        for y in (tracks[0], tracks[2]):
            via_pad(cell, x, y, 320, 260, met2=False)
    for x in (twin_left, right):
        for y in (tracks[1], tracks[3]):
            via_pad(cell, x, y, 320, 260, met2=False)
    return tracks


def _sense_devices(cell):
    i1, l1, l2, i2, pmos = SENSE_I1, SENSE_L1, SENSE_L2, SENSE_I2, SENSE_P
    tail = (i2[0] - 250, i2[0] - 1750)
    reset = (pmos[1] + 420, pmos[1])

    # diffusion
    for top, bottom in (i1, i2):
        box(cell, DIFF, 1300, bottom, WIDTH - 1300, top)
    for top, bottom in (l1, l2):
        box(cell, DIFF, 1010, bottom, 2850, top, mirror=SENSE_MIDDLE)
    box(cell, DIFF, 315, tail[1], 995, tail[0], mirror=SENSE_MIDDLE)
    box(cell, DIFF, 1755, pmos[1], 2865, pmos[0], mirror=SENSE_MIDDLE)
    box(cell, DIFF, 375, reset[1], 1485, reset[0], mirror=SENSE_MIDDLE)

    # diffusion contacts
    for top, bottom in (i1, i2):
        for x in (1440, 2220):
            licon_column(cell, x, top, bottom, mirror=SENSE_MIDDLE)
        licon_column(cell, SENSE_MIDDLE, top, bottom)
    for top, bottom in (l1, l2):
        for x in (1150, 1830, 2610):
            licon_column(cell, x, top, bottom, mirror=SENSE_MIDDLE)
    for x in (440, 870):
        licon_column(cell, x, *tail, mirror=SENSE_MIDDLE)
    for x in (1880, 2310, 2740):
        licon_column(cell, x, *pmos, mirror=SENSE_MIDDLE)
    for x in (500, 930, 1360):
        licon_column(cell, x, *reset, mirror=SENSE_MIDDLE)

    # input rows: the upper row's gates are contacted beside the dummies,
    # clear of the crossing above them
    box(cell, POLY, 1580, i1[1] - 260, 2080, i1[0] + 130, mirror=SENSE_MIDDLE)
    pad = i1[0] + 505
    box(cell, POLY, 2360, i1[1] - 130, 2860, pad + 165, mirror=SENSE_MIDDLE)
    box(cell, POLY, 2105, pad - 165, 2385, pad + 165, mirror=SENSE_MIDDLE)
    box(cell, POLY, 1580, i2[1] - 130, 2080, i2[0] + 260, mirror=SENSE_MIDDLE)
    box(cell, POLY, 2360, i2[1] - 440, 2860, i2[0] + 130, mirror=SENSE_MIDDLE)

    # latch rows; each row's dummy is joined to the input row's dummy by a
    # poly bridge, contacted between the rows
    box(cell, POLY, 1290, l1[1] - 130, 1590, i1[1] - 75, mirror=SENSE_MIDDLE)
    box(cell, POLY, 1290, i1[1] - 260, 2080, i1[1] - 75, mirror=SENSE_MIDDLE)
    box(cell, POLY, 2070, l1[1] - 440, 2370, l1[0] + 130, mirror=SENSE_MIDDLE)
    box(cell, POLY, 1290, i2[0] + 75, 1590, l2[0] + 130, mirror=SENSE_MIDDLE)
    box(cell, POLY, 1290, i2[0] + 75, 2080, i2[0] + 260, mirror=SENSE_MIDDLE)
    box(cell, POLY, 2070, l2[1] - 130, 2370, l2[0] + 440, mirror=SENSE_MIDDLE)

    # tail, latch PMOS and reset PMOS gates
    box(cell, POLY, 580, tail[1] - 440, 730, tail[0] + 130, mirror=SENSE_MIDDLE)
    box(cell, POLY, 520, tail[1] - 440, 790, tail[1] - 110, mirror=SENSE_MIDDLE)
    for x in (2020, 2450):
        box(cell, POLY, x, pmos[1] - 130, x + 150, pmos[0] + 505, mirror=SENSE_MIDDLE)
    box(cell, POLY, 2020, pmos[0] + 175, 2875, pmos[0] + 505, mirror=SENSE_MIDDLE)
    for x in (640, 1070):
        box(cell, POLY, x, pmos[1] - 130, x + 150, pmos[1] + 905, mirror=SENSE_MIDDLE)
    box(cell, POLY, 640, pmos[1] + 575, 1235, pmos[1] + 905, mirror=SENSE_MIDDLE)

    # poly contacts
    for x, y in ((2240, pad), (1440, l1[0] + 275), (2220, l1[1] - 275),
                 (2220, l2[0] + 275), (1440, l2[1] - 275), (2610, i2[1] - 275),
                 (655, tail[1] - 275), (2740, pmos[0] + 340), (1100, pmos[1] + 740)):
        poly_contact(cell, x, y, tall=True, pad=False, mirror=SENSE_MIDDLE)
    for x0, y0, x1, y1 in ((2055, pad - 185, 2425, pad + 185),
                           (1255, l1[0] + 90, 1625, l1[0] + 460),
                           (2035, l2[0] + 90, 2405, l1[1] - 90),
                           (1255, l2[1] - 460, 1625, l2[1] - 90),
                           (2425, i2[1] - 460, 2795, i2[1] - 90),
                           (470, tail[1] - 460, 840, tail[1] - 90),
                           (915, pmos[1] + 555, 1285, pmos[1] + 925)):
        box(cell, NPC, x0, y0, x1, y1, mirror=SENSE_MIDDLE)
    box(cell, NPC, 2555, pmos[0] + 155, WIDTH - 2555, pmos[0] + 525)

    # substrate taps beside the rows, joined to the dummies' vss on li
    taps = [(i1[0] - 1145, 1525), (l1[0] - 895, 1235), (l2[0] - 895, 1235),
            (i2[0] + 20, 1235)]
    for y, reach in taps:
        box(cell, TAP, 315, y, 735, y + 290, mirror=SENSE_MIDDLE)
        box(cell, LICON, 435, y + 60, 605, y + 230, mirror=SENSE_MIDDLE)
        box(cell, LI, 355, y + 60, reach, y + 230, mirror=SENSE_MIDDLE)

    # well tap above the reset PMOS
    well_tap = pmos[0] + 180
    box(cell, TAP, 800, well_tap, 1210, well_tap + 290, mirror=SENSE_MIDDLE)
    box(cell, LICON, 920, well_tap + 60, 1090, well_tap + 230, mirror=SENSE_MIDDLE)
    box(cell, LI, 840, well_tap + 60, 1565, well_tap + 230, mirror=SENSE_MIDDLE)

    # implants and well
    nmos = gdstk.rectangle((0.19, (i2[1] - 125) / 1000), (5.81, (i1[0] + 125) / 1000))
    psdm = []
    for y, _ in taps:
        for x0, x1 in ((190, 860), (WIDTH - 860, WIDTH - 190)):
            psdm.append(gdstk.rectangle((x0 / 1000, (y - 125) / 1000),
                                        (x1 / 1000, (y + 415) / 1000)))
    for shape in gdstk.boolean(nmos, psdm, "not", layer=NSDM[0], datatype=NSDM[1]):
        cell.add(shape)
    for shape in psdm:
        shape.layer, shape.datatype = PSDM
        cell.add(shape)
    box(cell, NSDM, 675, well_tap - 125, 1335, well_tap + 415, mirror=SENSE_MIDDLE)
    box(cell, PSDM, 250, pmos[1] - 125, WIDTH - 250, reset[0] + 125)
    box(cell, PSDM, 1630, reset[0] + 125, WIDTH - 1630, pmos[0] + 125)
    box(cell, NWELL, 0, pmos[1] - 180, WIDTH, i2[1] - 340)


def _sense_local(cell):
    """li and met1 of each half, mirrored."""
    i1, l1, l2, i2, pmos = SENSE_I1, SENSE_L1, SENSE_L2, SENSE_I2, SENSE_P
    tail = (i2[0] - 250, i2[0] - 1750)

    # vss: dummy sources, dummy gates and substrate taps, all on li
    box(cell, LI, 1355, l1[0] + 110, 1525, i1[0] + 15, mirror=SENSE_MIDDLE)
    box(cell, LI, 1065, l1[0] + 110, 1525, l1[0] + 360, mirror=SENSE_MIDDLE)
    box(cell, LI, 1065, i2[0] + 80, 1235, l1[0] + 360, mirror=SENSE_MIDDLE)
    box(cell, LI, 1065, i2[0] + 80, 1525, l2[1] - 110, mirror=SENSE_MIDDLE)
    box(cell, LI, 1355, i2[1] - 15, 1525, l2[1] - 110, mirror=SENSE_MIDDLE)
    box(cell, LI, 785, tail[1] + 75, 955, tail[0] - 75, mirror=SENSE_MIDDLE)
    box(cell, LI, 785, i2[0] - 1095, 1525, i2[0] - 925, mirror=SENSE_MIDDLE)

    # bl_drain: upper input drain to the inner S/D of the upper latch row,
    # on li; a line from there runs down over the latch row to the crossing
    jog = i1[1] - 300
    box(cell, LI, 2135, jog - 85, 2305, i1[0] + 15, mirror=SENSE_MIDDLE)
    box(cell, LI, 2135, jog - 85, 2695, jog + 85, mirror=SENSE_MIDDLE)
    box(cell, LI, 2525, l1[1] + 75, 2695, jog + 85, mirror=SENSE_MIDDLE)
    mcon(cell, 2220, jog, 230, 290, mirror=SENSE_MIDDLE)

    # blb_drain: middle S/D of the lower latch row to the lower input drain
    # and its reset PMOS on li; a line from the top of the latch row rises to
    # the crossing
    jog = l2[1] - 300
    turn = i2[1] - 510
    rise = l2[0] - 65
    box(cell, LI, 1745, jog - 85, 1915, rise + 85, mirror=SENSE_MIDDLE)
    box(cell, LI, 1745, jog - 85, 2305, jog + 85, mirror=SENSE_MIDDLE)
    box(cell, LI, 2135, turn - 85, 2305, jog + 85, mirror=SENSE_MIDDLE)
    box(cell, LI, 415, turn - 85, 2305, turn + 85, mirror=SENSE_MIDDLE)
    box(cell, LI, 415, pmos[1] + 45, 585, turn + 85, mirror=SENSE_MIDDLE)
    mcon(cell, 1830, rise, 230, 290, mirror=SENSE_MIDDLE)
    box(cell, MET1, 1355, rise - 85, 1945, rise + 85, mirror=SENSE_MIDDLE)

    # latch cross-coupling: between the latch rows each output steps one
    # column right on li, sa_q_n from the upper drain to the lower gate and
    # sa_qb_n from the upper gate to the lower drain
    upper_gate, lower_gate = l1[1] - 275, l2[0] + 275
    box(cell, LI, 1745, lower_gate - 85, 1915, l1[0] - 75, mirror=SENSE_MIDDLE)
    box(cell, LI, 1745, lower_gate - 85, 2305, lower_gate + 85, mirror=SENSE_MIDDLE)
    mcon(cell, 2220, lower_gate, 230, 290, mirror=SENSE_MIDDLE)
    box(cell, MET1, 2135, l2[1] - 215, 2305, lower_gate, mirror=SENSE_MIDDLE)
    box(cell, LI, 2135, upper_gate - 85, 2695, upper_gate + 85, mirror=SENSE_MIDDLE)
    box(cell, LI, 2525, l2[1] - 555, 2695, upper_gate + 85, mirror=SENSE_MIDDLE)
    mcon(cell, 2610, l2[1] - 470, 230, 290, mirror=SENSE_MIDDLE)

    # sa_q_n and sa_qb_n down to the PMOS: each steps one column left
    # between the lower latch row and the lower input row, and again above
    # the PMOS
    q_step = pmos[0] + 290
    qb_step = pmos[0] + 610
    box(cell, MET1, 1745, l2[1] - 215, 2305, l2[1] - 45, mirror=SENSE_MIDDLE)
    box(cell, MET1, 1745, q_step - 85, 1915, l2[1] - 215, mirror=SENSE_MIDDLE)
    box(cell, MET1, 2135, l2[1] - 555, 2695, l2[1] - 385, mirror=SENSE_MIDDLE)
    box(cell, MET1, 2135, qb_step - 85, 2305, l2[1] - 555, mirror=SENSE_MIDDLE)
    box(cell, MET1, 1745, q_step - 85, 2395, q_step + 85, mirror=SENSE_MIDDLE)
    box(cell, LI, 2225, pmos[1] - 5, 2395, pmos[0] + 5, mirror=SENSE_MIDDLE)
    mcon_column(cell, 2310, pmos[0] + 5, pmos[1] - 5, mirror=SENSE_MIDDLE)
    box(cell, MET1, 2195, pmos[1] - 80, 2425, q_step + 85, mirror=SENSE_MIDDLE)
    box(cell, MET1, 2225, pmos[1] - 510, 2395, q_step + 85, mirror=SENSE_MIDDLE)
    box(cell, MET1, 2135, qb_step - 85, 2855, qb_step + 85, mirror=SENSE_MIDDLE)
    box(cell, MET1, 2625, pmos[0] + 340, 2855, qb_step + 85, mirror=SENSE_MIDDLE)
    mcon(cell, 2740, pmos[0] + 340, 230, 290, mirror=SENSE_MIDDLE)

    # reset drain of sa_q_n, below the PMOS, and the output across the foot
    foot = -SENSE_HEIGHT
    box(cell, LI, 1275, pmos[1] - 710, 1445, pmos[1] + 375, mirror=SENSE_MIDDLE)
    box(cell, MCON, 1275, pmos[1] - 710, 1445, pmos[1] - 540, mirror=SENSE_MIDDLE)
    box(cell, MET1, 1215, pmos[1] - 740, 2395, pmos[1] - 510, mirror=SENSE_MIDDLE)
    box(cell, MET1, 2315, foot, 2485, pmos[1] - 510, mirror=SENSE_MIDDLE)

    # tail finger: source joined to the dummies' vss, drain up to the tail track
    box(cell, LI, 355, tail[1] + 75, 525, tail[0] - 75, mirror=SENSE_MIDDLE)
    mcon_column(cell, 440, tail[0] - 75, tail[1] + 75, mirror=SENSE_MIDDLE)
    box(cell, MET1, 325, tail[1] + 15, 555, tail[0] + 15, mirror=SENSE_MIDDLE)

    # sae: tail gate and reset gates down to the rail over the PMOS
    sae = pmos[1] + 740
    mcon(cell, 655, tail[1] - 275, 230, 290, mirror=SENSE_MIDDLE)
    box(cell, MET1, 570, sae, 740, tail[1] - 275, mirror=SENSE_MIDDLE)
    mcon(cell, 1100, sae, 230, 290, mirror=SENSE_MIDDLE)

    # vdd: PMOS sources down to the rail, well tap across to them
    vdd = pmos[1] - 190
    for x in (930, 1880, 2740):
        box(cell, LI, x - 85, vdd - 85, x + 85, pmos[0] + 5 if x > 1000 else pmos[1] + 375, mirror=SENSE_MIDDLE)
        mcon(cell, x, vdd, 230, 290, mirror=SENSE_MIDDLE)
    mcon(cell, 1480, pmos[0] + 325, 230, 290, mirror=SENSE_MIDDLE)
    box(cell, MET1, 1395, vdd, 1565, pmos[0] + 325, mirror=SENSE_MIDDLE)
    box(cell, MET1, 1350, vdd - 85, 2010, vdd + 85, mirror=SENSE_MIDDLE)

    # input gates of the lower row, fed from above
    mcon(cell, 2610, i2[1] - 275, 230, 290, mirror=SENSE_MIDDLE)


def _sense_shared(cell):
    """Tail, rails, the bitlines and the three crossing pairs."""
    middle = SENSE_MIDDLE
    i1, l1, l2, i2, pmos = SENSE_I1, SENSE_L1, SENSE_L2, SENSE_I2, SENSE_P

    # tail: the centre S/D of the upper input row runs on li under the two
    # upper crossings, then on met1 to the tail track over the lower latch
    # row and down to the centre S/D of the lower input row
    tail_track = l2[0] - 750
    top_contact = l1[1] - 275
    bottom_contact = i2[0] + 250
    box(cell, LI, middle - 85, top_contact - 85, middle + 85, i1[0] + 15)
    box(cell, LI, middle - 85, i2[1] - 15, middle + 85, bottom_contact + 85)
    for y in (top_contact, bottom_contact):
        mcon(cell, middle, y, 230, 290)
    box(cell, MET1, middle - 85, bottom_contact, middle + 85, top_contact)
    box(cell, MET2, 280, tail_track - 130, WIDTH - 280, tail_track + 130)
    for x in (440, middle, WIDTH - 440):
        via_pad(cell, x, tail_track, 260, 320, met2=False)
    box(cell, MET1, 355, tail_track, 525, i2[0] - 235, mirror=SENSE_MIDDLE)

    # rails: vss in the middle of the output crossing, sae and vdd over and
    # under the PMOS
    vss, sae, vdd = SENSE_BANDS["outputs"], pmos[1] + 740, pmos[1] - 190
    for y in (vss, sae, vdd):
        box(cell, MET2, 0, y - 130, WIDTH, y + 130)
    mcon(cell, 1440, vss, 230, 290, mirror=SENSE_MIDDLE)
    via_pad(cell, 1440, vss, 260, 320, met2=False, mirror=SENSE_MIDDLE)
    for x in (655, 1100):
        via_pad(cell, x, sae, 260, 320, met2=False, mirror=SENSE_MIDDLE)
    for x in (930, 1480, 1880, 2740):
        via_pad(cell, x, vdd, 260, 320, met2=False, mirror=SENSE_MIDDLE)

    # bl and blb: in at the top edge, across to the upper input gate, and
    # down a line beside the upper input row to the crossing over it. The
    # twin's line from the crossing runs down the same side to the lower
    # input gate of that side, fed along the gate's own pad.
    pad = i1[0] + 505
    box(cell, MET1, 860, pad, 1030, 0, mirror=SENSE_MIDDLE)
    box(cell, MET1, 565, pad - 85, 2355, pad + 85, mirror=SENSE_MIDDLE)
    mcon(cell, 2240, pad, 230, 290, mirror=SENSE_MIDDLE)
    tracks = _sense_band(cell, SENSE_BANDS["bitlines"], 650, WIDTH - 1050)
    box(cell, MET1, 565, tracks[3] - 130, 735, pad, mirror=SENSE_MIDDLE)
    feed = i2[1] - 275
    box(cell, MET1, 965, feed, 1135, tracks[0] + 130, mirror=SENSE_MIDDLE)
    for x in (1050, 2610):
        via_pad(cell, x, feed, 260, 320, met2=False, mirror=SENSE_MIDDLE)
    box(cell, MET2, 890, feed - 130, 2770, feed + 130, mirror=SENSE_MIDDLE)

    # bl_drain and blb_drain over the upper latch row. Each net's lines run
    # the full height of the band, so both crossovers are screened alike from
    # the latch gates beside them.
    tracks = _sense_band(cell, SENSE_BANDS["drains"], 2220, WIDTH - 1440)
    box(cell, MET1, 2135, tracks[3] - 130, 2305, i1[1] - 300, mirror=SENSE_MIDDLE)
    box(cell, MET1, 1355, l2[0] - 150, 1525, tracks[0] + 130, mirror=SENSE_MIDDLE)
    box(cell, MET1, 2220, tracks[2] - 130, 2630, tracks[2] + 130)
    box(cell, MET1, WIDTH - 2630, tracks[0] - 130, WIDTH - 2220, tracks[0] + 130)

    # sa_q_n and sa_qb_n over the lower input row; each net's end contact and
    # its crossover contact on the same track are one pad
    tracks = _sense_band(cell, SENSE_BANDS["outputs"], 1830, WIDTH - 2220, middle_gap=400)
    box(cell, MET1, 2220, tracks[1] - 130, 2630, tracks[1] + 130)
    box(cell, MET1, WIDTH - 2630, tracks[3] - 130, WIDTH - 2220, tracks[3] + 130)


def draw_sense_amp():
    cell = gdstk.Cell("sense_amp")
    _sense_devices(cell)
    _sense_local(cell)
    _sense_shared(cell)

    foot = -SENSE_HEIGHT
    vss = SENSE_BANDS["outputs"]
    sae = SENSE_P[1] + 740
    vdd = SENSE_P[1] - 190
    port(cell, MET1, "bl", BL_X - 85, -300, BL_X + 85, 0)
    port(cell, MET1, "blb", BLB_X - 85, -300, BLB_X + 85, 0)
    port(cell, MET2, "sae", 0, sae - 130, 300, sae + 130)
    port(cell, MET1, "sa_q_n", SA_Q_X - 85, foot, SA_Q_X + 85, foot + 170)
    port(cell, MET1, "sa_qb_n", SA_QB_X - 85, foot, SA_QB_X + 85, foot + 170)
    port(cell, MET2, "vdd", 0, vdd - 130, 300, vdd + 130)
    port(cell, MET2, "vss", 0, vss - 130, 300, vss + 130)
    return cell


# OUTPUT LATCH
# One column of gates serves both strips: the Q inverter, the set NAND's
# feedback and input, the reset NAND's input and feedback, the QB inverter.
# Each feedback pair shares its poly with the inverter beside it, joined by a
# bar under the PMOS, and the two nodes cross there, set_node on li and
# rst_node on met1.
def _latch_bridge(cell, left, right, y, pad):
    """Poly bar joining two gates under the PMOS strip, with its contact at pad."""
    box(cell, POLY, left, y - 75, right, y + 75)
    poly_contact(cell, pad, y - 170, tall=False)
    box(cell, NPC, pad - 185, y - 355, pad + 185, y + 15)


def draw_output_latch():
    cell = gdstk.Cell("output_latch")
    p_input, p_output, n_input = 1000, 840, 630    # widths of cells/output_latch.spice
    n_top = -315
    n_bottom = n_top - n_input
    # The input gates' contacts between the strips keep 0.19 um from the NMOS
    # and 0.235 um from the PMOS diffusion, and the n-well 0.655 um from the foot.
    p_top = n_bottom - 595
    p_bottom = p_top - max(p_input, p_output)
    height = 835 - p_bottom
    n_row, p_rows = n_top - 210, [p_top - 210, p_top - min(p_input, p_output) + 210]
    gap_row, bar_row = n_bottom - 275, p_bottom - 150
    pad_row, wire_row = bar_row - 170, bar_row - 510

    # STRIPS
    p_gates = _write_strip(cell, 890, p_top, [265, p_output, 800, 420, 430, p_input, 330, p_input, 430, 420, 800, p_output, 265], PSDM)
    _write_strip(cell, 890, n_top, [265, 420, 265], NSDM)
    _write_strip(cell, 1840, n_top, [265, 420, 430, n_input, 330, n_input, 430, 420, 265], NSDM)
    _write_strip(cell, 4430, n_top, [265, 420, 265], NSDM)
    box(cell, NWELL, 0, p_bottom - 180, WIDTH, p_top + 180)
    q_inverter, set_feedback, set_input, reset_input, reset_feedback, qb_inverter = \
        [(left + right) // 2 for left, right in p_gates]

    # gate poly, shared by both strips
    for column in (set_input, reset_input):
        box(cell, POLY, column - 75, p_bottom - 130, column + 75, n_top + 130)
    for column in (q_inverter, set_feedback, reset_feedback, qb_inverter):
        box(cell, POLY, column - 75, bar_row, column + 75, n_top + 130)
    _latch_bridge(cell, q_inverter - 75, set_feedback + 75, bar_row, 1705)
    _latch_bridge(cell, reset_feedback - 75, qb_inverter + 75, bar_row, WIDTH - 1705)

    # diffusion contacts
    q_x, supply_x, set_pmos, set_nmos = 1015, 1445, 2395, 1965
    for x in (q_x, supply_x, WIDTH - supply_x, WIDTH - q_x):
        licons(cell, x, p_rows)
        box(cell, LI, x - 85, p_rows[-1] - 165, x + 85, p_rows[0] + 165)
    licons(cell, WIDTH // 2, p_rows)
    box(cell, LI, WIDTH // 2 - 85, p_rows[-1] - 165, WIDTH // 2 + 85, p_rows[0] + 165)
    for x in (q_x, supply_x, set_nmos, WIDTH // 2, WIDTH - set_nmos, WIDTH - supply_x, WIDTH - q_x):
        licons(cell, x, [n_row])
        box(cell, LI, x - 85, n_row - 165, x + 85, n_row + 165)
    for x in (set_pmos, WIDTH - set_pmos):
        licons(cell, x, p_rows[:1])

    # supplies and taps
    for x in (supply_x, WIDTH // 2, WIDTH - supply_x):
        mcon(cell, x, n_row, 320, 260)
        via_pad(cell, x, n_row)
        mcon(cell, x, p_rows[0], 320, 260)
        via_pad(cell, x, p_rows[0])
    for x in (475, WIDTH - 475):
        tap(cell, x - 145, x + 145, n_row, [x], PSDM)
        mcon(cell, x, n_row, 260, 320)
        via_pad(cell, x, n_row, 260, 320)
        tap(cell, x - 145, x + 145, p_top - 420, [x], NSDM)
        box(cell, LI, x - 85, p_top - 420, x + 85, p_rows[0] + 165)
        mcon(cell, x, p_rows[0], 260, 320)
        via_pad(cell, x, p_rows[0], 260, 320)

    # outputs, down to the bottom edge
    for x in (q_x, WIDTH - q_x):
        box(cell, LI, x - 85, p_rows[0], x + 85, n_row)
        mcon(cell, x, p_rows[-1], 230, 370)
        box(cell, MET1, x - 85, -height, x + 85, p_rows[-1])

    # inputs, from the top edge across the NMOS to their gates in the gap
    for line, column in ((SA_Q_X, set_input), (SA_QB_X, reset_input)):
        poly_contact(cell, column, gap_row, tall=True)
        mcon(cell, column, gap_row, 290, 290)
        box(cell, MET1, line - 85, gap_row - 85, line + 85, 0)
        box(cell, MET1, min(line, column) - 85, gap_row - 145, max(line, column) + 85, gap_row + 145)
    box(cell, NPC, set_input - 185, gap_row - 185, reset_input + 185, gap_row + 185)

    # set_node, on li under the PMOS to the QB side's bar
    box(cell, LI, set_nmos - 85, gap_row - 85, set_nmos + 85, n_row)
    box(cell, LI, set_nmos - 85, gap_row - 85, set_pmos + 85, gap_row + 85)
    box(cell, LI, set_pmos - 85, wire_row - 85, set_pmos + 85, gap_row + 85)
    box(cell, LI, set_pmos - 85, wire_row - 85, WIDTH - 1705 + 85, wire_row + 85)
    box(cell, LI, WIDTH - 1705 - 85, wire_row - 85, WIDTH - 1705 + 85, pad_row)

    # rst_node, on met1 under the PMOS to the Q side's bar
    reset_pmos, reset_nmos = WIDTH - set_pmos, WIDTH - set_nmos
    box(cell, LI, reset_nmos - 85, gap_row - 85, reset_nmos + 85, n_row)
    box(cell, LI, reset_pmos - 85, gap_row - 85, reset_nmos + 85, gap_row + 85)
    box(cell, LI, reset_pmos - 85, p_rows[0] - 165, reset_pmos + 85, gap_row + 85)
    mcon(cell, reset_pmos, p_rows[0], 230, 370)
    box(cell, MET1, reset_pmos - 70, pad_row, reset_pmos + 70, p_rows[0])
    box(cell, MET1, 1705, pad_row - 70, reset_pmos + 70, pad_row + 70)
    mcon(cell, 1705, pad_row, 290, 290)

    # RAILS AND PORTS
    for name, y in (("vss", n_row), ("vdd", p_rows[0])):
        box(cell, MET2, 0, y - 130, WIDTH, y + 130)
        port(cell, MET2, name, 0, y - 130, 300, y + 130)
    port(cell, MET1, "set_n", SA_Q_X - 85, -300, SA_Q_X + 85, 0)
    port(cell, MET1, "reset_n", SA_QB_X - 85, -300, SA_QB_X + 85, 0)
    port(cell, MET1, "q", q_x - 85, -height, q_x + 85, -height + 300)
    port(cell, MET1, "qb", WIDTH - q_x - 85, -height, WIDTH - q_x + 85, -height + 300)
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
