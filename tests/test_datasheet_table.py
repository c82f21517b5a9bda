# ============================================================================
# test_datasheet_table.py   worst figures and margins of the datasheet table
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import datasheet_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
RATIO = {"name": "gain_ratio", "figure": "ratio.gain_ratio", "min": 10, "unit": "V/V"}
NOISE = {"name": "noise_high", "figure": "noise.noise_e", "max": 3, "unit": "e- rms"}


@pytest.mark.parametrize("values", [[18.9, 21.7], [21.7, 18.9]])
def test_worst_under_a_min_is_the_smallest(values):
    assert datasheet_table.worst(RATIO, values) == 18.9


@pytest.mark.parametrize("values", [[1.9, 2.5], [2.5, 1.9]])
def test_worst_under_a_max_is_the_largest(values):
    assert datasheet_table.worst(NOISE, values) == 2.5


def test_margin_signs():
    assert datasheet_table.margin(RATIO, 18.9) == pytest.approx(8.9)
    assert datasheet_table.margin(NOISE, 2.5) == pytest.approx(0.5)
    assert datasheet_table.margin(NOISE, 3.5) == pytest.approx(-0.5)


def test_row_without_limit_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.worst({"name": "x"}, [1.0])


def test_values_by_corner():
    values = datasheet_table.read_values(os.path.join(CASES, "values.csv"))
    assert [value for value, _ in values["gain_ratio"]["slow_hot"]] == [18.9]
    assert [value for value, _ in values["level_shifter"]["typical"]] == [0.0, 1.0]
    assert values["dark_mismatch"]["typical"][0][1] == "typical, sigma of 30 samples"


def test_table_takes_each_corners_worst():
    values = datasheet_table.read_values(os.path.join(CASES, "values.csv"))
    row = {"name": "level_shifter", "figure": "lvlshift.lvl_errors", "max": 0,
           "unit": "count"}
    lines = datasheet_table.table_lines([row], values)
    cells = [line for line in lines if line.startswith("     -")]
    assert cells[-7] == "     - 1"
    assert cells[-2] == "     - -1 count"


def test_garbled_value_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(os.path.join(CASES, "garbled.csv"))


def test_unknown_corner_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(os.path.join(CASES, "unknown_corner.csv"))


def test_row_without_figure_fails():
    values = datasheet_table.read_values(os.path.join(CASES, "values.csv"))
    row = {"name": "power", "figure": "power.power_uw", "max": 260, "unit": "uW"}
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table_lines([row], values)


# ----------------------------------------------------------------------------
# Rows with two limits, and rows not built yet
# ----------------------------------------------------------------------------

GAIN = {"name": "pixel_open_loop_gain", "figure": "model.gain_open", "min": 20, "max": 40}


@pytest.mark.parametrize("values", [[21.5, 38.0], [38.0, 21.5]])
def test_worst_under_two_limits_is_the_nearest_to_either(values):
    assert datasheet_table.worst(GAIN, values) == 21.5
    assert datasheet_table.margin(GAIN, 21.5) == pytest.approx(1.5)
    assert datasheet_table.margin(GAIN, 39.0) == pytest.approx(1.0)


def test_unbuilt_rows_from_pending():
    unbuilt = datasheet_table.read_unbuilt(os.path.join(CASES, "pending"), "channel")
    assert unbuilt == {"adc_function_typical"}
    unbuilt = datasheet_table.read_unbuilt(os.path.join(CASES, "pending"), "crossed")
    assert unbuilt == {"idle_pixel_load"}


def test_pending_row_without_reason_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_unbuilt(os.path.join(CASES, "pending_garbled"), "channel")


def test_unbuilt_row_prints_not_built():
    row = {"name": "adc_function_typical", "figure": "adc.code_errors", "max": 0,
           "unit": "count"}
    lines = datasheet_table.table_lines([row], {}, {"adc_function_typical": "not built yet: no ADC"})
    assert "     - not built yet" in lines
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table_lines([row], {}, {"transfer": "not built yet: no ADC"})


# gain_ratio has figures at typical and slow_hot only in the case
RATIO = {"name": "gain_ratio", "figure": "ratio.gain_ratio", "min": 10, "unit": "V/V"}


def test_pending_row_prints_not_read_where_it_gave_no_figure():
    values = datasheet_table.read_values(os.path.join(CASES, "values.csv"))
    lines = datasheet_table.table_lines([RATIO], values, {"gain_ratio": "not read after darkness"})
    start = max(index for index, line in enumerate(lines) if line.startswith("   * - "))
    cells = [line[len("     - "):] for line in lines[start + 1:]]
    # limit, five corners, margin, netlist
    assert cells[1:6] == ["21.7", "not read", "18.9", "not read", "not read"]
    assert cells[6] == "not read"


def test_pending_row_judged_where_it_has_figures_prints_its_margin():
    values = datasheet_table.read_values(os.path.join(CASES, "values.csv"))
    row = dict(RATIO, corners=["typical", "slow_hot"])
    lines = datasheet_table.table_lines([row], values, {"gain_ratio": "not read after darkness"})
    assert lines[-2] == "     - 8.9 V/V"
    assert "     - not read" not in lines
