# ============================================================================
# pixel.py   in-pixel OTA layout with reset and transfer gates
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit

# ----------------------------------------------------------------------------
# Devices, from spice/pixel.spice
# ----------------------------------------------------------------------------

#              pcell      w     l      fingers   devices
PAIR     = ("nmosHV",  1.6,  0.5,   2)        # xm1, xm2
MIRROR   = ("pmosHV",  0.8,  0.4,   2)        # xm3, xm4
SELECT   = ("nmosHV",  0.6,  0.5,   1)        # xm5
RESET    = ("pmosHV",  0.3,  0.4,   1)        # xmrst
RESET_N  = ("nmosHV",  0.3,  0.45,  1)        # xmrstn
TRANSFER = ("nmosHV",  0.3,  0.45,  1)        # xmtx
SWITCH   = ("pmosHV",  0.3,  0.4,   1)        # xmfb, xmaz
HOLD     = ("nmosHV",  6.5,  6.5,   1)        # xmcaz

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------

NMOS_Y   = 5.1                  # pair active bottom
PAIR_TOP = NMOS_Y + PAIR[1] / PAIR[3]

# horizontal Metal2 tracks
TAIL_Y   = NMOS_Y + min(PAIR[1] / PAIR[3], SELECT[1]) / 2.0
INN_Y    = PAIR_TOP + 0.51
OUT_Y    = INN_Y + 0.55

# The mirror bar keeps 0.18 um from the inn contacts, and the mirror well
# 0.62 um from the NMOS row.
PMOS_Y   = max(INN_Y + 1.0, PAIR_TOP + 1.24, NMOS_Y + SELECT[1] + 1.24)

VSS_Y    = (0.0, 1.0)
VDDA_Y   = (PMOS_Y + 1.5, PMOS_Y + 2.5)
HEIGHT   = VDDA_Y[1]
HOLD_Y   = VDDA_Y[0] - 0.8 - HOLD[1]
OXIDE_Y  = (1.1, VDDA_Y[0] - 0.28)      # one thick-oxide region over every device

# The reset switch well keeps 0.62 um (NW.d1) from every n+ active, so the
# reset switch sits this far below the transfer gate.
WELL_GAP = 2 * 0.62

# Smallest pads that meet the Metal1 and Metal2 area rules.
PAD = {"Metal1": (0.32, 0.32), "Metal2": (0.38, 0.38)}

# fd and inn are internal nets, listed for labels one level up.
INTERNAL = ("fd", "inn")


def fingers(layout, cell, device, count, x, y):
    """A row of count fingers of one device size."""
    return kit.chain(layout, cell, device, x, y, [device[2]] * count)


def span(device, count):
    """Width of a row of count fingers."""
    return count * (device[2] + kit.SPACE) + 2 * kit.STRIP


# ----------------------------------------------------------------------------
# Derived floorplan
# ----------------------------------------------------------------------------

# pair xm2 xm1 xm1 xm2 and mirror xm4 xm3 xm3 xm4 share their centre strip
# with the fd line, 1 um in from the left edge past the dummies
CENTRE = 1.0 + max(span(PAIR, 2) - kit.STRIP + 0.21 + span(PAIR, 1),
                   span(MIRROR, 2) - kit.STRIP + 0.21 + span(MIRROR, 1) + 0.62)
PAIR_X = CENTRE - span(PAIR, 2) + kit.STRIP
MIRROR_X = CENTRE - span(MIRROR, 2) + kit.STRIP
PAIR_RIGHT = PAIR_X + span(PAIR, 4)
MIRROR_RIGHT = MIRROR_X + span(MIRROR, 4)

SELECT_X = PAIR_RIGHT + 0.21 + span(PAIR, 1) + 0.21
SELECT_GATE_X = SELECT_X + kit.GATE + 0.11
COLTAIL_X = SELECT_X + SELECT[2] + kit.SPACE + kit.STRIP

# The column line drops from the feedback switch, clear of sel and coltail.
SWITCH_X = max(MIRROR_RIGHT + 0.21 + span(MIRROR, 1) + 0.21, COLTAIL_X + 0.62)
WELL_RIGHT = SWITCH_X + span(SWITCH, 2) + 0.62
HOLD_X = WELL_RIGHT + 0.62
WIDTH = HOLD_X + span(HOLD, 1) + 0.5

