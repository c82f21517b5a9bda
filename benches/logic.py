#!/usr/bin/env python3
# ============================================================================
# logic.py   sequencer testbenches under Icarus and their counts
# ============================================================================

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TIMEOUT_S = 600

# bench       figure             marked     sources
BENCHES = (
    ("logic_tb", "bench_errors",    "error:",   ["benches/logic_tb.sv",
                                                 "rtl/row_sequencer.sv",
                                                 "rtl/channel_model.sv"]),
    ("reset_tb", "unknown_outputs", "unknown:", ["benches/reset_tb.sv",
                                                 "rtl/row_sequencer.sv"]),
)


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def printed_lines(text):
    return [line.rstrip() for line in text.splitlines() if line.strip()]


def read_count(text, figure, mark):
    """The count on a bench's closing line `figure = N`. The line must be
    printed once, last, with a whole number that equals the number of lines
    starting with mark."""
    lines = printed_lines(text)
    named = [index for index, line in enumerate(lines)
             if re.match(rf"\s*{re.escape(figure)}\b", line)]
    if not named:
        raise LogicError(f"{figure} is missing, so the bench did not reach its end")
    if len(named) > 1:
        raise LogicError(f"{figure} is printed {len(named)} times")

    line = lines[named[0]].strip()
    match = re.fullmatch(rf"{re.escape(figure)} = (\d+)", line)
    if not match:
        raise LogicError(f"'{line}' is not a count")
    if named[0] != len(lines) - 1:
        raise LogicError(f"{figure} is not the bench's last line")

    count = int(match.group(1))
    marked = sum(1 for text_line in lines if text_line.startswith(mark))
    if marked != count:
        raise LogicError(f"{figure} = {count}, but the bench printed {marked} "
                         f"'{mark}' lines")
    return count


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def run(command, log_path, step, cwd=ROOT):
    """Runs one step from the project root and keeps its output in log_path.
    A failing exit, a timeout or a missing tool stops the script."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{step}: no end after {TIMEOUT_S} s")
    except OSError as error:
        raise LogicError(f"{step}: {error}")

    with open(log_path, "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = printed_lines(result.stderr + result.stdout)[-3:]
        raise LogicError(f"{step}: exit {result.returncode}"
                         + ("".join(f"\n  {line}" for line in tail)))
    return result.stdout


def run_bench(name, sources, folder):
    """Compiles and runs one testbench, and returns what it printed."""
    program = os.path.join(folder, f"{name}.vvp")
    if os.path.exists(program):
        os.remove(program)
    run(["iverilog", "-g2012", "-o", program] + sources,
        os.path.join(folder, f"{name}.compile.log"), f"{name} compile")
    return run(["vvp", "-n", program], os.path.join(folder, f"{name}.log"),
               f"{name} run")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR",
                                            os.path.join(ROOT, "build", "logic")))
    os.makedirs(folder, exist_ok=True)

    figures = {}
    for name, figure, mark, sources in BENCHES:
        text = run_bench(name, sources, folder)
        try:
            figures[figure] = read_count(text, figure, mark)
        except LogicError as error:
            raise LogicError(f"{name}: {error}")

    for figure, count in figures.items():
        print(f"{figure} = {count}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        sys.exit(1)
