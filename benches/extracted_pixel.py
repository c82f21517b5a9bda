#!/usr/bin/env python3
# ============================================================================
# extracted_pixel.py   fd coupling, conversion gain and the pd island
# ============================================================================
"""The open-loop OTA multiplies any capacitance Cc from fd to the column,
which appears at fd as C_FD - (A - 1) Cc. Cc is read from the extracted
core in signoff's netlist; A and C_FD come from the held high-range state
of the same netlist. The transfer gate's source island on pd is read from
the same netlist: its wiring from the extracted capacitors, its junction
and overlap from the gate's own model at the drawn area and perimeter."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import noise  # noqa: E402

NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def value(text):
    """A SPICE capacitance such as 3e-18, 0.5f or 12.3aF."""
    match = NUMBER.match(text)
    if not match:
        raise measure.MeasureError(f"'{text}' is not a capacitance")
    suffix = match.group(2).lower()
    if len(suffix) == 2 and suffix[1] == "f":
        suffix = suffix[0]
    if suffix not in SCALE:
        raise measure.MeasureError(f"'{text}' has an unknown scale")
    return float(match.group(1)) * SCALE[suffix]


def coupling(netlist, first, second, cell="core"):
    """Sum of the capacitors between two nets of one subcircuit."""
    with open(netlist) as source:
        text = source.read()
    parts = re.split(rf"^\s*\.subckt\s+{cell}\b", text, flags=re.IGNORECASE | re.MULTILINE)
    if len(parts) < 2:
        raise measure.MeasureError(f"no subcircuit {cell} in {netlist}")
    body = re.split(r"^\s*\.ends", parts[1], flags=re.IGNORECASE | re.MULTILINE)[0]
    nets = set()
    total = 0.0
    for line in body.splitlines():
        fields = line.split()
        if not fields:
            continue
        nets.update(fields[1:3])
        if fields[0][0].lower() != "c" or len(fields) < 4:
            continue
        if {fields[1], fields[2]} == {first, second}:
            total += value(fields[3])
    if first not in nets:
        raise measure.MeasureError(f"no net {first} in {cell}")
    return total


def body(netlist, cell):
    """Lines of one subcircuit of a netlist."""
    with open(netlist) as source:
        text = source.read()
    parts = re.split(rf"^\s*\.subckt\s+{cell}\b", text, flags=re.IGNORECASE | re.MULTILINE)
    if len(parts) < 2:
        raise measure.MeasureError(f"no subcircuit {cell} in {netlist}")
    return re.split(r"^\s*\.ends", parts[1], flags=re.IGNORECASE | re.MULTILINE)[0].splitlines()


def wiring(netlist, net, cell="core"):
    """Sum of the capacitors from one net to every other net."""
    total = 0.0
    found = False
    for line in body(netlist, cell):
        fields = line.split()
        if len(fields) < 4 or fields[0][0].lower() != "c":
            continue
        if net in fields[1:3] and fields[1] != fields[2]:
            total += value(fields[3])
            found = True
    if not found:
        raise measure.MeasureError(f"no capacitor on {net} in {cell}")
    return total


def island(netlist, net, cell="core"):
    """Model, width, length, and the area and perimeter on net of the one
    transistor whose source or drain is net."""
    devices = []
    for line in body(netlist, cell):
        fields = line.split()
        if len(fields) < 6 or fields[0][0].lower() != "x" or net not in (fields[1], fields[3]):
            continue
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        side = "s" if fields[3] == net else "d"
        try:
            devices.append((fields[5], sizes["w"], sizes["l"],
                            value(sizes["a" + side]) * 1e12, value(sizes["p" + side]) * 1e6))
        except KeyError as error:
            raise measure.MeasureError(f"{fields[0]} has no {error}") from None
    if len(devices) != 1:
        raise measure.MeasureError(f"{len(devices)} transistors on {net} in {cell}, not one")
    return devices[0]


# The island is read with tx low and pd at 1.5 V, near where a transfer
# leaves it, as the gate's source capacitance with its junction and with
# none, so that the junction and the gate's overlap come apart.
ISLAND_DECK = """* island
.include {header}
vd  d  0 2.45
vg  g  0 0
vs1 s1 0 dc 1.5 ac 1
vs2 s2 0 dc 1.5 ac 1
x1  d  g s1 0 {model} w={w} l={l} as={area}p ps={perimeter}u ad=0.051p pd=0.64u
x2  d  g s2 0 {model} w={w} l={l} as=1e-49 ps=1e-43 ad=0.051p pd=0.64u
.control
ac lin 1 1meg 1meg
let whole = -imag(i(vs1)) / (2 * pi * 1meg) * 1e15
let overlap = -imag(i(vs2)) / (2 * pi * 1meg) * 1e15
echo "device_ff = $&whole"
echo "overlap_ff = $&overlap"
.endc
.end
"""


def island_figures(folder, header, netlist):
    """Junction, overlap and wiring of the transfer gate's source island."""
    model, w, l, area, perimeter = island(netlist, "pd")
    text = ISLAND_DECK.format(header=header, model=model, w=w, l=l, area=area, perimeter=perimeter)
    f = measure.read_figures(noise.run(text, "island", folder), ["device_ff", "overlap_ff"])
    wires = wiring(netlist, "pd") * 1e15
    if not 0 < f["overlap_ff"] < f["device_ff"]:
        raise measure.MeasureError(f"island device {f['device_ff']} fF, overlap {f['overlap_ff']} fF")
    return {"island_junction_ff": f["device_ff"] - f["overlap_ff"],
            "island_overlap_ff": f["overlap_ff"],
            "island_wiring_ff": wires,
            "island_cap_ff": f["device_ff"] + wires}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells, flat = noise.netlist_cells(netlist)
    if not flat:
        raise measure.MeasureError("core is not extracted in this netlist")
    logs = noise.held_state(os.getcwd(), folder, os.environ["SIGNOFF_HEADER"], netlist,
                            "pixel_row")
    f = measure.read_figures(logs, ["col_gain", "fd_cap_ff"])
    cc = coupling(netlist, "xpix_fd", "col") * 1e15
    gain = f["col_gain"]
    print(f"cc_ff = {cc:.6g}")
    print(f"open_loop_gain = {gain:.6g}")
    print(f"fd_cap_ff = {f['fd_cap_ff']:.6g}")
    print(f"coupling_pct = {100 * (gain - 1) * cc / f['fd_cap_ff']:.6g}")
    print(f"conversion_gain_uv = {1e6 * gain * measure.ELECTRON_CHARGE / (f['fd_cap_ff'] * 1e-15):.6g}")
    for name, figure in island_figures(folder, os.environ["SIGNOFF_HEADER"], netlist).items():
        print(f"{name} = {figure:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"extracted_pixel.py: {error}", file=sys.stderr)
        sys.exit(1)
