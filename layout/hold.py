# ============================================================================
# hold.py   four-sample hold bank layout
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya
import kit

# ----------------------------------------------------------------------------
# Devices, from spice/hold.spice
# ----------------------------------------------------------------------------

#              pcell     w         l
SWITCH_N = ("nmosHV", "0.5u",   "1u")
SWITCH_P = ("pmosHV", "1u",     "0.5u")
UNIT     = ("cmim",   "12.85u", "12.85u")

# Switches from the top, with their gate ports.
SWITCHES = [("hr", "hrg", "hrgb"), ("hs", "hsg", "hsgb"),
            ("lr", "lrg", "lrgb"), ("ls", "lsg", "lsgb")]

# Unit capacitors, bottom row first. Each net has one unit in every row and
# column, and its units form two pairs placed point-symmetric about the centre.
ARRAY = [["hr", "hs", "lr", "ls"],
         ["lr", "ls", "hr", "hs"],
         ["hs", "hr", "ls", "lr"],
         ["ls", "lr", "hs", "hr"]]

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------

WIDTH      = 77.0
HEIGHT     = 73.0
UNIT_SIZE  = 12.85
UNIT_PITCH = 16.85
ARRAY_X    = 12.0               # lower left MIM corner of the array
ARRAY_Y    = 1.0
DROP_DX    = 1.4                # top plate drop, left of each unit
TRACK_STEP = 3.0
OUT_DX     = 11.5               # output riser under each column

NMOS_X     = 1.5
PMOS_X     = 4.7
SWITCH_Y   = 68.0               # PMOS active bottom of the top switch
SWITCH_PITCH = 3.2
IN_X       = 3.8
HELD_X     = 6.8                # held riser of the top switch
HELD_STEP  = 1.0

# Buses run above the array, each between two vss shields.
BUS_Y      = {"hr": 69.6, "hs": 68.4, "lr": 67.2, "ls": 66.0}
SHIELD_Y   = [65.4, 66.6, 67.8, 69.0, 70.2]
BUS_LEFT   = 6.5
BUS_RIGHT  = 74.5

VDDA_Y     = (70.4, 71.4)
VSS_Y      = (71.8, 73.0)
PAD        = (0.4, 0.4)         # via stack landings


OUT_COLUMN = {"hr": 0, "hs": 1, "lr": 2, "ls": 3}

ARRAY_RIGHT = ARRAY_X + (len(ARRAY) - 1) * UNIT_PITCH + UNIT_SIZE


def switch_y(index):
    return SWITCH_Y - index * SWITCH_PITCH


def port_table():
    ports = {"vdda": ("Metal1", 0.5,  70.9),
             "vss":  ("Metal1", 0.5,  72.4),
             "in":   ("Metal3", IN_X, HEIGHT - 0.2)}
    for index, (net, gate, gateb) in enumerate(SWITCHES):
        ports[gate]  = ("Metal2", 0.2, switch_y(index) + 1.2)
        ports[gateb] = ("Metal2", 0.2, switch_y(index) - 0.45)
        ports[net]   = ("Metal2", ARRAY_X + OUT_COLUMN[net] * UNIT_PITCH + OUT_DX, 0.2)
    return ports


PORTS = port_table()


