#!/usr/bin/env python3
"""Draw the column circuits write_driver, sense_amp and output_latch, one GDS each."""

import sys
from datetime import datetime
from pathlib import Path

import gdstk

from drawing import (DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA,
                     box, licon_column, licons, mcon, poly_contact, port, square, tap, via_pad)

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
# net of the bl side has the shapes of its blb twin. Both pairs are common
# centroids on two strips that run down the cell, one in each half, with the
# gates across the strips: the input pair dummy-A-B-dummy beside
# dummy-B-A-dummy, and under it the latch NMOS pair in the same pattern. A
# tail finger closes each latch strip. The gates are contacted in the gaps
# between the strips. Three twin pairs cross the middle: the bitlines above
# the input strips, the internal nodes between the input and latch strips and
# the outputs over the latch gap, the last two each in a band of four met2
# tracks (_sense_band). bl_drain's line stands next to the gap, so that the
# internal nodes' band interleaves the twins over a short length only.
SENSE_MIDDLE = WIDTH // 2
SENSE_INPUT = (300, 2300)             # left input strip, x
SENSE_LATCH = (300, 1800)             # left latch strip, x
SENSE_HEIGHT = 9020

# Rows of the left strips, top and bottom (nm). The right strips hold the
# twin of each net.
SENSE_ROWS = {
    "vss_top": (-330, -610),
    "dummy_top": (-610, -1110),
    "drain_a": (-1110, -1390),                # bl_drain
    "gate_a": (-1390, -1890),                 # bl
    "tail": (-1890, -2170),
    "gate_b": (-2170, -2670),                 # blb
    "drain_b": (-2670, -2950),                # blb_drain
    "dummy_mid": (-2950, -3450),
    "vss_mid": (-3450, -3810),                # input strip ends 80 nm short of the latch dummy
    "latch_dummy_top": (-3810, -4110),
    "source_top": (-4110, -4390),             # bl_drain
    "latch_gate_top": (-4390, -4690),         # sa_qb_n
    "drain_top": (-4690, -4970),              # sa_q_n
    "drain_bottom": (-5240, -5520),           # sa_qb_n
    "latch_gate_bottom": (-5520, -5820),      # sa_q_n
    "source_bottom": (-5820, -6100),          # blb_drain
    "latch_dummy_bottom": (-6100, -6400),
    "vss_bottom": (-6400, -6680),
    "tail_gate": (-6680, -6830),
    "tail_drain": (-6830, -7110),
}
SENSE_VSS_MID = -3630                 # contact row of vss_mid, in the latch strip's part
SENSE_PMOS = (-7705, -8705)
SENSE_RESET = (-7705, -8125)

# Lines down the left half (x) and the rails (y)
SENSE_BL = 1750                       # bl from the top edge to its upper gate
SENSE_BL_LOWER = 3330                 # bl down to its lower gate, in the right half
SENSE_TAIL_LINE = 190
SENSE_VSS_LINE = 520
SENSE_BLB_DRAIN = 920
SENSE_BL_DRAIN = 2150
SENSE_Q = 1760
SENSE_QB = 2200
SENSE_RAILS = {"vss": -1450, "sae": -7385, "vdd": -8805}
SENSE_LOWER_GATE = -2390              # lower gate contacts, high in their row
SENSE_BANDS = {"drains": -3530, "outputs": -5255}      # middle of each band


def _sense_centre(row):
    top, bottom = SENSE_ROWS[row]
    return (top + bottom) // 2


def _sense_row_contacts(cell, row, xs, left, right):
    """Diffusion contacts of one row of a strip at xs, and the row's li from left to right."""
    y = _sense_centre(row)
    for x in xs:
        licons(cell, x, [y], mirror=SENSE_MIDDLE)
    box(cell, LI, left, y - 85, right, y + 85, mirror=SENSE_MIDDLE)
    return y


