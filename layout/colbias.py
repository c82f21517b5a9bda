# ============================================================================
# colbias.py   cascoded NMOS column bias layout
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit

# ----------------------------------------------------------------------------
# Devices, from spice/colbias.spice
# ----------------------------------------------------------------------------

#              pcell     w       l       segments
BIAS    = ("nmosHV", "2u",   "2u")
CASCODE = ("nmosHV", "2u",   "1u")
LIFT    = ("rppd",   "0.5u", "19u",  5)
TAP     = ("rppd",   "0.5u", "2u",   1)

# Columns of the two rows, left to right:
#   cascode   dummy   xmcas1   xmcref   xmcas2   dummy
#   bias      dummy   xmout1   xmref    xmout2   dummy
COLUMNS   = 5
DUMMIES   = (0, 4)
OUTPUTS   = (1, 3)
REFERENCE = 2

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------

WIDTH     = 27.0
HEIGHT    = 23.5
COLUMN_X  = 3.0                 # left edge of the first bias active
PITCH     = 4.5
BIAS_Y    = 13.1
CASCODE_Y = 16.5
CASCODE_DX = 2.38               # cascode source over the bias drain

VSS_Y     = (10.7, 11.7)
VDDA_Y    = (22.5, 23.5)
BAR_Y     = 12.4                # bias gate bar and its contacts
GATE_Y    = 19.0                # cascode gate contacts
IREF_Y    = 19.8
COLTAIL_Y = 20.6
VBC_Y     = 21.4

LIFT_AT   = (3.63, 1.0)         # transposed, segments run along x
TAP_AT    = (24.2, 1.53)
IREF_X    = 1.2
VBC_X     = 26.0
PAD       = (0.4, 0.4)          # via stack landings

PORTS = {
    "vdda":    ("Metal1", 0.5,                                  23.0),
    "vss":     ("Metal1", 0.5,                                  11.2),
    "iref":    ("Metal3", IREF_X,                               HEIGHT - 0.2),
    "coltail": ("Metal2", COLUMN_X + REFERENCE * PITCH + 1.34,  HEIGHT - 0.2),
    "vbn":     ("Metal2", COLUMN_X + REFERENCE * PITCH + 3.91,  0.2),
    "vbc":     ("Metal3", VBC_X,                                0.2),
}


