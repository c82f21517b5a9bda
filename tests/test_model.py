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


# ----------------------------------------------------------------------------
# Parameters from the transistor rows
# ----------------------------------------------------------------------------

def test_parameters_known_answer():
    params, moved = model.parameters(read("row.log"), "", vdda=3.3, temperature=27)
    assert params["CFD_HIGH_FF"] == pytest.approx(100 * Q / 0.008 * 1e15, rel=1e-9)
    assert params["CFD_UNITY_FF"] == pytest.approx(100 * Q / 0.010 * 1e15, rel=1e-9)
    assert moved == pytest.approx(125.0, rel=1e-9)
    assert params["TRANSFER_SHARE"] == pytest.approx((125.0 - 12.5) / 200, rel=1e-9)
    assert params["DARK_STEP_MV"] == pytest.approx(1.0)
    assert params["GAIN_OPEN"] == pytest.approx(25.0, rel=1e-9)
    assert params["TAU_HIGH_US"] == pytest.approx(0.8, rel=1e-6)
    assert params["TAU_UNITY_US"] == pytest.approx(0.8 / 26, rel=1e-6)
    assert params["PGA_OFFSET_V"] == pytest.approx(0.015, abs=1e-12)
    assert params["PGA_HIGH_V"] == pytest.approx(3.1)
    assert params["COL_LOW_V"] == pytest.approx(1.25)
    assert params["COL_HIGH_V"] == pytest.approx(3.2)
    assert params["KICK_MV"] == pytest.approx(95.0)


def test_parameters_missing_figure_fails():
    text = read("row.log").replace("test_step_unity_v = 0.010\n", "")
    with pytest.raises(measure.MeasureError):
        model.parameters(text, "", vdda=3.3, temperature=27)


def test_parameters_test_charge_sign_fails():
    text = read("row.log").replace("test_step_open_v = 0.008", "test_step_open_v = -0.008")
    with pytest.raises(measure.MeasureError):
        model.parameters(text, "", vdda=3.3, temperature=27)


def test_parameters_packet_below_dark_fails():
    text = read("row.log").replace("row_fdt_5 = 0.0100", "row_fdt_5 = 0.0005")
    with pytest.raises(measure.MeasureError):
        model.parameters(text, "", vdda=3.3, temperature=27)


def test_transistor_high_is_signal_less_reference():
    assert model.transistor_high(read("row.log")) == pytest.approx(0.5)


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
# Full scale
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
