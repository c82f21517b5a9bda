#!/usr/bin/env python3
# ============================================================================
# datasheet_table.py   electrical table of the datasheet from a sign-off run
# ============================================================================
"""Writes doc/electrical.rst from the rows of signoff/channel.toml and the
figures that a whole `signoff run` of it left in its spec/values.csv, and
doc/model_table.rst from the model bench's runs in the same folder."""

import csv
import math
import os
import sys
import tomllib

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]

# what each bench simulates, read from its deck or script
SOURCE = {
    "ratio":           "extracted core",
    "linearity":       "extracted core",
    "settling":        "extracted core",
    "mismatch":        "extracted core",
    "noise":           "extracted core, schematic periphery, .noise estimate",
    "power":           "extracted core, schematic periphery, co-simulated sequencer",
    "channel":         "extracted core, schematic periphery, co-simulated sequencer",
    "pixel_loop":      "extracted pixel and colbias",
    "pga_loop":        "schematic PGA",
    "model":           "model against the extracted core",
    "logic":           "RTL in Icarus",
    "flow":            "routed sequencer, slow and fast Liberty",
    "overload":        "extracted core",
    "transfer":        "extracted pixel",
    "fd_leakage":      "extracted pixel",
    "extracted_pixel": "extracted core",
    "idle_column":     "extracted pixel",
    "hold_droop":      "extracted hold bank, schematic PGA",
    "lvlshift":        "schematic",
    "photodiode":      "bench photodiode, one schematic gate",
    "tg_channel":      "one schematic gate",
    "dark_after_lit":  "extracted core",
}

NOT_BUILT = "not built yet"
NOT_READ = "not read"


# model figures by corner: file, name, title, scale
MODEL = [
    ("model_parameters.txt", "CFD_HIGH_FF",    "C_FD open loop (fF)",               1),
    ("model_parameters.txt", "CFD_UNITY_FF",   "C_FD unity gain (fF)",              1),
    ("model_parameters.txt", "GAIN_OPEN",      "A, test charge of the packet's size", 1),
    ("model_parameters.txt", "TRANSFER_SHARE", "charge on fd per packet electron",  1),
    ("model_parameters.txt", "DARK_E",         "charge of a dark transfer (e-)",    1),
    ("model_parameters.txt", "TAU_HIGH_US",    "open-loop tau (us)",                1),
    ("model_parameters.txt", "COL_OPEN_V",     "column after the loop opens (V)",   1),
    ("model_parameters.txt", "PGA_GAIN",       "PGA closed-loop gain",              1),
    ("model_parameters.txt", "PGA_OFFSET_V",   "PGA output offset (mV)",            1e3),
    ("model_parameters.txt", "PGA_LOW_V",      "PGA lower limit (V)",               1),
    ("model_parameters.txt", "NOISE_HIGH_E",   "high-range noise (e- rms)",         1),
    ("command.log",          "model_high_mv",      "model, 200 e- row (mV)",        1),
    ("command.log",          "model_moved_e",      "model, charge on fd (e-)",      1),
    ("command.log",          "transistor_high_mv", "transistors, 200 e- row (mV)",  1),
    ("command.log",          "moved_e",            "transistors, charge on fd (e-)", 1),
    ("command.log",          "high_error_pct",     "error (%)",                     1),
    ("command.log",          "unity_fs_e",         "unity full scale at fd (e-)",   1),
    ("command.log",          "dr_db",              "dynamic range (dB)",            1),
]


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rows and figures
# ----------------------------------------------------------------------------

def read_rows(config_path):
    """Every [[spec]] row of a configuration and the files it includes."""
    with open(config_path, "rb") as source:
        config = tomllib.load(source)
    rows = list(config.get("spec", []))
    include = config.get("include")
    if include:
        for path in [include] if isinstance(include, str) else include:
            rows = read_rows(path) + rows
    return rows


def read_values(path):
    """Figures of values.csv by row name and corner. A row judged at
    several supplies or over samples keeps each value under its corner."""
    values = {}
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: row {record['row']}: '{record['value']}' "
                                 "is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: row {record['row']}: value not finite")
            where = record["where"].split(",")[0].split()[0]
            if where not in CORNERS:
                raise TableError(f"{path}: row {record['row']}: unknown corner '{where}'")
            values.setdefault(record["row"], {}).setdefault(where, []).append(
                (value, record["where"]))
    return values


def worst(row, values):
    """The value that comes closest to the row's limit, or passes it
    furthest: the largest under a max, the smallest under a min, and under
    both the one with the least margin to either."""
    if "max" not in row and "min" not in row:
        raise TableError(f"row {row['name']} has no limit")
    return min(values, key=lambda value: margin(row, value))


def margin(row, value):
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins)


def read_pending(path, config_name):
    """Rows of one configuration that signoff/pending lists, by row name,
    with their reasons."""
    pending = {}
    with open(path) as source:
        for line in source:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            parts = line.split(None, 1)
            if len(parts) != 2:
                raise TableError(f"{path}: a row without a reason: {line}")
            key, reason = parts
            fields = key.split(":")
            if len(fields) == 3 and fields[0] == config_name and fields[1] == "spec":
                pending[fields[2]] = reason
    return pending