def _sense_stack(cell, x, y, mirror=None):
    """li to met2 through met1 at one point."""
    square(cell, MCON, x, y, 85, mirror)
    square(cell, VIA, x, y, 75, mirror)
    box(cell, MET1, x - 160, y - 130, x + 160, y + 130, mirror)
    box(cell, MET2, x - 160, y - 130, x + 160, y + 130, mirror)


def _sense_gate_pad(cell, x, y, li_top):
    """Poly contact on a tall pad in the latch gap, its li only 85 nm below the contact."""
    box(cell, POLY, x - 135, y - 165, x + 135, y + 165, SENSE_MIDDLE)
    square(cell, LICON, x, y, 85, SENSE_MIDDLE)
    box(cell, LI, x - 170, y - 85, x + 170, li_top, SENSE_MIDDLE)


def _sense_band(cell, middle_y, left, right, mirrored=False):
    """One twin pair across the middle on four met2 tracks.

    The bl-side net has its lines at x = left and right, its twin at the
    mirror images. Every track carries one net on one side of the middle and
    its twin on the other. In the upper pair of tracks one net steps down in
    met2 at x = 3000 while its twin passes under on met1 and turns up on the
    far side; the lower pair is the mirror image of the upper one in the
    band's middle line, with the twins exchanged, so each net crosses once
    over and once under. With mirrored, the band is drawn as its mirror image
    about x = 3000, which turns the crossovers at x = 2630 and gives each net
    the other's part of them."""
    middle = SENSE_MIDDLE
    twin_left, twin_right = WIDTH - right, WIDTH - left
    tracks = [middle_y + 560, middle_y + 200, middle_y - 200, middle_y - 560]

    def rect(layer, x0, y0, x1, y1):
        if mirrored:
            x0, x1 = WIDTH - x1, WIDTH - x0
        box(cell, layer, x0, y0, x1, y1)

    def pad(x, y, met1_x, met1_y):
        rect(VIA, x - 75, y - 75, x + 75, y + 75)
        rect(MET1, x - met1_x, y - met1_y, x + met1_x, y + met1_y)
        rect(MET2, x - 160, y - 130, x + 160, y + 130)

    # track segments: the bl-side net on the left of tracks 0 and 2 and the
    # right of tracks 1 and 3, its twin elsewhere
    segments = [(left - 160, middle + 70, 0), (middle + 210, twin_right + 160, 0),
                (twin_left - 160, middle - 210, 1), (middle - 70, right + 160, 1),
                (left - 160, middle - 210, 2), (middle - 70, twin_right + 160, 2),
                (twin_left - 160, middle + 70, 3), (middle + 210, right + 160, 3)]
    for x0, x1, track in segments:
        rect(MET2, x0, tracks[track] - 70, x1, tracks[track] + 70)

    # crossovers: a met2 step at the middle between the two tracks of a pair,
    # and a met1 path under it along the inner track that turns to the outer
    # one at x = 3370
    near, far = middle - 370, middle + 370
    for outer, inner in ((tracks[0], tracks[1]), (tracks[3], tracks[2])):
        low, high = min(outer, inner), max(outer, inner)
        rect(MET2, middle - 70, low - 70, middle + 70, high + 70)
        rect(MET1, near, inner - 70, far, inner + 70)
        rect(MET1, far - 160, low - 130, far + 160, high + 130)
        pad(near, inner, 160, 130)
        pad(far, outer, 160, 130)

    # ends on the lines; where a line's via and a crossover's via on the same
    # track segment come close, one pad joins them
    for x, ys in ((left, tracks[0::2]), (twin_right, tracks[0::2]),
                  (twin_left, tracks[1::2]), (right, tracks[1::2])):
        for y in ys:
            pad(x, y, 130, 160)
    if near - twin_left < 460:
        rect(MET2, twin_left, tracks[1] - 130, near, tracks[1] + 130)
    if right - far < 460:
        rect(MET2, far, tracks[3] - 130, right, tracks[3] + 130)
    return tracks


