#!/usr/bin/env python3
# ============================================================================
# model.py   channel model against the transistors at one corner
# ============================================================================
"""The model's parameters come from block runs at the corner, and the
transistor row that it is compared with feeds nothing into it."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import noise  # noqa: E402

# ----------------------------------------------------------------------------
# Bench layout
# ----------------------------------------------------------------------------

VCM_V       = 1.7       # the PGA's reference from the bench

ROWS        = [0, 6000, 0, 0, 200]
DARK_ROW    = 3
SIGNAL_ROW  = 4
PACKET_E    = 200

UNITY_TEST_E = 100
LARGE_TEST_E = 10000
LINEAR_PCT   = 1.0

# The line through the start of each PGA ramp is fitted over this column
# excursion, where the output is far from both limits.
FIT_SPAN_V  = (0.05, 0.3)

ROW_LINE = re.compile(r"^row (\d+) (\S+) (\S+) (\S+) (\S+)$")
ROWS_LINE = re.compile(r"^rows = (\d+)$")


# ----------------------------------------------------------------------------
# Transfer run
# ----------------------------------------------------------------------------

def transfer_charge(text, dark_row=DARK_ROW, signal_row=SIGNAL_ROW):
    """Electrons that land on fd in the dark row and in the packet's row of
    the unity-gain transfer run, counted by the run's own test charge, and
    the share of the packet, dark subtracted."""
    f = measure.read_figures(text, [f"transfer_fdt_{dark_row}", f"transfer_fdt_{signal_row}",
                                    "transfer_packet_e", "transfer_test_e",
                                    "transfer_test_step_v"])
    if f["transfer_test_e"] <= 0 or f["transfer_test_step_v"] <= 0:
        raise measure.MeasureError("the transfer run's test charge did not lower fd")
    if f["transfer_packet_e"] <= 0:
        raise measure.MeasureError("the transfer run has no packet")
    per_volt = f["transfer_test_e"] / f["transfer_test_step_v"]
    dark = f[f"transfer_fdt_{dark_row}"] * per_volt
    moved = f[f"transfer_fdt_{signal_row}"] * per_volt
    if moved <= dark:
        raise measure.MeasureError("the packet did not lower fd below the dark row")
    return {"dark_e": dark, "moved_e": moved,
            "share": (moved - dark) / f["transfer_packet_e"],
            "cfd_ff": per_volt * measure.ELECTRON_CHARGE * 1e15}


# ----------------------------------------------------------------------------
# Test charges on fd
# ----------------------------------------------------------------------------

def settling_tau_us(first, second, third, spacing_us):
    """Time constant of an exponential through three samples equally
    spaced in time."""
    earlier, later = first - second, second - third
    if earlier == 0 or later == 0 or earlier / later <= 1:
        raise measure.MeasureError("the column is not settling exponentially")
    return spacing_us / math.log(earlier / later)


def block_parameters(text, open_e, unity_e=UNITY_TEST_E, large_e=LARGE_TEST_E):
    """Pixel parameters from the test-charge rows: row 0 carries open_e
    electrons in the open loop and unity_e in unity gain, row 1 large_e
    electrons, which take the open-loop column to its lower clip and give
    the unity range's output near its full scale."""
    names = ["fd_released_v", "unity_offset_v", "held_col_v",
             "unity_fd_step_v", "unity_col_step_v",
             "settle_16us_v", "settle_17us_v", "settle_18us_v",
             "row_hr_0", "row_hs_0", "row_fdt_0", "row_col_0", "row_colafter_0",
             "row_colmax_0", "row_fdkick_0", "row_colmin_1", "row_lr_1", "row_ls_1"]
    f = measure.read_figures(text, names)
    if open_e <= 0 or unity_e <= 0 or large_e <= 0:
        raise measure.MeasureError("test charges must be positive")
    if f["row_lr_1"] <= f["row_ls_1"]:
        raise measure.MeasureError("the large test charge gave no unity output")
    if f["row_fdt_0"] <= 0 or f["unity_fd_step_v"] <= 0:
        raise measure.MeasureError("a test charge did not lower fd")

    open_step = f["row_fdt_0"]
    span = f["row_col_0"] - f["row_colafter_0"]
    gain = span / open_step
    if gain <= 1:
        raise measure.MeasureError(f"open-loop gain of {gain:.4g}")
    follower = f["unity_col_step_v"] / f["unity_fd_step_v"]
    tau_us = settling_tau_us(f["settle_16us_v"], f["settle_17us_v"],
                             f["settle_18us_v"], 1.0)
    charge = measure.ELECTRON_CHARGE
    return {
        "CFD_HIGH_FF":    open_e * charge / open_step * 1e15,
        "CFD_UNITY_FF":   unity_e * charge / f["unity_fd_step_v"] * 1e15,
        "FD_RESET_V":     f["fd_released_v"],
        "KICK_MV":        f["row_fdkick_0"] * 1e3,
        "GAIN_OPEN":      gain,
        "FOLLOWER_GAIN":  follower,
        "COL_OPEN_V":     f["row_col_0"],
        "UNITY_OFFSET_V": f["unity_offset_v"],
        "COL_LOW_V":      f["row_colmin_1"],
        "COL_HIGH_V":     f["row_colmax_0"],
        "TAU_HIGH_US":    tau_us,
        "TAU_UNITY_US":   tau_us / (1 + gain),
    }, {"held_col_v": f["held_col_v"],
        "hold_gain": (f["row_hs_0"] - f["row_hr_0"]) / open_step,
        "unity_reference_v": f["row_lr_1"],
        "unity_per_e": (f["row_lr_1"] - f["row_ls_1"]) / large_e}


