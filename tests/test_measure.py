# ============================================================================
# test_measure.py   known answers for the bench measurements
# ============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_read_figures_takes_named_numbers():
    text = "noise\nhr_v = 1.25\nother = x\nhs_v = -2e-3\n"
    assert measure.read_figures(text, ["hr_v", "hs_v"]) == {"hr_v": 1.25, "hs_v": -0.002}


def test_read_figures_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_figures("hr_v = 1.0\n", ["hr_v", "hs_v"])


def test_read_figures_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_figures("hr_v = 1.0.3\n", ["hr_v"])
    with pytest.raises(measure.MeasureError):
        measure.read_figures("hr_v = nan\n", ["hr_v"])


def test_read_figures_twice_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_figures("hr_v = 1\nhr_v = 2\n", ["hr_v"])


# ----------------------------------------------------------------------------
# Channel checks
# ----------------------------------------------------------------------------

def test_read_errors_clean_row():
    assert measure.read_errors(0.01, -0.005, 1.0, 0.41, 0.2) == 0


def test_read_errors_each_check():
    assert measure.read_errors(0.06, 0.0, 1.0, 0.4, 0.2) == 1
    assert measure.read_errors(-0.06, 0.0, 1.0, 0.4, 0.2) == 1
    assert measure.read_errors(0.0, 0.03, 1.0, 0.4, 0.2) == 1
    assert measure.read_errors(0.0, 0.0, 0.7, 0.4, 0.2) == 1
    assert measure.read_errors(0.0, 0.0, 1.0, 0.45, 0.2) == 1


def test_read_errors_swapped_unity_sign():
    # a unity output read as ls - lr comes out negative and must miss
    assert measure.read_errors(0.0, 0.0, 1.0, -0.4, 0.2) == 1
    assert measure.read_errors(0.0, 0.0, 1.0, 0.4, -0.2) == 1


def test_gain_ratio_subtracts_dark():
    # 230 mV and 25.6 mV from the packet, offsets of +50 mV and -5 mV
    ratio = measure.gain_ratio(0.050, 0.280, 0.005, 0.0306)
    assert ratio == pytest.approx(230 / 25.6, rel=1e-6)


def test_gain_ratio_negative_unity_fails():
    with pytest.raises(measure.MeasureError):
        measure.gain_ratio(0.0, 0.4, 0.02, 0.01)


# ----------------------------------------------------------------------------
# Line fit
# ----------------------------------------------------------------------------

def test_line_fit_straight_line():
    steps = [0.1 * k for k in range(8)]
    error, swing = measure.line_fit(steps, [0.3 + 2 * x for x in steps])
    assert error == pytest.approx(0, abs=1e-9)
    assert swing == pytest.approx(0.7)


def test_line_fit_known_bow():
    # y = x^2 on 0, 0.5, 1: best line y = x - 1/12, worst residual 1/6
    error, swing = measure.line_fit([0, 0.5, 1], [0, 0.25, 1])
    assert error == pytest.approx(100 / 6, rel=1e-6)
    assert swing == pytest.approx(1)


def test_line_fit_too_few_fails():
    with pytest.raises(measure.MeasureError):
        measure.line_fit([0, 1], [0, 1])


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def exponential_and_ramp(step, tau, drift, final=1.5, start=0.0, hold=7e-6, points=351):
    """The waveform runs 1 us past the window on each side, flat before it."""
    spacing = (hold - start) / (points - 1)
    times = [start - 1e-6 + spacing * k for k in range(points + int(2e-6 / spacing))]
    values = [final + drift * (max(t, start) - hold) + step * math.exp(-(max(t, start) - start) / tau)
              for t in times]
    return times, values


def test_exponential_tail_known_answer():
    # 50 mV step, tau 1.5 us, 2 mV/us of drift: 0.47 mV left at 7 us
    times, values = exponential_and_ramp(0.05, 1.5e-6, 2e3)
    fit = measure.exponential_tail(times, values, 0.0, 7e-6)
    assert fit["tail"] == pytest.approx(0.05 * math.exp(-7 / 1.5), rel=0.05)
    assert fit["tau"] == pytest.approx(1.5e-6, rel=0.05)
    assert fit["drift"] == pytest.approx(2e3, rel=0.05)