def read_unbuilt(path, config_name):
    """Rows of one configuration that signoff/pending lists as not built
    yet, by row name."""
    return {name for name, reason in read_pending(path, config_name).items()
            if reason.startswith(NOT_BUILT)}


def limit_text(row):
    unit = row.get("unit", "")
    limits = []
    if "min" in row:
        limits.append(f"at least {number(row['min'])}")
    if "max" in row:
        limits.append(f"at most {number(row['max'])}")
    return ", ".join(limits) + f" {unit}"


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    if abs(value) >= 0.01:
        return f"{value:.3g}"
    return f"{value:.2g}"


def table_lines(rows, values, pending=None):
    """Table of every row. A row that signoff/pending lists may lack its
    figure at a corner where it is judged, which then reads 'not read'. A
    row with no figure at all that pending does not list is an error."""
    pending = pending or {}
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Margin", "     - Netlist"]
    for row in rows:
        name = row["name"]
        unit = row.get("unit", "")
        limit = limit_text(row)
        if name not in values and pending.get(name, "").startswith(NOT_BUILT):
            lines += [f"   * - {row.get('about', name)}", f"     - {limit}"]
            lines += ["     - " + NOT_BUILT] + ["     -"] * (len(CORNERS) + 1)
            continue
        figures = values.get(name, {})
        if not figures and name not in pending:
            raise TableError(f"row {name} has no figure in the run")
        unread = []
        if name in pending:
            unread = [corner for corner in row.get("corners", CORNERS) if corner not in figures]
        bench = row["figure"].split(".")[0]
        if bench not in SOURCE:
            raise TableError(f"row {name}: no source is known for bench {bench}")
        cells = []
        for corner in CORNERS:
            if corner in figures:
                cells.append(number(worst(row, [value for value, _ in figures[corner]])))
            elif corner in unread:
                cells.append(NOT_READ)
            else:
                cells.append("")
        if unread:
            lines += [f"   * - {row.get('about', name)}", f"     - {limit}"]
            lines += [f"     - {cell}" if cell else "     -" for cell in cells]
            lines += [f"     - {NOT_READ}", f"     - {SOURCE[bench]}"]
            continue
        overall = worst(row, [value for corner in figures for value, _ in figures[corner]])
        notes = []
        if row.get("stretch"):
            notes.append("stretch")
        samples = [where for corner in figures for _, where in figures[corner] if "," in where]
        if samples:
            notes.append(samples[0].split(",", 1)[1].strip())
        if len(figures.get("typical", [])) > 1 and not samples:
            notes.append("worst of each corner's supplies")
        title = row.get("about", name)
        if notes:
            title += f" ({'; '.join(notes)})"
        lines += [f"   * - {title}", f"     - {limit}"]
        lines += [f"     - {cell}" if cell else "     -" for cell in cells]
        lines += [f"     - {number(margin(row, overall))} {unit}", f"     - {SOURCE[bench]}"]
    return lines


def read_named(path):
    """name = number lines of a file; each name once."""
    found = {}
    with open(path) as source:
        for line in source:
            name, equals, value = line.partition("=")
            if not equals or " " in name.strip():
                continue
            try:
                number_value = float(value)
            except ValueError:
                continue
            if name.strip() in found:
                raise TableError(f"{path}: {name.strip()} is printed twice")
            found[name.strip()] = number_value
    return found


def model_lines(spec_folder):
    figures = {}
    for corner in CORNERS:
        for file in {entry[0] for entry in MODEL}:
            path = os.path.join(spec_folder, "model", corner, file)
            figures.setdefault(corner, {}).update(read_named(path))
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for _, name, title, scale in MODEL:
        lines.append(f"   * - {title}")
        for corner in CORNERS:
            if name not in figures[corner]:
                raise TableError(f"model run at {corner} lacks {name}")
            lines.append(f"     - {number(round(figures[corner][name] * scale, 6))}")
    return lines


def main(argv):
    if len(argv) != 4:
        raise TableError("usage: datasheet_table.py CONFIG SPEC_FOLDER RUN_NAME")
    config, spec_folder, run = argv[1:]
    rows = read_rows(config)
    values = read_values(os.path.join(spec_folder, "values.csv"))
    name = os.path.splitext(os.path.basename(config))[0]
    pending = read_pending(os.path.join(os.path.dirname(config), "pending"), name)
    header = [f".. generated by benches/datasheet_table.py from {run}; do not edit", ""]
    with open("doc/electrical.rst", "w") as out:
        out.write("\n".join(header + table_lines(rows, values, pending)) + "\n")
    with open("doc/model_table.rst", "w") as out:
        out.write("\n".join(header + model_lines(spec_folder)) + "\n")
    print("doc/electrical.rst doc/model_table.rst")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        sys.exit(1)
