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


def _sense_pair(cell, layer, x0, y0, x1, y1):
    """A shape of the left half and its mirror image."""
    box(cell, layer, x0, y0, x1, y1)
    box(cell, layer, WIDTH - x1, y0, WIDTH - x0, y1)


def _sense_shape(cell, layer, x0, y0, x1, y1, mirrored):
    if mirrored:
        _sense_pair(cell, layer, x0, y0, x1, y1)
    else:
        box(cell, layer, x0, y0, x1, y1)


def _sense_licons(cell, x, top, bottom, mirrored=True):
    """A column of diffusion contacts at pitch 340, centred in the row."""
    from drawing import LICON
    count = (top - bottom - 120 + 170) // 340
    y = top - (top - bottom - (count * 340 - 170)) // 2
    for _ in range(count):
        _sense_shape(cell, LICON, x - 85, y - 170, x + 85, y, mirrored)
        y -= 340


def _sense_mcons(cell, x, top, bottom, mirrored=True):
    """A column of li to met1 contacts at pitch 360 between top and bottom."""
    from drawing import MCON
    count = (top - bottom + 190) // 360
    y = top - (top - bottom - (count * 360 - 190)) // 2
    for _ in range(count):
        _sense_shape(cell, MCON, x - 85, y - 170, x + 85, y, mirrored)
        y -= 360


def _sense_poly_contact(cell, x, y):
    """Poly contact with its li pad, long in y."""
    from drawing import LI, LICON
    _sense_pair(cell, LICON, x - 85, y - 85, x + 85, y + 85)
    _sense_pair(cell, LI, x - 85, y - 165, x + 85, y + 165)


def _sense_mcon(cell, x, y, mirrored=True):
    from drawing import MCON
    _sense_shape(cell, MCON, x - 85, y - 85, x + 85, y + 85, mirrored)
    _sense_shape(cell, MET1, x - 115, y - 145, x + 115, y + 145, mirrored)


def _sense_via(cell, x, y, mirrored=True):
    from drawing import VIA
    _sense_shape(cell, VIA, x - 75, y - 75, x + 75, y + 75, mirrored)
    _sense_shape(cell, MET1, x - 130, y - 160, x + 130, y + 160, mirrored)


def _sense_via_wide(cell, x, y, mirrored=True):
    """Via whose met1 pad is wide and low, for vias on neighbouring tracks."""
    from drawing import VIA
    _sense_shape(cell, VIA, x - 75, y - 75, x + 75, y + 75, mirrored)
    _sense_shape(cell, MET1, x - 160, y - 130, x + 160, y + 130, mirrored)


def _sense_band(cell, centre, left, right, middle_gap=0):
    """One twin pair across the middle on four met2 tracks.

    The bl-side net meets its left line at x = left and its right line at
    x = right; its twin meets the mirror images. On the upper two tracks the
    bl-side net steps down in met2 at x = 3000 while its twin passes under in
    met1; the lower two tracks hold the mirror image of that crossover, so
    each net steps down once and passes under once."""
    from drawing import MET2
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
        _sense_via_wide(cell, middle - side * 370, lower, mirrored=False)
        _sense_via_wide(cell, rise, upper, mirrored=False)

    # ends on the lines
    for x in (left, twin_right):
        for y in (tracks[0], tracks[2]):
            _sense_via_wide(cell, x, y, mirrored=False)
    for x in (twin_left, right):
        for y in (tracks[1], tracks[3]):
            _sense_via_wide(cell, x, y, mirrored=False)
    return tracks


