#!/usr/bin/env python3
# ============================================================================
# run.py   sequencer through the stock OpenROAD flow
# ============================================================================

import fcntl
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT         = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR     = os.path.join(ROOT, "flow")
WORK         = os.path.join(ROOT, "build", "flow")
LOCK         = os.path.join(ROOT, "build", "flow.lock")
CONFIG       = os.path.join(FLOW_DIR, "config.mk")
SDC          = os.path.join(FLOW_DIR, "constraint.sdc")
TIMING_TCL   = os.path.join(FLOW_DIR, "timing.tcl")

DESIGN       = "row_sequencer"
PLATFORM     = "ihp-sg13g2"
CORNERS      = ("slow", "fast")
CHECKS       = ("setup", "hold")
STEP_SECONDS = 900
SLACK_LIMIT  = 1e6

RESULTS      = os.path.join(WORK, "results", PLATFORM, DESIGN, "base")
REPORTS      = os.path.join(WORK, "reports", PLATFORM, DESIGN, "base")
LOGS         = os.path.join(WORK, "logs", PLATFORM, DESIGN, "base")
TIMING       = os.path.join(WORK, "timing")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as source:
            return source.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: '{text}' is not a finite number")
    return value


# ----------------------------------------------------------------------------
# Slack report
# ----------------------------------------------------------------------------

SLACK_LINE = re.compile(r"^slack\s+(\S+)\s+(\S+)\s+(\S+)$")


def read_slacks(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, from lines of the form
    'slack CORNER setup|hold NS'. Every corner must give both checks once."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"slack report: unreadable line '{line}'")
        corner, check, value = match.groups()
        if corner not in corners or check not in CHECKS:
            raise FlowError(f"slack report: unknown corner or check in '{line}'")
        if (corner, check) in found:
            raise FlowError(f"slack report: {check} at {corner} given twice")
        slack = number(value, f"slack report, {check} at {corner}")
        # OpenSTA gives 1e30 where no path reaches a check at all.
        if abs(slack) >= SLACK_LIMIT:
            raise FlowError(f"slack report: {check} at {corner} is {value}, so no path was timed")
        found[(corner, check)] = slack
    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS
               if (corner, check) not in found]
    if missing:
        raise FlowError(f"slack report: no {', '.join(missing)}")
    return {check: min(found[(corner, check)] for corner in corners) for check in CHECKS}


def read_setup_checks(text):
    """check_setup prints nothing for a fully constrained design."""
    if text.strip():
        raise FlowError("check_setup found problems:\n" + text.strip())


# ----------------------------------------------------------------------------
# Derate as the timer held it
# ----------------------------------------------------------------------------

DERATE_KINDS = ("cell_delay", "net_delay")
DERATE_PATHS = ("clock", "data")
DERATE_EDGES = ("rise", "fall")
FACTOR       = re.compile(r"[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?")


def read_derate(text):
    """Smallest on-chip derate, in percent, among the set_timing_derate lines
    that write_sdc gave back. Lines for timing checks alone are left aside.
    Both sides must cover cell and net delays, clock and data, rise and fall
    design-wide."""
    covered = set()
    margins = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [word[1:] for word in words if word in ("-early", "-late")]
        if len(sides) != 1:
            raise FlowError(f"derate: no single -early or -late in '{line.strip()}'")
        side = sides[0]
        factors = [i for i, word in enumerate(words) if FACTOR.fullmatch(word)]
        if not factors:
            raise FlowError(f"derate: no factor in '{line.strip()}'")
        position = factors[0]
        factor = number(words[position], "derate")
        flags = [word[1:] for word in words[1:position]]
        named = [flag for flag in flags if flag in DERATE_KINDS + ("cell_check",)]
        kinds = [kind for kind in named or DERATE_KINDS if kind in DERATE_KINDS]
        if not kinds:
            continue
        paths = [flag for flag in flags if flag in DERATE_PATHS] or DERATE_PATHS
        edges = [flag for flag in flags if flag in DERATE_EDGES] or DERATE_EDGES
        if len(words) == position + 1:
            covered.update((side, kind, path, edge)
                           for kind in kinds for path in paths for edge in edges)
        margins.append(100.0 * (1.0 - factor if side == "early" else factor - 1.0))
    missing = sorted({f"-{side} -{kind}" for side in ("early", "late") for kind in DERATE_KINDS
                      for path in DERATE_PATHS for edge in DERATE_EDGES
                      if (side, kind, path, edge) not in covered})
    if missing:
        raise FlowError(f"derate: the timing run held none for {', '.join(missing)}")
    return min(margins)


# ----------------------------------------------------------------------------
# Routing and layout checks
# ----------------------------------------------------------------------------

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_COUNT   = re.compile(r"^Number of DRC errors: (\d+)\s*$", re.MULTILINE)
CHIP_RULE   = re.compile(r"density|coverage", re.IGNORECASE)


