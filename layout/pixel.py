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

# vdda runs along the bottom edge, where the column line enters, so the
# column's own drains sit low: mirror, then the feedback switches, then the
# pair. The fd cluster lies above the pair, next to the vss rail, and every
# out wire stays below the pair.

VDDA_Y   = (0.0, 1.0)
TIE_Y    = VDDA_Y[0] + 0.25     # well tie, its own well just inside the edge

# The mirror bar's contact keeps 0.18 um from the vdda rail, which also keeps
# the mirror's oxide 0.27 um (TGO.b) from the well tie.
MIRROR_Y = VDDA_Y[1] + 0.18 + 0.08 + 0.51
MIRROR_TOP = MIRROR_Y + MIRROR[1] / MIRROR[3]

# The fbb arm passes 0.36 um under the switch row, clear of the azb gate end
# above it and of the mirror gate ends below it.
SWITCH_Y = MIRROR_TOP + 0.18 + 0.18 + 0.56
SWITCH_TOP = SWITCH_Y + SWITCH[1]
FBB_ARM  = (SWITCH_Y - 0.56, SWITCH_Y - 0.36)
AZB_ARM  = (SWITCH_TOP + 0.18, SWITCH_TOP + 0.38)

# The pair keeps 0.62 um from the well, which keeps 0.62 um round the switches.
PAIR_Y   = SWITCH_TOP + 2 * 0.62
PAIR_TOP = PAIR_Y + PAIR[1] / PAIR[3]
TAIL_Y   = PAIR_Y + min(PAIR[1] / PAIR[3], SELECT[1]) / 2.0

# fd cluster over the pair: pd | tx | fd | rst | vrst, then the reset PMOS.
# The fd bar keeps only the end cap's 0.18 um from the pair, and the gate
# ends above keep 0.38 um from it, which takes 35 aF off fd.
FD_BAR   = (PAIR_TOP + 0.18, PAIR_TOP + 0.48)
TRANSFER_Y = FD_BAR[1] + 0.38 + 0.18
TRANSFER_TOP = TRANSFER_Y + TRANSFER[1]
BEND_Y   = TRANSFER_TOP + 0.43  # rst gate contact

# The reset switch well keeps 0.62 um (NW.d1) from every n+ active, so the
# reset switch sits this far above the transfer gate.
WELL_GAP = 2 * 0.62
RESET_Y  = TRANSFER_TOP + WELL_GAP
RESET_TOP = RESET_Y + RESET[1]

VSS_Y    = (RESET_TOP + 1.04, RESET_TOP + 2.04)
HEIGHT   = VSS_Y[1]
HOLD_Y   = VDDA_Y[1] + 0.8
OXIDE_Y  = (VDDA_Y[1] + 0.28, VSS_Y[0] - 0.1)   # one thick-oxide region over every device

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


def pitch(device):
    return device[2] + kit.SPACE


# ----------------------------------------------------------------------------
# Derived floorplan
# ----------------------------------------------------------------------------

# NMOS row: xm5 | dummy | xm1 xm1 xm2 xm2 | dummy. The xm1 drain (mir) is
# the centre strip of its pair of fingers and lines up with the fd line, and
# the xm2 drain (out) is shared the same way.
CENTRE   = 0.8 + span(SELECT, 1) + 0.21 + span(PAIR, 1) + 0.21 + span(PAIR, 1) - kit.STRIP
PAIR_X   = CENTRE - span(PAIR, 1) + kit.STRIP
PAIR_RIGHT = PAIR_X + span(PAIR, 4)
OUT_X    = CENTRE + 2 * pitch(PAIR)

SELECT_X = PAIR_X - 0.21 - span(PAIR, 1) - 0.21 - span(SELECT, 1)
SELECT_GATE_X = SELECT_X + kit.GATE + 0.11
COLTAIL_X = SELECT_X + kit.STRIP

# PMOS rows: dummy | xm3 xm3 xm4 xm4 | dummy, with xmfb and xmaz above xm4.
# The xm4 drain lines up with the xm2 drain and the switches' out strip, so
# the column is one straight Metal1 line from the mirror to the pair.
MIRROR_X = OUT_X - kit.STRIP - 3 * pitch(MIRROR)
MIRROR_RIGHT = MIRROR_X + span(MIRROR, 4)
SWITCH_X = OUT_X - kit.STRIP
INN_X    = OUT_X + pitch(SWITCH)
WELL_RIGHT = max(SWITCH_X + span(SWITCH, 2), MIRROR_RIGHT + 0.21 + span(MIRROR, 1)) + 0.62

