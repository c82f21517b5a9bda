# ============================================================================
# pga.py   column PGA layout, Miller OTA and its feedback
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit

# ----------------------------------------------------------------------------
# Devices, from spice/pga.spice
# ----------------------------------------------------------------------------

#             pcell      w     l      fingers   devices
PAIR     = ("nmosHV",  4.0,  1.0,   2)        # xm1, xm2
PAIR_END = ("nmosHV",  2.0,  1.0,   1)        # dummies, one pair finger
MIRROR   = ("pmosHV",  4.0,  1.0,   2)        # xm3, xm4
MIR_END  = ("pmosHV",  2.0,  1.0,   1)        # dummies, one mirror finger
BIAS     = ("nmosHV",  2.0,  2.0,   1)        # xmt1, xmt2, xms1 to xms6
CASCODE  = ("nmosHV",  2.0,  1.0,   1)        # xmc1, xmc2
OUTPUT   = ("pmosHV", 24.0,  1.0,   4)        # xm6
SWITCH_N = ("nmosHV",  4.0,  0.5,   2)        # xsn
SWITCH_P = ("pmosHV",  4.0,  0.5,   2)        # xsp
NULLING  = ("rppd",    0.5, 25.0)             # xrz
UNIT     = ("cmim",   11.5, 11.5)             # xc1a, xc1b, xc2, xcca to xccc

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------

HEIGHT     = 47.0

# capacitor rows, unit MIM corners
# The pitch is 0.7 um above the minimum and the inv bar sits 1.6 um off C2.
# C2's bottom plate (out) faces inv on three sides, and at the minimum
# spacing that coupling left the extracted C1/C2 1.3% low (0.5% here).
CAP_X      = 5.0
CAP_PITCH  = 14.0
MILLER_Y   = 1.0
FEEDBACK_Y = 17.4
INV_BAR_Y  = (31.1, 32.1)

# transistor rows, active lower edges
NMOS_X     = 4.0
NMOS_Y     = 35.0
PMOS_Y     = 38.6
TAIL_X     = 14.1
SWITCH_X   = 36.8
OUTPUT_X   = 15.0

# rails
VSS_Y      = (32.2, 33.4)
VDDA_Y     = (45.5, 46.7)

# vertical wires
IN_X       = 1.0
RES_X      = 2.6
OUT_X      = CAP_X + 2 * CAP_PITCH + UNIT[1] + 1.5
WIDTH      = OUT_X + 0.9

# horizontal Metal2 tracks
TAIL_Y     = NMOS_Y + 0.4
DIA_Y      = NMOS_Y + 1.2
OUT_N_Y    = NMOS_Y + 1.6
OUT_P_Y    = PMOS_Y + 3.4

# vcm, vbc and vbn drop onto a gate of xm2, xmc1 and xms1
PORTS = {
    "vdda":  ("Metal1", 0.5,          46.1),
    "vss":   ("Metal1", 0.5,          32.8),
    "in":    ("Metal3", IN_X,         HEIGHT - 0.2),
    "vcm":   ("Metal3", 8.11,         HEIGHT - 0.2),
    "vbc":   ("Metal3", 17.32,        HEIGHT - 0.2),
    "vbn":   ("Metal3", 22.96,        HEIGHT - 0.2),
    "out":   ("Metal3", OUT_X,        0.2),
    "prst":  ("Metal2", WIDTH - 0.2,  NMOS_Y - 0.51),
    "prstb": ("Metal2", WIDTH - 0.2,  PMOS_Y + 2.51),
}


def multi(layout, cell, device, x, y):
    """One PCell with all its fingers."""
    pcell, width, length, fingers = device
    kit.device(layout, cell, pcell, {"w": kit.size(width), "l": kit.size(length), "ng": str(fingers)}, x, y)
    row = kit.Row(x, y, width / fingers)
    for k in range(fingers):
        origin = x + k * (length + kit.SPACE)
        row.gates.append((origin + kit.GATE, origin + kit.GATE + length))
        row.strips.append(origin + length + kit.SPACE + kit.STRIP)
    return row


def strap(layout, cell, row, picks, y, right=None):
    """Metal2 track over the row with a via on each picked strip."""
    xs = [row.strips[k] for k in picks]
    for x in xs:
        kit.via(layout, cell, "Metal1", "Metal2", x, y)
    kit.wire(layout, cell, "Metal2", min(xs) - 0.145, y, max(xs + [right or xs[-1]]) + 0.145, y, 0.2)