# ----------------------------------------------------------------------------
# PGA run
# ----------------------------------------------------------------------------

def ramp_limit(inputs, outputs, fit_span=FIT_SPAN_V, linear_pct=LINEAR_PCT):
    """Follows an output driven by a monotonic input ramp that starts at
    inputs[0]. A line is fitted where the input has moved by fit_span, and
    the limit is the first point where the output falls short of the line's
    excursion by linear_pct, interpolated between samples. Returns the
    input's excursion and the output there."""
    if len(inputs) != len(outputs) or len(inputs) < 10:
        raise measure.MeasureError("a ramp needs ten samples or more")
    start = inputs[0]
    excursion = [abs(value - start) for value in inputs]
    inside = [k for k, value in enumerate(excursion) if fit_span[0] <= value <= fit_span[1]]
    if len(inside) < 3:
        raise measure.MeasureError("too few ramp samples in the fitted span")
    slope, offset = measure.straight_line([inputs[k] for k in inside],
                                          [outputs[k] for k in inside])
    origin = offset + slope * start
    previous = None
    for k in range(inside[-1], len(inputs)):
        ideal = offset + slope * inputs[k] - origin
        error = 100 * (ideal - (outputs[k] - origin)) / ideal
        if error > linear_pct:
            if previous is None:
                raise measure.MeasureError("the ramp starts beyond its limit")
            last, last_error = previous
            share = (linear_pct - last_error) / (error - last_error)
            return (excursion[last] + share * (excursion[k] - excursion[last]),
                    outputs[last] + share * (outputs[k] - outputs[last]))
        previous = (k, error)
    raise measure.MeasureError("the ramp never reaches its limit")


def ramp_window(times, values, start, end):
    inside = [k for k, time in enumerate(times) if start <= time <= end]
    if len(inside) < 10:
        raise measure.MeasureError("too few samples in a ramp window")
    return [values["col"][k] for k in inside], [values["pout"][k] for k in inside]


