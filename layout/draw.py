import os
import pya

LAYOUT = None
TOP = None

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'NWell': (31, 0), 'pSD': (14, 0),
    'Metal1': (8, 0), 'Metal2': (10, 0), 'Metal3': (30, 0), 'Metal4': (50, 0),
    'Metal5': (67, 0), 'TopMetal1': (126, 0),
}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1']
TEXT = 25


# DRAWING

def layer(name, datatype=None):
    number, drawing = LAYERS[name]
    return LAYOUT.layer(number, drawing if datatype is None else datatype)


def box(name, x1, y1, x2, y2):
    TOP.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, x1, x2, y, width=0.3):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width=0.3):
    box(name, x - width / 2, y1, x + width / 2, y2)


def label(net, name, x, y):
    TOP.shapes(layer(name, TEXT)).insert(pya.DText(net, pya.DTrans(x, y)))


PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = LAYOUT.create_cell(name, 'SG13_dev', params)
    return PCELLS[key]


def place(cell, x, y, mirror=False):
    trans = pya.DTrans(pya.DTrans.M90, x, y) if mirror else pya.DTrans(x, y)
    TOP.insert(pya.DCellInstArray(cell.cell_index(), trans))


def um(value):
    return '%gu' % round(value, 4)


def via(x, y, bottom, top):
    place(pcell('via_stack', b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)
    # The stack's own landing pads on the metals in between are below the minimum area (M2.d).
    if bottom in METALS:
        for name in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# DEVICES

class Mos:
    """A PCell row of fingers. Columns (source and drain) and gates count from the PCell's origin, which a mirrored row has on its right."""

    def __init__(self, kind, x, y, finger, length, fingers, mirror=False):
        self.pitch = length + 0.38
        self.width = 0.30 + fingers * self.pitch
        self.x, self.y, self.top = x, y, y + finger
        self.length, self.fingers, self.mirror = length, fingers, mirror
        cell = pcell(kind, w=um(finger * fingers), l=um(length), ng=str(fingers))
        place(cell, x + self.width if mirror else x, y, mirror)

    @classmethod
    def side(cls, kind, x, y, finger, length, fingers, side):
        """At x on the left half (side -1), or its mirror image on the right (side +1)."""
        if side < 0:
            return cls(kind, x, y, finger, length, fingers)
        width = 0.30 + fingers * (length + 0.38)
        return cls(kind, -x - width, y, finger, length, fingers, mirror=True)

    def col(self, k):
        offset = 0.15 + k * self.pitch
        return self.x + self.width - offset if self.mirror else self.x + offset

    def gate(self, k):
        offset = 0.34 + k * self.pitch + self.length / 2
        return self.x + self.width - offset if self.mirror else self.x + offset

    def right(self):
        return self.x + self.width


def gate_bar(mos, fingers, side):
    """Poly bar above or below the row with one contact a finger. Returns the y of its Metal1 strip."""
    half = mos.length / 2
    centre = mos.top + 0.45 if side == 'top' else mos.y - 0.45
    y1, y2 = (mos.top, mos.top + 0.6) if side == 'top' else (mos.y - 0.6, mos.y)
    for k in fingers:
        box('GatPoly', mos.gate(k) - half, y1, mos.gate(k) + half, y2)
        via(mos.gate(k), centre, 'GatPoly', 'Metal1')
    first = min(mos.gate(k) for k in fingers) - half
    last = max(mos.gate(k) for k in fingers) + half
    box('GatPoly', first, centre - 0.15, last, centre + 0.15)
    box('Metal1', first, centre - 0.13, last, centre + 0.13)
    return centre


def drop(mos, columns, y):
    for k in columns:
        via(mos.col(k), y, 'Metal1', 'Metal2')


def strap(mos, columns, y):
    for k in columns:
        x = mos.col(k)
        box('Metal1', x - 0.08, min(y, mos.y), x + 0.08, max(y, mos.top))


def tap(kind, x1, x2, y):
    # ntap1 draws nBuLay around its diffusion, so it stays 1 um wide (NBL.a)
    place(pcell(kind, w=um(x2 - x1), l='1u'), x1, y - 0.5)
    box('Metal1', x1, y - 0.6, x2, y + 0.6)


def pattern(units, swapped=False):
    """Order of the units of devices A and B, a common centroid that is its own mirror image with A and B exchanged."""
    order = ('ABBABAAB' * (units // 8))[:units]
    return order.translate(str.maketrans('AB', 'BA')) if swapped else order


def begin(name):
    """A new layout with one top cell, which every function below draws into."""
    global LAYOUT, TOP
    LAYOUT = pya.Layout()
    LAYOUT.dbu = 0.001
    LAYOUT.technology_name = 'sg13g2'
    TOP = LAYOUT.create_cell(name)
    PCELLS.clear()
    return LAYOUT, TOP


def write(path):
    os.makedirs(os.path.dirname(path) or '.', exist_ok=True)
    LAYOUT.write(path)
