# ============================================================================
# kit.py   SG13G2 layers and drawing primitives
# ============================================================================

import os

import pya

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "MIM":        (36, 0),
    "ThickGateOx": (44, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "Via4":       (66, 0),
    "Metal5":     (67, 0),
    "TopVia1":    (125, 0),
    "TopMetal1":  (126, 0),
    "Vmim":       (129, 0),
}

# Port labels go on the pin text datatype of their metal.
TEXT_DATATYPE = 25

UM = 1000


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 1.0 / UM
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def nm(value):
    """Microns to database units, on the 5 nm grid."""
    return int(round(value * UM / 5.0)) * 5


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def device(layout, parent, pcell, params, x, y, rotation=0, mirror=False):
    """Places a kit PCell (SG13_dev) at (x, y) um; parameters as strings
    such as '2u'. Returns the instance."""
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {pcell} is not in SG13_dev")
    trans = pya.Trans(rotation, mirror, nm(x), nm(y))
    return parent.insert(pya.CellInstArray(cell.cell_index(), trans))


def box(layout, cell, name, x1, y1, x2, y2):
    shape = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(layer(layout, name)).insert(shape)
    return shape


def label(layout, cell, name, text, x, y):
    """Port label on the pin text datatype of a metal, at (x, y) um."""
    number, _ = LAYERS[name]
    target = layout.layer(number, TEXT_DATATYPE)
    cell.shapes(target).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))


def via(layout, parent, bottom, top, x, y, columns=1, rows=1):
    """Kit via stack centred at (x, y) um, from bottom to top layer."""
    params = {"b_layer": bottom, "t_layer": top,
              "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}
    cell = layout.create_cell("via_stack", "SG13_dev", params)
    centre = cell.bbox().center()
    trans = pya.Trans(nm(x) - centre.x, nm(y) - centre.y)
    return parent.insert(pya.CellInstArray(cell.cell_index(), trans))


def write(layout, cell, path):
    """Writes cell and everything below it as GDS."""
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


def wire(layout, cell, name, x1, y1, x2, y2, width, extend=False):
    """Straight wire of a given width between two points on one axis, its
    ends extended by half the width where asked."""
    half = width / 2.0
    end = half if extend else 0.0
    if x1 == x2:
        box(layout, cell, name, x1 - half, min(y1, y2) - end, x1 + half, max(y1, y2) + end)
    else:
        box(layout, cell, name, min(x1, x2) - end, y1 - half, max(x1, x2) + end, y1 + half)


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def stack(layout, cell, bottom, top, x, y, pad=(0.3, 0.5)):
    """Via stack with the metals it passes through padded to their minimum
    area; pad is one (width, height) or one for each metal. The kit's Metal5
    landing under TopVia1 is large enough already."""
    via(layout, cell, bottom, top, x, y)
    start = METALS.index(bottom) + 1 if bottom in METALS else 0
    for metal in METALS[start:METALS.index(top)]:
        if metal != "Metal5" or top != "TopMetal1":
            width, height = pad[metal] if isinstance(pad, dict) else pad
            box(layout, cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

# PCell geometry of a finger: contact strip centre and gate start from the
# device origin, and the extra pitch beyond the gate length.
STRIP = 0.15
GATE  = 0.34
SPACE = 0.38


def size(value):
    return "%gu" % value


class Row:
    """Fingers on one diffusion strip, from abutted PCells."""

    def __init__(self, x, y, width):
        self.y = y
        self.width = width
        self.strips = [x + STRIP]
        self.gates = []

    @property
    def top(self):
        return self.y + self.width

    @property
    def left(self):
        return self.strips[0] - STRIP

    @property
    def right(self):
        return self.strips[-1] + STRIP


def chain(layout, cell, transistor, x, y, lengths=None):
    """Single-finger devices sharing their diffusion, one per length. A
    transistor is (pcell, width, length, fingers), each finger width / fingers."""
    pcell, width, length, fingers = transistor
    finger = width / fingers
    row = Row(x, y, finger)
    origin = x
    for gate_length in lengths or [length]:
        params = {"w": size(finger), "l": size(gate_length), "ng": "1"}
        device(layout, cell, pcell, params, origin, y)
        row.gates.append((origin + GATE, origin + GATE + gate_length))
        origin += gate_length + SPACE
        row.strips.append(origin + STRIP)
    return row


def gate_centre(row, k):
    return (row.gates[k][0] + row.gates[k][1]) / 2.0


def bar(layout, cell, row, picks, below, left=None, right=None):
    """Poly bar joining the picked gates 0.36 um off the active; returns its
    centre y. Gates left off the bar end 0.18 um from it."""
    if below:
        y1, y2, end = row.y - 0.66, row.y - 0.36, row.y - 0.18
    else:
        y1, y2, end = row.top + 0.36, row.top + 0.66, row.top + 0.18
    chosen = [row.gates[k] for k in picks]
    for x1, x2 in chosen:
        box(layout, cell, "GatPoly", x1, min(end, y1), x2, max(end, y2))
    start = chosen[0][0] if left is None else left
    stop = chosen[-1][1] if right is None else right
    box(layout, cell, "GatPoly", start, y1, stop, y2)
    return (y1 + y2) / 2.0


def dummy(layout, cell, row, rail_y):
    """Gate and both sides of a dummy tied to the rail on Metal1."""
    x1, x2 = row.gates[0]
    if rail_y < row.y:
        poly, contact, metal = (row.y - 0.52, row.y - 0.18), row.y - 0.37, (rail_y, row.y)
    else:
        poly, contact, metal = (row.top + 0.18, row.top + 0.52), row.top + 0.37, (row.top, rail_y)
    box(layout, cell, "GatPoly", x1, poly[0], x2, poly[1])
    middle = (x1 + x2) / 2.0
    box(layout, cell, "Cont", middle - 0.08, contact - 0.08, middle + 0.08, contact + 0.08)
    box(layout, cell, "Metal1", row.strips[0] - 0.08, metal[0], row.strips[-1] + 0.08, metal[1])


def label_ports(layout, cell, ports, skip=()):
    """Labels every port of a PORTS table at its own point."""
    for port, (metal, x, y) in ports.items():
        if port not in skip:
            label(layout, cell, metal, port, x, y)


def write_block(draw, name):
    """Draws one block alone and writes build/layout/NAME.gds."""
    layout = new_layout()
    top = draw(layout)
    os.makedirs("build/layout", exist_ok=True)
    write(layout, top, f"build/layout/{name}.gds")