def pga_parameters(text, waveform_path):
    """Closed-loop gain, offset and drift at the hold bank from the cycles
    with and without a column step, and the output limits from the ramps."""
    f = measure.read_figures(text, ["pga_hr_zero", "pga_hs_zero", "pga_col_step_zero",
                                    "pga_hr_step", "pga_hs_step", "pga_col_step",
                                    "ramp_low_start_s", "ramp_low_end_s",
                                    "ramp_high_start_s", "ramp_high_end_s"])
    step = f["pga_col_step"] - f["pga_col_step_zero"]
    if step <= 0:
        raise measure.MeasureError("the bench column did not fall")
    zero = f["pga_hs_zero"] - f["pga_hr_zero"]
    gain = ((f["pga_hs_step"] - f["pga_hr_step"]) - zero) / step
    if gain <= 0:
        raise measure.MeasureError(f"PGA gain of {gain:.4g}")

    times, values = measure.read_waveforms(waveform_path, ["pout", "col"])
    _, low = ramp_limit(*ramp_window(times, values, f["ramp_low_start_s"],
                                     f["ramp_low_end_s"]))
    _, high = ramp_limit(*ramp_window(times, values, f["ramp_high_start_s"],
                                      f["ramp_high_end_s"]))
    if not low < f["pga_hr_zero"] < high:
        raise measure.MeasureError("the PGA's limits do not bracket its reset level")
    return {
        "PGA_GAIN":       gain,
        "PGA_OFFSET_V":   f["pga_hr_zero"] - VCM_V,
        "PGA_DRIFT_V_US": zero / 9.0,
        "PGA_LOW_V":      low,
        "PGA_HIGH_V":     high,
    }


# ----------------------------------------------------------------------------
# Noise of the held core
# ----------------------------------------------------------------------------

def held_noise(core_text, spectrum_path, held_col_v, hold_gain, interval_us):
    """High-range noise at fd in electrons, once the held core's operating
    point and fd-to-hold gain agree with the test-charge row."""
    f = measure.read_figures(core_text, ["op_col_v", "ac_gain", "fd_cap_ff"])
    if hold_gain <= 0:
        raise measure.MeasureError("the test charge gave no high-range output")
    if abs(f["op_col_v"] - held_col_v) > 0.020:
        raise measure.MeasureError("operating point: column %.4f V against %.4f V "
                                   "in the transient" % (f["op_col_v"], held_col_v))
    if abs(f["ac_gain"] - hold_gain) > 0.10 * hold_gain:
        raise measure.MeasureError("fd-to-hold gain %.3g against %.3g in the "
                                   "transient" % (f["ac_gain"], hold_gain))
    if f["fd_cap_ff"] <= 0:
        raise measure.MeasureError("fd capacitance is not positive")
    frequencies, densities = measure.read_spectrum(spectrum_path)
    rms = measure.cds_noise(frequencies, densities, interval_us * 1e-6) / f["ac_gain"]
    return rms * f["fd_cap_ff"] * 1e-15 / measure.ELECTRON_CHARGE


# ----------------------------------------------------------------------------
# Compared rows and figures
# ----------------------------------------------------------------------------

def compared(text, cfd_high_ff, dark_row=DARK_ROW, signal_row=SIGNAL_ROW):
    """High outputs of the compared dark and packet rows, and the charge
    that landed on fd in the packet's row."""
    names = [f"compared_{kind}_{row}" for row in (dark_row, signal_row)
             for kind in ("hr", "hs", "fdt")]
    f = measure.read_figures(text, names)
    high = {row: f[f"compared_hs_{row}"] - f[f"compared_hr_{row}"]
            for row in (dark_row, signal_row)}
    if high[signal_row] <= 0:
        raise measure.MeasureError("the transistors' high output is not positive")
    moved = f[f"compared_fdt_{signal_row}"] * cfd_high_ff * 1e-15 / measure.ELECTRON_CHARGE
    return high[dark_row], high[signal_row], moved


def unity_full_scale(held, pga_low_v):
    """Electrons on fd at which ls reaches the PGA's lower limit, on the
    secant of the unity range's output through the large test charge."""
    if held["unity_per_e"] <= 0:
        raise measure.MeasureError("no unity-range output")
    if held["unity_reference_v"] <= pga_low_v:
        raise measure.MeasureError("the unity reference lies below the PGA's lower limit")
    return (held["unity_reference_v"] - pga_low_v) / held["unity_per_e"]


def open_loop_gain_ratio(params):
    """A over C_FD in fF, which the architecture bounds at 14."""
    return params["GAIN_OPEN"] / params["CFD_HIGH_FF"]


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