def _sense_devices(cell):
    from drawing import DIFF, LI, LICON, NPC, NSDM, NWELL, POLY, PSDM, TAP
    i1, l1, l2, i2, pmos = SENSE_I1, SENSE_L1, SENSE_L2, SENSE_I2, SENSE_P
    tail = (i2[0] - 250, i2[0] - 1750)
    reset = (pmos[1] + 420, pmos[1])

    # diffusion
    for top, bottom in (i1, i2):
        box(cell, DIFF, 1300, bottom, WIDTH - 1300, top)
    for top, bottom in (l1, l2):
        _sense_pair(cell, DIFF, 1010, bottom, 2850, top)
    _sense_pair(cell, DIFF, 315, tail[1], 995, tail[0])
    _sense_pair(cell, DIFF, 1755, pmos[1], 2865, pmos[0])
    _sense_pair(cell, DIFF, 375, reset[1], 1485, reset[0])

    # diffusion contacts
    for top, bottom in (i1, i2):
        for x in (1440, 2220):
            _sense_licons(cell, x, top, bottom)
        _sense_licons(cell, SENSE_MIDDLE, top, bottom, mirrored=False)
    for top, bottom in (l1, l2):
        for x in (1150, 1830, 2610):
            _sense_licons(cell, x, top, bottom)
    for x in (440, 870):
        _sense_licons(cell, x, *tail)
    for x in (1880, 2310, 2740):
        _sense_licons(cell, x, *pmos)
    for x in (500, 930, 1360):
        _sense_licons(cell, x, *reset)

    # input rows: the upper row's gates are contacted beside the dummies,
    # clear of the crossing above them
    _sense_pair(cell, POLY, 1580, i1[1] - 260, 2080, i1[0] + 130)
    pad = i1[0] + 505
    _sense_pair(cell, POLY, 2360, i1[1] - 130, 2860, pad + 165)
    _sense_pair(cell, POLY, 2105, pad - 165, 2385, pad + 165)
    _sense_pair(cell, POLY, 1580, i2[1] - 130, 2080, i2[0] + 260)
    _sense_pair(cell, POLY, 2360, i2[1] - 440, 2860, i2[0] + 130)

    # latch rows; each row's dummy is joined to the input row's dummy by a
    # poly bridge, contacted between the rows
    _sense_pair(cell, POLY, 1290, l1[1] - 130, 1590, i1[1] - 75)
    _sense_pair(cell, POLY, 1290, i1[1] - 260, 2080, i1[1] - 75)
    _sense_pair(cell, POLY, 2070, l1[1] - 440, 2370, l1[0] + 130)
    _sense_pair(cell, POLY, 1290, i2[0] + 75, 1590, l2[0] + 130)
    _sense_pair(cell, POLY, 1290, i2[0] + 75, 2080, i2[0] + 260)
    _sense_pair(cell, POLY, 2070, l2[1] - 130, 2370, l2[0] + 440)

    # tail, latch PMOS and reset PMOS gates
    _sense_pair(cell, POLY, 580, tail[1] - 440, 730, tail[0] + 130)
    _sense_pair(cell, POLY, 520, tail[1] - 440, 790, tail[1] - 110)
    for x in (2020, 2450):
        _sense_pair(cell, POLY, x, pmos[1] - 130, x + 150, pmos[0] + 505)
    _sense_pair(cell, POLY, 2020, pmos[0] + 175, 2875, pmos[0] + 505)
    for x in (640, 1070):
        _sense_pair(cell, POLY, x, pmos[1] - 130, x + 150, pmos[1] + 905)
    _sense_pair(cell, POLY, 640, pmos[1] + 575, 1235, pmos[1] + 905)

    # poly contacts
    for x, y in ((2240, pad), (1440, l1[0] + 275), (2220, l1[1] - 275),
                 (2220, l2[0] + 275), (1440, l2[1] - 275), (2610, i2[1] - 275),
                 (655, tail[1] - 275), (2740, pmos[0] + 340), (1100, pmos[1] + 740)):
        _sense_poly_contact(cell, x, y)
    for x0, y0, x1, y1 in ((2055, pad - 185, 2425, pad + 185),
                           (1255, l1[0] + 90, 1625, l1[0] + 460),
                           (2035, l2[0] + 90, 2405, l1[1] - 90),
                           (1255, l2[1] - 460, 1625, l2[1] - 90),
                           (2425, i2[1] - 460, 2795, i2[1] - 90),
                           (470, tail[1] - 460, 840, tail[1] - 90),
                           (915, pmos[1] + 555, 1285, pmos[1] + 925)):
        _sense_pair(cell, NPC, x0, y0, x1, y1)
    box(cell, NPC, 2555, pmos[0] + 155, WIDTH - 2555, pmos[0] + 525)

    # substrate taps beside the rows, joined to the dummies' vss on li
    taps = [(i1[0] - 1145, 1525), (l1[0] - 895, 1235), (l2[0] - 895, 1235),
            (i2[0] + 20, 1235)]
    for y, reach in taps:
        _sense_pair(cell, TAP, 315, y, 735, y + 290)
        _sense_pair(cell, LICON, 435, y + 60, 605, y + 230)
        _sense_pair(cell, LI, 355, y + 60, reach, y + 230)

    # well tap above the reset PMOS
    well_tap = pmos[0] + 180
    _sense_pair(cell, TAP, 800, well_tap, 1210, well_tap + 290)
    _sense_pair(cell, LICON, 920, well_tap + 60, 1090, well_tap + 230)
    _sense_pair(cell, LI, 840, well_tap + 60, 1565, well_tap + 230)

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
    _sense_pair(cell, NSDM, 675, well_tap - 125, 1335, well_tap + 415)
    box(cell, PSDM, 250, pmos[1] - 125, WIDTH - 250, reset[0] + 125)
    box(cell, PSDM, 1630, reset[0] + 125, WIDTH - 1630, pmos[0] + 125)
    box(cell, NWELL, 0, pmos[1] - 180, WIDTH, i2[1] - 340)


