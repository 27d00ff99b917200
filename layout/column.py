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
# A strip is one diffusion with vertical gates, given as alternating lengths
# of diffusion and widths of the gates between them: [285, 420, 285] is one
# 0.42 um device with its two end regions. Where two gates of different width
# meet, the wider diffusion stops 80 nm short of the narrower gate.
def _write_strip(cell, x0, top, parts, implant):
    """Draw the strip from x0 along x, hanging from top, and return its gates as (left, right)."""
    from drawing import DIFF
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


def _write_licons(cell, x, ys):
    from drawing import LICON, square
    for y in ys:
        square(cell, LICON, x, y, 85)


def _write_poly_contact(cell, x, y, tall):
    """Poly pad and its contact. With tall, the 80 nm enclosures of poly and li lie above and below."""
    from drawing import LI, LICON, POLY, square
    wide, narrow = (135, 165) if tall else (165, 135)
    box(cell, POLY, x - wide, y - narrow, x + wide, y + narrow)
    square(cell, LICON, x, y, 85)
    if tall:
        box(cell, LI, x - 85, y - 165, x + 85, y + 165)
    else:
        box(cell, LI, x - 170, y - 85, x + 170, y + 85)


def _write_mcon(cell, x, y, width=290, height=290):
    from drawing import MCON, square
    square(cell, MCON, x, y, 85)
    box(cell, MET1, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def _write_via(cell, x, y, upright=False):
    from drawing import VIA, square
    wide, high = (130, 160) if upright else (160, 130)
    square(cell, VIA, x, y, 75)
    box(cell, MET1, x - wide, y - high, x + wide, y + high)
    box(cell, MET2, x - wide, y - high, x + wide, y + high)


def _write_tap(cell, left, right, y, xs, implant):
    """A tap 410 nm high with contacts at xs, joined on li."""
    from drawing import LI, TAP
    box(cell, TAP, left, y - 205, right, y + 205)
    box(cell, implant, left - 125, y - 330, right + 125, y + 330)
    for x in xs:
        _write_licons(cell, x, [y])
    box(cell, LI, xs[0] - 165, y - 85, xs[-1] + 165, y + 85)


def _write_stack(cell, mirror, top, gate_track):
    """One bitline's pull-down pair, its diffusion hanging from top, drawn for BL or
    mirrored for BLB. The data gate's stub crosses both tracks, with its via on gate_track."""
    from drawing import DIFF, LI, NPC, NSDM, POLY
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
        _write_poly_contact(cell, at(1720), y, tall=False)
    rect(NPC, 1535, data - 200, 1905, enable + 200)

    # drain on the bitline, source to vss
    for x in (605, 945, 1285):
        _write_licons(cell, at(x), [drain, source])
    rect(LI, 520, drain - 165, 1370, drain + 165)
    rect(LI, 440, source - 165, 1370, source + 165)
    _write_mcon(cell, at(945), drain, 230, 290)
    _write_mcon(cell, at(560), source, 230, 370)

    # wen, and the data gate's stub over the x and y tracks
    _write_mcon(cell, at(1720), enable, 320, 260)
    _write_via(cell, at(1720), enable)
    _write_mcon(cell, at(1720), data, 320, 260)
    rect(MET1, 1560, data - 530, 1880, data + 130)
    _write_via(cell, at(1720), gate_track)
    return enable, data, source


def draw_write_driver():
    from drawing import LI, NPC, NSDM, NWELL, POLY, PSDM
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
        _write_licons(cell, x, p_rows)
        _write_licons(cell, x, [n_row])
        box(cell, LI, x - 85, p_rows[1] - 165, x + 85, p_rows[0] + 165)
        box(cell, LI, x - 85, n_row - 165, x + 85, n_row + 165)

    # supplies on met2 over their strips
    for x in (ends[0], supply):
        _write_mcon(cell, x, p_rows[0], 320, 260)
        _write_via(cell, x, p_rows[0])
        _write_mcon(cell, x, n_row, 320, 260)
        _write_via(cell, x, n_row)

    # x, from both strips' middle contact to the store gate and the x track
    box(cell, LI, x_node - 85, n_row, x_node + 85, p_rows[1])
    _write_poly_contact(cell, store, gap_row, tall=True)
    box(cell, LI, x_node - 85, gap_row - 85, store, gap_row + 85)
    _write_mcon(cell, x_node, p_rows[0], 230, 370)
    box(cell, MET1, x_node - 70, p_rows[0], x_node + 70, x_track)
    _write_via(cell, x_node, x_track)

    # y, from both strips' end contact to the keeper gate and the y track
    box(cell, LI, y_node - 85, n_row, y_node + 85, top_row + 85)
    _write_poly_contact(cell, keeper, top_row, tall=True)
    box(cell, LI, keeper, top_row - 85, y_node, top_row + 85)
    _write_mcon(cell, keeper, top_row, 290, 290)
    box(cell, MET1, keeper - 70, top_row, keeper + 70, y_track)
    _write_via(cell, keeper, y_track)

    # clocks, le_n in the gap and le under the NMOS strip
    le_n_row = p_bottom - 300
    for column in (clock_left, clock_right):
        _write_poly_contact(cell, column, top_row, tall=True)
        _write_poly_contact(cell, column, bottom_row, tall=False)
        _write_mcon(cell, column, top_row, 230, 370)
        _write_mcon(cell, column, bottom_row, 290, 290)
    box(cell, MET1, clock_left - 70, le_n_row, clock_left + 70, top_row)
    _write_via(cell, clock_left, le_n_row)
    _write_via(cell, clock_left, bottom_row)
    jog = clock_right + 475
    box(cell, MET1, clock_right - 70, p_bottom + 80, clock_right + 70, top_row)
    box(cell, MET1, clock_right - 70, p_bottom + 80, jog + 70, p_bottom + 220)
    box(cell, MET1, jog - 70, bottom_row, jog + 70, p_bottom + 220)
    _write_via(cell, jog, bottom_row)
    box(cell, MET1, clock_right - 70, bottom_row, clock_right + 70, le_n_row)
    _write_via(cell, clock_right, le_n_row)

    # d pin on the data gate's contact
    _write_poly_contact(cell, data, bottom_row, tall=False)
    _write_mcon(cell, data, bottom_row, 290, 290)
    npc_low, npc_high = bottom_row - 185, bottom_row + 185
    box(cell, NPC, data - 185, npc_low, clock_right + 185, npc_high)
    for column in (clock_left, clock_right, keeper):
        box(cell, NPC, column - 185, top_row - 185, column + 185, top_row + 185)
    box(cell, NPC, store - 185, gap_row - 185, store + 185, gap_row + 185)

    # TAPS
    # Wells and substrate are tied left of the latch, the substrate right of it too.
    _write_tap(cell, 340, 970, p_rows[0], [485, 825], NSDM)
    box(cell, LI, 340, p_rows[0] - 85, ends[0], p_rows[0] + 85)
    _write_tap(cell, 340, 970, n_row - 45, [485, 825], PSDM)
    box(cell, LI, 340, n_row - 85, ends[0], n_row + 85)
    _write_tap(cell, 5040, 5670, n_row - 45, [5185, 5525], PSDM)
    box(cell, LI, 5185, n_row - 85, 5690, n_row + 85)

    # vss from the bitline stacks down to the rail
    for x in (560, WIDTH - 560):
        box(cell, MET1, x - 70, n_row, x + 70, stack_source)
        _write_mcon(cell, x, n_row, 260, 320)
        _write_via(cell, x, n_row, upright=True)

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
def draw_sense_amp():
    cell = gdstk.Cell("sense_amp")
    return cell


# OUTPUT LATCH
# One column of gates serves both strips: the Q inverter, the set NAND's
# feedback and input, the reset NAND's input and feedback, the QB inverter.
# Each feedback pair shares its poly with the inverter beside it, joined by a
# bar under the PMOS, and the two nodes cross there, set_node on li and
# rst_node on met1.
def _latch_bridge(cell, left, right, y, pad):
    """Poly bar joining two gates under the PMOS strip, with its contact at pad."""
    from drawing import NPC, POLY
    box(cell, POLY, left, y - 75, right, y + 75)
    _write_poly_contact(cell, pad, y - 170, tall=False)
    box(cell, NPC, pad - 185, y - 355, pad + 185, y + 15)


def draw_output_latch():
    from drawing import LI, NPC, NSDM, NWELL, POLY, PSDM
    cell = gdstk.Cell("output_latch")
    height = 4275
    n_top, p_top = -315, -1760
    n_bottom, p_bottom = n_top - 840, p_top - 1680
    n_rows, p_rows = [n_top - 210, n_top - 630], [p_top - 210 - 420 * row for row in range(4)]
    gap_row, bar_row = n_bottom - 275, p_bottom - 150
    pad_row, wire_row = bar_row - 170, bar_row - 510

    # STRIPS
    p_gates = _write_strip(cell, 890, p_top, [265, 1680, 800, 420, 430, 840, 330, 840, 430, 420, 800, 1680, 265], PSDM)
    _write_strip(cell, 890, n_top, [265, 840, 265], NSDM)
    _write_strip(cell, 1840, n_top, [265, 840, 430, 840, 330, 840, 430, 840, 265], NSDM)
    _write_strip(cell, 4430, n_top, [265, 840, 265], NSDM)
    box(cell, NWELL, 0, p_bottom - 180, WIDTH, p_top + 180)
    q_inverter, set_feedback, set_input, reset_input, reset_feedback, qb_inverter = \
        [(left + right) // 2 for left, right in p_gates]

    # gate poly, shared by both strips
    for column in (set_input, reset_input):
        box(cell, POLY, column - 75, p_top - 840 - 130, column + 75, n_top + 130)
    for column in (q_inverter, set_feedback, reset_feedback, qb_inverter):
        box(cell, POLY, column - 75, bar_row, column + 75, n_top + 130)
    _latch_bridge(cell, q_inverter - 75, set_feedback + 75, bar_row, 1705)
    _latch_bridge(cell, reset_feedback - 75, qb_inverter + 75, bar_row, WIDTH - 1705)

    # diffusion contacts
    q_x, supply_x, set_pmos, set_nmos = 1015, 1445, 2395, 1965
    for x in (q_x, supply_x, WIDTH - supply_x, WIDTH - q_x):
        _write_licons(cell, x, p_rows)
        box(cell, LI, x - 85, p_rows[-1] - 165, x + 85, p_rows[0] + 165)
    _write_licons(cell, WIDTH // 2, p_rows[:2])
    box(cell, LI, WIDTH // 2 - 85, p_rows[1] - 165, WIDTH // 2 + 85, p_rows[0] + 165)
    for x in (q_x, supply_x, set_nmos, WIDTH // 2, WIDTH - set_nmos, WIDTH - supply_x, WIDTH - q_x):
        _write_licons(cell, x, n_rows)
        box(cell, LI, x - 85, n_rows[1] - 165, x + 85, n_rows[0] + 165)
    for x in (set_pmos, WIDTH - set_pmos):
        _write_licons(cell, x, p_rows[:1])

    # supplies and taps
    for x in (supply_x, WIDTH // 2, WIDTH - supply_x):
        _write_mcon(cell, x, n_rows[0], 320, 260)
        _write_via(cell, x, n_rows[0])
        _write_mcon(cell, x, p_rows[0], 320, 260)
        _write_via(cell, x, p_rows[0])
    for x in (475, WIDTH - 475):
        _write_tap(cell, x - 145, x + 145, n_top - 420, [x], PSDM)
        box(cell, LI, x - 85, n_top - 420, x + 85, n_rows[0] + 165)
        _write_mcon(cell, x, n_rows[0], 260, 320)
        _write_via(cell, x, n_rows[0], upright=True)
        _write_tap(cell, x - 145, x + 145, p_top - 420, [x], NSDM)
        box(cell, LI, x - 85, p_top - 420, x + 85, p_rows[0] + 165)
        _write_mcon(cell, x, p_rows[0], 260, 320)
        _write_via(cell, x, p_rows[0], upright=True)

    # outputs, down to the bottom edge
    for x in (q_x, WIDTH - q_x):
        box(cell, LI, x - 85, p_rows[0], x + 85, n_rows[1])
        _write_mcon(cell, x, p_rows[-1], 230, 370)
        box(cell, MET1, x - 85, -height, x + 85, p_rows[-1])

    # inputs, from the top edge across the NMOS to their gates in the gap
    for line, column in ((SA_Q_X, set_input), (SA_QB_X, reset_input)):
        _write_poly_contact(cell, column, gap_row, tall=True)
        _write_mcon(cell, column, gap_row, 290, 290)
        box(cell, MET1, line - 85, gap_row - 85, line + 85, 0)
        box(cell, MET1, min(line, column) - 85, gap_row - 145, max(line, column) + 85, gap_row + 145)
    box(cell, NPC, set_input - 185, gap_row - 185, reset_input + 185, gap_row + 185)

    # set_node, on li under the PMOS to the QB side's bar
    box(cell, LI, set_nmos - 85, gap_row - 85, set_nmos + 85, n_rows[1])
    box(cell, LI, set_nmos - 85, gap_row - 85, set_pmos + 85, gap_row + 85)
    box(cell, LI, set_pmos - 85, wire_row - 85, set_pmos + 85, gap_row + 85)
    box(cell, LI, set_pmos - 85, wire_row - 85, WIDTH - 1705 + 85, wire_row + 85)
    box(cell, LI, WIDTH - 1705 - 85, wire_row - 85, WIDTH - 1705 + 85, pad_row)

    # rst_node, on met1 under the PMOS to the Q side's bar
    reset_pmos, reset_nmos = WIDTH - set_pmos, WIDTH - set_nmos
    box(cell, LI, reset_nmos - 85, gap_row - 85, reset_nmos + 85, n_rows[1])
    box(cell, LI, reset_pmos - 85, gap_row - 85, reset_nmos + 85, gap_row + 85)
    box(cell, LI, reset_pmos - 85, p_rows[0] - 165, reset_pmos + 85, gap_row + 85)
    _write_mcon(cell, reset_pmos, p_rows[0], 230, 370)
    box(cell, MET1, reset_pmos - 70, pad_row, reset_pmos + 70, p_rows[0])
    box(cell, MET1, 1705, pad_row - 70, reset_pmos + 70, pad_row + 70)
    _write_mcon(cell, 1705, pad_row, 290, 290)

    # RAILS AND PORTS
    for name, y in (("vss", n_rows[0]), ("vdd", p_rows[0])):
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