def _sense_strips(cell):
    """Diffusion, gates and diffusion contacts of both strips of each half."""
    rows, middle = SENSE_ROWS, SENSE_MIDDLE
    input_left, input_right = SENSE_INPUT
    latch_left, latch_right = SENSE_LATCH

    box(cell, DIFF, input_left, rows["vss_mid"][1] + 80, input_right, rows["vss_top"][0], mirror=middle)
    box(cell, DIFF, latch_left, rows["drain_top"][1], latch_right, rows["vss_mid"][0], mirror=middle)
    box(cell, DIFF, latch_left, rows["tail_drain"][1], latch_right, rows["drain_bottom"][0], mirror=middle)

    # gates across the strips, each with 130 nm of poly past both edges
    for row in ("dummy_top", "gate_a", "gate_b", "dummy_mid"):
        top, bottom = rows[row]
        box(cell, POLY, input_left - 130, bottom, input_right + 130, top, mirror=middle)
    for row in ("latch_dummy_top", "latch_gate_top", "latch_gate_bottom", "latch_dummy_bottom",
                "tail_gate"):
        top, bottom = rows[row]
        box(cell, POLY, latch_left - 130, bottom, latch_right + 130, top, mirror=middle)

    # diffusion contacts: six a row in the input strip, four in the latch strip
    input_xs = [445 + 340 * i for i in range(6)]
    latch_xs = input_xs[:4]
    _sense_row_contacts(cell, "vss_top", input_xs[:5], 280, 1970)
    for row in ("drain_a", "tail", "drain_b"):
        _sense_row_contacts(cell, row, input_xs, 280, 2310)
    for x in latch_xs:
        licons(cell, x, [SENSE_VSS_MID], mirror=middle)
    box(cell, LI, 280, SENSE_VSS_MID - 85, 1630, SENSE_VSS_MID + 85, mirror=middle)
    _sense_row_contacts(cell, "source_top", latch_xs, 280, SENSE_BL_DRAIN + 85)
    _sense_row_contacts(cell, "drain_top", latch_xs, 280, 2770)
    _sense_row_contacts(cell, "drain_bottom", latch_xs, 280, 2285)
    _sense_row_contacts(cell, "source_bottom", latch_xs, 280, 1630)
    _sense_row_contacts(cell, "vss_bottom", latch_xs, 280, 2160)
    _sense_row_contacts(cell, "tail_drain", latch_xs, 280, 1630)

    # implants: the n+ implant runs to the side edges, where the neighbours' meets it
    box(cell, NSDM, 0, rows["vss_mid"][1] + 80 - 125, input_right + 125, rows["vss_top"][0] + 125,
        mirror=middle)
    box(cell, NSDM, 0, rows["tail_drain"][1] - 125, latch_right + 125, rows["vss_mid"][0] + 125,
        mirror=middle)