def test_exponential_tail_keeps_sign_of_either_edge():
    rising = measure.exponential_tail(*exponential_and_ramp(-0.05, 1.5e-6, -2e3), 0.0, 7e-6)
    falling = measure.exponential_tail(*exponential_and_ramp(0.05, 1.5e-6, 2e3), 0.0, 7e-6)
    assert rising["tail"] == pytest.approx(-falling["tail"], rel=0.05)
    assert rising["tail"] < 0 < falling["tail"]


def test_exponential_tail_drift_alone_is_settled():
    times, values = exponential_and_ramp(0.0, 1.5e-6, 5e3)
    fit = measure.exponential_tail(times, values, 0.0, 7e-6)
    assert abs(fit["tail"]) < 1e-6
    assert fit["drift"] == pytest.approx(5e3, rel=0.01)


def test_exponential_tail_swapped_edges_fail():
    times, values = exponential_and_ramp(0.05, 1.5e-6, 2e3)
    with pytest.raises(measure.MeasureError):
        measure.exponential_tail(times, values, 7e-6, 0.0)


def test_exponential_tail_empty_window_fails():
    times, values = exponential_and_ramp(0.05, 1.5e-6, 2e3)
    with pytest.raises(measure.MeasureError):
        measure.exponential_tail(times, values, 9e-6, 9.1e-6)


def test_exponential_tail_window_past_the_waveform_fails():
    times, values = exponential_and_ramp(0.05, 1.5e-6, 2e3)
    with pytest.raises(measure.MeasureError):
        measure.exponential_tail(times, values, 0.0, 9e-6)


# ----------------------------------------------------------------------------
# Noise with double sampling
# ----------------------------------------------------------------------------

def single_pole(density, corner, points=20000):
    frequencies = [10 ** (k * 10 / points) for k in range(points + 1)]
    densities = [density / math.sqrt(1 + (f / corner) ** 2) for f in frequencies]
    return frequencies, densities


def test_cds_noise_single_pole_known_answer():
    # S0/(1+(f/fc)^2) through 4 sin^2(pi f T) integrates to S0 pi fc (1 - exp(-2 pi fc T))
    density, corner, interval = 1e-6, 1e5, 9e-6
    frequencies, densities = single_pole(density, corner)
    expected = math.sqrt(density ** 2 * math.pi * corner
                         * (1 - math.exp(-2 * math.pi * corner * interval)))
    assert measure.cds_noise(frequencies, densities, interval) == pytest.approx(expected, rel=0.01)


def test_cds_noise_coarse_sweep():
    # 20 points a decade still meets the single-pole answer within 2 %
    density, corner, interval = 1e-6, 3e6, 9e-6
    frequencies = [10 ** (1 + k / 20) for k in range(181)]
    densities = [density / math.sqrt(1 + (f / corner) ** 2) for f in frequencies]
    expected = math.sqrt(density ** 2 * math.pi * corner
                         * (1 - math.exp(-2 * math.pi * corner * interval)))
    assert measure.cds_noise(frequencies, densities, interval) == pytest.approx(expected, rel=0.02)


def test_cds_noise_rejects_low_frequency_noise():
    # a short interval removes most of a low corner's noise
    frequencies, densities = single_pole(1e-6, 1e3)
    long_interval = measure.cds_noise(frequencies, densities, 1e-3)
    short_interval = measure.cds_noise(frequencies, densities, 1e-6)
    assert short_interval < 0.2 * long_interval


def test_read_spectrum_garbled_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1 1e-6\n2 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_spectrum(str(path))


def test_read_spectrum_missing_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_spectrum(str(tmp_path / "absent.txt"))


