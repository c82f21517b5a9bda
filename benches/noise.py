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


def expand(path, root, depth=0):
    """Text of a project deck or include with every .include $ROOT/... line
    inlined and every other $ROOT replaced, as signoff does for decks."""
    if depth > 8:
        raise measure.MeasureError(f"{path}: includes nest too deep")
    lines = []
    with open(path) as source:
        for line in source:
            match = INCLUDE.match(line)
            if match:
                lines.append(expand(os.path.join(root, match.group(1)), root, depth + 1))
            else:
                lines.append(line.replace("$ROOT", root))
    return "".join(lines)


def deck(path, root, header, netlist, extra=""):
    """The deck with signoff's header and cells ahead of its body."""
    text = expand(path, root)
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


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    benches = os.path.join(root, "benches")

    rows = run(deck(os.path.join(benches, "noise_row.sp"), root, header, netlist),
               "noise_row", folder)
    held = measure.read_figures(rows, ["held_fd_v", "held_inn_v"])
    core = run(deck(os.path.join(benches, "noise_core.sp"), root, header, netlist,
                    f".param fd_level = {held['held_fd_v']:.6f}\n"
                    f".param inn_level = {held['held_inn_v']:.6f}\n"),
               "noise_core", folder)
    for name, value in measure.noise_figures(rows + core,
                                             os.path.join(folder, "noise.txt")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, subprocess.SubprocessError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        sys.exit(1)
