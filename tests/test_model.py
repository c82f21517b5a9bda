# ============================================================================
# test_model.py   known answers for the model bench's figures
# ============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
Q = measure.ELECTRON_CHARGE


def read(name):
    with open(os.path.join(CASES, name)) as case:
        return case.read()


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Transfer run
# ----------------------------------------------------------------------------

def test_transfer_charge_known_answer():
    result = model.transfer_charge(read("transfer.log"))
    assert result["dark_e"] == pytest.approx(12.5, rel=1e-9)
    assert result["moved_e"] == pytest.approx(125.0, rel=1e-9)
    assert result["share"] == pytest.approx((125.0 - 12.5) / 200, rel=1e-9)
    assert result["cfd_ff"] == pytest.approx(100 * Q / 0.008 * 1e15, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ("transfer_test_step_v = 0.008\n", ""),                         # meter missing
    ("transfer_fdt_4 = 0.0100", "transfer_fdt_4 = 0.01OO"),           # garbled
    ("transfer_fdt_4 = 0.0100", "transfer_fdt_4 = 0.0005"),           # packet below dark
    ("transfer_test_step_v = 0.008", "transfer_test_step_v = -0.008"),  # meter sign
])
def test_transfer_charge_bad_log_fails(old, new):
    text = read("transfer.log")
    assert old in text
    with pytest.raises(measure.MeasureError):
        model.transfer_charge(text.replace(old, new))


# ----------------------------------------------------------------------------
# Test charges on fd
# ----------------------------------------------------------------------------

def test_block_parameters_known_answer():
    params, held = model.block_parameters(read("block.log"), 125)
    assert params["CFD_HIGH_FF"] == pytest.approx(125 * Q / 0.008 * 1e15, rel=1e-9)
    assert params["CFD_UNITY_FF"] == pytest.approx(100 * Q / 0.010 * 1e15, rel=1e-9)
    assert params["GAIN_OPEN"] == pytest.approx(0.25 / 0.008, rel=1e-9)
    assert params["FOLLOWER_GAIN"] == pytest.approx(0.96, rel=1e-9)
    assert params["TAU_HIGH_US"] == pytest.approx(0.8, rel=1e-6)
    assert params["TAU_UNITY_US"] == pytest.approx(0.8 / (1 + 31.25), rel=1e-6)
    assert params["COL_LOW_V"] == pytest.approx(1.25)
    assert params["COL_HIGH_V"] == pytest.approx(3.2)
    assert params["COL_OPEN_V"] == pytest.approx(2.45)
    assert params["KICK_MV"] == pytest.approx(95.0)
    assert held["hold_gain"] == pytest.approx(0.5 / 0.008, rel=1e-9)
    assert held["unity_per_e"] == pytest.approx(1.4 / 10000, rel=1e-9)
    assert held["unity_reference_v"] == pytest.approx(1.717)


def test_block_parameters_scale_with_test_charge():
    small, _ = model.block_parameters(read("block.log"), 100)
    large, _ = model.block_parameters(read("block.log"), 200)
    assert large["CFD_HIGH_FF"] == pytest.approx(2 * small["CFD_HIGH_FF"], rel=1e-9)
    assert large["GAIN_OPEN"] == pytest.approx(small["GAIN_OPEN"], rel=1e-9)


def test_block_parameters_missing_figure_fails():
    text = read("block.log").replace("unity_fd_step_v = 0.010\n", "")
    with pytest.raises(measure.MeasureError):
        model.block_parameters(text, 125)


def test_block_parameters_test_charge_sign_fails():
    text = read("block.log").replace("row_fdt_0 = 0.0080", "row_fdt_0 = -0.0080")
    with pytest.raises(measure.MeasureError):
        model.block_parameters(text, 125)


def test_block_parameters_no_unity_output_fails():
    text = read("block.log").replace("row_ls_1 = 0.3170", "row_ls_1 = 1.8170")
    with pytest.raises(measure.MeasureError):
        model.block_parameters(text, 125)


def test_block_parameters_rising_column_fails():
    text = read("block.log").replace("row_colafter_0 = 2.2000", "row_colafter_0 = 2.7000")
    with pytest.raises(measure.MeasureError):
        model.block_parameters(text, 125)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [0.4, 0.8, 1.6])
