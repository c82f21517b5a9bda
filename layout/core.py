# ============================================================================
# core.py   signal path from pixel to hold bank, assembled
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya
import kit
import colbias
import hold
import pga
import pixel

# ----------------------------------------------------------------------------
# Placement, um
# ----------------------------------------------------------------------------

EDGE       = 2.0                # stub length out to the core's edge
HOLD_GAP   = 2.0                # pga above the hold bank
PGA_GAP    = 3.0                # bias jogs and vcm between pga and colbias
PIXEL_GAP  = 3.0                # coltail and iref between colbias and pixel

# The pga is mirrored, so its out lands on the hold bank's in and its in
# faces the pixel's out. The column line and pout are then straight, and
# colbias sits left of the column line with vbn dropping straight onto the
# pga.
HOLD_X     = EDGE
HOLD_Y     = EDGE
PGA_X      = HOLD_X + hold.PORTS["in"][1] - (pga.WIDTH - pga.PORTS["out"][1])
PGA_Y      = HOLD_Y + hold.HEIGHT + HOLD_GAP
COLUMN_X   = PGA_X + pga.WIDTH - pga.PORTS["in"][1]
COLBIAS_X  = PGA_X + pga.WIDTH - pga.PORTS["vbn"][1] - colbias.PORTS["vbn"][1]
COLBIAS_Y  = PGA_Y + pga.HEIGHT + PGA_GAP
PIXEL_X    = COLUMN_X - pixel.PORTS["out"][1]
PIXEL_Y    = COLBIAS_Y + colbias.HEIGHT + PIXEL_GAP
TOP        = PIXEL_Y + pixel.HEIGHT + EDGE

#              block      x           y           mirrored
PLACES = {
    "hold":    (hold,     HOLD_X,     HOLD_Y,     False),
    "pga":     (pga,      PGA_X,      PGA_Y,      True),
    "colbias": (colbias,  COLBIAS_X,  COLBIAS_Y,  False),
    "pixel":   (pixel,    PIXEL_X,    PIXEL_Y,    False),
}

# Supply straps right of the stack, Metal4, each with a via stack onto every
# block's Metal1 rail.
VSS_X      = (HOLD_X + hold.WIDTH + 1.0, HOLD_X + hold.WIDTH + 3.0)
VDDA_X     = (VSS_X[1] + 1.0, VSS_X[1] + 3.0)

# horizontal runs in the gaps
VCM_Y      = PGA_Y + pga.HEIGHT + 1.0
BIAS_Y     = PGA_Y + pga.HEIGHT + 2.2
TAIL_Y     = COLBIAS_Y + colbias.HEIGHT + 1.0

WIRE       = {"Metal1": 0.16, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3}

# Port stubs out to the core's edges, as wide as the blocks' own lines. pd is
# labelled on a copy of the pixel's own pad, because the photodiode sits
# beside the transfer gate and any run of pd beside tx couples the gate's
# edge into it.
#     block     port      side      width
STUBS = [
    ("pixel",  "pd",     "here",    0.3),
    ("pixel",  "tx",     "left",    0.3),
    ("pixel",  "rst",    "left",    0.3),
    ("pixel",  "rstb",   "left",    0.3),
    ("pixel",  "vrst",   "left",    0.3),
    ("pixel",  "sel",    "top",     0.3),
    ("pixel",  "fbb",    "top",     0.3),
    ("pixel",  "azb",    "top",     0.3),
    ("pga",    "prst",   "left",    0.2),
    ("pga",    "prstb",  "left",    0.2),
    ("hold",   "hrg",    "left",    0.3),
    ("hold",   "hrgb",   "left",    0.3),
    ("hold",   "hsg",    "left",    0.3),
    ("hold",   "hsgb",   "left",    0.3),
    ("hold",   "lrg",    "left",    0.3),
    ("hold",   "lrgb",   "left",    0.3),
    ("hold",   "lsg",    "left",    0.3),
    ("hold",   "lsgb",   "left",    0.3),
    ("hold",   "hr",     "bottom",  0.3),
    ("hold",   "hs",     "bottom",  0.3),
    ("hold",   "lr",     "bottom",  0.3),
    ("hold",   "ls",     "bottom",  0.3),
]


def port(block, name):
    """A block port's metal and place in core um."""
    module, x0, y0, mirrored = PLACES[block]
    metal, x, y = module.PORTS[name]
    return metal, (x0 + module.WIDTH - x if mirrored else x0 + x), y0 + y


