import dataclasses

import pytest

from igura import logicbench, model, train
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


def test_tail_trains_to_the_widest_eye_not_the_least_squares_code(tmp_path):
    # On this front h2 lies well above the tap's exponential: the least-squares tail code is 33 and the widest
    # eye is at 26, where h3 onwards is cancelled.
    example = model.Front.example()
    front = dataclasses.replace(example, dt=0.55e-12, tap={code: tap * 0.7 for code, tap in example.tap.items()})
    codes, trace = train.train(front, rc_ratio=1.0, seed=1, folder=tmp_path)
    best = model.best_codes(front, codes.rc, noise_rms=1e-3, jitter_rms_ui=0.0).codes
    assert abs(codes.tail - best.tail) <= 4, f"tail {codes.tail}, widest eye at {best.tail}"
    assert abs(codes.h1 - best.h1) <= 2, f"h1 {codes.h1}, widest margin at {best.h1}"
    assert trace["tail"][-1] == codes.tail


# HARNESS

def test_bits_pack_lsb_first():
    bits = [0] * 64
    bits[0] = bits[9] = bits[63] = 1
    assert packed(bits) == 1 | 1 << 9 | 1 << 63
    assert packed([1, 0, 1]) == 5
    assert packed(6) == 6


def test_every_case_runs_once():
    import ast

    source = (train.ROOT / "tests" / "logic" / "test_logic.py").read_text()
    defined = [node.name for node in ast.parse(source).body
               if isinstance(node, ast.AsyncFunctionDef)
               and any(getattr(getattr(item, "func", item), "attr", "") == "test" for item in node.decorator_list)]
    assert sorted(logicbench.CASES) == sorted(defined)
    assert len(set(logicbench.CASES)) == len(logicbench.CASES)
