#!/usr/bin/env python3
# ============================================================================
# noise.py   high-range noise: transient references, then .noise
# ============================================================================
"""The transient and the noise analysis run as two decks. The row testbench
powers up from zero in its transient, so its operating point is not the
held high-range state, and a transient operating point would leave the
bench inductors open."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
PROBE = re.compile(r"\bxcore\.(x\w+)\.(\w+)")


def expand(path, root, cells=(), depth=0):
    """Text of a project deck or include with every .include $ROOT/... line
    inlined and every other $ROOT replaced, as signoff does for decks. A
    schematic spice/CELL.spice of a cell that the netlist already holds is
    left out, as signoff leaves out a deck's own copies."""
    if depth > 8:
        raise measure.MeasureError(f"{path}: includes nest too deep")
    lines = []
    with open(path) as source:
        for line in source:
            match = INCLUDE.match(line)
            if match:
                name = match.group(1)
                folder, _, file = name.rpartition("/")
                if folder == "spice" and file.endswith(".spice") and file[:-6] in cells:
                    continue
                lines.append(expand(os.path.join(root, name), root, cells, depth + 1))
            else:
                lines.append(line.replace("$ROOT", root))
    return "".join(lines)


def netlist_cells(netlist):
    """Names of the subcircuits in signoff's netlist of the cells, and
    whether core among them is flat, as an extraction is."""
    with open(netlist) as source:
        text = source.read()
    cells = set(SUBCKT.findall(text))
    flat = False
    if "core" in cells:
        body = re.split(r"^\s*\.subckt\s+core\b", text, flags=re.IGNORECASE | re.MULTILINE)[1]
        body = re.split(r"^\s*\.ends", body, flags=re.IGNORECASE | re.MULTILINE)[0]
        flat = not re.search(r"^\s*xpix\s", body, re.IGNORECASE | re.MULTILINE)
    return cells, flat


def flat_probes(text):
    """Probes into core's blocks named as in a flat extraction, so that
    v(xcore.xpix.fd) reads v(xcore.xpix_fd)."""
    return PROBE.sub(r"xcore.\1_\2", text)


def deck(path, root, header, netlist, extra="", cells=(), flat=False):
    """The deck with signoff's header and cells ahead of its body."""
    text = expand(path, root, cells)
    if flat:
        text = flat_probes(text)
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{extra}{body}"


def run(text, name, folder):
    """Runs one deck in ngspice and returns its log; an error line fails."""
    deck_path = os.path.join(folder, f"{name}.sp")
    with open(deck_path, "w") as out:
        out.write(text)
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder,
                            capture_output=True, text=True, timeout=3600)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as out:
        out.write(log)
    errors = [line for line in log.splitlines() if line.lstrip().startswith("Error")]
    if result.returncode != 0 or errors:
        raise measure.MeasureError(f"{name}: " + (errors[0] if errors else
                                                  f"ngspice exit {result.returncode}"))
    return log


def held_state(root, folder, header, netlist, row_deck="noise_row"):
    """Runs the row transient of benches/ROW_DECK.sp, then the core held in
    its high-range state at the transient's levels, and returns both logs."""
    benches = os.path.join(root, "benches")
    cells, flat = netlist_cells(netlist)

    rows = run(deck(os.path.join(benches, f"{row_deck}.sp"), root, header, netlist,
                    cells=cells, flat=flat),
               row_deck, folder)
    held = measure.read_figures(rows, ["held_fd_v", "held_inn_v"])
    core = run(deck(os.path.join(benches, "noise_core.sp"), root, header, netlist,
                    f".param fd_level = {held['held_fd_v']:.6f}\n"
                    f".param inn_level = {held['held_inn_v']:.6f}\n",
                    cells=cells, flat=flat),
               "noise_core", folder)
    return rows + core


def main():
    folder = os.environ["SIGNOFF_DIR"]
    logs = held_state(os.getcwd(), folder, os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"])
    for name, value in measure.noise_figures(logs, os.path.join(folder, "noise.txt")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, subprocess.SubprocessError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        sys.exit(1)