MODEL_KEYS = ("CFD_HIGH_FF", "CFD_UNITY_FF", "FD_RESET_V", "TRANSFER_SHARE", "DARK_E",
              "KICK_MV", "GAIN_OPEN", "COL_OPEN_V", "UNITY_OFFSET_V", "COL_LOW_V",
              "COL_HIGH_V", "TAU_HIGH_US", "TAU_UNITY_US", "PGA_GAIN", "VCM_V",
              "PGA_OFFSET_V", "PGA_DRIFT_V_US", "PGA_LOW_V", "PGA_HIGH_V",
              "NOISE_HIGH_E", "TEMPERATURE_C")


def run_model(root, folder, params, packets, name, noisy=False, seed=1):
    """Runs the sequencer and the model over one row per packet and
    returns the held samples of each row."""
    folder = os.path.abspath(folder)
    packet_path = os.path.join(folder, f"{name}.packets")
    with open(packet_path, "w") as out:
        out.write("".join(f"{packet:.6g}\n" for packet in packets))
    binary = os.path.join(folder, f"{name}.vvp")
    overrides = [f"-Pmodel_tb.{key}={params[key]:.9g}" for key in MODEL_KEYS if key in params]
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


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    benches = os.path.join(root, "benches")
    cells, flat = noise.netlist_cells(netlist)

    def simulate(deck, extra="", name=None):
        return noise.run(noise.deck(os.path.join(benches, f"{deck}.sp"), root, header,
                                    netlist, extra, cells=cells, flat=flat),
                         name or deck, folder)

    # landed charge in unity gain, then a test charge of its size
    transfer = transfer_charge(simulate("model_transfer"))
    open_e = round(transfer["moved_e"])
    block_log = simulate("model_block", f".param qopen = {open_e}\n"
                                        f".param qunity = {UNITY_TEST_E}\n"
                                        f".param qlarge = {LARGE_TEST_E}\n")
    params, held = block_parameters(block_log, open_e)
    pga_log = simulate("model_pga")
    pga = pga_parameters(pga_log, os.path.join(folder, "model_pga.txt"))
    params.update(pga)

    # high-range noise of the core held at the test row's levels
    levels = measure.read_figures(block_log, ["held_fd_v", "held_inn_v", "cds_interval_us"])
    core_log = simulate("noise_core", f".param fd_level = {levels['held_fd_v']:.6f}\n"
                                      f".param inn_level = {levels['held_inn_v']:.6f}\n",
                        "model_core")
    params["NOISE_HIGH_E"] = held_noise(core_log, os.path.join(folder, "noise.txt"),
                                        held["held_col_v"], held["hold_gain"],
                                        levels["cds_interval_us"])
    params.update(TRANSFER_SHARE=transfer["share"], DARK_E=transfer["dark_e"],
                  VCM_V=VCM_V, TEMPERATURE_C=temperature)

    # the compared rows, which feed nothing into the model
    dark_high, transistors, moved = compared(simulate("model_row"), params["CFD_HIGH_FF"])
    rows = run_model(root, folder, params, ROWS, "model_rows")
    model_high = high(rows[SIGNAL_ROW])
    unity_fs = unity_full_scale(held, params["PGA_LOW_V"])

    figures = {
        "high_error_pct":     100 * abs(model_high - transistors) / transistors,
        "model_high_mv":      1e3 * model_high,
        "transistor_high_mv": 1e3 * transistors,
        "moved_e":            moved,
        "model_moved_e":      transfer["moved_e"],
        "dark_error_mv":      1e3 * (high(rows[DARK_ROW]) - dark_high),
        "dark_e":             transfer["dark_e"],
        "transfer_share":     transfer["share"],
        "cfd_high_ff":        params["CFD_HIGH_FF"],
        "cfd_unity_ff":       params["CFD_UNITY_FF"],
        "gain_open":          params["GAIN_OPEN"],
        "gain_per_cfd":       open_loop_gain_ratio(params),
        "tau_us":             params["TAU_HIGH_US"],
        "pga_gain":           params["PGA_GAIN"],
        "pga_offset_mv":      1e3 * params["PGA_OFFSET_V"],
        "pga_low_v":          params["PGA_LOW_V"],
        "pga_high_v":         params["PGA_HIGH_V"],
        "noise_e":            params["NOISE_HIGH_E"],
        "unity_fs_e":         unity_fs,
        "dr_db":              20 * math.log10(unity_fs / params["NOISE_HIGH_E"]),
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