def extend(layout, cell, row, picks, y):
    """Contact strips carried on Metal1 to y."""
    for k in picks:
        x = row.strips[k]
        kit.box(layout, cell, "Metal1", x - 0.08, min(y, row.y), x + 0.08, max(y, row.top))


def draw(layout):
    cell = layout.create_cell("pga")

    def box(name, x1, y1, x2, y2):
        kit.box(layout, cell, name, x1, y1, x2, y2)

    # --------------------------------------------------------------------
    # Capacitors
    # --------------------------------------------------------------------

    pcell, w, l = UNIT
    units = {}
    for row_y, names in ((FEEDBACK_Y, ("xc1a", "xc2", "xc1b")),
                         (MILLER_Y, ("xcca", "xccb", "xccc"))):
        for k, name in enumerate(names):
            x = CAP_X + k * CAP_PITCH
            kit.device(layout, cell, pcell, {"w": kit.size(w), "l": kit.size(l)}, x, row_y)
            units[name] = (x, row_y)

    # Metal5 plate and TopMetal1 plate of a unit
    def bottom_plate(name):
        x, y = units[name]
        return x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6

    def top_plate(name):
        x, y = units[name]
        return x + 0.08, y + 0.08, x + w - 0.08, y + l - 0.08

    # Miller units: one bottom plate on out, top plates on mil
    left, bottom, _, top = bottom_plate("xcca")
    right = bottom_plate("xccc")[2]
    box("Metal5", left, bottom, right, top)
    box("Metal5", right, bottom, OUT_X + 0.35, bottom + 2.2)
    kit.stack(layout, cell, "Metal3", "Metal5", OUT_X, bottom + 1.1)
    mil_y = MILLER_Y + l / 2.0
    box("TopMetal1", top_plate("xcca")[0], mil_y - 0.85, top_plate("xccc")[2], mil_y + 0.85)

    # C2's bottom plate down to out through a narrow tab
    x = units["xc2"][0] + w / 2.0
    box("Metal5", x - 1.5, top, x + 1.5, FEEDBACK_Y - 0.6)

    # in: TopMetal1 bar between the rows, up into both C1 top plates
    in_y = (top_plate("xcca")[3] + 1.64, top_plate("xc1a")[1] - 1.64)
    box("TopMetal1", IN_X - 0.82, in_y[0], top_plate("xc1b")[2], in_y[1])
    for name in ("xc1a", "xc1b"):
        x1, y1, x2, _ = top_plate(name)
        middle = (x1 + x2) / 2.0
        box("TopMetal1", middle - 1.0, in_y[1], middle + 1.0, y1)
    kit.stack(layout, cell, "Metal3", "TopMetal1", IN_X, sum(in_y) / 2.0)

    # inv: C1's bottom plates up to a Metal5 bar, C2's top plate over it
    for name in ("xc1a", "xc1b"):
        x1, _, x2, y2 = bottom_plate(name)
        box("Metal5", x1, y2, x2, INV_BAR_Y[0])
    box("Metal5", bottom_plate("xc1a")[0], INV_BAR_Y[0], bottom_plate("xc1b")[2], INV_BAR_Y[1])
    x1, _, x2, y2 = top_plate("xc2")
    middle = (x1 + x2) / 2.0
    box("TopMetal1", middle - 1.5, y2, middle + 1.5, INV_BAR_Y[1] + 0.2)
    via_y = sum(INV_BAR_Y) / 2.0
    for x in (middle - 0.84, middle, middle + 0.84):
        box("TopVia1", x - 0.21, via_y - 0.21, x + 0.21, via_y + 0.21)

    # --------------------------------------------------------------------
    # Nulling resistor, mil at the bottom, o1 at the top
    # --------------------------------------------------------------------

    pcell, w, l = NULLING
    # The mil pad is level with the Miller top plates' lower edge, to leave no
    # TopMetal1 notch narrower than 1.64 um where the two join.
    res_y = MILLER_Y + 0.08 + 0.82 + 0.28
    kit.device(layout, cell, pcell, {"w": kit.size(w), "l": kit.size(l), "b": "0"}, RES_X, res_y)
    res_x = RES_X + w / 2.0
    mil = (res_x, res_y - 0.28)
    res_o1 = (res_x, res_y + l + 0.28)
    kit.stack(layout, cell, "Metal1", "TopMetal1", *mil)
    box("TopMetal1", mil[0] - 0.82, mil[1] - 0.82, top_plate("xcca")[0] + 0.5, mil[1] + 0.82)
    kit.via(layout, cell, "Metal1", "Metal2", *res_o1)

    # --------------------------------------------------------------------
    # NMOS row: pair, tail and sink, reset switch
    # --------------------------------------------------------------------

    # dummy | xm1 xm2 xm2 xm1 | dummy
    dummy_n1 = kit.chain(layout, cell, PAIR_END, NMOS_X, NMOS_Y)
    pair = kit.chain(layout, cell, PAIR, dummy_n1.right + 0.21, NMOS_Y, [1.0] * 4)
    dummy_n2 = kit.chain(layout, cell, PAIR_END, pair.right + 0.21, NMOS_Y)
    for row in (dummy_n1, dummy_n2):
        kit.dummy(layout, cell, row, VSS_Y[1])

    # xmt1 xmc1 xmc2 xmt2 then xms1 to xms6 on one diffusion:
    # vss nt1 tail nt2 vss out vss out vss out vss
    lengths = [BIAS[2], CASCODE[2], CASCODE[2], BIAS[2]] + [BIAS[2]] * 6
    tail = kit.chain(layout, cell, BIAS, TAIL_X, NMOS_Y, lengths)
    switch_n = multi(layout, cell, SWITCH_N, SWITCH_X, NMOS_Y)

    # --------------------------------------------------------------------
    # PMOS row: mirror, output device, reset switch
    # --------------------------------------------------------------------

    dummy_p1 = kit.chain(layout, cell, MIR_END, NMOS_X, PMOS_Y)
    mirror = kit.chain(layout, cell, MIRROR, dummy_p1.right + 0.21, PMOS_Y, [1.0] * 4)
    dummy_p2 = kit.chain(layout, cell, MIR_END, mirror.right + 0.21, PMOS_Y)
    for row in (dummy_p1, dummy_p2):
        kit.dummy(layout, cell, row, VDDA_Y[0])

    output = multi(layout, cell, OUTPUT, OUTPUT_X, PMOS_Y)
    switch_p = multi(layout, cell, SWITCH_P, SWITCH_X, PMOS_Y)

    # thick oxide over both rows, one n-well with its tie under vdda
    box("ThickGateOx", NMOS_X - 0.27, NMOS_Y - 0.52, switch_n.right + 0.27, output.top + 0.62)
    box("NWell", NMOS_X - 0.62, PMOS_Y - 0.62, switch_p.right + 0.62, VDDA_Y[0] + 1.34)
    kit.device(layout, cell, "ntap1", {"w": kit.size(switch_p.right - NMOS_X), "l": "1u"},
               NMOS_X, VDDA_Y[0] + 0.1)
    kit.device(layout, cell, "ptap1", {"w": kit.size(OUT_X - 1.0 - NMOS_X), "l": "0.6u"},
               NMOS_X, VSS_Y[0] + 0.3)

    # --------------------------------------------------------------------
    # Nets
    # --------------------------------------------------------------------

    # rails
    box("Metal1", 0.0, VSS_Y[0], WIDTH, VSS_Y[1])
    box("Metal1", 0.0, VDDA_Y[0], WIDTH, VDDA_Y[1])
    extend(layout, cell, tail, [0, 4, 6, 8, 10], VSS_Y[1])
    extend(layout, cell, mirror, [1, 3], VDDA_Y[0])
    extend(layout, cell, output, [0, 2, 4], VDDA_Y[0])

    # dia: pair drains up to the mirror, mirror gates on a bar between them
    for k in (0, 4):
        x = pair.strips[k]
        box("Metal1", x - 0.08, pair.top, x + 0.08, mirror.y)
    strap(layout, cell, pair, [0, 4], DIA_Y)
    bar_y = kit.bar(layout, cell, mirror, [0, 1, 2, 3], True,
                mirror.strips[0] - 0.15, mirror.strips[4] + 0.15)
    for k in (0, 4):
        x = mirror.strips[k]
        box("Cont", x - 0.08, bar_y - 0.08, x + 0.08, bar_y + 0.08)

    # o1: pair and mirror drains, xm6 gates, resistor
    x = pair.strips[2]
    box("Metal1", x - 0.08, pair.top, x + 0.08, mirror.y)
    o1_y = kit.bar(layout, cell, output, [0, 1, 2, 3], True)
    o1_x = kit.gate_centre(output, 0)
    kit.stack(layout, cell, "GatPoly", "Metal2", o1_x, o1_y)
    kit.via(layout, cell, "Metal1", "Metal2", x, o1_y)
    kit.wire(layout, cell, "Metal2", res_o1[0] - 0.15, o1_y, o1_x, o1_y, 0.2)
    kit.wire(layout, cell, "Metal2", res_o1[0], res_o1[1] - 0.1, res_o1[0], o1_y + 0.1, 0.3)

    # tail: pair sources to the cascode drains
    strap(layout, cell, pair, [1, 3], TAIL_Y, right=tail.strips[2])
    kit.via(layout, cell, "Metal1", "Metal2", tail.strips[2], TAIL_Y)

    # inv: xm1 gates down to the capacitor bar
    inv_y = kit.bar(layout, cell, pair, [0, 3], True)
    inv_x = pair.strips[2]
    kit.stack(layout, cell, "GatPoly", "Metal3", inv_x, inv_y)
    kit.wire(layout, cell, "Metal3", inv_x, via_y, inv_x, inv_y, 0.3)
    kit.stack(layout, cell, "Metal3", "Metal5", inv_x, via_y)

    # inv: switch sources joined on Metal1, down to the capacitor bar
    x = switch_n.strips[1]
    box("Metal1", x - 0.08, switch_n.top, x + 0.08, switch_p.y)
    drop_y = VSS_Y[1] + 0.5
    box("Metal1", x - 0.08, drop_y, x + 0.08, switch_n.y)
    kit.stack(layout, cell, "Metal1", "Metal3", x, drop_y)
    kit.wire(layout, cell, "Metal3", x, via_y, x, drop_y, 0.3)
    kit.stack(layout, cell, "Metal3", "Metal5", x, via_y)

    # out: sink, switches and xm6 drains to the trunk
    for k in (0, 2):
        x = switch_n.strips[k]
        box("Metal1", x - 0.08, switch_n.top, x + 0.08, switch_p.y)
    strap(layout, cell, tail, [5, 7, 9], OUT_N_Y, right=OUT_X)
    for x in (switch_n.strips[0], switch_n.strips[2]):
        kit.via(layout, cell, "Metal1", "Metal2", x, OUT_N_Y)
    strap(layout, cell, output, [1, 3], OUT_P_Y, right=OUT_X)
    for y in (OUT_N_Y, OUT_P_Y):
        kit.via(layout, cell, "Metal2", "Metal3", OUT_X, y)
    kit.wire(layout, cell, "Metal3", OUT_X, 0.0, OUT_X, OUT_P_Y + 0.1, 0.4)

    # vcm, vbc, vbn gate bars up to the top edge
    y = kit.bar(layout, cell, pair, [1, 2], False)
    kit.stack(layout, cell, "GatPoly", "Metal3", PORTS["vcm"][1], y)
    kit.wire(layout, cell, "Metal3", PORTS["vcm"][1], y, PORTS["vcm"][1], HEIGHT, 0.3)

    y = kit.bar(layout, cell, tail, [1, 2], False)
    kit.stack(layout, cell, "GatPoly", "Metal3", PORTS["vbc"][1], y)
    kit.wire(layout, cell, "Metal3", PORTS["vbc"][1], y, PORTS["vbc"][1], HEIGHT, 0.3)

    y = kit.bar(layout, cell, tail, [0, 3, 4, 5, 6, 7, 8, 9], True)
    kit.stack(layout, cell, "GatPoly", "Metal3", PORTS["vbn"][1], y)
    kit.wire(layout, cell, "Metal3", PORTS["vbn"][1], y, PORTS["vbn"][1], HEIGHT, 0.3)

    # in: trunk down the left edge
    kit.wire(layout, cell, "Metal3", IN_X, sum(in_y) / 2.0, IN_X, HEIGHT, 0.4)

    # prst, prstb: switch gates out to the right edge
    y = kit.bar(layout, cell, switch_n, [0, 1], True)
    x = kit.gate_centre(switch_n, 1)
    kit.stack(layout, cell, "GatPoly", "Metal2", x, y)
    kit.wire(layout, cell, "Metal2", x, y, WIDTH, y, 0.2)

    y = kit.bar(layout, cell, switch_p, [0, 1], False)
    x = kit.gate_centre(switch_p, 1)
    kit.stack(layout, cell, "GatPoly", "Metal2", x, y)
    kit.wire(layout, cell, "Metal2", x, y, WIDTH, y, 0.2)

    # --------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------

    kit.label_ports(layout, cell, PORTS)

    return cell


if __name__ == "__main__":
    kit.write_block(draw, "pga")
