#!/usr/bin/env python3
# ============================================================================
# model.py   channel model against the transistors at one corner
# ============================================================================
"""The transistor rows give the charge that lands on fd, C_FD of each range
from a known test charge, the column's secant gain, settling and levels;
the held core gives the high-range noise. The model runs
with those figures in Icarus, and its high-range output for 200 e- is set
against the transistors' at the hold bank."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import noise  # noqa: E402

# ----------------------------------------------------------------------------
# Design values and bench layout
# ----------------------------------------------------------------------------

C1_FF      = 400.0      # two 200 fF units
C2_FF      = 200.0      # one unit, gain of 2
VCM_V      = 1.7
PGA_LOW_V  = 0.3        # the PGA's output span, 0.3 V to vdda - 0.2 V
PGA_ROOM_V = 0.2

ROWS        = [0, 0, 6000, 0, 0, 200]
DARK_ROW    = 4
SIGNAL_ROW  = 5
PRIMING_ROW = 2
PACKET_E    = 200

# noiseless sweep for the unity full scale, then seeded rows for the noise
SWEEP_E     = [0, 200] + list(range(1000, 30001, 500))
NOISE_ROWS  = 256
NOISE_SEED  = 20261220
LINEAR_PCT  = 1.0

ROW_LINE = re.compile(r"^row (\d+) (\S+) (\S+) (\S+) (\S+)$")
ROWS_LINE = re.compile(r"^rows = (\d+)$")


# ----------------------------------------------------------------------------
# Figures from the transistors
# ----------------------------------------------------------------------------

def parameters(row_log, core_log, vdda, temperature):
    """Model parameters from the transistor rows and the held core."""
    names = ["test_charge_e", "test_step_open_v", "test_step_unity_v",
             "fd_released_v", "unity_offset_v",
             "settle_16us_v", "settle_17us_v", "settle_18us_v"]
    for row in (PRIMING_ROW, DARK_ROW, SIGNAL_ROW):
        names += [f"row_{kind}_{row}" for kind in
                  ("hr", "fdt", "col", "colafter", "colmax", "colmin", "fdkick")]
    f = measure.read_figures(row_log + core_log, names)

    test = f["test_charge_e"] * measure.ELECTRON_CHARGE
    if f["test_step_open_v"] <= 0 or f["test_step_unity_v"] <= 0:
        raise measure.MeasureError("a test charge did not lower fd")
    cfd_high = test / f["test_step_open_v"]
    cfd_unity = test / f["test_step_unity_v"]

    dark_step = f[f"row_fdt_{DARK_ROW}"]
    signal_step = f[f"row_fdt_{SIGNAL_ROW}"]
    if signal_step <= dark_step:
        raise measure.MeasureError("the packet did not lower fd below the dark row")
    moved = signal_step * cfd_high / measure.ELECTRON_CHARGE
    dark = dark_step * cfd_high / measure.ELECTRON_CHARGE
    span = f[f"row_col_{SIGNAL_ROW}"] - f[f"row_colafter_{SIGNAL_ROW}"]
    gain = span / signal_step
    tau_us = settling_tau_us(f["settle_16us_v"], f["settle_17us_v"], f["settle_18us_v"], 1.0)

    return {
        "CFD_HIGH_FF":    cfd_high * 1e15,
        "CFD_UNITY_FF":   cfd_unity * 1e15,
        "FD_RESET_V":     f["fd_released_v"],
        "TRANSFER_SHARE": (moved - dark) / PACKET_E,
        "DARK_STEP_MV":   dark_step * 1e3,
        "KICK_MV":        f[f"row_fdkick_{DARK_ROW}"] * 1e3,
        "GAIN_OPEN":      gain,
        "COL_OPEN_V":     f[f"row_col_{DARK_ROW}"],
        "UNITY_OFFSET_V": f["unity_offset_v"],
        "COL_LOW_V":      f[f"row_colmin_{PRIMING_ROW}"],
        "COL_HIGH_V":     f[f"row_colmax_{DARK_ROW}"],
        "TAU_HIGH_US":    tau_us,
        "TAU_UNITY_US":   tau_us / (1 + gain),
        "C1_FF":          C1_FF,
        "C2_FF":          C2_FF,
        "VCM_V":          VCM_V,
        "PGA_OFFSET_V":   f[f"row_hr_{DARK_ROW}"] - VCM_V,
        "PGA_LOW_V":      PGA_LOW_V,
        "PGA_HIGH_V":     vdda - PGA_ROOM_V,
        "TEMPERATURE_C":  temperature,
    }, moved


def settling_tau_us(first, second, third, spacing_us):
    """Time constant of an exponential through three samples equally
    spaced in time."""
    earlier, later = first - second, second - third
    if earlier == 0 or later == 0 or earlier / later <= 1:
        raise measure.MeasureError("the column is not settling exponentially")
    return spacing_us / math.log(earlier / later)


def transistor_high(row_log, row=SIGNAL_ROW):
    f = measure.read_figures(row_log, [f"row_hr_{row}", f"row_hs_{row}"])
    return f[f"row_hs_{row}"] - f[f"row_hr_{row}"]


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def read_rows(text, count):
    """(hr, hs, lr, ls) of each row printed by the model testbench, which
    must print every row in order and then the row count."""
    rows = []
    total = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("error"):
            raise measure.MeasureError(f"model testbench: {line}")
        match = ROW_LINE.match(line)
        if match:
            if int(match.group(1)) != len(rows):
                raise measure.MeasureError(f"model row {match.group(1)} out of order")
            try:
                samples = tuple(float(value) for value in match.groups()[1:])
            except ValueError:
                raise measure.MeasureError(f"garbled model row: {line}")
            if not all(math.isfinite(value) for value in samples):
                raise measure.MeasureError(f"model row not finite: {line}")
            rows.append(samples)
            continue
        match = ROWS_LINE.match(line)
        if match:
            total = int(match.group(1))
    if total is None:
        raise measure.MeasureError("the model testbench did not finish")
    if total != count or len(rows) != count:
        raise measure.MeasureError(f"model printed {len(rows)} of {count} rows")
    return rows


def run_model(root, folder, params, packets, name, noisy=False, seed=1):
    """Runs the sequencer and the model over one row per packet and
    returns the held samples of each row."""
    folder = os.path.abspath(folder)
    packet_path = os.path.join(folder, f"{name}.packets")
    with open(packet_path, "w") as out:
        out.write("".join(f"{packet:.6g}\n" for packet in packets))
    binary = os.path.join(folder, f"{name}.vvp")
    overrides = [f"-Pmodel_tb.{key}={value:.9g}" for key, value in params.items()]
    overrides += [f"-Pmodel_tb.NOISE={1 if noisy else 0}", f"-Pmodel_tb.SEED={seed}"]
    sources = [os.path.join(root, path) for path in
               ("benches/model_tb.sv", "rtl/channel_model.sv", "rtl/row_sequencer.sv")]
    steps = [["iverilog", "-g2012", "-o", binary] + overrides + sources,
             ["vvp", "-n", binary, f"+packets={packet_path}"]]
    log = ""
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True,
                                text=True, timeout=600)
        log += result.stdout + result.stderr
        if result.returncode != 0:
            raise measure.MeasureError(f"{command[0]} exit {result.returncode}: "
                                       + (result.stderr or result.stdout).strip()[:300])
    with open(os.path.join(folder, f"{name}.log"), "w") as out:
        out.write(log)
    return read_rows(log, len(packets))


def high(samples):
    return samples[1] - samples[0]


def unity(samples):
    return samples[2] - samples[3]


def full_scale(packets, outputs, reference_packet, linear_pct=LINEAR_PCT):
    """Largest packet whose output, less the dark output, stays within
    linear_pct of the line through the reference packet's, interpolated
    between the sweep's points."""
    table = dict(zip(packets, outputs))
    if 0 not in table or reference_packet not in table:
        raise measure.MeasureError("the sweep lacks the dark or the reference packet")
    dark = table[0]
    if table[reference_packet] <= dark:
        raise measure.MeasureError("no output at the reference packet")
    slope = (table[reference_packet] - dark) / reference_packet
    previous = None
    for packet, output in sorted(zip(packets, outputs)):
        if packet <= 0:
            continue
        error = 100 * (slope * packet - (output - dark)) / (slope * packet)
        if error > linear_pct:
            if previous is None:
                raise measure.MeasureError("the sweep starts beyond full scale")
            last_packet, last_error = previous
            share = (linear_pct - last_error) / (error - last_error)
            return last_packet + share * (packet - last_packet)
        previous = (packet, error)
    raise measure.MeasureError("the sweep never reaches full scale")


