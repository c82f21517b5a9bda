# ============================================================================
# test_logic.py   known answers for the sequencer bench counts
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic")


def case(name):
    with open(os.path.join(CASES, name)) as log:
        return log.read()


# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------

def test_known_count():
    assert logic.read_count(case("known_count.log"), "bench_errors", "error:") == 3


def test_unknown_count():
    assert logic.read_count(case("unknown_count.log"), "unknown_outputs", "unknown:") == 2


def test_clean_count():
    assert logic.read_count("\nbench_errors = 0\n", "bench_errors", "error:") == 0


def test_missing_final_line_fails():
    with pytest.raises(logic.LogicError, match="missing"):
        logic.read_count(case("missing_final.log"), "bench_errors", "error:")


def test_garbled_number_fails():
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.read_count(case("garbled.log"), "bench_errors", "error:")


@pytest.mark.parametrize("line", ["bench_errors = -1", "bench_errors = 1.0",
                                  "bench_errors =", "bench_errors: 0"])
def test_other_garbled_lines_fail(line):
    with pytest.raises(logic.LogicError):
        logic.read_count(line + "\n", "bench_errors", "error:")


def test_count_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="2 times"):
        logic.read_count("bench_errors = 0\nbench_errors = 0\n", "bench_errors", "error:")


def test_count_not_last_fails():
    with pytest.raises(logic.LogicError, match="last line"):
        logic.read_count("bench_errors = 0\nerror: late\n", "bench_errors", "error:")


def test_count_against_marked_lines_fails():
    # a count of 0 under a printed error is a garbled figure, never a pass
    with pytest.raises(logic.LogicError, match="printed 1"):
        logic.read_count("error: row 0\nbench_errors = 0\n", "bench_errors", "error:")


def test_other_figure_is_not_taken():
    with pytest.raises(logic.LogicError, match="missing"):
        logic.read_count(case("unknown_count.log"), "bench_errors", "error:")


# ----------------------------------------------------------------------------
# Tool steps
# ----------------------------------------------------------------------------

def test_failing_step_fails(tmp_path):
    command = [sys.executable, "-c", "import sys; print('half'); sys.exit(3)"]
    with pytest.raises(logic.LogicError, match="exit 3"):
        logic.run(command, str(tmp_path / "step.log"), "step", cwd=str(tmp_path))
    assert "half" in (tmp_path / "step.log").read_text()


def test_missing_tool_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run([str(tmp_path / "no_such_tool")], str(tmp_path / "step.log"), "step",
                  cwd=str(tmp_path))


def test_passing_step_returns_output(tmp_path):
    command = [sys.executable, "-c", "print('unknown_outputs = 0')"]
    text = logic.run(command, str(tmp_path / "step.log"), "step", cwd=str(tmp_path))
    assert logic.read_count(text, "unknown_outputs", "unknown:") == 0