@pytest.mark.parametrize("sign", [1, -1])
def test_settling_tau_known_exponential(tau, sign):
    samples = [2.0 + sign * 0.7 * math.exp(-t / tau) for t in (2.0, 3.0, 4.0)]
    assert model.settling_tau_us(*samples, 1.0) == pytest.approx(tau, rel=1e-9)


def test_settling_tau_growing_fails():
    with pytest.raises(measure.MeasureError):
        model.settling_tau_us(2.0, 2.1, 2.3, 1.0)


def test_settling_tau_flat_fails():
    with pytest.raises(measure.MeasureError):
        model.settling_tau_us(2.0, 2.0, 2.0, 1.0)


# ----------------------------------------------------------------------------
# PGA run
# ----------------------------------------------------------------------------

def ramp(excursion, slope, clip, count=200):
    inputs = [2.45 + excursion * k / count for k in range(count + 1)]
    outputs = [1.717 + max(min(slope * (value - 2.45), clip), -clip) for value in inputs]
    return inputs, outputs


@pytest.mark.parametrize("direction", [1, -1])
def test_ramp_limit_at_the_clip(direction):
    # the output stops 1.2 V from its start, which the line reaches at an
    # excursion of 0.6 V, and 1% short of the line at 0.6 / 0.99 V
    inputs, outputs = ramp(direction * 1.0, -2.0, 1.2)
    swing, level = model.ramp_limit(inputs, outputs)
    assert swing == pytest.approx(0.6 / 0.99, rel=2e-3)
    assert level == pytest.approx(1.717 + direction * -1.2, abs=1e-3)


def test_ramp_limit_follows_the_gain():
    inputs, outputs = ramp(1.0, -2.0, 1.2)
    double, _ = model.ramp_limit(inputs, outputs)
    inputs, outputs = ramp(1.0, -4.0, 1.2)
    single, _ = model.ramp_limit(inputs, outputs)
    assert double == pytest.approx(2 * single, rel=5e-3)


def test_ramp_limit_never_reached_fails():
    inputs, outputs = ramp(0.5, -2.0, 5.0)
    with pytest.raises(measure.MeasureError):
        model.ramp_limit(inputs, outputs)


def test_ramp_limit_short_fails():
    with pytest.raises(measure.MeasureError):
        model.ramp_limit([2.45, 2.5, 2.6], [1.7, 1.6, 1.5])


def test_pga_parameters_known_answer():
    params = model.pga_parameters(read("pga.log"), case("pga_ramp.txt"))
    assert params["PGA_GAIN"] == pytest.approx(2.0, rel=1e-9)
    assert params["PGA_OFFSET_V"] == pytest.approx(0.017, abs=1e-12)
    assert params["PGA_DRIFT_V_US"] == pytest.approx(0.0009 / 9, rel=1e-6)
    assert params["PGA_LOW_V"] == pytest.approx(0.3, abs=2e-3)
    assert params["PGA_HIGH_V"] == pytest.approx(3.1, abs=2e-3)


def test_pga_parameters_rising_step_fails():
    text = read("pga.log").replace("pga_col_step = 0.3", "pga_col_step = -0.3")
    with pytest.raises(measure.MeasureError):
        model.pga_parameters(text, case("pga_ramp.txt"))


def test_pga_parameters_missing_waveform_fails():
    with pytest.raises(OSError):
        model.pga_parameters(read("pga.log"), case("no_such_ramp.txt"))


def test_pga_parameters_missing_figure_fails():
    text = read("pga.log").replace("pga_hs_step = 2.3179\n", "")
    with pytest.raises(measure.MeasureError):
        model.pga_parameters(text, case("pga_ramp.txt"))


# ----------------------------------------------------------------------------
# Noise, compared rows and full scale
# ----------------------------------------------------------------------------

def test_held_noise_known_answer():
    # 60 uV/rtHz flat from 1 to 101 MHz, double sampled, over a gain of 60
    # and on 2 fF
    expected = 60e-6 * math.sqrt(2 * 100e6) / 60 * 2e-15 / Q
    value = model.held_noise(read("core.log"), case("spectrum.txt"), 2.46, 60.0, 9.0)
    assert value == pytest.approx(expected, rel=1e-3)


def test_held_noise_operating_point_off_fails():
    with pytest.raises(measure.MeasureError):
        model.held_noise(read("core.log"), case("spectrum.txt"), 2.50, 60.0, 9.0)


