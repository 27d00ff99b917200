"""Layers and drawing helpers shared by the layout scripts (coordinates in nm)."""

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
LI_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)


# SHAPES
# Every helper takes mirror, the x of a vertical axis: given, it draws the
# shape and its mirror image about that axis.
def box(cell, layer, x0, y0, x1, y1, mirror=None):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=layer[0], datatype=layer[1]))
    if mirror is not None:
        box(cell, layer, 2 * mirror - x1, y0, 2 * mirror - x0, y1)


def square(cell, layer, x, y, half, mirror=None):
    box(cell, layer, x - half, y - half, x + half, y + half, mirror)


def via(cell, x, y):
    square(cell, VIA, x, y, 75)


# CONTACTS, VIAS AND TAPS
def licons(cell, x, ys, mirror=None):
    for y in ys:
        square(cell, LICON, x, y, 85, mirror)


def licon_column(cell, x, top, bottom, mirror=None):
    """Diffusion contacts at pitch 340, centred between top and bottom."""
    count = (top - bottom - 120 + 170) // 340
    y = top - (top - bottom - (count * 340 - 170)) // 2
    for _ in range(count):
        box(cell, LICON, x - 85, y - 170, x + 85, y, mirror)
        y -= 340


def poly_contact(cell, x, y, tall, pad=True, mirror=None):
    """Poly contact with its li, and with pad its poly. With tall, the 80 nm
    enclosures of poly and li lie above and below the contact."""
    wide, narrow = (135, 165) if tall else (165, 135)
    if pad:
        box(cell, POLY, x - wide, y - narrow, x + wide, y + narrow, mirror)
    square(cell, LICON, x, y, 85, mirror)
    if tall:
        box(cell, LI, x - 85, y - 165, x + 85, y + 165, mirror)
    else:
        box(cell, LI, x - 170, y - 85, x + 170, y + 85, mirror)


def mcon(cell, x, y, width=290, height=290, mirror=None):
    """li to met1 contact with a met1 pad of width by height."""
    square(cell, MCON, x, y, 85, mirror)
    box(cell, MET1, x - width // 2, y - height // 2, x + width // 2, y + height // 2, mirror)


def via_pad(cell, x, y, width=320, height=260, met2=True, mirror=None):
    """met1 to met2 via with pads of width by height, on met2 too unless a track covers it."""
    square(cell, VIA, x, y, 75, mirror)
    layers = (MET1, MET2) if met2 else (MET1,)
    for layer in layers:
        box(cell, layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2, mirror)


def tap(cell, left, right, y, xs, implant, mirror=None):
    """A tap 410 nm high with its implant and contacts at xs, joined on li."""
    box(cell, TAP, left, y - 205, right, y + 205, mirror)
    box(cell, implant, left - 125, y - 330, right + 125, y + 330, mirror)
    for x in xs:
        licons(cell, x, [y], mirror)
    box(cell, LI, xs[0] - 165, y - 85, xs[-1] + 165, y + 85, mirror)


# PORTS
def port(cell, metal, name, x0, y0, x1, y1):
    label, pin = {MET1: (MET1_LABEL, MET1_PIN), MET2: (MET2_LABEL, MET2_PIN)}[metal]
    box(cell, pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=label[0], texttype=label[1]))
