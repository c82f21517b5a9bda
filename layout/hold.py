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

WIDTH      = 86.0
HEIGHT     = 70.8
UNIT_SIZE  = 12.85
PLATE      = 0.125              # top plate inset in the MIM
PITCH_X    = 19.9               # drop pad and a TopMetal1 shield between units
PITCH_Y    = 17.6
ARRAY_X    = 12.0               # lower left MIM corner of the array
ARRAY_Y    = 1.0
DROP_DX    = 1.4                # top plate drop, left of each unit
DROP_PAD   = 0.82
TRACK_DX   = 1.0                # first Metal4 track of a column
TRACK_STEP = 3.0
GAP_DX     = 15.0               # vss vias between columns
OUT_DX     = 10.0               # output on the bottom row's track
OUT_Y      = 1.2
TM1_WIDTH  = 1.64

NMOS_X     = 1.5
PMOS_X     = 4.7
SWITCH_Y   = 57.6               # PMOS active bottom of the top switch
SWITCH_PITCH = 4.2
IN_X       = 3.8
TRUNK_X    = 0.9                # in trunk past the switches
TRUNK_JOG  = 61.0
HELD_DY    = 1.6                # held bar over the pair
HELD_X     = 6.25               # held bar down to Metal2
SCREEN_DY  = 2.3                # vss line over each switch
NTAP_Y     = 60.6

# Buses on Metal2 under the top row, nested with vss lines between them
# and under a vss plane on Metal3, which the Metal4 tracks cross.
BUS_Y      = {"hr": 65.1, "hs": 63.9, "lr": 62.7, "ls": 61.5}
BUS_STEP   = 1.2
RISER_X    = 7.6                # hr riser, the others to its right
BUS_RIGHT  = 82.0
NEST_RIGHT = 82.6
PLANE_X    = (5.9, 83.6)
PLANE_Y    = (60.45, 66.3)
RISER_RIGHT = 12.3
OPENING    = 0.55               # plane around each bus drop
VIA_Y      = 66.0               # Metal4 shields onto the plane
BAR_Y      = 67.55              # Metal4 shields joined above the array

VDDA_Y     = (68.2, 69.2)
VSS_Y      = (69.6, 70.8)
PAD        = (0.4, 0.4)         # via stack landings


OUT_COLUMN = {"hr": 0, "hs": 1, "lr": 2, "ls": 3}

ARRAY_RIGHT = ARRAY_X + (len(ARRAY) - 1) * PITCH_X + UNIT_SIZE
ARRAY_TOP   = ARRAY_Y + (len(ARRAY) - 1) * PITCH_Y + UNIT_SIZE


def switch_y(index):
    return SWITCH_Y - index * SWITCH_PITCH


def unit_x(column):
    return ARRAY_X + column * PITCH_X


def unit_y(row):
    return ARRAY_Y + row * PITCH_Y


def drop_y(row):
    return unit_y(row) + UNIT_SIZE / 2.0


def track_x(column, slot):
    """Metal4 slot of a column from the left. Row r has slot 3 - r, and
    the vss line left of slot k sits at k - 0.5."""
    return unit_x(column) + TRACK_DX + slot * TRACK_STEP


def riser_x(index):
    return RISER_X + index * BUS_STEP


def shield_x(column):
    """TopMetal1 shield right of a column, midway to the next drop pad."""
    left = unit_x(column) + UNIT_SIZE - PLATE
    right = unit_x(column + 1) - DROP_DX - DROP_PAD
    return (left + right) / 2.0


def shield_y(row):
    """TopMetal1 shield above a row."""
    return (unit_y(row) + UNIT_SIZE - PLATE + unit_y(row + 1) + PLATE) / 2.0


def box(x1, y1, x2, y2):
    return pya.Box(kit.nm(x1), kit.nm(y1), kit.nm(x2), kit.nm(y2))


def port_table():
    ports = {"vdda": ("Metal1", 0.5,  (VDDA_Y[0] + VDDA_Y[1]) / 2.0),
             "vss":  ("Metal1", 0.5,  (VSS_Y[0] + VSS_Y[1]) / 2.0),
             "in":   ("Metal3", IN_X, HEIGHT - 0.2)}
    for index, (net, gate, gateb) in enumerate(SWITCHES):
        ports[gate]  = ("Metal2", 0.2, switch_y(index) + 1.2)
        ports[gateb] = ("Metal2", 0.2, switch_y(index) - 0.45)
        ports[net]   = ("Metal2", unit_x(OUT_COLUMN[net]) + OUT_DX, 0.2)
    return ports


PORTS = port_table()


