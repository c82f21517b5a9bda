#!/usr/bin/env python3
# ============================================================================
# curves.py   datasheet curves from the channel model
# ============================================================================
"""Reads one run of the model bench (its folder holds the model's
parameters, the transistor rows, the held core's log and its noise
spectrum), runs the model over the signal range and writes the datasheet's
curves and a record of their figures."""

import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model  # noqa: E402

Q = measure.ELECTRON_CHARGE

TRANSFER_E  = [1, 2, 5, 10, 20, 50, 100, 150, 200, 250, 300, 350, 400, 500, 700,
               1000, 2000, 3000, 5000, 7000, 8000, 9000, 10000, 11000, 12000, 14000]
SNR_E       = [2, 5, 10, 20, 50, 100, 150, 200, 250, 300, 400, 700, 1000, 2000,
               4000, 6000, 8000]
SNR_ROWS    = 128
SEED        = 20261220
HIGH_SHARE  = 0.95      # the high range is read up to this share of its full scale

FIGURE_SIZE = (6.4, 4.2)
DPI         = 100


def read_parameters(folder):
    params = {}
    with open(os.path.join(folder, "model_parameters.txt")) as source:
        for line in source:
            name, _, value = line.partition("=")
            if not value.strip():
                raise measure.MeasureError(f"garbled parameter line: {line.strip()}")
            params[name.strip()] = float(value)
    if "CFD_HIGH_FF" not in params or "NOISE_HIGH_E" not in params:
        raise measure.MeasureError("model_parameters.txt lacks the model's figures")
    return params


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="#555555")


# ----------------------------------------------------------------------------
# Transfer in both ranges
# ----------------------------------------------------------------------------

def transfer(root, folder, params):
    """Dark-subtracted outputs against the charge moved to fd, noiseless."""
    curve = dict(params, TRANSFER_SHARE=1.0)
    rows = model.run_model(root, folder, curve, [0] + TRANSFER_E, "curve_transfer")
    dark = rows[0]
    high = [model.high(row) - model.high(dark) for row in rows[1:]]
    unity = [model.unity(row) - model.unity(dark) for row in rows[1:]]
    high_fs = model.full_scale([0] + TRANSFER_E, [model.high(row) for row in rows], 100)
    unity_fs = model.full_scale([0] + TRANSFER_E, [model.unity(row) for row in rows], 1000)
    return high, unity, high_fs, unity_fs


# ----------------------------------------------------------------------------
# SNR against signal
# ----------------------------------------------------------------------------

def snr(root, folder, params, high_fs):
    """Mean over rms of each range's output for packets with their shot
    noise, with the model's seeded read noise and the unity range's reset
    noise."""
    generator = numpy.random.RandomState(SEED)
    curve = dict(params, TRANSFER_SHARE=1.0)
    levels = [0] + SNR_E
    packets = [float(count) for level in levels
               for count in generator.poisson(level, SNR_ROWS)]
    rows = model.run_model(root, folder, curve, packets, "curve_snr", noisy=True, seed=SEED)
    results = {}
    for index, level in enumerate(levels):
        block = rows[index * SNR_ROWS:(index + 1) * SNR_ROWS]
        results[level] = ([model.high(row) for row in block],
                          [model.unity(row) for row in block])
    dark_high = numpy.mean(results[0][0])
    dark_unity = numpy.mean(results[0][1])

    def decibels(values, dark):
        signal = numpy.mean(values) - dark
        return 20 * math.log10(signal / numpy.std(values, ddof=1)) if signal > 0 else None

    table = []
    for level in SNR_E:
        high, unity = results[level]
        high_db = decibels(high, dark_high) if level <= HIGH_SHARE * high_fs else None
        table.append((level, high_db, decibels(unity, dark_unity)))
    return table


# ----------------------------------------------------------------------------
# High-range noise at fd
# ----------------------------------------------------------------------------

def spectrum(folder):
    logs = ""
    for name in ("model_block.log", "model_core.log"):
        with open(os.path.join(folder, name)) as log:
            logs += log.read()
    f = measure.read_figures(logs, ["ac_gain", "fd_cap_ff", "cds_interval_us"])
    frequencies, densities = measure.read_spectrum(os.path.join(folder, "noise.txt"))
    at_fd = numpy.array(densities) / f["ac_gain"]
    interval = f["cds_interval_us"] * 1e-6
    weighted = at_fd * numpy.abs(2 * numpy.sin(math.pi * numpy.array(frequencies) * interval))
    rms = measure.cds_noise(frequencies, densities, interval) / f["ac_gain"]
    return numpy.array(frequencies), at_fd, weighted, rms, f