# fd cluster under the pair: pd | tx | fd | rst | vrst, then the reset PMOS.
# The gate ends keep 0.38 um from the fd bar, which takes 35 aF off fd.
TRANSFER_Y = NMOS_Y - 0.66 - 0.38 - 0.18 - TRANSFER[1]
RESET_Y = TRANSFER_Y - WELL_GAP - RESET[1]
TAP_X = CENTRE + RESET[2] + kit.SPACE + kit.STRIP + 0.41
BEND_Y = TRANSFER_Y - 0.43     # tx and rst gate contacts
PD_X = CENTRE - TRANSFER[2] - kit.SPACE   # transfer source contact

# rst and vrst drop on the right of fd and pass under it over the vss rail
RST_X = CENTRE + 2.2

OUT_X = SWITCH_X + kit.STRIP
FBB_X = SWITCH_X + kit.GATE + SWITCH[2] / 2.0
AZB_X = FBB_X + SWITCH[2] + kit.SPACE

# right xm2 gate contact, nudged off the out riser
INN_X = CENTRE + PAIR[2] + kit.SPACE - kit.STRIP + kit.GATE + PAIR[2] / 2.0 - 0.05

PORTS = {
    "vdda":    ("Metal1", 0.5,            (VDDA_Y[0] + VDDA_Y[1]) / 2.0),
    "vss":     ("Metal1", 0.5,            (VSS_Y[0] + VSS_Y[1]) / 2.0),
    "pd":      ("Metal1", PD_X,           TRANSFER_Y + TRANSFER[1] / 2.0),
    "tx":      ("Metal2", 0.2,            RESET_Y + RESET[1] + 0.2),
    "rst":     ("Metal2", 0.2,            VSS_Y[0] + 0.4),
    "vrst":    ("Metal2", 0.2,            VSS_Y[1] - 0.05),
    "rstb":    ("Metal2", 0.2,            RESET_Y - 0.49),
    "out":     ("Metal3", OUT_X,          0.2),
    "coltail": ("Metal2", COLTAIL_X,      0.2),
    "sel":     ("Metal3", SELECT_GATE_X,  HEIGHT - 0.2),
    "fbb":     ("Metal2", FBB_X,          HEIGHT - 0.2),
    "azb":     ("Metal2", AZB_X,          HEIGHT - 0.2),
    "fd":      ("Metal1", CENTRE,         TRANSFER_Y - WELL_GAP / 2.0),
    "inn":     ("Metal1", INN_X,          INN_Y),
}


