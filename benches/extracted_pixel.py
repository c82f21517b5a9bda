#!/usr/bin/env python3
# ============================================================================
# extracted_pixel.py   fd-to-column coupling and open-loop conversion gain
# ============================================================================
"""The open-loop OTA multiplies any capacitance Cc from fd to the column,
which appears at fd as C_FD - (A - 1) Cc. Cc is read from the extracted
core in signoff's netlist; A and C_FD come from the held high-range state
of the same netlist."""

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


def main():
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells, flat = noise.netlist_cells(netlist)
    if not flat:
        raise measure.MeasureError("core is not extracted in this netlist")
    logs = noise.held_state(os.getcwd(), folder, os.environ["SIGNOFF_HEADER"], netlist)
    f = measure.read_figures(logs, ["col_gain", "fd_cap_ff"])
    cc = coupling(netlist, "xpix_fd", "col") * 1e15
    gain = f["col_gain"]
    print(f"cc_ff = {cc:.6g}")
    print(f"open_loop_gain = {gain:.6g}")
    print(f"fd_cap_ff = {f['fd_cap_ff']:.6g}")
    print(f"coupling_pct = {100 * (gain - 1) * cc / f['fd_cap_ff']:.6g}")
    print(f"conversion_gain_uv = {1e6 * gain * measure.ELECTRON_CHARGE / (f['fd_cap_ff'] * 1e-15):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"extracted_pixel.py: {error}", file=sys.stderr)
        sys.exit(1)