def rms(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdda = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    benches = os.path.join(root, "benches")
    cells, flat = noise.netlist_cells(netlist)

    # transistor rows and the held core
    row_log = noise.run(noise.deck(os.path.join(benches, "model_row.sp"), root, header,
                                   netlist, cells=cells, flat=flat), "model_row", folder)
    held = measure.read_figures(row_log, ["held_fd_v", "held_inn_v"])
    core_log = noise.run(noise.deck(os.path.join(benches, "noise_core.sp"), root, header,
                                    netlist,
                                    f".param fd_level = {held['held_fd_v']:.6f}\n"
                                    f".param inn_level = {held['held_inn_v']:.6f}\n",
                                    cells=cells, flat=flat),
                         "model_core", folder)
    noise_figures = measure.noise_figures(row_log + core_log,
                                          os.path.join(folder, "noise.txt"),
                                          dark_row=DARK_ROW, signal_row=SIGNAL_ROW)
    params, moved = parameters(row_log, core_log, vdda, temperature)
    params["NOISE_HIGH_E"] = noise_figures["noise_e"]

    # agreement at the hold bank, noiseless as the transient is
    rows = run_model(root, folder, params, ROWS, "model_rows")
    model_high = high(rows[SIGNAL_ROW])
    transistors = transistor_high(row_log)
    if transistors <= 0:
        raise measure.MeasureError("the transistors' high output is not positive")
    error_pct = 100 * abs(model_high - transistors) / transistors
    dark_error = high(rows[DARK_ROW]) - transistor_high(row_log, DARK_ROW)

    # unity full scale and high-range noise, from the model
    sweep = run_model(root, folder, params, SWEEP_E, "model_sweep")
    fs_packet = full_scale(SWEEP_E, [unity(samples) for samples in sweep], 1000)
    fs_fd = params["TRANSFER_SHARE"] * fs_packet
    noisy = run_model(root, folder, params, [0] * NOISE_ROWS, "model_noise",
                      noisy=True, seed=NOISE_SEED)
    per_electron = (high(sweep[1]) - high(sweep[0])) / (PACKET_E * params["TRANSFER_SHARE"])
    model_noise = rms([high(samples) for samples in noisy]) / per_electron
    if model_noise <= 0:
        raise measure.MeasureError("the model's noise rows are silent")

    figures = {
        "high_error_pct":     error_pct,
        "model_high_mv":      1e3 * model_high,
        "transistor_high_mv": 1e3 * transistors,
        "dark_error_mv":      1e3 * dark_error,
        "moved_e":            moved,
        "cfd_high_ff":        params["CFD_HIGH_FF"],
        "cfd_unity_ff":       params["CFD_UNITY_FF"],
        "gain_open":          params["GAIN_OPEN"],
        "tau_us":             params["TAU_HIGH_US"],
        "pga_offset_mv":      1e3 * params["PGA_OFFSET_V"],
        "noise_e":            params["NOISE_HIGH_E"],
        "model_noise_e":      model_noise,
        "unity_fs_e":         fs_fd,
        "dr_db":              20 * math.log10(fs_fd / model_noise),
    }
    with open(os.path.join(folder, "model_parameters.txt"), "w") as out:
        out.write("".join(f"{key} = {value:.9g}\n" for key, value in params.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError,
            subprocess.SubprocessError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