# switch gate contacts right of the rows, their lines straight up
FBB_X    = MIRROR_RIGHT + 0.21 + span(MIRROR, 1) + 0.2
AZB_X    = FBB_X + 0.6
HOLD_X   = WELL_RIGHT + 0.62
WIDTH    = HOLD_X + span(HOLD, 1) + 0.5

TAP_X    = CENTRE + RESET[2] + kit.SPACE + kit.STRIP + 0.41
PD_X     = CENTRE - TRANSFER[2] - kit.SPACE   # transfer source contact

# pd pad: the Metal1 area rule's 0.09 um2 over the source diffusion, its
# edge on the contact's side away from the gate
PD_PAD   = (PD_X + 0.08 - 0.3, TRANSFER_Y, PD_X + 0.08, TRANSFER_Y + 0.3)

# The tx gate contact sits up and left of the source, so that its pads keep
# about 0.5 um from pd.
TX_CONTACT = (PD_X - kit.STRIP - 0.3, TRANSFER_TOP + 0.7)

# rst and vrst rise on the right of fd and pass over it under the vss rail
RST_X    = CENTRE + 2.2

PORTS = {
    "vdda":    ("Metal1", 0.5,            (VDDA_Y[0] + VDDA_Y[1]) / 2.0),
    "vss":     ("Metal1", 0.5,            (VSS_Y[0] + VSS_Y[1]) / 2.0),
    "pd":      ("Metal1", PD_X - 0.07,    TRANSFER_Y + TRANSFER[1] / 2.0),
    "tx":      ("Metal2", 0.2,            RESET_Y - 0.2),
    "rst":     ("Metal2", 0.2,            VSS_Y[1] - 0.4),
    "vrst":    ("Metal2", 0.2,            VSS_Y[0] + 0.05),
    "rstb":    ("Metal2", 0.2,            RESET_TOP + 0.49),
    "out":     ("Metal3", OUT_X,          0.2),
    "coltail": ("Metal2", COLTAIL_X,      0.2),
    "sel":     ("Metal3", SELECT_GATE_X,  HEIGHT - 0.2),
    "fbb":     ("Metal2", FBB_X,          HEIGHT - 0.2),
    "azb":     ("Metal2", AZB_X,          HEIGHT - 0.2),
    "fd":      ("Metal1", CENTRE,         TRANSFER_TOP + WELL_GAP / 2.0),
    "inn":     ("Metal1", INN_X,          (SWITCH_TOP + PAIR_Y - 0.33) / 2.0),
}