def white_spectrum(tmp_path):
    path = tmp_path / "noise.txt"
    frequencies = [10 ** (1 + 4 * k / 2000) for k in range(2001)]
    path.write_text("".join(f"{f:.6e} 1.000000e-06\n" for f in frequencies))
    return str(path), frequencies


def noise_case():
    with open(os.path.join(CASES, "noise_run.log")) as log:
        return log.read()


def test_noise_figures_case(tmp_path):
    # 1 uV/rtHz white to 100 kHz, 9 us interval, referred through a gain of
    # 50.5 to an fd of 4 fF; 400 mV over an 8 mV fd step is a gain of 50
    path, frequencies = white_spectrum(tmp_path)
    figures = measure.noise_figures(noise_case(), path)
    rms = measure.cds_noise(frequencies, [1e-6] * len(frequencies), 9e-6)
    assert figures["noise_e"] == pytest.approx(rms / 50.5 * 4e-15 / 1.602176634e-19, rel=1e-6)
    assert figures["high_gain"] == pytest.approx(50, rel=1e-6)
    # white noise: integral of 4 sin^2(pi f T) is 2 f - sin(2 pi f T) / (pi T)
    def integral(f):
        return 2 * f - math.sin(2 * math.pi * f * 9e-6) / (math.pi * 9e-6)
    assert rms == pytest.approx(1e-6 * math.sqrt(integral(1e5) - integral(10)), rel=0.01)