def _sense_gate_contacts(cell):
    """Gate contacts in the gaps between the strips, and the dummies' ties to vss."""
    rows, middle = SENSE_ROWS, SENSE_MIDDLE

    # input gates: bl's upper gate at x = 2575, blb's lower gate at 2670,
    # under the line that brings blb across
    upper_gate, lower_gate = _sense_centre("gate_a"), SENSE_LOWER_GATE
    blb_lower = WIDTH - SENSE_BL_LOWER
    dummy_top = -900
    for row, end in (("dummy_top", 2710), ("gate_a", 2710), ("gate_b", blb_lower + 135)):
        box(cell, POLY, 2300, rows[row][1], end, rows[row][0], mirror=middle)
    for x, y in ((2575, dummy_top), (2575, upper_gate), (blb_lower, lower_gate)):
        poly_contact(cell, x, y, tall=False, pad=False, mirror=middle)
        box(cell, NPC, x - 185, y - 185, x + 185, y + 185, mirror=middle)

    # the upper gate is picked up on bl's line over the strip
    box(cell, LI, SENSE_BL - 85, upper_gate - 85, 2745, upper_gate + 85, mirror=middle)

    # upper dummy to the top vss row on li
    box(cell, LI, 1830, dummy_top - 85, 2405, dummy_top + 85, mirror=middle)
    box(cell, LI, 1830, dummy_top - 85, 2000, SENSE_ROWS["vss_top"][0] - 55, mirror=middle)

    # the dummies beside the vss row between the input and latch strips are
    # contacted in the gap at equal distances above and below the middle of
    # the internal nodes' band, on one li block tied to the row
    band = SENSE_BANDS["drains"]
    upper, lower = band + 315, band - 315
    box(cell, POLY, 2430, upper - 135, 2740, upper + 135, mirror=middle)
    box(cell, POLY, 2410, lower - 135, 2740, lower + 135, mirror=middle)
    box(cell, POLY, SENSE_LATCH[1], rows["latch_dummy_top"][1], 2740, rows["latch_dummy_top"][0],
        mirror=middle)
    for y in (upper, lower):
        poly_contact(cell, 2575, y, tall=False, pad=False, mirror=middle)
    box(cell, NPC, 2390, lower - 185, 2760, upper + 185, mirror=middle)
    box(cell, LI, 2405, lower - 85, 2745, upper + 85, mirror=middle)
    box(cell, LI, 1630, SENSE_VSS_MID - 85, 2405, SENSE_VSS_MID + 85, mirror=middle)

    # latch gates: each gate crosses to the other output's row in the gap.
    # The upper gate (sa_qb_n on the left) falls to the lower drain near the
    # strip, the lower gate (sa_q_n) rises to the upper drain further out, so
    # that no output's poly reaches under the internal nodes' band.
    top_gate, bottom_gate = rows["latch_gate_top"], rows["latch_gate_bottom"]
    fall, rise = (2075, -5170), (2600, _sense_centre("drain_top"))
    box(cell, POLY, 1930, bottom_gate[1] + 75, rise[0] + 75, bottom_gate[0] - 75, mirror=middle)
    box(cell, POLY, rise[0] - 75, bottom_gate[0] - 75, rise[0] + 75, rise[1], mirror=middle)
    _sense_gate_pad(cell, *rise, rise[1] + 85)
    box(cell, POLY, SENSE_LATCH[1], top_gate[1], 2150, top_gate[0], mirror=middle)
    box(cell, POLY, 2000, fall[1], 2150, top_gate[1], mirror=middle)
    poly_contact(cell, *fall, tall=False, mirror=middle)
    box(cell, LI, fall[0] - 170, _sense_centre("drain_bottom"), fall[0] + 170, fall[1], mirror=middle)
    box(cell, NPC, fall[0] - 185, fall[1] - 185, rise[0] + 185, rise[1] + 185, mirror=middle)

    # lower latch dummies to the bottom vss row on li, with a substrate tap
    # beside each contact; the taps reach every n+ diffusion of the cell
    lower_dummy = _sense_centre("latch_dummy_bottom")
    box(cell, POLY, SENSE_LATCH[1], rows["latch_dummy_bottom"][1], 2240, rows["latch_dummy_bottom"][0],
        mirror=middle)
    poly_contact(cell, 2075, lower_dummy, tall=False, pad=False, mirror=middle)
    box(cell, NPC, 1890, lower_dummy - 185, 2260, lower_dummy + 185, mirror=middle)
    box(cell, LI, 1905, _sense_centre("vss_bottom"), 2245, lower_dummy, mirror=middle)
    box(cell, TAP, 2395, lower_dummy - 125, 2805, lower_dummy + 125, mirror=middle)
    box(cell, PSDM, 2270, lower_dummy - 250, WIDTH - 2270, lower_dummy + 250)
    licons(cell, 2600, [lower_dummy], mirror=middle)
    box(cell, LI, 1905, lower_dummy - 85, 2765, lower_dummy + 85, mirror=middle)

    # tail gates: one poly bar across the gap, down to the sae contact
    tail_gate = rows["tail_gate"]
    sae = SENSE_RAILS["sae"]
    box(cell, POLY, SENSE_LATCH[1], tail_gate[1], WIDTH - SENSE_LATCH[1], tail_gate[0])
    box(cell, POLY, middle - 75, sae, middle + 75, tail_gate[1])
    box(cell, POLY, middle - 135, sae - 165, middle + 135, sae + 165)
    square(cell, LICON, middle, sae, 85)
    box(cell, LI, middle - 170, sae - 85, middle + 170, sae + 85)
    box(cell, NPC, middle - 185, sae - 185, middle + 185, sae + 185)
    _sense_stack(cell, middle, sae)