def draw(layout):
    cell = layout.create_cell("hold")

    def wire(metal, x1, y1, x2, y2, width=0.3):
        kit.wire(layout, cell, metal, x1, y1, x2, y2, width, extend=True)

    # --------------------------------------------------------------------
    # Switches
    # --------------------------------------------------------------------

    # in joins the pair below it and held above it, so the two meet only
    # inside the devices. A vss line screens each held bar from the in bar
    # of the switch above.
    for index, (net, gate, gateb) in enumerate(SWITCHES):
        y = switch_y(index)

        # NMOS and PMOS both read in, gate, held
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

        # in below the pair, out to the trunk
        kit.box(layout, cell, "Metal1", NMOS_X + 0.07, y - 1.3, NMOS_X + 0.23, y + 0.25)
        kit.box(layout, cell, "Metal1", PMOS_X + 0.07, y - 1.3, PMOS_X + 0.23, y)
        kit.box(layout, cell, "Metal1", TRUNK_X - 0.2, y - 1.3, PMOS_X + 0.23, y - 1.1)
        kit.stack(layout, cell, "Metal1", "Metal3", TRUNK_X, y - 1.2, PAD)

        # held over the pair, out to its riser
        held_y = y + HELD_DY
        kit.box(layout, cell, "Metal1", NMOS_X + 1.45, y + 0.25, NMOS_X + 1.61, held_y + 0.1)
        kit.box(layout, cell, "Metal1", PMOS_X + 0.95, y, PMOS_X + 1.11, held_y + 0.1)
        kit.box(layout, cell, "Metal1", NMOS_X + 1.45, held_y - 0.1, HELD_X + 0.2, held_y + 0.1)
        kit.via(layout, cell, "Metal1", "Metal2", HELD_X, held_y)
        wire("Metal2", HELD_X, held_y, riser_x(index), held_y)

    # vss lines over every switch and under the last, out to the nest
    for index in range(len(SWITCHES) + 1):
        y = switch_y(index) + SCREEN_DY
        kit.box(layout, cell, "Metal1", NMOS_X - 0.2, y - 0.15, HELD_X + 0.15, y + 0.15)
        kit.via(layout, cell, "Metal1", "Metal2", HELD_X - 0.05, y)
        kit.via(layout, cell, "Metal2", "Metal3", HELD_X - 0.05, y)
        wire("Metal2", HELD_X - 0.05, y, riser_x(index) - BUS_STEP / 2.0, y)

    top = switch_y(0)
    bottom = switch_y(len(SWITCHES) - 1)
    wire("Metal3", TRUNK_X, bottom - 1.2, TRUNK_X, TRUNK_JOG, 0.4)
    wire("Metal3", TRUNK_X, TRUNK_JOG, IN_X, TRUNK_JOG, 0.4)
    wire("Metal3", IN_X, TRUNK_JOG, IN_X, HEIGHT - 0.2, 0.4)
    kit.box(layout, cell, "ThickGateOx", NMOS_X - 0.62, bottom - 0.62, PMOS_X + 1.8, top + 1.62)

    # PMOS well, tied to vdda from the rail down to the top switch
    kit.box(layout, cell, "NWell", PMOS_X - 0.62, bottom - 0.62, PMOS_X + 1.8, VDDA_Y[0])
    kit.device(layout, cell, "ntap1", {"w": "1u", "l": kit.size(VDDA_Y[1] - NTAP_Y)}, PMOS_X + 0.09, NTAP_Y)

    # substrate tie on the last vss line, within latch-up reach of the switches
    y = switch_y(len(SWITCHES)) + SCREEN_DY
    kit.device(layout, cell, "ptap1", {"w": "3u", "l": "0.6u"}, NMOS_X - 0.2, y - 0.45)

    # --------------------------------------------------------------------
    # Held buses
    # --------------------------------------------------------------------

    # Each riser turns into its bus with hr outermost, so no held net
    # crosses another, and a vss line runs on either side of every one.
    for index, (net, _, _) in enumerate(SWITCHES):
        x = riser_x(index)
        wire("Metal2", x, switch_y(index) + HELD_DY, x, BUS_Y[net])
        wire("Metal2", x, BUS_Y[net], BUS_RIGHT, BUS_Y[net])

    top_bus = BUS_Y[SWITCHES[0][0]]
    for index in range(len(SWITCHES) + 1):
        x = riser_x(index) - BUS_STEP / 2.0
        y = top_bus + BUS_STEP / 2.0 - index * BUS_STEP
        wire("Metal2", x, switch_y(index) + SCREEN_DY, x, y)
        wire("Metal2", x, y, NEST_RIGHT, y)
        for via_x in [x, NEST_RIGHT] + [unit_x(column) + GAP_DX for column in range(len(ARRAY) - 1)]:
            kit.via(layout, cell, "Metal2", "Metal3", via_x, y)

    # --------------------------------------------------------------------
    # Capacitor array
    # --------------------------------------------------------------------

    # Every top plate drops through a hole in the vss bottom plate to its own
    # Metal4 track, which runs up to the net's bus.
    pcell, w, l = UNIT
    holes = pya.Region()
    openings = pya.Region()
    for row, nets in enumerate(ARRAY):
        for column, net in enumerate(nets):
            x = unit_x(column)
            y = drop_y(row)
            kit.device(layout, cell, pcell, {"w": w, "l": l}, x, unit_y(row))

            drop_x = x - DROP_DX
            track = track_x(column, len(ARRAY) - 1 - row)
            kit.box(layout, cell, "TopMetal1", drop_x - DROP_PAD, y - DROP_PAD, x + 0.6, y + DROP_PAD)
            kit.via(layout, cell, "Metal4", "TopMetal1", drop_x, y)
            wire("Metal4", drop_x, y, track, y)
            wire("Metal4", track, OUT_Y if row == 0 else y, track, BUS_Y[net])
            kit.stack(layout, cell, "Metal2", "Metal4", track, BUS_Y[net], PAD)
            openings.insert(box(track - OPENING, BUS_Y[net] - OPENING, track + OPENING, BUS_Y[net] + OPENING))
            if column > 0:      # the first column drops outside the plate
                holes.insert(box(drop_x - 0.61, y - 0.61, drop_x + 0.61, y + 0.61))

    plate = pya.Region(box(ARRAY_X - 0.6, ARRAY_Y - 0.6, ARRAY_RIGHT + 0.6, HEIGHT))
    cell.shapes(kit.layer(layout, "Metal5")).insert(plate - holes)

    # Metal3 plane over the buses and risers, on the bottom plate between columns
    plane = pya.Region(box(PLANE_X[0], PLANE_Y[0], PLANE_X[1], PLANE_Y[1]))
    plane.insert(box(PLANE_X[0], switch_y(len(SWITCHES)) + SCREEN_DY - 0.5, RISER_RIGHT, PLANE_Y[1]))
    cell.shapes(kit.layer(layout, "Metal3")).insert(plane - openings)
    for column in range(len(ARRAY) - 1):
        kit.stack(layout, cell, "Metal3", "Metal5", unit_x(column) + GAP_DX, VIA_Y - 1.0, PAD)

    # Tracks of one column belong to four nets, so vss lines run between
    # them, each from just above the last jog that crosses its place.
    for column in range(len(ARRAY)):
        for slot in range(len(ARRAY) + 1):
            x = track_x(column, slot - 0.5)
            start = drop_y(len(ARRAY) - 1 - slot) + 0.6 if slot < len(ARRAY) else ARRAY_Y - 0.2
            kit.wire(layout, cell, "Metal4", x, start, x, BAR_Y, 0.3)
            kit.via(layout, cell, "Metal3", "Metal4", x, VIA_Y)
    left = track_x(0, -0.5) - 0.15
    right = track_x(len(ARRAY) - 1, len(ARRAY) - 0.5) + 0.15
    kit.wire(layout, cell, "Metal4", left, BAR_Y, right, BAR_Y, 0.5)
    x = ARRAY_X + 1.0
    while x < right:
        kit.via(layout, cell, "Metal4", "Metal5", x, BAR_Y)
        x += 4.0

    # The top plates face each other across every gap, so a vss grid on
    # TopMetal1 runs between them.
    for column in range(len(ARRAY) - 1):
        x = shield_x(column)
        kit.box(layout, cell, "TopMetal1", x - TM1_WIDTH / 2.0, ARRAY_Y + PLATE,
                x + TM1_WIDTH / 2.0, ARRAY_TOP - PLATE)
    for row in range(len(ARRAY) - 1):
        y = shield_y(row)
        kit.box(layout, cell, "TopMetal1", ARRAY_X - DROP_DX - DROP_PAD, y - TM1_WIDTH / 2.0,
                ARRAY_RIGHT - PLATE, y + TM1_WIDTH / 2.0)
        for column in range(len(ARRAY) - 1):
            kit.via(layout, cell, "Metal5", "TopMetal1", shield_x(column), y)

    # outputs onto the bottom row's tracks
    for net in OUT_COLUMN:
        _, x, _ = PORTS[net]
        wire("Metal2", x, 0.15, x, OUT_Y)
        kit.stack(layout, cell, "Metal2", "Metal4", x, OUT_Y, PAD)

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

    kit.label_ports(layout, cell, PORTS)

    return cell


if __name__ == "__main__":
    kit.write_block(draw, "hold")
