# ============================================================================
# test_flow.py   known answers for the flow report readers
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as source:
        return source.read()


# ----------------------------------------------------------------------------
# Slacks
# ----------------------------------------------------------------------------

def test_slacks_known_answer():
    # setup and hold differ by two orders, so a swap or a lost sign shows
    slacks = run.read_slacks(case("slacks_known.rpt"))
    assert slacks == {"setup": pytest.approx(12.5), "hold": pytest.approx(-0.02)}


def test_slacks_worst_corner_slow():
    slacks = run.read_slacks(case("slacks_slow_worse.rpt"))
    assert slacks["setup"] == pytest.approx(77.6373)
    assert slacks["hold"] == pytest.approx(0.08)


def test_slacks_worst_corner_fast():
    slacks = run.read_slacks(case("slacks_fast_worse.rpt"))
    assert slacks["setup"] == pytest.approx(78.917)
    assert slacks["hold"] == pytest.approx(0.1079)


def test_slacks_order_of_lines_does_not_matter():
    lines = case("slacks_fast_worse.rpt").splitlines()
    assert run.read_slacks("\n".join(reversed(lines))) == run.read_slacks("\n".join(lines))


@pytest.mark.parametrize("name", ["slacks_missing_corner.rpt", "slacks_garbled.rpt",
                                  "slacks_unconstrained.rpt"])
def test_slacks_bad_report_fails(name):
    with pytest.raises(run.FlowError):
        run.read_slacks(case(name))


def test_slacks_empty_or_doubled_fails():
    with pytest.raises(run.FlowError):
        run.read_slacks("")
    doubled = case("slacks_known.rpt") + "slack fast hold 0.5\n"
    with pytest.raises(run.FlowError):
        run.read_slacks(doubled)


def test_setup_checks():
    run.read_setup_checks("\n")
    with pytest.raises(run.FlowError):
        run.read_setup_checks(case("checks_unconstrained.rpt"))


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def test_derate_from_flow_sdc():
    assert run.read_derate(case("derate_flow.sdc")) == pytest.approx(5.0)


def test_derate_smallest_of_split_lines():
    # net delays at 3 %, and the 2 % on timing checks alone is no delay derate
    assert run.read_derate(case("derate_split.sdc")) == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["derate_late_only.sdc", "derate_clock_only.sdc",
                                  "derate_garbled.sdc"])
def test_derate_incomplete_fails(name):
    with pytest.raises(run.FlowError):
        run.read_derate(case(name))


def test_derate_absent_fails():
    with pytest.raises(run.FlowError):
        run.read_derate("current_design row_sequencer\n")


def test_derate_wrong_way_is_negative():
    text = "set_timing_derate -early 1.0200\nset_timing_derate -late 1.0500\n"
    assert run.read_derate(text) == pytest.approx(-2.0)


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_route_clean():
    assert run.read_route_violations(case("route_clean.rpt"), case("route_clean.log")) == 0


def test_route_counts_final_entries():
    assert run.read_route_violations(case("route_dirty.rpt"), case("route_dirty.log")) == 2


def test_route_report_against_log_fails():
    with pytest.raises(run.FlowError):
        run.read_route_violations(case("route_clean.rpt"), case("route_dirty.log"))
    with pytest.raises(run.FlowError):
        run.read_route_violations(case("route_dirty.rpt"), case("route_clean.log"))


def test_route_unfinished_or_garbled_fails():
    with pytest.raises(run.FlowError):
        run.read_route_violations(case("route_clean.rpt"), case("route_unfinished.log"))
    with pytest.raises(run.FlowError):
        run.read_route_violations("garbage\n", case("route_clean.log"))


# ----------------------------------------------------------------------------
# Final DRC
# ----------------------------------------------------------------------------

def test_drc_keeps_density_apart():
    counted, density = run.read_drc(case("drc_mixed.lyrdb"), case("drc_mixed.log"))
    assert counted == 2
    assert density == {"AFil.g2/g3": 1, "M2.j/k": 1}


def test_drc_clean():
    assert run.read_drc(case("drc_clean.lyrdb"), case("drc_clean.log")) == (0, {})


def test_drc_truncated_fails():
    with pytest.raises(run.FlowError):
        run.read_drc(case("drc_truncated.lyrdb"), case("drc_mixed.log"))


def test_drc_count_against_log_fails():
    with pytest.raises(run.FlowError):
        run.read_drc(case("drc_mixed.lyrdb"), case("drc_clean.log"))
    with pytest.raises(run.FlowError):
        run.read_drc(case("drc_clean.lyrdb"), "Runtime in seconds: 1.9\n")


def test_missing_report_fails():
    with pytest.raises(run.FlowError):
        run.read_text(os.path.join(CASES, "no_such_report.rpt"))