def read_route_violations(report, log):
    """Violations left by the detailed router: entries of its final report,
    which must agree with the last count in its log."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("detailed route log: routing never completed")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("detailed route log: no violation count")
    entries = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if report.strip() and not entries:
        raise FlowError("detailed route report: no violation entries in a report that is not empty")
    if entries != int(counts[-1]):
        raise FlowError(f"detailed route: {entries} entries in the report against {counts[-1]} in the log")
    return entries


def read_drc(database, log):
    """Items of the final KLayout check, as (counted, {rule: items}) with the
    whole-chip density and coverage rules apart. Their total must agree with
    the count in the check's log."""
    counts = DRC_COUNT.findall(log)
    if len(counts) != 1:
        raise FlowError("final DRC log: no single error count")
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise FlowError(f"final DRC database: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise FlowError("final DRC database: not a KLayout report database")
    rules = {}
    for category in categories.iter("category"):
        rules[(category.findtext("name") or "").strip("'")] = category.findtext("description") or ""
    counted = 0
    density = {}
    total = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in rules:
            raise FlowError(f"final DRC database: item of unknown rule '{name}'")
        multiplicity = number(item.findtext("multiplicity") or "1", f"final DRC item of {name}")
        if multiplicity != int(multiplicity) or multiplicity < 1:
            raise FlowError(f"final DRC database: item of {name} counts {multiplicity}")
        multiplicity = int(multiplicity)
        total += multiplicity
        if CHIP_RULE.search(rules[name]):
            density[name] = density.get(name, 0) + multiplicity
        else:
            counted += multiplicity
    if total != int(counts[0]):
        raise FlowError(f"final DRC: {total} items in the database against {counts[0]} in the log")
    return counted, density


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def start(command, **options):
    try:
        return subprocess.run(command, cwd=WORK, stdin=subprocess.DEVNULL,
                              timeout=STEP_SECONDS, **options)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{' '.join(command)} took over {STEP_SECONDS} s") from None
    except OSError as error:
        raise FlowError(f"{command[0]}: {error.strerror}") from None


def run(command, log_path, environment=None):
    with open(log_path, "w") as log:
        result = start(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = read_text(log_path).splitlines()[-20:]
        raise FlowError(f"{' '.join(command)} exited {result.returncode}, see {log_path}:\n"
                        + "\n".join(tail))


def make_command(flow_home, *targets):
    return ["make", "-f", os.path.join(flow_home, "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *targets]


def flow_variables(flow_home, names):
    """Values of make variables as the flow's own makefiles resolve them."""
    command = make_command(flow_home, *[f"print-{name}" for name in names])
    result = start(command + ["-s"], capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print exited {result.returncode}:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no value for {name}")
    return values


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")

    os.makedirs(os.path.dirname(LOCK), exist_ok=True)
    lock = open(LOCK, "w")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except OSError:
        raise FlowError(f"another flow run holds {LOCK}") from None

    # Clean work folder
    try:
        if os.path.exists(WORK):
            shutil.rmtree(WORK)
        os.makedirs(TIMING)
    except OSError as error:
        raise FlowError(f"{WORK}: {error}") from None

    # Corners as the flow resolves them
    libraries = flow_variables(flow_home, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "CORNERS"])
    if tuple(libraries["CORNERS"].split()) != CORNERS:
        raise FlowError(f"the flow's corners are '{libraries['CORNERS']}', not {' '.join(CORNERS)}")

    # Flow to the routed design
    run(make_command(flow_home, "finish"), os.path.join(WORK, "finish.log"))
    run(make_command(flow_home, "drc"), os.path.join(WORK, "drc.log"))

    # Timing at both corners
    environment = dict(os.environ,
                       SLOW_LIB_FILES  = libraries["SLOW_LIB_FILES"],
                       FAST_LIB_FILES  = libraries["FAST_LIB_FILES"],
                       TIMING_ODB      = os.path.join(RESULTS, "6_final.odb"),
                       TIMING_SPEF     = os.path.join(RESULTS, "6_final.spef"),
                       TIMING_SDC      = SDC,
                       TIMING_SDC_USED = os.path.join(TIMING, "used.sdc"),
                       TIMING_CHECKS   = os.path.join(TIMING, "checks.rpt"),
                       TIMING_PATHS    = os.path.join(TIMING, "paths.rpt"),
                       TIMING_SLACKS   = os.path.join(TIMING, "slacks.rpt"))
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        if not os.path.isfile(environment[name]):
            raise FlowError(f"{environment[name]} is missing")
    run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", TIMING_TCL],
        os.path.join(TIMING, "timing.log"), environment)

    # Figures
    read_setup_checks(read_text(environment["TIMING_CHECKS"]))
    slacks = read_slacks(read_text(environment["TIMING_SLACKS"]))
    derate = read_derate(read_text(environment["TIMING_SDC_USED"]))
    routed = read_route_violations(read_text(os.path.join(REPORTS, "5_route_drc.rpt")),
                                   read_text(os.path.join(LOGS, "5_2_route.log")))
    checked, density = read_drc(read_text(os.path.join(REPORTS, "6_drc.lyrdb")),
                                read_text(os.path.join(LOGS, "6_drc.log")))

    # Density and coverage rules hold for the whole chip after its fill, so
    # the block's own items are printed as a figure of their own and stay out
    # of the violation count.
    if density:
        rules = ", ".join(f"{name} {count}" for name, count in sorted(density.items()))
        print(f"note: {sum(density.values())} whole-chip density items left out of "
              f"route_violations: {rules}", file=sys.stderr)

    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"derate_pct = {derate:.2f}")
    print(f"route_violations = {routed + checked}")
    print(f"density_items = {sum(density.values())}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