def draw(layout):
    cell = layout.create_cell("colbias")

    def column(k):
        return COLUMN_X + k * PITCH

    def mos(size, x, y):
        pcell, w, l = size
        kit.device(layout, cell, pcell, {"w": w, "l": l, "ng": "1"}, x, y)

    # --------------------------------------------------------------------
    # Mirror rows
    # --------------------------------------------------------------------

    for k in range(COLUMNS):
        x = column(k)
        mos(BIAS, x, BIAS_Y)
        mos(CASCODE, x + CASCODE_DX, CASCODE_Y)

        # bias drain to cascode source
        kit.box(layout, cell, "Metal1", x + 2.38, BIAS_Y + 2.0, x + 2.68, CASCODE_Y)

        # bias source down to the rail
        kit.box(layout, cell, "Metal1", x + 0.07, VSS_Y[1], x + 0.23, BIAS_Y)

    kit.box(layout, cell, "ThickGateOx", COLUMN_X - 0.27, 12.0, column(COLUMNS - 1) + 4.33, 19.4)

    # dummies, every terminal on vss
    for k in DUMMIES:
        x = column(k)
        kit.box(layout, cell, "GatPoly", x + 0.34, BAR_Y - 0.2, x + 2.34, BIAS_Y)
        kit.via(layout, cell, "GatPoly", "Metal1", x + 1.34, BAR_Y)
        kit.box(layout, cell, "Metal1", x + 0.07, BAR_Y - 0.08, x + 1.47, BAR_Y + 0.08)
        kit.box(layout, cell, "Metal1", x + 2.45, VSS_Y[1], x + 2.61, BIAS_Y)

        kit.box(layout, cell, "GatPoly", x + 2.72, CASCODE_Y + 2.0, x + 3.72, GATE_Y + 0.2)
        kit.via(layout, cell, "GatPoly", "Metal1", x + 3.22, GATE_Y)
        kit.box(layout, cell, "Metal1", x + 2.45, CASCODE_Y + 2.0, x + 2.61, GATE_Y + 0.1)
        kit.box(layout, cell, "Metal1", x + 3.83, CASCODE_Y + 2.0, x + 3.99, GATE_Y + 0.1)
        kit.box(layout, cell, "Metal1", x + 2.45, GATE_Y - 0.1, x + 3.99, GATE_Y + 0.1)

    # vbn gate bar under the bias row
    kit.box(layout, cell, "GatPoly", column(1) + 0.34, BAR_Y - 0.2, column(3) + 2.34, BAR_Y + 0.2)
    for k in OUTPUTS + (REFERENCE,):
        kit.box(layout, cell, "GatPoly", column(k) + 0.34, BAR_Y, column(k) + 2.34, BIAS_Y)

    # nout between the rows
    nout_y = (BIAS_Y + 2.0 + CASCODE_Y) / 2.0
    for k in OUTPUTS:
        kit.via(layout, cell, "Metal1", "Metal2", column(k) + 2.53, nout_y)
    kit.wire(layout, cell, "Metal2", column(1) + 2.53, nout_y, column(3) + 2.53, nout_y, 0.3, extend=True)

    # cascode gates
    for k in OUTPUTS + (REFERENCE,):
        x = column(k) + 3.22
        kit.box(layout, cell, "GatPoly", x - 0.5, CASCODE_Y + 2.0, x + 0.5, GATE_Y + 0.2)
        kit.via(layout, cell, "GatPoly", "Metal1", x, GATE_Y)

    # --------------------------------------------------------------------
    # Nets
    # --------------------------------------------------------------------

    # vbn: reference cascode drain, gate bar, lift resistor, port
    vbn_x = column(REFERENCE) + 3.91
    kit.box(layout, cell, "Metal1", vbn_x - 0.08, BAR_Y, vbn_x + 0.08, CASCODE_Y)
    kit.via(layout, cell, "GatPoly", "Metal2", vbn_x, BAR_Y)
    kit.wire(layout, cell, "Metal2", vbn_x, 0.15, vbn_x, BAR_Y, 0.3, extend=True)

    # iref: reference cascode gate, both resistors, port
    cascode_gate = column(REFERENCE) + 3.22
    kit.wire(layout, cell, "Metal1", cascode_gate, GATE_Y, cascode_gate, IREF_Y, 0.2, extend=True)
    kit.via(layout, cell, "Metal1", "Metal2", cascode_gate, IREF_Y)
    kit.wire(layout, cell, "Metal2", IREF_X, IREF_Y, cascode_gate, IREF_Y, 0.3, extend=True)
    kit.via(layout, cell, "Metal2", "Metal3", IREF_X, IREF_Y)

    # coltail: output cascode drains, port
    for k in OUTPUTS:
        x = column(k) + 3.91
        kit.box(layout, cell, "Metal1", x - 0.08, CASCODE_Y + 2.0, x + 0.08, COLTAIL_Y)
        kit.via(layout, cell, "Metal1", "Metal2", x, COLTAIL_Y)
    kit.wire(layout, cell, "Metal2", column(1) + 3.91, COLTAIL_Y, column(3) + 3.91, COLTAIL_Y, 0.3, extend=True)
    coltail_x = PORTS["coltail"][1]
    kit.wire(layout, cell, "Metal2", coltail_x, COLTAIL_Y, coltail_x, HEIGHT - 0.15, 0.3, extend=True)

    # vbc: output cascode gates, tap resistor, port
    for k in OUTPUTS:
        x = column(k) + 3.22
        kit.wire(layout, cell, "Metal1", x, GATE_Y, x, VBC_Y, 0.2, extend=True)
        kit.stack(layout, cell, "Metal1", "Metal3", x, VBC_Y, PAD)
    kit.wire(layout, cell, "Metal3", column(1) + 3.22, VBC_Y, VBC_X, VBC_Y, 0.3, extend=True)

    # --------------------------------------------------------------------
    # Resistors
    # --------------------------------------------------------------------

    # The 95 um lift is one PCell of five serial 19 um segments, so its ends
    # sit at opposite corners.
    pcell, w, l, segments = LIFT
    x, y = LIFT_AT
    kit.device(layout, cell, pcell, {"w": w, "l": l, "b": "0", "NumberOfSegments": segments,
                                     "SegmentConnection": "Serial"}, x, y, rotation=1, mirror=True)
    lift_iref = (x - 0.28, y + 0.25)
    lift_vbn = (x + float(l[:-1]) + 0.28, y + 2.0 * (segments - 1) + 0.25)

    pcell, w, l, _ = TAP
    x, y = TAP_AT
    kit.device(layout, cell, pcell, {"w": w, "l": l, "b": "0"}, x, y)
    tap_iref = (x + 0.25, y - 0.28)
    tap_vbc = (x + 0.25, y + 2.28)

    kit.stack(layout, cell, "Metal1", "Metal3", *lift_iref, PAD)
    kit.stack(layout, cell, "Metal1", "Metal3", *tap_iref, PAD)
    kit.wire(layout, cell, "Metal3", IREF_X, lift_iref[1], tap_iref[0], lift_iref[1], 0.3, extend=True)
    kit.wire(layout, cell, "Metal3", IREF_X, lift_iref[1], IREF_X, HEIGHT - 0.2, 0.4, extend=True)

    kit.via(layout, cell, "Metal1", "Metal2", *lift_vbn)
    kit.wire(layout, cell, "Metal2", vbn_x, lift_vbn[1], lift_vbn[0], lift_vbn[1], 0.3, extend=True)

    kit.stack(layout, cell, "Metal1", "Metal3", *tap_vbc, PAD)
    kit.wire(layout, cell, "Metal3", tap_vbc[0], tap_vbc[1], VBC_X, tap_vbc[1], 0.3, extend=True)
    kit.wire(layout, cell, "Metal3", VBC_X, 0.2, VBC_X, VBC_Y, 0.4, extend=True)

    # --------------------------------------------------------------------
    # Rails and ports
    # --------------------------------------------------------------------

    kit.box(layout, cell, "Metal1", 0.0, VSS_Y[0], WIDTH, VSS_Y[1])
    kit.box(layout, cell, "Metal1", 0.0, VDDA_Y[0], WIDTH, VDDA_Y[1])
    kit.device(layout, cell, "ptap1", {"w": kit.size(WIDTH - 1.0), "l": "0.6u"}, 0.5, VSS_Y[0] + 0.2)

    kit.label_ports(layout, cell, PORTS)

    return cell


if __name__ == "__main__":
    kit.write_block(draw, "colbias")
