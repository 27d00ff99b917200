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


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def via(cell, x, y):
    square(cell, VIA, x, y, 75)


def port(cell, metal, name, x0, y0, x1, y1):
    label, pin = {MET1: (MET1_LABEL, MET1_PIN), MET2: (MET2_LABEL, MET2_PIN)}[metal]
    box(cell, pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=label[0], texttype=label[1]))