def test_noise_figures_missing_capacitance_fails(tmp_path):
    path, _ = white_spectrum(tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(noise_case().replace("fd_cap_ff = 4.0\n", ""), path)


def test_noise_figures_bad_operating_point_fails(tmp_path):
    path, _ = white_spectrum(tmp_path)
    for level in ("2.370", "2.430"):
        with pytest.raises(measure.MeasureError):
            measure.noise_figures(noise_case().replace("op_col_v = 2.400", f"op_col_v = {level}"), path)


def test_noise_figures_gain_off_fails_either_way(tmp_path):
    path, _ = white_spectrum(tmp_path)
    for gain in ("44.0", "56.0"):
        with pytest.raises(measure.MeasureError):
            measure.noise_figures(noise_case().replace("ac_gain = 50.5", f"ac_gain = {gain}"), path)


# ----------------------------------------------------------------------------
# Row benches
# ----------------------------------------------------------------------------

def rows_case():
    with open(os.path.join(CASES, "rows_run.log")) as log:
        return log.read()


def ratio_case():
    with open(os.path.join(CASES, "ratio_run.log")) as log:
        return log.read()


# 200 e- test charge over 16 mV of fd with the loop open
E_PER_MV = 200 / 16.0


def test_ratio_worst_of_histories():
    figures, notes = measure.ratio_figures(ratio_case(), 3.3)
    assert notes == []
    assert figures["gain_ratio_power_up"] == pytest.approx(0.390 / 0.019, rel=1e-6)
    assert figures["gain_ratio_lit"] == pytest.approx(0.460 / 0.0206, rel=1e-6)
    assert figures["gain_ratio_overload"] == pytest.approx(0.438 / 0.020, rel=1e-6)
    assert figures["gain_ratio_darkness"] == pytest.approx(0.295 / 0.0151, rel=1e-6)
    assert figures["gain_ratio"] == pytest.approx(0.295 / 0.0151, rel=1e-6)
    # each packet's fd step above the same row without it
    assert figures["moved_e_power_up"] == pytest.approx(8.0 * E_PER_MV, rel=1e-6)
    assert figures["moved_e_lit"] == pytest.approx(10.0 * E_PER_MV, rel=1e-6)
    assert figures["moved_e_overload"] == pytest.approx(8.5 * E_PER_MV, rel=1e-6)
    assert figures["moved_e_darkness"] == pytest.approx(7.5 * E_PER_MV, rel=1e-6)
    assert figures["high_packet_mv"] == pytest.approx(295, rel=1e-6)
    assert figures["unity_packet_mv"] == pytest.approx(15.1, rel=1e-6)
    # hs of the lit history's packet at 2.18 V against the clip at 3.1 V
    assert figures["high_clip_margin_v"] == pytest.approx(0.92)
    assert figures["col_reset_v"] == pytest.approx(2.35)
    assert figures["col_headroom_v"] == pytest.approx(3.3 - 0.4 - 2.40)
    # test charges, not the packets' own steps
    assert figures["fd_cap_high_ff"] == pytest.approx(200 * 1.602176634e-4 / 16e-3, rel=1e-6)
    assert figures["fd_cap_unity_ff"] == pytest.approx(200 * 1.602176634e-4 / 20e-3, rel=1e-6)


def test_ratio_worst_first_in_order():
    # the darkness packet read higher leaves the first history the worst
    text = ratio_case().replace("dpkt_hs_1 = 2.000", "dpkt_hs_1 = 2.300")
    figures, _ = measure.ratio_figures(text, 3.3)
    assert figures["gain_ratio"] == pytest.approx(0.390 / 0.019, rel=1e-6)


def test_ratio_packet_that_stayed_gives_no_ratio():
    # 2.5 mV of fd step is under the 6.4 mV of 200 e- on 5 fF
    text = ratio_case().replace("dpkt_fdt_1 = 0.0080", "dpkt_fdt_1 = 0.0030")
    figures, notes = measure.ratio_figures(text, 3.3)
    assert "gain_ratio" not in figures
    assert "gain_ratio_darkness" not in figures
    assert figures["moved_e_darkness"] == pytest.approx(2.5 * E_PER_MV, rel=1e-6)
    assert figures["gain_ratio_lit"] == pytest.approx(0.460 / 0.0206, rel=1e-6)
    assert len(notes) == 1 and "darkness" in notes[0]


def test_ratio_packet_that_lifts_fd_gives_no_ratio():
    text = ratio_case().replace("pkt_fdt_8 = 0.0110", "pkt_fdt_8 = -0.0110")
    figures, notes = measure.ratio_figures(text, 3.3)
    assert "gain_ratio" not in figures
    assert len(notes) == 1 and "lit" in notes[0]


def test_ratio_without_reference_row_fails():
    for line in ("dref_ls_1 = 1.7095\n", "ref_fdt_2 = 0.0010\n"):
        with pytest.raises(measure.MeasureError):
            measure.ratio_figures(ratio_case().replace(line, ""), 3.3)


def test_ratio_without_test_charge_fails():
    for line in ("test_step_unity_v = 0.020\n", "test_charge_e = 200\n"):
        with pytest.raises(measure.MeasureError):
            measure.ratio_figures(ratio_case().replace(line, ""), 3.3)


def test_ratio_test_charge_that_lifts_fd_fails():
    text = ratio_case().replace("test_step_open_v = 0.016", "test_step_open_v = -0.016")
    with pytest.raises(measure.MeasureError):
        measure.ratio_figures(text, 3.3)


def test_ratio_garbled_row_fails():
    text = ratio_case().replace("pkt_hs_2 = 2.100", "pkt_hs_2 = 2.1.00")
    with pytest.raises(measure.MeasureError):
        measure.ratio_figures(text, 3.3)


def test_overload_recovery_each_range():
    # row 3 of the case reads 480 mV high and 25.6 mV unity: both miss
    assert measure.overload_figures(rows_case(), 1, 3)["recovery_errors"] == 2
    # row 1 reads 20 mV and 5 mV: both clean
    assert measure.overload_figures(rows_case(), 3, 1)["recovery_errors"] == 0


def test_dark_errors_both_signs():
    assert measure.dark_errors(0.049, -0.019) == 0
    assert measure.dark_errors(-0.051, 0.0) == 1
    assert measure.dark_errors(0.0, -0.021) == 1


def test_mismatch_from_rows():
    # 460 mV over a 10 mV fd step, and 20 mV dark refers to 0.435 mV
    figures = measure.mismatch_figures(rows_case(), 1, 3)
    assert figures["high_gain"] == pytest.approx(46, rel=1e-6)
    assert figures["dark_fd_mv"] == pytest.approx(20 / 46, rel=1e-6)


def test_channel_from_rows():
    # bright unity 25.6 mV against 2 x 15 mV is 15 % off, and high is under 0.8 V
    figures = measure.channel_figures(rows_case(), 1, 3)
    assert figures["read_errors"] == 2
    assert figures["dark_high_mv"] == pytest.approx(20)


# ----------------------------------------------------------------------------
# Dark rows after lit rows
# ----------------------------------------------------------------------------

# 200 e- of test charge over 16.02 mV of fd is exactly 2 fF, so a row that
# moves N electrons steps fd by N x 0.0801 mV
TEST_STEP_V = 200 * 1.602176634e-19 / 2e-15


def dark_after_lit_case(moved, high=0.040, unity=0.010, step=TEST_STEP_V, drain=0.030):
    """Fifteen rows whose fd steps carry the given electrons (row: e-, 0
    where not given); the last row reads the given dark outputs, and pd
    ends the transfer in the k-th dark row after the lit row 8 at
    1.54 V + drain ln(k + 1). The lit row's own level is off that line."""
    lines = ["test_charge_e = 200", f"test_step_open_v = {step:.9g}", "row_pdon_8 = 1.40"]
    lines += [f"row_pdon_{8 + k} = {1.54 + drain * math.log(k + 1):.9g}" for k in range(1, 7)]
    for row in range(15):
        electrons = moved.get(row, 0.0)
        dark = row == 14
        values = {"hr": 1.7, "hs": 1.7 + (high if dark else 0.02),
                  "lr": 1.71, "ls": 1.71 - (unity if dark else 0.005),
                  "fdt": electrons * 1.602176634e-19 / 2e-15, "fdu": 0.0, "col": 2.4}
        lines += [f"row_{kind}_{row} = {value:.9g}" for kind, value in values.items()]
    return "\n".join(lines) + "\n"


def settled_rows(pedestal=2.0, slope=40.0):
    """Rows 9 to 14, the first to sixth dark rows after the lit row 8,
    along pedestal + slope ln((k + 1) / k)."""
    return {8 + k: pedestal + slope * math.log((k + 1) / k) for k in range(1, 7)}


def test_dark_after_lit_known_answers():
    moved = {**settled_rows(), 0: 3000, 1: 35, 2: 180, 3: 3000, 7: 150, 8: 3000}
    figures = measure.dark_after_lit_figures(dark_after_lit_case(moved))
    dark = 2 + 40 * math.log(7 / 6)
    assert figures["fd_cap_ff"] == pytest.approx(2.0, rel=1e-6)
    assert figures["lag_e"] == pytest.approx(35, rel=1e-6)
    assert figures["dark_e"] == pytest.approx(dark, rel=1e-6)
    assert figures["moved_1_e"] == pytest.approx(180, rel=1e-6)
    assert figures["moved_3_e"] == pytest.approx(150, rel=1e-6)
    assert figures["share_1_pct"] == pytest.approx(100 * (180 - dark) / 200, rel=1e-6)
    assert figures["share_3_pct"] == pytest.approx(100 * (150 - dark) / 200, rel=1e-6)
    assert figures["share_error_pct"] == pytest.approx(100 - 100 * (150 - dark) / 200, rel=1e-6)
    assert figures["lag_slope_e"] == pytest.approx(40, rel=1e-6)
    assert figures["pedestal_e"] == pytest.approx(2, rel=1e-6)
    # 40 e- per e-fold of drain time over 30 mV per e-fold
    assert figures["pd_slope_mv"] == pytest.approx(30, rel=1e-6)
    assert figures["free_cap_ff"] == pytest.approx(40 * 1.602176634e-4 / 0.030, rel=1e-6)
    assert figures["dark_high_mv"] == pytest.approx(40)
    assert figures["dark_unity_mv"] == pytest.approx(10)
    assert figures["dark_errors"] == 0


def test_dark_after_lit_worst_in_both_orders():
    first = {**settled_rows(), 1: 35, 2: 180, 7: 150}
    second = {**settled_rows(), 1: 20, 2: 150, 7: 180}
    one = measure.dark_after_lit_figures(dark_after_lit_case(first))
    two = measure.dark_after_lit_figures(dark_after_lit_case(second))
    # the lag is row 1's 35 e- in one case and row 9's 29.7 e- in the other
    assert one["lag_e"] == pytest.approx(35, rel=1e-6)
    assert two["lag_e"] == pytest.approx(2 + 40 * math.log(2), rel=1e-6)
    assert one["share_error_pct"] == pytest.approx(two["share_error_pct"], rel=1e-9)
    assert one["share_1_pct"] > one["share_3_pct"]
    assert two["share_3_pct"] > two["share_1_pct"]
    # a share above 100 % is as far off as one below
    over = {**settled_rows(), 1: 35, 2: 240, 7: 200}
    figures = measure.dark_after_lit_figures(dark_after_lit_case(over))
    assert figures["share_error_pct"] == pytest.approx(100 * (240 - 2 - 40 * math.log(7 / 6)) / 200 - 100,
                                                       rel=1e-6)


def test_dark_after_lit_negative_lag_kept_with_its_sign():
    figures = measure.dark_after_lit_figures(dark_after_lit_case({**settled_rows(), 1: -40}))
    assert figures["lag_e"] == pytest.approx(-40, rel=1e-6)


def test_dark_after_lit_dark_checks():
    moved = {**settled_rows(), 1: 35, 2: 180, 7: 150}
    assert measure.dark_after_lit_figures(dark_after_lit_case(moved, high=0.06))["dark_errors"] == 1
    assert measure.dark_after_lit_figures(dark_after_lit_case(moved, unity=-0.03))["dark_errors"] == 1
    assert measure.dark_after_lit_figures(dark_after_lit_case(moved, high=-0.06, unity=0.03))["dark_errors"] == 2


def test_dark_after_lit_test_charge_sets_the_scale():
    # half the fd step for the same test charge is twice C_FD and twice every charge
    moved = {**settled_rows(), 1: 35, 2: 180, 7: 150}
    figures = measure.dark_after_lit_figures(dark_after_lit_case(moved, step=TEST_STEP_V / 2))
    assert figures["fd_cap_ff"] == pytest.approx(4.0, rel=1e-6)
    assert figures["lag_e"] == pytest.approx(70, rel=1e-6)


def test_dark_after_lit_bad_test_charge_fails():
    moved = {**settled_rows(), 1: 35, 2: 180, 7: 150}
    text = dark_after_lit_case(moved)
    for broken in (text.replace("test_step_open_v", "test_step_xx"),
                   text.replace(f"test_step_open_v = {TEST_STEP_V:.9g}", "test_step_open_v = 0.0x"),
                   dark_after_lit_case(moved, step=-TEST_STEP_V),
                   text.replace("row_fdt_14", "row_fdt_xx"),
                   text.replace("row_pdon_14", "row_pdon_xx"),
                   dark_after_lit_case(moved, drain=-0.030)):
        with pytest.raises(measure.MeasureError):
            measure.dark_after_lit_figures(broken)


def test_fd_capacitance_known_answer_and_bad_charge():
    text = "test_charge_e = 100\ntest_step_open_v = 0.008\ntest_step_unity_v = 0.010\n"
    capacitance = measure.fd_capacitance(text, ("open", "unity"))
    assert capacitance["open"] == pytest.approx(100 * 1.602176634e-19 / 0.008, rel=1e-9)
    assert capacitance["unity"] == pytest.approx(100 * 1.602176634e-19 / 0.010, rel=1e-9)
    for broken in (text.replace("= 100", "= 0"), text.replace("0.010", "0.0")):
        with pytest.raises(measure.MeasureError):
            measure.fd_capacitance(broken, ("open", "unity"))


def test_lag_fit_too_few_rows_fails():
    with pytest.raises(measure.MeasureError):
        measure.lag_fit([30, 18])


def test_rows_missing_row_fails():
    with pytest.raises(measure.MeasureError):
        measure.row_figures(rows_case(), "row", [1, 2])


def settling_case(folder, tails):
    """A high row (1) and a unity row (2) with the PGA output; tails gives
    each sample's exponential step in volts."""
    rows = {1: {"hr": 1.7, "hs": 2.2, "lr": 1.71, "ls": 1.70},
            2: {"hr": 1.7, "hs": 1.9, "lr": 1.71, "ls": 0.31}}
    lines = []
    for row, samples in rows.items():
        values = dict(samples, fdt=0.01, fdu=0.7, col=2.4)
        lines += [f"row_{kind}_{row} = {value:.6f}" for kind, value in values.items()]
    windows = {"hr": (51e-6, 52e-6), "hs": (54.1e-6, 61e-6),
               "lr": (106.1e-6, 107e-6), "ls": (109.1e-6, 116e-6)}
    for kind, (start, hold) in windows.items():
        lines += [f"start_{kind} = {start}", f"hold_{kind} = {hold}"]
    times = [k * 20e-9 for k in range(6001)]
    output = [1.7] * len(times)
    for kind, (start, hold) in windows.items():
        row = 1 if kind in ("hr", "hs") else 2
        tau = (hold - start) / 7
        for index, t in enumerate(times):
            if start <= t <= hold:
                output[index] = rows[row][kind] + tails.get(kind, 0.0) * math.exp(-(t - start) / tau)
    path = os.path.join(folder, "settling.txt")
    with open(path, "w") as data:
        for time, value in zip(times, output):
            data.write(f"{time:.9e} {value:.9e}\n")
    return "\n".join(lines), path


def test_settling_from_waveforms_both_orders(tmp_path):
    # e^-7 of the step is left: 0.5 V on hr against the 500 mV high output
    # reads 0.09 %, and 1.4 V on ls against the 1.39 V unity output 0.09 %
    text, path = settling_case(tmp_path, {"hr": 0.5, "ls": 0.25})
    first = measure.settling_figures(text, path)
    text, path = settling_case(tmp_path, {"hr": 0.25, "ls": 1.39})
    second = measure.settling_figures(text, path)
    assert first["settling_error_pct"] == pytest.approx(100 * 0.5 * math.exp(-7) / 0.5, rel=0.05)
    assert second["settling_error_pct"] == pytest.approx(100 * 1.39 * math.exp(-7) / 1.39, rel=0.05)
    assert first["settling_hr_pct"] > first["settling_ls_pct"]
    assert second["settling_ls_pct"] > second["settling_hr_pct"]


def test_settling_garbled_waveform_fails(tmp_path):
    text, path = settling_case(tmp_path, {"hr": 0.1})
    with open(path, "a") as data:
        data.write("1.2e-4 x\n")
    with pytest.raises(measure.MeasureError):
        measure.settling_figures(text, path)


def test_settling_missing_instant_fails(tmp_path):
    text, path = settling_case(tmp_path, {"hr": 0.1})
    with pytest.raises(measure.MeasureError):
        measure.settling_figures(text.replace("hold_ls", "hold_xx"), path)


def test_linearity_from_rows():
    lines = []
    for row in range(1, 8):
        step = 0.1 * row
        unity = 2 * step + (0.01 if row == 4 else 0.0)
        values = {"hr": 1.7, "hs": 2.5, "lr": 1.71, "ls": 1.71 - unity, "fdt": 0.01, "fdu": step, "col": 2.4}
        lines += [f"row_{kind}_{row} = {value}" for kind, value in values.items()]
    figures = measure.linearity_figures("\n".join(lines), 8)
    assert figures["unity_swing_v"] == pytest.approx(0.6)
    assert 0.5 < figures["unity_error_pct"] < 1.0


# ----------------------------------------------------------------------------
# Deck expansion for the noise bench
# ----------------------------------------------------------------------------

import noise  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def test_expand_inlines_and_substitutes():
    text = noise.expand(os.path.join(CASES, "expand", "top.sp"), ROOT)
    assert text.splitlines() == ["* top.sp   expansion case",
                                 "r1 a b 1k",
                                 f'.model logic d_cosim(simulation="{ROOT}/build/x.so")',
                                 ".end"]


def test_expand_missing_include_fails():
    with pytest.raises(OSError):
        noise.expand(os.path.join(CASES, "expand", "broken.sp"), ROOT)


def test_deck_puts_header_first():
    text = noise.deck(os.path.join(CASES, "expand", "top.sp"), ROOT, "/h.spice", "/c.spice",
                      ".param fd_level = 2.5\n")
    assert text.splitlines()[:5] == ["* top.sp   expansion case", ".include /h.spice",
                                     ".include /c.spice", ".param fd_level = 2.5", "r1 a b 1k"]


def test_expand_leaves_out_cells_of_the_netlist():
    path = os.path.join(CASES, "expand", "cells.sp")
    kept = noise.expand(path, ROOT)
    left = noise.expand(path, ROOT, cells={"core"})
    assert ".subckt core" in kept
    assert ".subckt core" not in left
    assert "r1 a b 1k" in left


def test_netlist_cells_tells_extracted_from_schematic():
    cells, flat = noise.netlist_cells(os.path.join(CASES, "netlists", "flat_core.spice"))
    assert cells == {"core", "lvlshift"} and flat
    cells, flat = noise.netlist_cells(os.path.join(CASES, "netlists", "nested_core.spice"))
    assert cells == {"core", "pixel"} and not flat


def test_netlist_cells_missing_fails():
    with pytest.raises(OSError):
        noise.netlist_cells(os.path.join(CASES, "netlists", "none.spice"))


def test_flat_probes_renames_core_paths_only():
    text = ".save v(xcore.xpix.fd) v(xcore.xpga.inv) v(xch.x1.n) v(xcore.xpix_fd)"
    assert noise.flat_probes(text) == ".save v(xcore.xpix_fd) v(xcore.xpga_inv) v(xch.x1.n) v(xcore.xpix_fd)"


# ----------------------------------------------------------------------------
# Extracted pixel coupling
# ----------------------------------------------------------------------------

import extracted_pixel  # noqa: E402


def test_capacitance_values_and_scales():
    assert extracted_pixel.value("3e-18") == pytest.approx(3e-18)
    assert extracted_pixel.value("0.5f") == pytest.approx(0.5e-15)
    assert extracted_pixel.value("12.3aF") == pytest.approx(12.3e-18)
    assert extracted_pixel.value("2p") == pytest.approx(2e-12)
    with pytest.raises(measure.MeasureError):
        extracted_pixel.value("3x")
    with pytest.raises(measure.MeasureError):
        extracted_pixel.value("fd")


def test_coupling_sums_both_orders(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vdda col\n"
                       "c1 xpix_fd col 3e-18\n"
                       "c2 col xpix_fd 2aF\n"
                       "c3 xpix_fd vss 400e-18\n"
                       ".ends core\n"
                       ".subckt other a b\nc9 xpix_fd col 1p\n.ends other\n")
    assert extracted_pixel.coupling(str(netlist), "xpix_fd", "col") == pytest.approx(5e-18)


def test_coupling_without_the_net_fails():
    with pytest.raises(measure.MeasureError):
        extracted_pixel.coupling(os.path.join(CASES, "netlists", "nested_core.spice"), "xpix_fd", "col")
    with pytest.raises(measure.MeasureError):
        extracted_pixel.coupling(os.path.join(CASES, "netlists", "nested_core.spice"), "xpix_fd", "col",
                                 cell="missing")