def test_held_noise_gain_off_fails():
    with pytest.raises(measure.MeasureError):
        model.held_noise(read("core.log"), case("spectrum.txt"), 2.46, 30.0, 9.0)


def test_compared_known_answer():
    dark, signal, moved = model.compared(read("compared.log"), 2.0)
    assert dark == pytest.approx(0.05)
    assert signal == pytest.approx(0.44)
    assert moved == pytest.approx(0.009 * 2e-15 / Q, rel=1e-9)


def test_compared_missing_row_fails():
    text = read("compared.log").replace("compared_hs_4 = 2.1570\n", "")
    with pytest.raises(measure.MeasureError):
        model.compared(text, 2.0)


def test_compared_negative_output_fails():
    text = read("compared.log").replace("compared_hs_4 = 2.1570", "compared_hs_4 = 1.6000")
    with pytest.raises(measure.MeasureError):
        model.compared(text, 2.0)


def test_unity_full_scale_known_answer():
    held = {"unity_reference_v": 1.717, "unity_per_e": 1.4e-4}
    assert model.unity_full_scale(held, 0.1) == pytest.approx(1.617 / 1.4e-4, rel=1e-9)
    assert model.unity_full_scale(held, 0.3) < model.unity_full_scale(held, 0.1)


def test_unity_full_scale_without_output_fails():
    with pytest.raises(measure.MeasureError):
        model.unity_full_scale({"unity_reference_v": 1.717, "unity_per_e": 0.0}, 0.1)


def test_unity_full_scale_floor_above_reference_fails():
    with pytest.raises(measure.MeasureError):
        model.unity_full_scale({"unity_reference_v": 1.717, "unity_per_e": 1.4e-4}, 1.8)


def test_gain_per_cfd():
    assert model.open_loop_gain_ratio({"GAIN_OPEN": 28.0, "CFD_HIGH_FF": 2.0}) == pytest.approx(14.0)


# ----------------------------------------------------------------------------
# Model rows
# ----------------------------------------------------------------------------

def test_read_rows_known():
    rows = model.read_rows(read("rows_good.log"), 2)
    assert rows[1] == (1.716816071, 2.183432213, 1.716820000, 1.695745749)
    assert model.high(rows[1]) == pytest.approx(0.466616142)
    assert model.unity(rows[1]) == pytest.approx(0.021074251)


def test_read_rows_unfinished_fails():
    with pytest.raises(measure.MeasureError):
        model.read_rows(read("rows_unfinished.log"), 2)


def test_read_rows_garbled_fails():
    with pytest.raises(measure.MeasureError):
        model.read_rows(read("rows_garbled.log"), 2)


def test_read_rows_short_fails():
    with pytest.raises(measure.MeasureError):
        model.read_rows(read("rows_good.log"), 3)


def test_read_rows_error_line_fails():
    with pytest.raises(measure.MeasureError):
        model.read_rows("error: no +packets=FILE\nrows = 0\n", 0)


# ----------------------------------------------------------------------------
# Full scale of a model sweep
# ----------------------------------------------------------------------------

def clipped(packets, slope, dark, clip):
    return [min(dark + slope * packet, clip) for packet in packets]


def test_full_scale_at_the_clip():
    packets = [0] + list(range(1000, 20001, 500))
    outputs = clipped(packets, 1e-4, 0.003, 1.4)
    # the line reaches 1.4 V at 13,970 e-, and 1% below it 14,111 e-
    assert model.full_scale(packets, outputs, 1000) == pytest.approx(14111, rel=0.01)


def test_full_scale_scales_with_slope():
    packets = [0] + list(range(1000, 40001, 500))
    half = model.full_scale(packets, clipped(packets, 1e-4, 0.0, 1.4), 1000)
    double = model.full_scale(packets, clipped(packets, 0.5e-4, 0.0, 1.4), 1000)
    assert double == pytest.approx(2 * half, rel=0.02)


def test_full_scale_never_reached_fails():
    packets = [0, 1000, 2000, 3000]
    with pytest.raises(measure.MeasureError):
        model.full_scale(packets, clipped(packets, 1e-4, 0.0, 9.0), 1000)


def test_full_scale_without_dark_fails():
    packets = [1000, 2000, 3000]
    with pytest.raises(measure.MeasureError):
        model.full_scale(packets, clipped(packets, 1e-4, 0.0, 0.2), 1000)