def _sense_pmos(cell):
    """Reset and latch PMOS under the latch strips, and the well tap between them."""
    middle = SENSE_MIDDLE
    pmos_top, pmos_bottom = SENSE_PMOS
    reset_bottom = SENSE_RESET[1]
    sae, vdd = SENSE_RAILS["sae"], SENSE_RAILS["vdd"]

    # diffusion: the internal node's reset [vdd | rs | blb_drain] on its own,
    # then [sa_q_n | rs | vdd | pl | sa_q_n | pl | vdd]. The source between
    # the narrow reset and the latch PMOS is 330 nm wide, so that the wide
    # part still passes the latch PMOS gate by 250 nm. The well tap is butted
    # between the two halves, 300 nm from the gates.
    box(cell, DIFF, 180, reset_bottom, 890, pmos_top, mirror=middle)
    box(cell, DIFF, 1160, reset_bottom, 1920, pmos_top, mirror=middle)
    box(cell, DIFF, 1670, pmos_bottom, 2800, pmos_top, mirror=middle)
    box(cell, TAP, 2800, pmos_bottom, WIDTH - 2800, pmos_top)
    box(cell, PSDM, 0, pmos_bottom - 125, 2800, pmos_top + 125, mirror=middle)
    box(cell, NSDM, 2800, pmos_bottom - 125, WIDTH - 2800, pmos_top + 125)
    box(cell, NWELL, 0, pmos_bottom - 180, WIDTH, SENSE_ROWS["tail_drain"][1] - 340)

    # gates, joined by bars above the diffusion: the resets on sae, the latch
    # PMOS on the other output
    for x in (460, 1440):
        box(cell, POLY, x, reset_bottom - 130, x + 150, sae + 135, mirror=middle)
    for x in (1920, 2350):
        box(cell, POLY, x, pmos_bottom - 130, x + 150, sae + 135, mirror=middle)
    box(cell, POLY, 460, sae - 135, 1590, sae + 135, mirror=middle)
    box(cell, POLY, 1920, sae - 135, 2500, sae + 135, mirror=middle)
    for x in (1300, 2210):
        poly_contact(cell, x, sae, tall=False, pad=False, mirror=middle)
        box(cell, NPC, x - 185, sae - 185, x + 185, sae + 185, mirror=middle)
    _sense_stack(cell, 1300, sae, mirror=middle)
    box(cell, LI, 2210, sae - 85, SENSE_QB + 85, sae + 85, mirror=middle)
    mcon(cell, SENSE_QB, sae, 230, 290, mirror=middle)

    # diffusion contacts, each column on its own li
    for x in (320, 750, 1300, 1755):
        licon_column(cell, x, pmos_top, reset_bottom, mirror=middle)
    for x in (2210, 2650):
        licon_column(cell, x, pmos_top, pmos_bottom, mirror=middle)
    licon_column(cell, middle, pmos_top, pmos_bottom)
    reset_li = (-8080, -7750)
    pmos_li = (pmos_bottom - 5, pmos_top + 5)

    # vdd: sources and the well tap down to the rail
    for x in (320, 1755):
        box(cell, LI, x - 85, vdd - 145, x + 85, reset_li[1], mirror=middle)
        _sense_stack(cell, x, vdd, mirror=middle)
    box(cell, LI, 2565, vdd - 145, WIDTH - 2565, pmos_li[1])
    _sense_stack(cell, middle, vdd)

    # sa_q_n: both drains on one met1 line, which leaves across the foot
    q_row = -8300
    box(cell, LI, 1215, q_row - 145, 1385, reset_li[1], mirror=middle)
    box(cell, LI, 2125, pmos_li[0], 2295, pmos_li[1], mirror=middle)
    for x in (1300, 2210):
        mcon(cell, x, q_row, 230, 290, mirror=middle)
    box(cell, MET1, 1185, q_row - 70, SA_Q_X + 85, q_row + 70, mirror=middle)
    box(cell, MET1, 1185, q_row - 70, SENSE_Q + 70, q_row + 145, mirror=middle)
    box(cell, MET1, SA_Q_X - 85, -SENSE_HEIGHT, SA_Q_X + 85, q_row + 70, mirror=middle)
    box(cell, MET1, SENSE_Q - 70, q_row, SENSE_Q + 70, _sense_centre("drain_top"), mirror=middle)

    # blb_drain's reset drain, reached from its line
    jog = -7870
    box(cell, LI, 665, reset_li[0], 835, reset_li[1], mirror=middle)
    mcon(cell, 750, jog, 230, 290, mirror=middle)
    box(cell, MET1, 635, jog - 70, SENSE_BLB_DRAIN + 70, jog + 145, mirror=middle)