def _sense_local(cell):
    """li and met1 of each half, mirrored."""
    from drawing import LI, MCON
    pair = _sense_pair
    i1, l1, l2, i2, pmos = SENSE_I1, SENSE_L1, SENSE_L2, SENSE_I2, SENSE_P
    tail = (i2[0] - 250, i2[0] - 1750)

    # vss: dummy sources, dummy gates and substrate taps, all on li
    pair(cell, LI, 1355, l1[0] + 110, 1525, i1[0] + 15)
    pair(cell, LI, 1065, l1[0] + 110, 1525, l1[0] + 360)
    pair(cell, LI, 1065, i2[0] + 80, 1235, l1[0] + 360)
    pair(cell, LI, 1065, i2[0] + 80, 1525, l2[1] - 110)
    pair(cell, LI, 1355, i2[1] - 15, 1525, l2[1] - 110)
    pair(cell, LI, 785, tail[1] + 75, 955, tail[0] - 75)
    pair(cell, LI, 785, i2[0] - 1095, 1525, i2[0] - 925)

    # bl_drain: upper input drain to the inner S/D of the upper latch row,
    # on li; a line from there runs down over the latch row to the crossing
    jog = i1[1] - 300
    pair(cell, LI, 2135, jog - 85, 2305, i1[0] + 15)
    pair(cell, LI, 2135, jog - 85, 2695, jog + 85)
    pair(cell, LI, 2525, l1[1] + 75, 2695, jog + 85)
    _sense_mcon(cell, 2220, jog)

    # blb_drain: middle S/D of the lower latch row to the lower input drain
    # and its reset PMOS on li; a line from the top of the latch row rises to
    # the crossing
    jog = l2[1] - 300
    turn = i2[1] - 510
    rise = l2[0] - 65
    pair(cell, LI, 1745, jog - 85, 1915, rise + 85)
    pair(cell, LI, 1745, jog - 85, 2305, jog + 85)
    pair(cell, LI, 2135, turn - 85, 2305, jog + 85)
    pair(cell, LI, 415, turn - 85, 2305, turn + 85)
    pair(cell, LI, 415, pmos[1] + 45, 585, turn + 85)
    _sense_mcon(cell, 1830, rise)
    pair(cell, MET1, 1355, rise - 85, 1945, rise + 85)

    # latch cross-coupling: between the latch rows each output steps one
    # column right on li, sa_q_n from the upper drain to the lower gate and
    # sa_qb_n from the upper gate to the lower drain
    upper_gate, lower_gate = l1[1] - 275, l2[0] + 275
    pair(cell, LI, 1745, lower_gate - 85, 1915, l1[0] - 75)
    pair(cell, LI, 1745, lower_gate - 85, 2305, lower_gate + 85)
    _sense_mcon(cell, 2220, lower_gate)
    pair(cell, MET1, 2135, l2[1] - 215, 2305, lower_gate)
    pair(cell, LI, 2135, upper_gate - 85, 2695, upper_gate + 85)
    pair(cell, LI, 2525, l2[1] - 555, 2695, upper_gate + 85)
    _sense_mcon(cell, 2610, l2[1] - 470)

    # sa_q_n and sa_qb_n down to the PMOS: each steps one column left
    # between the lower latch row and the lower input row, and again above
    # the PMOS
    q_step = pmos[0] + 290
    qb_step = pmos[0] + 610
    pair(cell, MET1, 1745, l2[1] - 215, 2305, l2[1] - 45)
    pair(cell, MET1, 1745, q_step - 85, 1915, l2[1] - 215)
    pair(cell, MET1, 2135, l2[1] - 555, 2695, l2[1] - 385)
    pair(cell, MET1, 2135, qb_step - 85, 2305, l2[1] - 555)
    pair(cell, MET1, 1745, q_step - 85, 2395, q_step + 85)
    pair(cell, LI, 2225, pmos[1] - 5, 2395, pmos[0] + 5)
    _sense_mcons(cell, 2310, pmos[0] + 5, pmos[1] - 5)
    pair(cell, MET1, 2195, pmos[1] - 80, 2425, q_step + 85)
    pair(cell, MET1, 2225, pmos[1] - 510, 2395, q_step + 85)
    pair(cell, MET1, 2135, qb_step - 85, 2855, qb_step + 85)
    pair(cell, MET1, 2625, pmos[0] + 340, 2855, qb_step + 85)
    _sense_mcon(cell, 2740, pmos[0] + 340)

    # reset drain of sa_q_n, below the PMOS, and the output across the foot
    foot = -SENSE_HEIGHT
    pair(cell, LI, 1275, pmos[1] - 710, 1445, pmos[1] + 375)
    pair(cell, MCON, 1275, pmos[1] - 710, 1445, pmos[1] - 540)
    pair(cell, MET1, 1215, pmos[1] - 740, 2395, pmos[1] - 510)
    pair(cell, MET1, 2315, foot, 2485, pmos[1] - 510)

    # tail finger: source joined to the dummies' vss, drain up to the tail track
    pair(cell, LI, 355, tail[1] + 75, 525, tail[0] - 75)
    _sense_mcons(cell, 440, tail[0] - 75, tail[1] + 75)
    pair(cell, MET1, 325, tail[1] + 15, 555, tail[0] + 15)

    # sae: tail gate and reset gates down to the rail over the PMOS
    sae = pmos[1] + 740
    _sense_mcon(cell, 655, tail[1] - 275)
    pair(cell, MET1, 570, sae, 740, tail[1] - 275)
    _sense_mcon(cell, 1100, sae)

    # vdd: PMOS sources down to the rail, well tap across to them
    vdd = pmos[1] - 190
    for x in (930, 1880, 2740):
        pair(cell, LI, x - 85, vdd - 85, x + 85, pmos[0] + 5 if x > 1000 else pmos[1] + 375)
        _sense_mcon(cell, x, vdd)
    _sense_mcon(cell, 1480, pmos[0] + 325)
    pair(cell, MET1, 1395, vdd, 1565, pmos[0] + 325)
    pair(cell, MET1, 1350, vdd - 85, 2010, vdd + 85)

    # input gates of the lower row, fed from above
    _sense_mcon(cell, 2610, i2[1] - 275)