def draw(layout):
    blocks = {name: PLACES[name][0].draw(layout) for name in PLACES}
    cell = layout.create_cell("core")

    def wire(metal, x1, y1, x2, y2, width=None, extend=True):
        kit.wire(layout, cell, metal, x1, y1, x2, y2, width or WIRE[metal], extend)

    def label(metal, text, x, y):
        kit.label(layout, cell, metal, text, x, y)

    # --------------------------------------------------------------------
    # Blocks
    # --------------------------------------------------------------------

    for name, (module, x, y, mirrored) in PLACES.items():
        if mirrored:
            trans = pya.Trans(pya.Trans.M90, kit.nm(x + module.WIDTH), kit.nm(y))
        else:
            trans = pya.Trans(kit.nm(x), kit.nm(y))
        cell.insert(pya.CellInstArray(blocks[name].cell_index(), trans))

    # --------------------------------------------------------------------
    # Supplies
    # --------------------------------------------------------------------

    for net, strap in (("vss", VSS_X), ("vdda", VDDA_X)):
        rails = []
        for module, x, y, _ in PLACES.values():
            bottom, top = module.VSS_Y if net == "vss" else module.VDDA_Y
            rails.append((x + module.WIDTH, y + bottom, y + top))
        middle = (strap[0] + strap[1]) / 2.0
        highest = max(top for _, _, top in rails)
        kit.box(layout, cell, "Metal4", strap[0], min(bottom for _, bottom, _ in rails), strap[1], highest)
        for right, bottom, top in rails:
            kit.box(layout, cell, "Metal1", right, bottom, strap[1], top)
            kit.via(layout, cell, "Metal1", "Metal4", middle, (bottom + top) / 2.0, 3, 2)
        label("Metal4", net, middle, highest - 0.5)

    # --------------------------------------------------------------------
    # Signal path
    # --------------------------------------------------------------------

    # col: pixel out straight down to the pga's in
    _, x, top = port("pixel", "out")
    _, _, bottom = port("pga", "in")
    wire("Metal3", x, bottom, x, top, 0.4)
    label("Metal3", "col", x, bottom + 1.0)

    # pout: pga out straight down to the hold bank's in
    _, x, top = port("pga", "out")
    _, _, bottom = port("hold", "in")
    wire("Metal3", x, bottom, x, top, 0.4)
    label("Metal3", "pout", x, (bottom + top) / 2.0)

    # coltail: under the pixel's vdda rail, over to the colbias
    _, x1, y1 = port("pixel", "coltail")
    _, x2, y2 = port("colbias", "coltail")
    wire("Metal2", x1, TAIL_Y, x1, y1)
    wire("Metal2", x1, TAIL_Y, x2, TAIL_Y)
    wire("Metal2", x2, y2, x2, TAIL_Y)

    # vbn: straight down, onto the pga's Metal3 line
    _, x, y1 = port("colbias", "vbn")
    _, _, y2 = port("pga", "vbn")
    wire("Metal2", x, BIAS_Y, x, y1)
    kit.stack(layout, cell, "Metal2", "Metal3", x, BIAS_Y)
    wire("Metal3", x, y2, x, BIAS_Y)

    # vbc: one jog on Metal3 beside vbn
    _, x1, y1 = port("colbias", "vbc")
    _, x2, y2 = port("pga", "vbc")
    wire("Metal3", x1, BIAS_Y, x1, y1)
    wire("Metal3", x2, BIAS_Y, x1, BIAS_Y)
    wire("Metal3", x2, y2, x2, BIAS_Y)

    # --------------------------------------------------------------------
    # Ports at the core's edge
    # --------------------------------------------------------------------

    # vcm: on Metal4 under the bias jogs, out to the left edge
    metal, x, y = port("pga", "vcm")
    wire(metal, x, y, x, VCM_Y)
    kit.stack(layout, cell, metal, "Metal4", x, VCM_Y)
    wire("Metal4", 0.0, VCM_Y, x, VCM_Y, extend=False)
    label("Metal4", "vcm", 0.2, VCM_Y)

    # iref: up out of the colbias, then left beside the coltail run
    metal, x, y = port("colbias", "iref")
    wire(metal, x, y, x, TAIL_Y, 0.4)
    wire(metal, 0.0, TAIL_Y, x + 0.2, TAIL_Y, 0.4, extend=False)
    label(metal, "iref", 0.2, TAIL_Y)

    for block, name, side, width in STUBS:
        metal, x, y = port(block, name)
        if side == "here":
            kit.box(layout, cell, metal, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            label(metal, name, x, y)
        elif side == "left":
            wire(metal, 0.0, y, x, y, width, extend=False)
            label(metal, name, 0.2, y)
        elif side == "top":
            wire(metal, x, y, x, TOP, width, extend=False)
            label(metal, name, x, TOP - 0.2)
        else:
            wire(metal, x, 0.0, x, y, width, extend=False)
            label(metal, name, x, 0.2)

    # --------------------------------------------------------------------
    # Probe names
    # --------------------------------------------------------------------

    # fd and inn keep their schematic names in the extracted netlist. Each
    # label sits on a copy of the pixel's own Metal1 at that point, so no
    # shape is added near fd.
    for name in pixel.INTERNAL:
        metal, x, y = port("pixel", name)
        half = WIRE[metal] / 2.0
        kit.box(layout, cell, metal, x - half, y - half, x + half, y + half)
        label(metal, "xpix_" + name, x, y)

    return cell, blocks


if __name__ == "__main__":
    layout = kit.new_layout()
    top, blocks = draw(layout)
    os.makedirs("build/layout", exist_ok=True)
    kit.write(layout, top, "build/layout/core.gds")
    for name, cell in blocks.items():
        kit.write(layout, cell, f"build/layout/{name}.gds")