def _sense_lines(cell):
    """bl and blb, the tail, and the lines that the two bands join."""
    rows, middle = SENSE_ROWS, SENSE_MIDDLE
    upper_gate, lower_gate = _sense_centre("gate_a"), SENSE_LOWER_GATE

    # bl: in at the top edge, across on met1 and down to its upper gate
    turn = -150
    box(cell, MET1, BL_X - 85, turn - 70, BL_X + 85, 0, mirror=middle)
    box(cell, MET1, BL_X - 85, turn - 70, SENSE_BL + 70, turn + 70, mirror=middle)
    box(cell, MET1, SENSE_BL - 70, upper_gate, SENSE_BL + 70, turn + 70, mirror=middle)
    mcon(cell, SENSE_BL, upper_gate, 230, 290, mirror=middle)

    # the crossing: bl steps over to the right half on met2 and comes down
    # past blb, which crosses to the left half on met1 lower down. Each then
    # runs down on met1 in the other half to its lower gate.
    hop, landing = -545, -900
    via_pad(cell, SENSE_BL, turn, 320, 260)
    box(cell, MET2, SENSE_BL, turn - 70, SENSE_BL_LOWER + 70, turn + 70)
    box(cell, MET2, SENSE_BL_LOWER - 70, landing, SENSE_BL_LOWER + 70, turn)
    via_pad(cell, SENSE_BL_LOWER, landing, 320, 260)
    blb_lower = WIDTH - SENSE_BL_LOWER
    box(cell, MET1, blb_lower - 70, hop - 70, WIDTH - SENSE_BL + 70, hop + 70)
    for x, top in ((SENSE_BL_LOWER, landing), (blb_lower, hop)):
        box(cell, MET1, x - 70, lower_gate, x + 70, top)
        mcon(cell, x, lower_gate, 290, 230)

    # tail: the input strips' tail rows meet across the gap on li, and each
    # joins the tail finger under it along a line at the side edge
    tail_top, tail_bottom = _sense_centre("tail"), _sense_centre("tail_drain")
    box(cell, LI, 2300, tail_top - 85, WIDTH - 2300, tail_top + 85)
    for y in (tail_top, tail_bottom):
        box(cell, LI, SENSE_TAIL_LINE - 85, y - 85, 300, y + 85, mirror=middle)
        mcon(cell, SENSE_TAIL_LINE, y, 230, 290, mirror=middle)
    box(cell, MET1, SENSE_TAIL_LINE - 70, tail_bottom, SENSE_TAIL_LINE + 70, tail_top, mirror=middle)

    # vss: a line over the outer part of each half joins the three vss rows
    # to the top rail
    vss = SENSE_RAILS["vss"]
    ends = [_sense_centre("vss_top"), SENSE_VSS_MID, _sense_centre("vss_bottom")]
    for y in ends:
        mcon(cell, SENSE_VSS_LINE, y, 230, 290, mirror=middle)
    box(cell, MET1, SENSE_VSS_LINE - 70, ends[-1], SENSE_VSS_LINE + 70, ends[0], mirror=middle)
    via_pad(cell, SENSE_VSS_LINE, vss, 260, 320, met2=False, mirror=middle)

    # bl_drain and blb_drain: from the input drains down to the latch sources
    drain_a, drain_b = _sense_centre("drain_a"), _sense_centre("drain_b")
    source_top, source_bottom = _sense_centre("source_top"), _sense_centre("source_bottom")
    for x, y in ((SENSE_BL_DRAIN, drain_a), (SENSE_BLB_DRAIN, drain_b),
                 (SENSE_BLB_DRAIN, source_bottom)):
        mcon(cell, x, y, 230, 290, mirror=middle)
    mcon(cell, SENSE_BL_DRAIN, source_top, 290, 230, mirror=middle)
    box(cell, MET1, SENSE_BL_DRAIN - 70, source_top, SENSE_BL_DRAIN + 70, drain_a, mirror=middle)
    box(cell, MET1, SENSE_BLB_DRAIN - 70, -7870, SENSE_BLB_DRAIN + 70, drain_b, mirror=middle)

    # The band is drawn mirrored. Its crossovers still couple a little to the
    # bitlines' lower gates above and the latch below, and this way round
    # the layout offset is about half that of the other.
    _sense_band(cell, SENSE_BANDS["drains"], SENSE_BL_DRAIN, WIDTH - SENSE_BLB_DRAIN, mirrored=True)

    # sa_q_n and sa_qb_n: each output's drain and the other output's gate
    # meet on li in the gap; their lines run from their band to the PMOS.
    # sa_qb_n's line is widened where its two vias and its drain contact
    # come close.
    tracks = _sense_band(cell, SENSE_BANDS["outputs"], SENSE_Q, WIDTH - SENSE_QB)
    drain_top, drain_bottom = _sense_centre("drain_top"), _sense_centre("drain_bottom")
    mcon(cell, SENSE_Q, drain_top, 230, 290, mirror=middle)
    mcon(cell, SENSE_QB, drain_bottom, 230, 290, mirror=middle)
    box(cell, MET1, SENSE_Q - 70, drain_top, SENSE_Q + 70, tracks[0], mirror=middle)
    box(cell, MET1, SENSE_QB - 70, SENSE_RAILS["sae"], SENSE_QB + 70, tracks[1], mirror=middle)
    box(cell, MET1, SENSE_QB - 130, tracks[3], SENSE_QB + 130, tracks[1], mirror=middle)


def draw_sense_amp():
    cell = gdstk.Cell("sense_amp")
    _sense_strips(cell)
    _sense_gate_contacts(cell)
    _sense_pmos(cell)
    _sense_lines(cell)

    # RAILS AND PORTS
    for name, y in SENSE_RAILS.items():
        box(cell, MET2, 0, y - 130, WIDTH, y + 130)
        port(cell, MET2, name, 0, y - 130, 300, y + 130)
    foot = -SENSE_HEIGHT
    port(cell, MET1, "bl", BL_X - 85, -300, BL_X + 85, 0)
    port(cell, MET1, "blb", BLB_X - 85, -300, BLB_X + 85, 0)
    port(cell, MET1, "sa_q_n", SA_Q_X - 85, foot, SA_Q_X + 85, foot + 170)
    port(cell, MET1, "sa_qb_n", SA_QB_X - 85, foot, SA_QB_X + 85, foot + 170)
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