def _sense_shared(cell):
    """Tail, rails, the bitlines and the three crossing pairs."""
    from drawing import LI, MCON, MET2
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
        _sense_mcon(cell, middle, y, mirrored=False)
    box(cell, MET1, middle - 85, bottom_contact, middle + 85, top_contact)
    box(cell, MET2, 280, tail_track - 130, WIDTH - 280, tail_track + 130)
    for x in (440, middle, WIDTH - 440):
        _sense_via(cell, x, tail_track, mirrored=False)
    _sense_pair(cell, MET1, 355, tail_track, 525, i2[0] - 235)

    # rails: vss in the middle of the output crossing, sae and vdd over and
    # under the PMOS
    vss, sae, vdd = SENSE_BANDS["outputs"], pmos[1] + 740, pmos[1] - 190
    for y in (vss, sae, vdd):
        box(cell, MET2, 0, y - 130, WIDTH, y + 130)
    _sense_mcon(cell, 1440, vss)
    _sense_via(cell, 1440, vss)
    for x in (655, 1100):
        _sense_via(cell, x, sae)
    for x in (930, 1480, 1880, 2740):
        _sense_via(cell, x, vdd)

    # bl and blb: in at the top edge, across to the upper input gate, and
    # down a line beside the upper input row to the crossing over it. The
    # twin's line from the crossing runs down the same side to the lower
    # input gate of that side, fed along the gate's own pad.
    pad = i1[0] + 505
    _sense_pair(cell, MET1, 860, pad, 1030, 0)
    _sense_pair(cell, MET1, 565, pad - 85, 2355, pad + 85)
    _sense_mcon(cell, 2240, pad)
    tracks = _sense_band(cell, SENSE_BANDS["bitlines"], 650, WIDTH - 1050)
    _sense_pair(cell, MET1, 565, tracks[3] - 130, 735, pad)
    feed = i2[1] - 275
    _sense_pair(cell, MET1, 965, feed, 1135, tracks[0] + 130)
    for x in (1050, 2610):
        _sense_via(cell, x, feed)
    _sense_pair(cell, MET2, 890, feed - 130, 2770, feed + 130)

    # bl_drain and blb_drain over the upper latch row. Each net's lines run
    # the full height of the band, so both crossovers are screened alike from
    # the latch gates beside them.
    tracks = _sense_band(cell, SENSE_BANDS["drains"], 2220, WIDTH - 1440)
    _sense_pair(cell, MET1, 2135, tracks[3] - 130, 2305, i1[1] - 300)
    _sense_pair(cell, MET1, 1355, l2[0] - 150, 1525, tracks[0] + 130)
    box(cell, MET1, 2220, tracks[2] - 130, 2630, tracks[2] + 130)
    box(cell, MET1, WIDTH - 2630, tracks[0] - 130, WIDTH - 2220, tracks[0] + 130)

    # sa_q_n and sa_qb_n over the lower input row; each net's end contact and
    # its crossover contact on the same track are one pad
    tracks = _sense_band(cell, SENSE_BANDS["outputs"], 1830, WIDTH - 2220, middle_gap=400)
    box(cell, MET1, 2220, tracks[1] - 130, 2630, tracks[1] + 130)
    box(cell, MET1, WIDTH - 2630, tracks[3] - 130, WIDTH - 2220, tracks[3] + 130)


def draw_sense_amp():
    from drawing import MET2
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