def draw(layout):
    cell = layout.create_cell("pixel")

    def box(name, x1, y1, x2, y2):
        kit.box(layout, cell, name, x1, y1, x2, y2)

    # --------------------------------------------------------------------
    # NMOS row: xm5, dummy | xm1 xm1 xm2 xm2 | dummy
    # --------------------------------------------------------------------

    pair = fingers(layout, cell, PAIR, 4, PAIR_X, PAIR_Y)
    dummy_n1 = fingers(layout, cell, PAIR, 1, PAIR_X - 0.21 - span(PAIR, 1), PAIR_Y)
    dummy_n2 = fingers(layout, cell, PAIR, 1, PAIR_RIGHT + 0.21, PAIR_Y)
    select = fingers(layout, cell, SELECT, 1, SELECT_X, PAIR_Y)

    # The left dummy sits under the tx contact, so only its outer strip
    # rises to the vss rail and its gate tie stays a stub over the row.
    kit.dummy(layout, cell, dummy_n2, VSS_Y[0])
    x1, x2 = dummy_n1.gates[0]
    top = dummy_n1.top
    box("GatPoly", x1, top + 0.18, x2, top + 0.52)
    box("Cont", (x1 + x2) / 2.0 - 0.08, top + 0.29, (x1 + x2) / 2.0 + 0.08, top + 0.45)
    box("Metal1", dummy_n1.strips[0] - 0.08, top, dummy_n1.strips[-1] + 0.08, top + 0.5)
    box("Metal1", dummy_n1.strips[0] - 0.08, top, dummy_n1.strips[0] + 0.08, VSS_Y[0])

    # --------------------------------------------------------------------
    # PMOS rows: dummy | xm3 xm3 xm4 xm4 | dummy, and xmfb xmaz above xm4
    # --------------------------------------------------------------------

    mirror = fingers(layout, cell, MIRROR, 4, MIRROR_X, MIRROR_Y)
    dummy_p1 = fingers(layout, cell, MIRROR, 1, MIRROR_X - 0.21 - span(MIRROR, 1), MIRROR_Y)
    dummy_p2 = fingers(layout, cell, MIRROR, 1, MIRROR_RIGHT + 0.21, MIRROR_Y)
    for row in (dummy_p1, dummy_p2):
        kit.dummy(layout, cell, row, VDDA_Y[1])

    # out | fbb | inn | azb | caz
    switches = kit.chain(layout, cell, SWITCH, SWITCH_X, SWITCH_Y, [SWITCH[2]] * 2)

    # one pSD region over both rows, which sit closer than pSD.b
    box("pSD", switches.left - 0.18, MIRROR_TOP, switches.right + 0.18, SWITCH_Y)

    # --------------------------------------------------------------------
    # fd cluster: transfer gate and reset switch over the pair
    # --------------------------------------------------------------------

    # Every fd drain sits on the centre line, so fd is one short vertical
    # strip. The transfer gate and the reset NMOS share the fd diffusion,
    # which needs the same width for both.
    assert RESET_N[1] == TRANSFER[1]
    transfer = kit.chain(layout, cell, TRANSFER, CENTRE - TRANSFER[2] - kit.SPACE - kit.STRIP,
                         TRANSFER_Y, [TRANSFER[2], RESET_N[2]])
    reset = kit.chain(layout, cell, RESET, CENTRE - kit.STRIP, RESET_Y)

    # reset well tie on vrst, in the thick oxide
    kit.device(layout, cell, "ntap1", {"w": "0.6u", "l": "0.6u"}, TAP_X, reset.y)
    box("NWell", reset.left - 0.62, reset.y - 0.62, TAP_X + 0.6 + 0.62, reset.y + 0.6 + 0.62)

    # --------------------------------------------------------------------
    # Auto-zero capacitor, gate contacted along its bottom
    # --------------------------------------------------------------------

    hold = kit.chain(layout, cell, HOLD, HOLD_X, HOLD_Y)
    caz_y = hold.y - 0.28
    x1, x2 = hold.gates[0]
    box("GatPoly", x1, caz_y - 0.15, x2, hold.y)
    x = x1 + 0.4
    while x < x2 - 0.3:
        box("Cont", x - 0.08, caz_y - 0.08, x + 0.08, caz_y + 0.08)
        x += 1.0
    for x in hold.strips:
        box("Metal1", x - 0.08, hold.top, x + 0.08, VSS_Y[0])

    # --------------------------------------------------------------------
    # Wells, oxide, ties and rails
    # --------------------------------------------------------------------

    box("ThickGateOx", 0.1, OXIDE_Y[0], WIDTH - 0.1, OXIDE_Y[1])

    # The tie's own nBuLay must lie inside the one that the kit derives 1 um
    # inside the well, or the two leave a notch under NBL.b.
    well = (dummy_p1.left - 0.62, TIE_Y - 0.24, WELL_RIGHT, SWITCH_TOP + 0.62)
    box("NWell", *well)
    kit.device(layout, cell, "ntap1", {"w": kit.size(well[2] - well[0] - 2.48), "l": "0.6u"},
               well[0] + 1.24, TIE_Y)

    # A tie's PCell text lands at its centre, which must stay off the port
    # risers, so one tie is centred over fd and one over the capacitor.
    middle = hold.left + span(HOLD, 1) / 2.0
    half = min(middle - 2 * CENTRE, WIDTH - 0.5 - middle)
    for x1, x2 in ((0.5, 2 * CENTRE - 0.5), (middle - half, middle + half)):
        kit.device(layout, cell, "ptap1", {"w": kit.size(x2 - x1), "l": "0.6u"}, x1, VSS_Y[0] + 0.2)
    box("Metal1", 0.0, VSS_Y[0], WIDTH, VSS_Y[1])
    box("Metal1", 0.0, VDDA_Y[0], WIDTH, VDDA_Y[1])

    # vdda: mirror sources down to the rail
    for k in (0, 2, 4):
        x = mirror.strips[k]
        box("Metal1", x - 0.08, VDDA_Y[1], x + 0.08, mirror.y)

    # --------------------------------------------------------------------
    # Nets
    # --------------------------------------------------------------------

    # fd: xm1 gates and the three drains on one Metal1 strip
    fd_y = (FD_BAR[0] + FD_BAR[1]) / 2.0
    box("GatPoly", pair.gates[0][0], FD_BAR[0], pair.gates[1][1], FD_BAR[1])
    kit.via(layout, cell, "GatPoly", "Metal1", CENTRE, fd_y)
    box("Metal1", CENTRE - 0.08, fd_y - 0.08, CENTRE + 0.08, reset.top)

    # mir: mirror bar up to the xm1 drain, one jog between the rows
    mir_y = kit.bar(layout, cell, mirror, [0, 1, 2, 3], True)
    x = mirror.strips[1]
    jog = (MIRROR_TOP + PAIR_Y) / 2.0
    kit.via(layout, cell, "GatPoly", "Metal1", x, mir_y)
    box("Metal1", x - 0.08, mir_y, x + 0.08, jog + 0.08)
    box("Metal1", CENTRE - 0.08, jog - 0.08, x + 0.08, jog + 0.08)
    box("Metal1", CENTRE - 0.08, jog - 0.08, CENTRE + 0.08, pair.y)

    # out: xm4, xmfb and xm2 drains on one Metal1 line, the column line down
    # to the bottom edge on Metal3
    box("Metal1", OUT_X - 0.08, mirror.y, OUT_X + 0.08, pair.y)
    riser_y = mirror.y + MIRROR[1] / MIRROR[3] / 2.0
    kit.stack(layout, cell, "Metal1", "Metal3", OUT_X, riser_y, PAD)
    kit.wire(layout, cell, "Metal3", OUT_X, 0.0, OUT_X, riser_y, 0.2)

    # inn: xm2 gates on a narrow bar under the pair, down to the switches'
    # shared strip. The bar keeps only the end cap's 0.18 um from the active,
    # because all inn poly loads the idle column through the fb switch.
    inn_y = PAIR_Y - 0.33
    box("GatPoly", pair.gates[2][0], PAIR_Y - 0.38, INN_X + 0.15, PAIR_Y - 0.18)
    box("GatPoly", INN_X - 0.15, inn_y - 0.15, INN_X + 0.15, inn_y + 0.15)
    kit.via(layout, cell, "GatPoly", "Metal1", INN_X, inn_y)
    box("Metal1", INN_X - 0.08, switches.y, INN_X + 0.08, inn_y + 0.08)

    # tail: pair sources to the select switch
    for x in (select.strips[1], pair.strips[0], pair.strips[2], pair.strips[4]):
        kit.via(layout, cell, "Metal1", "Metal2", x, TAIL_Y)
    kit.wire(layout, cell, "Metal2", select.strips[1] - 0.145, TAIL_Y, pair.strips[4] + 0.145, TAIL_Y, 0.2)

    # coltail: select source down to the bottom edge
    kit.via(layout, cell, "Metal1", "Metal2", COLTAIL_X, TAIL_Y)
    kit.wire(layout, cell, "Metal2", COLTAIL_X, 0.0, COLTAIL_X, TAIL_Y + 0.1, 0.3)

    # sel: gate contact over xm5, up to the top edge
    sel_y = select.top + 0.5
    x1, x2 = select.gates[0]
    box("GatPoly", SELECT_GATE_X - 0.15, select.top + 0.15, x2, sel_y + 0.15)
    kit.stack(layout, cell, "GatPoly", "Metal3", SELECT_GATE_X, sel_y, PAD)
    kit.wire(layout, cell, "Metal3", SELECT_GATE_X, sel_y, SELECT_GATE_X, HEIGHT, 0.3)

    # fbb, azb: each gate bent right on a poly arm, below and above the
    # switch row, so that neither contact sits beside the out or inn line
    for k, port, (low, high) in ((0, "fbb", FBB_ARM), (1, "azb", AZB_ARM)):
        x1, x2 = switches.gates[k]
        x = PORTS[port][1]
        middle = (low + high) / 2.0
        box("GatPoly", x1, min(low, switches.y), x2, max(high, switches.top))
        box("GatPoly", x1, low, x + 0.15, high)
        box("GatPoly", x - 0.15, middle - 0.15, x + 0.15, middle + 0.15)
        kit.stack(layout, cell, "GatPoly", "Metal2", x, middle, PAD)
        kit.wire(layout, cell, "Metal2", x, middle, x, HEIGHT, 0.3)

    # caz: auto-zero switch out to the capacitor's gate contacts
    x = switches.strips[2]
    turn = WELL_RIGHT + 0.1
    box("Metal1", x - 0.08, switches.y, turn + 0.2, switches.y + 0.2)
    box("Metal1", turn, caz_y - 0.13, turn + 0.2, switches.y + 0.2)
    box("Metal1", turn, caz_y - 0.13, hold.gates[0][1] - 0.3, caz_y + 0.08)

    # pd: the transfer source's own contact, where the photodiode joins it.
    # No wire leaves it, because every run of pd beside tx or vss is charge
    # that the gate's edge drags out of an empty photodiode.
    box("Metal1", *PD_PAD)

    # tx: transfer gate up past its source, then left to its contact
    _, _, tx_y = PORTS["tx"]
    x, y = TX_CONTACT
    x1, x2 = transfer.gates[0]
    box("GatPoly", x - 0.15, y - 0.15, x1 + 0.2, y + 0.15)
    box("GatPoly", x1, transfer.top, x1 + 0.2, y)
    kit.stack(layout, cell, "GatPoly", "Metal2", x, y, PAD)
    kit.wire(layout, cell, "Metal2", x, y, x, tx_y + 0.15, 0.3)
    kit.wire(layout, cell, "Metal2", 0.0, tx_y, x + 0.15, tx_y, 0.3)

    # vrst: both reset sources and the well tie, up past fd to the rail
    _, _, vrst_y = PORTS["vrst"]
    tap_centre = TAP_X + 0.3
    x = transfer.strips[2]
    box("Metal1", x - 0.08, transfer.y, tap_centre + 0.08, transfer.top)
    box("Metal1", tap_centre - 0.08, transfer.y, tap_centre + 0.08, reset.top)
    box("Metal1", reset.strips[1] - 0.08, reset.y, tap_centre + 0.22, reset.top)
    kit.via(layout, cell, "Metal1", "Metal2", tap_centre, reset.top)
    kit.wire(layout, cell, "Metal2", tap_centre, reset.top, tap_centre, vrst_y + 0.15, 0.3)
    kit.wire(layout, cell, "Metal2", 0.0, vrst_y, tap_centre + 0.15, vrst_y, 0.3)

    # rst: reset NMOS gate bent right over vrst, then round over fd
    _, _, rst_y = PORTS["rst"]
    x1, x2 = transfer.gates[1]
    x = transfer.right + 0.12
    box("GatPoly", x2 - 0.2, BEND_Y - 0.25, x + 0.15, BEND_Y + 0.15)
    box("GatPoly", x2 - 0.2, transfer.top, x2, BEND_Y - 0.05)
    kit.stack(layout, cell, "GatPoly", "Metal2", x, BEND_Y, PAD)
    kit.wire(layout, cell, "Metal2", x, BEND_Y, RST_X + 0.15, BEND_Y, 0.3)
    kit.wire(layout, cell, "Metal2", RST_X, BEND_Y, RST_X, rst_y + 0.15, 0.3)
    kit.wire(layout, cell, "Metal2", 0.0, rst_y, RST_X + 0.15, rst_y, 0.3)

    # rstb: reset PMOS gate straight up, out to the left edge
    _, _, rstb_y = PORTS["rstb"]
    x1, x2 = reset.gates[0]
    x = (x1 + x2) / 2.0
    box("GatPoly", x1, reset.top, x2, rstb_y + 0.15)
    kit.stack(layout, cell, "GatPoly", "Metal2", x, rstb_y, PAD)
    kit.wire(layout, cell, "Metal2", 0.0, rstb_y, x, rstb_y, 0.3)

    # --------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------

    kit.label_ports(layout, cell, PORTS, skip=INTERNAL)

    return cell


if __name__ == "__main__":
    kit.write_block(draw, "pixel")