# ----------------------------------------------------------------------------
# Plots and record
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        raise measure.MeasureError("usage: curves.py RUN_FOLDER RUN_NAME")
    folder, run = argv[1], argv[2]
    root = os.getcwd()
    os.makedirs("doc", exist_ok=True)
    params = read_parameters(folder)
    source = f"benches/curves.py, model with the figures of {run}"

    high, unity, high_fs, unity_fs = transfer(root, folder, params)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.loglog(TRANSFER_E, [max(value, 1e-6) * 1e3 for value in high], "o-", ms=3,
                label="high range, hs - hr")
    axes.loglog(TRANSFER_E, [max(value, 1e-6) * 1e3 for value in unity], "s-", ms=3,
                label="unity range, lr - ls")
    axes.axvline(high_fs, color="C0", ls=":", lw=1)
    axes.axvline(unity_fs, color="C1", ls=":", lw=1)
    axes.set_xlabel("charge moved to fd (e-)")
    axes.set_ylabel("held output, dark subtracted (mV)")
    axes.set_title("Transfer in both ranges")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, source)
    figure.savefig("doc/transfer.png")
    plt.close(figure)

    table = snr(root, folder, params, high_fs)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.semilogx([row[0] for row in table if row[1] is not None],
                  [row[1] for row in table if row[1] is not None], "o-", ms=3, label="high range")
    axes.semilogx([row[0] for row in table if row[2] is not None],
                  [row[2] for row in table if row[2] is not None], "s-", ms=3,
                  label="unity range")
    axes.semilogx(SNR_E, [10 * math.log10(level) for level in SNR_E], "k--", lw=0.8,
                  label="shot noise alone")
    axes.axvline(high_fs, color="grey", ls=":", lw=1)
    axes.text(high_fs * 1.1, 5, f"crossover {high_fs:.0f} e-", fontsize=8)
    axes.set_xlabel("charge moved to fd (e-)")
    axes.set_ylabel("SNR (dB)")
    axes.set_title("SNR against signal")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, source)
    figure.savefig("doc/snr.png")
    plt.close(figure)

    frequencies, at_fd, weighted, rms, f = spectrum(folder)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.loglog(frequencies, at_fd * 1e9, label="at fd, by the fd-to-hs gain at 10 kHz")
    axes.loglog(frequencies, weighted * 1e9,
                label=f"with the CDS weighting at {f['cds_interval_us']:.1f} us")
    axes.set_xlim(100, 1e8)
    axes.set_ylim(1, 1e5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    electrons = rms * f["fd_cap_ff"] * 1e-15 / Q
    axes.set_title(f"High-range noise at fd: {rms * 1e6:.0f} uV, {electrons:.2f} e- rms")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"benches/curves.py, .noise of the held core from {run}")
    figure.savefig("doc/noise_spectrum.png")
    plt.close(figure)

    crossover = [row for row in table if row[1] is not None][-1]
    with open("doc/curves.txt", "w") as record:
        record.write(f"# generated by benches/curves.py from {run}; do not edit\n")
        record.write(f"high_full_scale_e   = {high_fs:.0f}\n")
        record.write(f"unity_full_scale_e  = {unity_fs:.0f}\n")
        record.write(f"high_noise_e        = {electrons:.3f}\n")
        record.write(f"unity_noise_e       = {math.sqrt(2 * 1.380649e-23 * (params['TEMPERATURE_C'] + 273.15) * params['CFD_UNITY_FF'] * 1e-15) / Q:.1f}\n")
        record.write(f"crossover_snr_db    = {crossover[1]:.2f} high, "
                     f"{[row for row in table if row[0] == crossover[0]][0][2]:.2f} unity, "
                     f"at {crossover[0]} e-\n")
        record.write("# signal_e  snr_high_db  snr_unity_db\n")
        for level, high_db, unity_db in table:
            high_text = f"{high_db:11.2f}" if high_db is not None else "          -"
            unity_text = f"{unity_db:12.2f}" if unity_db is not None else "           -"
            record.write(f"{level:9d}  {high_text}  {unity_text}\n")
    print("doc/transfer.png doc/snr.png doc/noise_spectrum.png doc/curves.txt")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"curves.py: {error}", file=sys.stderr)
        sys.exit(1)
