#!/usr/bin/env python3
# ============================================================================
# measure.py   figures derived from the benches' printed samples
# ============================================================================
"""Reads what a bench deck printed (name = number lines in run.log, and the
noise spectrum it wrote) and prints the derived figures the same way."""

import math
import os
import re
import sys

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ELECTRON_CHARGE = 1.602176634e-19


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_figures(text, names):
    """Returns the named figures from printed lines; each must appear once
    with a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name}: '{value}' is not a number")
        if not math.isfinite(number):
            raise MeasureError(f"{name}: {value} is not finite")
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing: " + ", ".join(missing))
    return found


def read_spectrum(path):
    """Two columns, frequency in Hz and noise density in V/sqrt(Hz), as
    ngspice's wrdata writes them."""
    frequencies, densities = [], []
    with open(path) as spectrum:
        for number, line in enumerate(spectrum, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected two columns")
            try:
                frequency, density = float(fields[0]), float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if frequencies and frequency <= frequencies[-1]:
                raise MeasureError(f"{path}:{number}: frequency not rising")
            frequencies.append(frequency)
            densities.append(density)
    if len(frequencies) < 10:
        raise MeasureError(f"{path}: too few points")
    return frequencies, densities


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def dark_errors(dark_high, dark_unity):
    """Misses of the dark checks: each range's output of a dark row near
    zero, within 50 mV in the high range and 20 mV in the unity range."""
    return int(abs(dark_high) > 0.050) + int(abs(dark_unity) > 0.020)


def read_errors(dark_high, dark_unity, bright_high, bright_unity, fd_step):
    """Misses of the four channel checks: dark outputs near zero, the high
    range clipped by the bright packet, and the bright unity output at twice
    its probed fd step."""
    errors = dark_errors(dark_high, dark_unity)
    if bright_high < 0.8:
        errors += 1
    if fd_step <= 0 or abs(bright_unity - 2 * fd_step) > 0.05 * 2 * fd_step:
        errors += 1
    return errors


def gain_ratio(high_dark, high_signal, unity_dark, unity_signal):
    """High to unity gain for the same packet, dark output subtracted in
    each range."""
    unity = unity_signal - unity_dark
    if unity <= 0:
        raise MeasureError(f"unity output of the packet is {unity:.4g} V")
    return (high_signal - high_dark) / unity


def straight_line(xs, ys):
    """Least-squares slope and offset of y = offset + slope x."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise MeasureError("all abscissae are equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return slope, mean_y - slope * mean_x


def line_fit(steps, outputs):
    """Best straight line through (step, output); returns the worst
    deviation in percent of the output span and the span of steps."""
    if len(steps) != len(outputs) or len(steps) < 3:
        raise MeasureError("a line needs three points or more")
    slope, offset = straight_line(steps, outputs)
    span = max(outputs) - min(outputs)
    if span <= 0:
        raise MeasureError("the outputs do not move")
    worst = max(abs(y - (offset + slope * x)) for x, y in zip(steps, outputs))
    return 100 * worst / span, max(steps) - min(steps)


def read_waveforms(path, names):
    """Columns of ngspice's wrdata, one time and one value column for each
    named vector, as a list of times and a dict of value lists."""
    times, values = [], {name: [] for name in names}
    with open(path) as data:
        for number, line in enumerate(data, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2 * len(names):
                raise MeasureError(f"{path}:{number}: expected {2 * len(names)} columns")
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if times and numbers[0] <= times[-1]:
                continue
            times.append(numbers[0])
            for index, name in enumerate(names):
                values[name].append(numbers[2 * index + 1])
    if len(times) < 10:
        raise MeasureError(f"{path}: too few points")
    return times, values


def solve3(matrix, vector):
    """Gaussian elimination with pivoting for the 3 x 3 normal equations."""
    rows = [list(matrix[k]) + [vector[k]] for k in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda k: abs(rows[k][column]))
        if rows[pivot][column] == 0:
            raise MeasureError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for k in range(column + 1, 3):
            factor = rows[k][column] / rows[column][column]
            rows[k] = [a - factor * b for a, b in zip(rows[k], rows[column])]
    solution = [0.0] * 3
    for k in (2, 1, 0):
        solution[k] = (rows[k][3] - sum(rows[k][j] * solution[j]
                                        for j in range(k + 1, 3))) / rows[k][k]
    return solution


def exponential_tail(times, values, start, hold):
    """Fits v = final + drift (t - hold) + step exp(-(t - start) / tau) to
    the samples from start to hold, over a grid of tau with the other three
    terms by least squares. Returns the exponential left at the hold
    instant, tau and the drift in V/s."""
    if hold <= start:
        raise MeasureError(f"hold at {hold:.4g} s is not after the window start {start:.4g} s")
    inside = [k for k, t in enumerate(times) if start <= t <= hold]
    if len(inside) < 20:
        raise MeasureError("fewer than 20 samples in the settling window")
    if inside[0] == 0 or inside[-1] == len(times) - 1:
        raise MeasureError("the settling window runs off the waveform")

    # The simulator's steps crowd round the edges, so the window is resampled
    # on an even grid before the fit, which would otherwise weigh the edge.
    count = 400
    window = []
    index = inside[0] - 1
    for step in range(count + 1):
        time = start + (hold - start) * step / count
        while times[index + 1] < time:
            index += 1
        share = (time - times[index]) / (times[index + 1] - times[index])
        window.append((time, values[index] + share * (values[index + 1] - values[index])))

    span = hold - start
    spacing = span / count

    def fit(tau):
        basis = [(1.0, t - hold, math.exp(-(t - start) / tau)) for t, _ in window]
        normal = [[sum(b[i] * b[j] for b in basis) for j in range(3)] for i in range(3)]
        right = [sum(b[i] * v for b, (_, v) in zip(basis, window)) for i in range(3)]
        final, drift, step = solve3(normal, right)
        residual = sum((v - final - drift * b[1] - step * b[2]) ** 2
                       for b, (_, v) in zip(basis, window))
        return residual, step * math.exp(-span / tau), tau, drift

    # coarse grid of tau, then a golden-section search between the best
    # point's neighbours, because the tail moves by span / tau times any
    # error in tau
    points = 60
    grid = [2 * spacing * (span / 4 / (2 * spacing)) ** (k / points) for k in range(points + 1)]
    results = []
    for tau in grid:
        try:
            results.append(fit(tau))
        except MeasureError:
            results.append(None)
    scored = [k for k, result in enumerate(results) if result is not None]
    if not scored:
        raise MeasureError("no fit")
    centre = min(scored, key=lambda k: results[k][0])
    low, high = grid[max(centre - 1, 0)], grid[min(centre + 1, points)]
    best = results[centre]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if fit(first)[0] < fit(second)[0]:
            high = second
        else:
            low = first
    refined = fit(0.5 * (low + high))
    if refined[0] <= best[0]:
        best = refined
    return {"tail": best[1], "tau": best[2], "drift": best[3]}


def cds_noise(frequencies, densities, interval):
    """RMS output noise after double sampling at the given interval: the
    density squared times 4 sin^2(pi f T), integrated over the sweep.

    The weight is integrated exactly across each step and the density is
    taken as the mean of its ends, so a log sweep that is coarse against
    the weight's ripple at high frequencies still gives its mean of 2."""
    total = 0.0
    points = list(zip(frequencies, densities))
    for (low, low_density), (high, high_density) in zip(points, points[1:]):
        weight = 2 * (high - low) - (math.sin(2 * math.pi * high * interval)
                                     - math.sin(2 * math.pi * low * interval)) / (math.pi * interval)
        total += 0.5 * (low_density ** 2 + high_density ** 2) * weight
    return math.sqrt(total)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def row_figures(text, run, rows):
    """Both range outputs and the fd probes of the listed rows: high is
    hs - hr, unity is lr - ls, so both are positive for a packet."""
    names = [f"{run}_{kind}_{row}" for row in rows
             for kind in ("hr", "hs", "lr", "ls", "fdt", "fdu", "col")]
    f = read_figures(text, names)
    return {row: {"high": f[f"{run}_hs_{row}"] - f[f"{run}_hr_{row}"],
                  "unity": f[f"{run}_lr_{row}"] - f[f"{run}_ls_{row}"],
                  "transfer": f[f"{run}_fdt_{row}"],
                  "reset": f[f"{run}_fdu_{row}"],
                  "column": f[f"{run}_col_{row}"],
                  "samples": {kind: f[f"{run}_{kind}_{row}"]
                              for kind in ("hr", "hs", "lr", "ls")}}
            for row in rows}


def channel_figures(text, dark_row=0, bright_row=2):
    rows = row_figures(text, "row", [dark_row, bright_row])
    dark, bright = rows[dark_row], rows[bright_row]
    return {"read_errors": read_errors(dark["high"], dark["unity"],
                                       bright["high"], bright["unity"],
                                       bright["reset"]),
            "dark_high_mv": 1000 * dark["high"],
            "dark_unity_mv": 1000 * dark["unity"],
            "bright_high_v": bright["high"],
            "bright_unity_v": bright["unity"],
            "col_reset_v": bright["column"]}


def overload_figures(text, overload_row=2, dark_row=3):
    """The dark row after an overload row, held to the channel's dark
    checks."""
    rows = row_figures(text, "row", [overload_row, dark_row])
    dark = rows[dark_row]
    return {"recovery_errors": dark_errors(dark["high"], dark["unity"]),
            "after_overload_high_mv": 1000 * dark["high"],
            "after_overload_unity_mv": 1000 * dark["unity"],
            "overload_high_v": rows[overload_row]["high"]}


def fd_capacitance(text, ranges=("open",)):
    """fd capacitance of each range as a known test charge over the fd
    step that it made, in farads."""
    names = ["test_charge_e"] + [f"test_step_{kind}_v" for kind in ranges]
    f = read_figures(text, names)
    if f["test_charge_e"] <= 0:
        raise MeasureError("the test charge is not positive")
    capacitance = {}
    for kind in ranges:
        step = f[f"test_step_{kind}_v"]
        if step <= 0:
            raise MeasureError(f"the test charge moved fd by {step:.4g} V in the {kind} loop")
        capacitance[kind] = f["test_charge_e"] * ELECTRON_CHARGE / step
    return capacitance


# packet row of each history in core_ratio.sp, with its run and the run
# that holds the same rows without the packet
RATIO_HISTORIES = {"power_up": ("pkt", "ref", 2),
                   "lit":      ("pkt", "ref", 8),
                   "overload": ("pkt", "ref", 11),
                   "darkness": ("dpkt", "dref", 1)}


def ratio_figures(text, vdda, histories=RATIO_HISTORIES, packet_e=200):
    """Gain ratio of a packet after each row history, read against the same
    rows without it, and the worst of them, with the charge of each packet
    that landed on fd. Beside them are the column at the end of the high
    reset, the room from the packet's high sample up to the PGA's output
    clip at vdda - 0.2 V and the fd capacitance of each range from the test
    charges. A history whose packet moved fd by less than the packet on
    5 fF gives no ratio, and then the worst ratio is not printed either;
    its reason is returned in the list of notes."""
    capacitance = fd_capacitance(text, ("open", "unity"))
    figures, notes = {}, []
    columns, ratios, highs, unities, margins = [], [], [], [], []
    for name, (run, reference, row) in histories.items():
        signal = row_figures(text, run, [row])[row]
        dark = row_figures(text, reference, [row])[row]
        step = signal["transfer"] - dark["transfer"]
        figures[f"moved_e_{name}"] = step * capacitance["open"] / ELECTRON_CHARGE
        highs.append(1000 * (signal["high"] - dark["high"]))
        unities.append(1000 * (signal["unity"] - dark["unity"]))
        margins.append(vdda - 0.2 - signal["samples"]["hs"])
        columns += [signal["column"], dark["column"]]
        # a packet that stayed in the photodiode leaves a ratio of two noises
        if step < packet_e * ELECTRON_CHARGE / 5e-15:
            notes.append(f"gain ratio not read after the {name} rows: "
                         f"{figures[f'moved_e_{name}']:.4g} e- of the packet reached fd")
            continue
        ratio = gain_ratio(dark["high"], signal["high"], dark["unity"], signal["unity"])
        figures[f"gain_ratio_{name}"] = ratio
        ratios.append(ratio)
    if not notes:
        figures["gain_ratio"] = min(ratios)
    figures.update({"high_packet_mv": min(highs),
                    "unity_packet_mv": min(unities),
                    "high_clip_margin_v": min(margins),
                    "fd_cap_high_ff": 1e15 * capacitance["open"],
                    "fd_cap_unity_ff": 1e15 * capacitance["unity"],
                    "col_reset_v": min(columns),
                    "col_headroom_v": vdda - 0.4 - max(columns)})
    return figures, notes


def lag_fit(moved):
    """Least-squares fit of moved[k - 1] = pedestal + slope ln((k + 1) / k)
    over the k-th dark rows after a lit row, the law of a free capacitance
    C on pd drained by the transfer gate's subthreshold current, with slope
    C nVT. Returns the slope and the pedestal in the unit of moved."""
    if len(moved) < 3:
        raise MeasureError("a lag fit needs three dark rows or more")
    return straight_line([math.log((k + 1) / k) for k in range(1, len(moved) + 1)], moved)


def level_slope(levels):
    """Slope nVT of levels[k - 1] = start + nVT ln(k + 1), pd at the end of
    the transfer pulse in the k-th dark row after a lit row."""
    if len(levels) < 3:
        raise MeasureError("a level fit needs three rows or more")
    slope, _ = straight_line([math.log(k + 1) for k in range(1, len(levels) + 1)], levels)
    if slope <= 0:
        raise MeasureError(f"pd falls by {-slope:.4g} V per e-fold of drain time")
    return slope


def dark_after_lit_figures(text, lag_rows=(1, 9), share_rows=((1, 2), (3, 7)),
                           settled_rows=range(9, 15), packet_e=200):
    """Charges on fd after lit rows, each the open-loop C_FD from the test
    charge times the row's fd step: the lag (first dark row after a lit
    row, the larger of the listed rows), the dark level (the last of the
    settled rows, with the channel bench's dark checks), and the share of a
    200 e- packet after one and after three dark rows, with the dark level
    subtracted as the range outputs subtract a dark row. The free
    capacitance on pd is the lag fit's slope over the slope of pd's level
    at the end of the transfer pulse in the same dark rows. The lit row's
    own level is left out, because fd is then far below its reset level
    and pulls pd down through their coupling."""
    settled_rows = list(settled_rows)
    rows = row_figures(text, "row", sorted(set(lag_rows) | set(settled_rows)
                                           | {row for _, row in share_rows}))
    capacitance = fd_capacitance(text)["open"]

    def electrons(row):
        return rows[row]["transfer"] * capacitance / ELECTRON_CHARGE

    lags = [electrons(row) for row in lag_rows]
    dark = rows[settled_rows[-1]]
    dark_e = electrons(settled_rows[-1])
    slope, pedestal = lag_fit([electrons(row) for row in settled_rows])
    figures = {"lag_e": max(lags, key=abs),
               "dark_e": dark_e,
               "dark_high_mv": 1000 * dark["high"],
               "dark_unity_mv": 1000 * dark["unity"],
               "dark_errors": dark_errors(dark["high"], dark["unity"])}
    worst = None
    for count, row in share_rows:
        moved = electrons(row)
        share = 100 * (moved - dark_e) / packet_e
        figures[f"moved_{count}_e"] = moved
        figures[f"share_{count}_pct"] = share
        worst = abs(share - 100) if worst is None else max(worst, abs(share - 100))
    figures["share_error_pct"] = worst
    levels = read_figures(text, [f"row_pdon_{row}" for row in settled_rows])
    drain = level_slope([levels[f"row_pdon_{row}"] for row in settled_rows])
    figures["lag_slope_e"] = slope
    figures["pedestal_e"] = pedestal
    figures["pd_slope_mv"] = 1000 * drain
    figures["free_cap_ff"] = 1e15 * slope * ELECTRON_CHARGE / drain
    figures["fd_cap_ff"] = 1e15 * capacitance
    return figures


def linearity_figures(text, rows):
    table = row_figures(text, "row", range(1, rows))
    error, swing = line_fit([table[row]["reset"] for row in table],
                            [table[row]["unity"] for row in table])
    return {"unity_error_pct": error, "unity_swing_v": swing}


def mismatch_figures(text, dark_row=1, signal_row=5):
    rows = row_figures(text, "row", [dark_row, signal_row])
    dark, signal = rows[dark_row], rows[signal_row]
    step = signal["transfer"] - dark["transfer"]
    if step <= 0:
        raise MeasureError(f"the packet moved fd by {step:.4g} V")
    gain = (signal["high"] - dark["high"]) / step
    if gain <= 0:
        raise MeasureError(f"high-range gain is {gain:.4g}")
    return {"high_gain": gain, "dark_fd_mv": 1000 * dark["high"] / gain}


SETTLED_SAMPLES = ("hr", "hs", "lr", "ls")


def settling_figures(text, waveform_path):
    """Remaining exponential error of each held sample at its hold instant,
    in percent of its own range's output, with the drift over the window
    fitted apart. The deck prints each window's start and hold instant and
    writes the PGA output, which each hold capacitor tracks until then."""
    rows = row_figures(text, "row", [1, 2])
    ranges = {"hr": rows[1]["high"], "hs": rows[1]["high"],
              "lr": rows[2]["unity"], "ls": rows[2]["unity"]}
    instants = read_figures(text, [f"{edge}_{kind}" for kind in SETTLED_SAMPLES
                                   for edge in ("start", "hold")])
    times, values = read_waveforms(waveform_path, ["pout"])
    figures, worst, drift = {}, None, None
    for kind in SETTLED_SAMPLES:
        if ranges[kind] <= 0:
            raise MeasureError(f"range output of {kind} is not positive")
        start, hold = instants[f"start_{kind}"], instants[f"hold_{kind}"]
        fit = exponential_tail(times, values["pout"], start, hold)
        error = 100 * abs(fit["tail"]) / ranges[kind]
        moved = 100 * abs(fit["drift"]) * (hold - start) / ranges[kind]
        figures[f"settling_{kind}_pct"] = error
        figures[f"settling_{kind}_tau_us"] = fit["tau"] * 1e6
        figures[f"drift_{kind}_pct"] = moved
        worst = error if worst is None else max(worst, error)
        drift = moved if drift is None else max(drift, moved)
    figures["settling_error_pct"] = worst
    figures["settling_drift_pct"] = drift
    return figures


def noise_figures(text, spectrum_path, dark_row=1, signal_row=5):
    """Output noise of the held channel through double sampling, referred
    to fd by the fd-to-hold gain at the operating point and to electrons by
    the fd capacitance of the same analysis. The operating point and the
    gain must first agree with the transient."""
    f = read_figures(text, ["cds_interval_us", "packet_e", "held_col_v",
                            "op_col_v", "ac_gain", "fd_cap_ff"])
    rows = row_figures(text, "row", [dark_row, signal_row])
    dark, signal = rows[dark_row], rows[signal_row]
    packet = signal["high"] - dark["high"]
    step = signal["transfer"] - dark["transfer"]
    if packet <= 0 or step <= 0 or f["packet_e"] <= 0:
        raise MeasureError("the packet gave no high-range output")
    transient_gain = packet / step
    if abs(f["op_col_v"] - f["held_col_v"]) > 0.020:
        raise MeasureError("operating point: column %.4f V against %.4f V "
                           "in the transient" % (f["op_col_v"], f["held_col_v"]))
    if abs(f["ac_gain"] - transient_gain) > 0.10 * transient_gain:
        raise MeasureError("fd-to-hold gain %.3g against %.3g in the "
                           "transient" % (f["ac_gain"], transient_gain))
    if f["fd_cap_ff"] <= 0:
        raise MeasureError("fd capacitance is not positive")
    frequencies, densities = read_spectrum(spectrum_path)
    rms = cds_noise(frequencies, densities, f["cds_interval_us"] * 1e-6)
    fd_rms = rms / f["ac_gain"]
    return {"noise_e": fd_rms * f["fd_cap_ff"] * 1e-15 / ELECTRON_CHARGE,
            "noise_fd_uv": fd_rms * 1e6,
            "fd_cap_ff": f["fd_cap_ff"],
            "high_gain": transient_gain,
            "hold_per_e_uv": packet / f["packet_e"] * 1e6}


def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: measure.py channel|ratio|overload|dark_after_lit|"
                           "mismatch|linearity ROWS|settling")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    bench = argv[1]
    if bench == "channel":
        figures = channel_figures(text)
    elif bench == "overload":
        figures = overload_figures(text)
    elif bench == "dark_after_lit":
        figures = dark_after_lit_figures(text)
    elif bench == "ratio":
        figures, notes = ratio_figures(text, float(os.environ["SIGNOFF_VDD"]))
        for note in notes:
            print(f"measure.py: {note}", file=sys.stderr)
    elif bench == "mismatch":
        figures = mismatch_figures(text)
    elif bench == "linearity":
        figures = linearity_figures(text, int(argv[2]))
    elif bench == "settling":
        figures = settling_figures(text, os.path.join(folder, "settling.txt"))
    else:
        raise MeasureError(f"unknown bench {bench}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, OSError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)