def draw(layout):
    cell = layout.create_cell("pixel")

    def box(name, x1, y1, x2, y2):
        kit.box(layout, cell, name, x1, y1, x2, y2)

    # --------------------------------------------------------------------
    # NMOS row: dummy | xm2 xm1 xm1 xm2 | dummy, then xm5
    # --------------------------------------------------------------------

    pair = fingers(layout, cell, PAIR, 4, PAIR_X, NMOS_Y)
    dummy_n1 = fingers(layout, cell, PAIR, 1, PAIR_X - 0.21 - span(PAIR, 1), NMOS_Y)
    dummy_n2 = fingers(layout, cell, PAIR, 1, PAIR_RIGHT + 0.21, NMOS_Y)
    for row in (dummy_n1, dummy_n2):
        kit.dummy(layout, cell, row, VSS_Y[1])
    select = fingers(layout, cell, SELECT, 1, SELECT_X, NMOS_Y)

    # --------------------------------------------------------------------
    # PMOS row: dummy | xm4 xm3 xm3 xm4 | dummy, then xmfb and xmaz
    # --------------------------------------------------------------------

    mirror = fingers(layout, cell, MIRROR, 4, MIRROR_X, PMOS_Y)
    dummy_p1 = fingers(layout, cell, MIRROR, 1, MIRROR_X - 0.21 - span(MIRROR, 1), PMOS_Y)
    dummy_p2 = fingers(layout, cell, MIRROR, 1, MIRROR_RIGHT + 0.21, PMOS_Y)
    for row in (dummy_p1, dummy_p2):
        kit.dummy(layout, cell, row, VDDA_Y[0])

    # out | fbb | inn | azb | caz
    switches = kit.chain(layout, cell, SWITCH, SWITCH_X, PMOS_Y, [SWITCH[2]] * 2)

    # --------------------------------------------------------------------
    # fd cluster: transfer gate and reset switch under the pair
    # --------------------------------------------------------------------

    # Every fd drain sits on the centre line, so fd is one short vertical
    # strip. The transfer gate and the reset NMOS share the fd diffusion,
    # which needs the same width for both.
    assert RESET_N[1] == TRANSFER[1]
    transfer = kit.chain(layout, cell, TRANSFER, CENTRE - TRANSFER[2] - kit.SPACE - kit.STRIP,
                         TRANSFER_Y, [TRANSFER[2], RESET_N[2]])
    reset = kit.chain(layout, cell, RESET, CENTRE - kit.STRIP, RESET_Y)

    # reset well tie on vrst, in the thick oxide
    tap_y = reset.top - 0.6
    kit.device(layout, cell, "ntap1", {"w": "0.6u", "l": "0.6u"}, TAP_X, tap_y)
    box("NWell", reset.left - 0.62, tap_y - 0.62, TAP_X + 0.6 + 0.62, reset.top + 0.62)

    # --------------------------------------------------------------------
    # Auto-zero capacitor, gate contacted along its top
    # --------------------------------------------------------------------

    hold = kit.chain(layout, cell, HOLD, HOLD_X, HOLD_Y)
    caz_y = hold.top + 0.28
    x1, x2 = hold.gates[0]
    box("GatPoly", x1, hold.top, x2, caz_y + 0.15)
    x = x1 + 0.4
    while x < x2 - 0.3:
        box("Cont", x - 0.08, caz_y - 0.08, x + 0.08, caz_y + 0.08)
        x += 1.0
    for x in hold.strips:
        box("Metal1", x - 0.08, VSS_Y[1], x + 0.08, hold.y)

    # --------------------------------------------------------------------
    # Wells, oxide, ties and rails
    # --------------------------------------------------------------------

    box("ThickGateOx", 0.1, OXIDE_Y[0], WIDTH - 0.1, OXIDE_Y[1])
    box("NWell", dummy_p1.left - 0.62, PMOS_Y - 0.62, WELL_RIGHT, VDDA_Y[1] - 0.1)
    kit.device(layout, cell, "ntap1", {"w": kit.size(WELL_RIGHT - 0.3 - dummy_p1.left), "l": "0.6u"},
               dummy_p1.left - 0.3, VDDA_Y[0] + 0.05)
    # A tie's PCell text lands at its centre, which must stay off the port
    # risers, so one tie is centred under fd and one under the capacitor.
    middle = hold.left + span(HOLD, 1) / 2.0
    half = min(middle - 2 * CENTRE, WIDTH - 0.5 - middle)
    for x1, x2 in ((0.5, 2 * CENTRE - 0.5), (middle - half, middle + half)):
        kit.device(layout, cell, "ptap1", {"w": kit.size(x2 - x1), "l": "0.6u"}, x1, VSS_Y[0] + 0.2)
    box("Metal1", 0.0, VSS_Y[0], WIDTH, VSS_Y[1])
    box("Metal1", 0.0, VDDA_Y[0], WIDTH, VDDA_Y[1])

    # vdda: mirror sources up to the rail
    for k in (1, 3):
        x = mirror.strips[k]
        box("Metal1", x - 0.08, mirror.top, x + 0.08, VDDA_Y[0])

    # vss fence under the xm2 drains, from each dummy tie
    fence = (NMOS_Y - 0.35, NMOS_Y - 0.19)
    box("Metal1", dummy_n1.strips[-1], fence[0], kit.gate_centre(pair, 0), fence[1])
    box("Metal1", kit.gate_centre(pair, 3), fence[0], dummy_n2.strips[0], fence[1])

    # --------------------------------------------------------------------
    # Nets
    # --------------------------------------------------------------------

    # fd: xm1 gates and the three drains on one Metal1 strip
    fd_y = kit.bar(layout, cell, pair, [1, 2], True)
    kit.via(layout, cell, "GatPoly", "Metal1", CENTRE, fd_y)
    box("Metal1", CENTRE - 0.08, reset.y, CENTRE + 0.08, fd_y + 0.08)

    # mir: centre strip up to the mirror bar and its centre strip
    mir_y = kit.bar(layout, cell, mirror, [0, 1, 2, 3], True)
    kit.via(layout, cell, "GatPoly", "Metal1", CENTRE, mir_y)
    box("Metal1", CENTRE - 0.08, pair.top, CENTRE + 0.08, mirror.y)

    # inn: xm2 gates to the switches' shared strip
    # A poly bar over the pair would pass the xm1 gate ends, so each xm2
    # gate has its own contact and the join is on Metal2.
    for k, x in ((0, 2 * CENTRE - INN_X), (3, INN_X)):
        x1, x2 = pair.gates[k]
        box("GatPoly", x1, pair.top, x2, INN_Y + 0.15)
        kit.via(layout, cell, "GatPoly", "Metal2", x, INN_Y)
        box("Metal1", x - 0.13, INN_Y - 0.18, x + 0.13, INN_Y + 0.18)
    x = switches.strips[1]
    kit.wire(layout, cell, "Metal2", 2 * CENTRE - INN_X - 0.145, INN_Y, x, INN_Y, 0.2)
    kit.via(layout, cell, "Metal1", "Metal2", x, INN_Y)
    box("Metal1", x - 0.08, INN_Y, x + 0.08, switches.y)

    # out: xm2 and xm4 drains and xmfb to the column line
    drains = [(pair.strips[k], pair.top) for k in (0, 4)] + [(mirror.strips[k], mirror.y) for k in (0, 4)]
    vias = []
    for x, y in drains:
        box("Metal1", x - 0.08, min(y, OUT_Y), x + 0.08, max(y, OUT_Y))
        near = [v for v in vias if abs(v - x) < 0.5]
        if near:
            box("Metal1", min(x, near[0]) - 0.08, OUT_Y - 0.105, max(x, near[0]) + 0.08, OUT_Y + 0.105)
        else:
            kit.via(layout, cell, "Metal1", "Metal2", x, OUT_Y)
            vias.append(x)
    kit.wire(layout, cell, "Metal2", mirror.strips[0] - 0.145, OUT_Y, OUT_X, OUT_Y, 0.2)
    kit.stack(layout, cell, "Metal1", "Metal3", OUT_X, OUT_Y, PAD)
    box("Metal1", OUT_X - 0.08, OUT_Y, OUT_X + 0.08, switches.y)
    kit.wire(layout, cell, "Metal3", OUT_X, 0.0, OUT_X, OUT_Y, 0.4)

    # tail: pair sources to the select switch
    for x in (pair.strips[1], pair.strips[3], select.strips[0]):
        kit.via(layout, cell, "Metal1", "Metal2", x, TAIL_Y)
    kit.wire(layout, cell, "Metal2", pair.strips[1] - 0.145, TAIL_Y, select.strips[0] + 0.145, TAIL_Y, 0.2)

    # coltail: select source down to the bottom edge
    kit.via(layout, cell, "Metal1", "Metal2", COLTAIL_X, TAIL_Y)
    kit.wire(layout, cell, "Metal2", COLTAIL_X, 0.0, COLTAIL_X, TAIL_Y + 0.1, 0.3)

    # sel: gate contact under xm5, up to the top edge
    sel_y = NMOS_Y - 0.5
    x1, x2 = select.gates[0]
    box("GatPoly", SELECT_GATE_X - 0.15, sel_y - 0.15, x2, NMOS_Y - 0.15)
    kit.stack(layout, cell, "GatPoly", "Metal3", SELECT_GATE_X, sel_y, PAD)
    kit.wire(layout, cell, "Metal3", SELECT_GATE_X, sel_y, SELECT_GATE_X, HEIGHT, 0.3)

    # fbb, azb: switch gates up to the top edge
    for k, port in enumerate(("fbb", "azb")):
        x1, x2 = switches.gates[k]
        x = PORTS[port][1]
        box("GatPoly", x1, switches.top, x2, switches.top + 0.55)
        kit.stack(layout, cell, "GatPoly", "Metal2", x, switches.top + 0.4, PAD)
        kit.wire(layout, cell, "Metal2", x, switches.top + 0.4, x, HEIGHT, 0.3)

    # caz: auto-zero switch out to the capacitor's gate contacts
    x = switches.strips[2]
    turn = WELL_RIGHT + 0.1
    box("Metal1", x - 0.08, switches.y, turn + 0.2, switches.top)
    box("Metal1", turn, switches.y, turn + 0.2, caz_y + 0.13)
    box("Metal1", turn, caz_y - 0.08, hold.gates[0][1] - 0.3, caz_y + 0.13)

    # pd: the transfer source's own contact, where the photodiode joins it.
    # No wire leaves it, because every run of pd beside tx or vss is charge
    # that the gate's edge drags out of an empty photodiode.
    _, _, pd_y = PORTS["pd"]
    half = PAD["Metal1"][0] / 2.0
    box("Metal1", transfer.strips[0] - half, pd_y - half, transfer.strips[0] + half, pd_y + half)

    # tx: transfer gate bent left under its source, its track well below pd
    _, _, tx_y = PORTS["tx"]
    x = transfer.left - 0.12
    x1, x2 = transfer.gates[0]
    box("GatPoly", x - 0.15, BEND_Y - 0.15, x1 + 0.2, BEND_Y + 0.25)
    box("GatPoly", x1, BEND_Y + 0.05, x1 + 0.2, transfer.y)
    kit.stack(layout, cell, "GatPoly", "Metal2", x, BEND_Y, PAD)
    kit.wire(layout, cell, "Metal2", x, tx_y - 0.15, x, BEND_Y, 0.3)
    kit.wire(layout, cell, "Metal2", 0.0, tx_y, x + 0.15, tx_y, 0.3)

    # vrst: both reset sources and the well tie, down past fd to the rail
    _, _, vrst_y = PORTS["vrst"]
    tap_centre = TAP_X + 0.3
    x = transfer.strips[2]
    box("Metal1", x - 0.08, transfer.y, tap_centre + 0.08, transfer.top)
    box("Metal1", tap_centre - 0.08, reset.y, tap_centre + 0.08, transfer.top)
    box("Metal1", reset.strips[1] - 0.08, reset.y, tap_centre + 0.22, reset.top)
    kit.via(layout, cell, "Metal1", "Metal2", tap_centre, reset.y)
    kit.wire(layout, cell, "Metal2", tap_centre, vrst_y - 0.15, tap_centre, reset.y, 0.3)
    kit.wire(layout, cell, "Metal2", 0.0, vrst_y, tap_centre + 0.15, vrst_y, 0.3)

    # rst: reset NMOS gate bent right under vrst, then round under fd
    _, _, rst_y = PORTS["rst"]
    x1, x2 = transfer.gates[1]
    x = transfer.right + 0.12
    box("GatPoly", x2 - 0.2, BEND_Y - 0.15, x + 0.15, BEND_Y + 0.25)
    box("GatPoly", x2 - 0.2, BEND_Y + 0.05, x2, transfer.y)
    kit.stack(layout, cell, "GatPoly", "Metal2", x, BEND_Y, PAD)
    kit.wire(layout, cell, "Metal2", x, BEND_Y, RST_X + 0.15, BEND_Y, 0.3)
    kit.wire(layout, cell, "Metal2", RST_X, rst_y - 0.15, RST_X, BEND_Y, 0.3)
    kit.wire(layout, cell, "Metal2", 0.0, rst_y, RST_X + 0.15, rst_y, 0.3)

    # rstb: reset PMOS gate straight down, out to the left edge
    _, _, rstb_y = PORTS["rstb"]
    x1, x2 = reset.gates[0]
    x = (x1 + x2) / 2.0
    box("GatPoly", x1, rstb_y - 0.15, x2, reset.y)
    kit.stack(layout, cell, "GatPoly", "Metal2", x, rstb_y, PAD)
    kit.wire(layout, cell, "Metal2", 0.0, rstb_y, x, rstb_y, 0.3)

    # --------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------

    for port, (metal, x, y) in PORTS.items():
        if port not in INTERNAL:
            kit.label(layout, cell, metal, port, x, y)

    return cell


if __name__ == "__main__":
    layout = kit.new_layout()
    top = draw(layout)
    os.makedirs("build/layout", exist_ok=True)
    kit.write(layout, top, "build/layout/pixel.gds")