def draw(layout):
    cell = layout.create_cell("hold")

    # --------------------------------------------------------------------
    # Switches
    # --------------------------------------------------------------------

    for index, (net, gate, gateb) in enumerate(SWITCHES):
        y = switch_y(index)
        held_x = HELD_X + index * HELD_STEP

        # NMOS reads in, gate, held; PMOS reads held, gate, in
        pcell, w, l = SWITCH_N
        kit.device(layout, cell, pcell, {"w": w, "l": l, "ng": "1"}, NMOS_X, y + 0.25)
        pcell, w, l = SWITCH_P
        kit.device(layout, cell, pcell, {"w": w, "l": l, "ng": "1"}, PMOS_X, y)

        # gates out to the left edge
        kit.box(layout, cell, "GatPoly", NMOS_X + 0.34, y + 0.75, NMOS_X + 1.34, y + 1.4)
        kit.via(layout, cell, "GatPoly", "Metal2", NMOS_X + 0.84, y + 1.2)
        kit.box(layout, cell, "Metal1", NMOS_X + 0.71, y + 1.0, NMOS_X + 0.97, y + 1.4)
        kit.wire(layout, cell, "Metal2", 0.15, y + 1.2, NMOS_X + 0.84, y + 1.2, 0.3, extend=True)
        kit.box(layout, cell, "GatPoly", PMOS_X + 0.34, y - 0.65, PMOS_X + 0.84, y)
        kit.via(layout, cell, "GatPoly", "Metal2", PMOS_X + 0.59, y - 0.45)
        kit.box(layout, cell, "Metal1", PMOS_X + 0.46, y - 0.65, PMOS_X + 0.72, y - 0.25)
        kit.wire(layout, cell, "Metal2", 0.15, y - 0.45, PMOS_X + 0.59, y - 0.45, 0.3, extend=True)

        # in below the pair, up to the trunk
        kit.box(layout, cell, "Metal1", NMOS_X + 0.07, y - 1.3, NMOS_X + 0.23, y + 0.25)
        kit.box(layout, cell, "Metal1", PMOS_X + 0.95, y - 1.3, PMOS_X + 1.11, y)
        kit.box(layout, cell, "Metal1", NMOS_X + 0.07, y - 1.3, PMOS_X + 1.11, y - 1.1)
        kit.stack(layout, cell, "Metal1", "Metal3", IN_X, y - 1.2, PAD)

        # held between the pair, out to its riser
        kit.box(layout, cell, "Metal1", NMOS_X + 1.45, y + 0.4, PMOS_X + 0.23, y + 0.6)
        kit.via(layout, cell, "Metal1", "Metal2", PMOS_X - 0.4, y + 0.5)
        kit.wire(layout, cell, "Metal2", PMOS_X - 0.4, y + 0.5, held_x, y + 0.5, 0.3, extend=True)
        kit.wire(layout, cell, "Metal2", held_x, BUS_Y[net], held_x, y + 0.5, 0.3, extend=True)
        kit.stack(layout, cell, "Metal2", "Metal3", held_x, BUS_Y[net], PAD)

    top = switch_y(0)
    bottom = switch_y(len(SWITCHES) - 1)
    kit.wire(layout, cell, "Metal3", IN_X, bottom - 1.2, IN_X, HEIGHT - 0.2, 0.4, extend=True)
    kit.box(layout, cell, "ThickGateOx", NMOS_X - 0.62, bottom - 0.62, PMOS_X + 1.8, top + 1.62)

    # PMOS well, tied to vdda
    kit.box(layout, cell, "NWell", PMOS_X - 0.62, bottom - 0.62, PMOS_X + 1.8, VDDA_Y[0])
    kit.device(layout, cell, "ntap1", {"w": "1u", "l": "1u"}, PMOS_X + 0.09, VDDA_Y[0])

    # --------------------------------------------------------------------
    # Capacitor array
    # --------------------------------------------------------------------

    # Every top plate drops through a hole in the vss bottom plate to its own
    # Metal4 track, which runs up to the net's Metal3 bus. Tracks of one
    # column belong to four nets, so they are spread across the unit.
    pcell, w, l = UNIT
    holes = pya.Region()
    for row, nets in enumerate(ARRAY):
        for column, net in enumerate(nets):
            x = ARRAY_X + column * UNIT_PITCH
            y = ARRAY_Y + row * UNIT_PITCH
            kit.device(layout, cell, pcell, {"w": w, "l": l}, x, y)

            drop_x = x - DROP_DX
            drop_y = y + UNIT_SIZE / 2.0
            track_x = x + 1.0 + (len(ARRAY) - 1 - row) * TRACK_STEP
            kit.box(layout, cell, "TopMetal1", drop_x - 0.82, drop_y - 0.82, x + 0.6, drop_y + 0.82)
            kit.via(layout, cell, "Metal4", "TopMetal1", drop_x, drop_y)
            kit.wire(layout, cell, "Metal4", drop_x, drop_y, track_x, drop_y, 0.3, extend=True)
            kit.wire(layout, cell, "Metal4", track_x, BUS_Y[net], track_x, drop_y, 0.3, extend=True)
            kit.stack(layout, cell, "Metal3", "Metal4", track_x, BUS_Y[net], PAD)
            if column > 0:      # the first column drops outside the plate
                holes.insert(pya.Box(kit.nm(drop_x - 0.61), kit.nm(drop_y - 0.61),
                                     kit.nm(drop_x + 0.61), kit.nm(drop_y + 0.61)))

    plate = pya.Region(pya.Box(kit.nm(ARRAY_X - 0.6), kit.nm(ARRAY_Y - 0.6),
                               kit.nm(ARRAY_RIGHT + 0.6), kit.nm(HEIGHT)))
    cell.shapes(kit.layer(layout, "Metal5")).insert(plate - holes)

    # held buses, shields and outputs
    for net, y in BUS_Y.items():
        kit.wire(layout, cell, "Metal3", BUS_LEFT, y, BUS_RIGHT, y, 0.4, extend=True)
        _, x, _ = PORTS[net]
        kit.wire(layout, cell, "Metal2", x, 0.15, x, y, 0.3, extend=True)
        kit.stack(layout, cell, "Metal2", "Metal3", x, y, PAD)
    for y in SHIELD_Y:
        kit.wire(layout, cell, "Metal3", BUS_LEFT, y, BUS_RIGHT + 0.8, y, 0.3, extend=True)
        kit.stack(layout, cell, "Metal3", "Metal5", BUS_RIGHT + 0.8, y, PAD)

    # --------------------------------------------------------------------
    # Rails and ports
    # --------------------------------------------------------------------

    kit.box(layout, cell, "Metal1", 0.0, VDDA_Y[0], WIDTH, VDDA_Y[1])
    kit.box(layout, cell, "Metal1", 0.0, VSS_Y[0], WIDTH, VSS_Y[1])
    kit.device(layout, cell, "ptap1", {"w": kit.size(WIDTH - 1.0), "l": "0.6u"}, 0.5, VSS_Y[0] + 0.4)

    # bottom plate down to the vss rail
    x = ARRAY_X + 1.0
    while x < ARRAY_RIGHT:
        kit.via(layout, cell, "Metal1", "Metal5", x, (VSS_Y[0] + VSS_Y[1]) / 2.0, 2, 2)
        x += 4.0

    for port, (metal, x, y) in PORTS.items():
        kit.label(layout, cell, metal, port, x, y)

    return cell


if __name__ == "__main__":
    layout = kit.new_layout()
    top = draw(layout)
    os.makedirs("build/layout", exist_ok=True)
    kit.write(layout, top, "build/layout/hold.gds")
