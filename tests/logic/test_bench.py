import pytest

from igura import logicbench
from igura.train import TrainingError, failures, packed

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="first_case" classname="test_logic" file="test_logic.py" lineno="1" time="1.0" />
    <testcase name="second_case" classname="test_logic" file="test_logic.py" lineno="9" time="2.0">
      <failure message="assert 3 == 4" />
    </testcase>
    <testcase name="third_case" classname="test_logic" file="test_logic.py" lineno="20" time="0.1">
      <skipped />
    </testcase>
  </testsuite>
</testsuites>
"""


# RESULTS FILE

def test_failed_and_skipped_cases_are_misses(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert failures(path, expected=3) == ["second_case", "third_case"]


def test_case_count_must_match(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    with pytest.raises(TrainingError):
        failures(path, expected=4)


def test_missing_results_fail(tmp_path):
    with pytest.raises(TrainingError):
        failures(tmp_path / "results.xml", expected=1)


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(TrainingError):
        failures(path, expected=3)


# RESET LOG

def test_reset_count_read():
    log = "unknown bits in reset = 2\nunknown bits after reset = 1\nreset_unknowns = 3\n"
    assert logicbench.reset_unknowns(log) == 3


@pytest.mark.parametrize("log", ["", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 0\n"])
def test_reset_log_without_one_count_fails(log):
    with pytest.raises(logicbench.BenchError):
        logicbench.reset_unknowns(log)


# SIMULATION

def test_reset_leaves_no_unknown_output(tmp_path):
    assert logicbench.run_reset(tmp_path) == 0


# HARNESS

def test_bits_pack_lsb_first():
    bits = [0] * 64
    bits[0] = bits[9] = bits[63] = 1
    assert packed(bits) == 1 | 1 << 9 | 1 << 63
    assert packed([1, 0, 1]) == 5
    assert packed(6) == 6
