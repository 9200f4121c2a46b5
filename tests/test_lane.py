import dataclasses
import subprocess

import numpy as np
import pytest

from igura import lane, measure, model, prbs
from igura.decks import PATTERN_BITS, TAIL_BITS, WARMUP_BITS
from igura.spice import ROOT


# CURSOR CHECK

def lane_fit(front, codes):
    """The fit that the lane bench makes, on the model's own summer samples of the bench's pattern."""
    bits = prbs.prbs7(PATTERN_BITS)
    sent = np.r_[bits, bits[:TAIL_BITS]]
    judged = np.arange(WARMUP_BITS, PATTERN_BITS)
    samples = model.summer_samples(front, codes, sent)[judged]
    return measure.fit_cursors(samples, sent, judged, *lane.FIT_CURSORS)


def test_cursor_check_agrees_with_the_model_on_its_own_samples():
    front = model.Front.example()
    codes = model.best_codes(front, 8).codes
    report = {}
    # the example's cursors past 30 leave a few tens of nV
    assert lane.cursor_check(front, codes, lane_fit(front, codes), report) < 1e-3
    assert report["cursor_fit"]["k"][0] == -2 and report["cursor_fit"]["k"][-1] == 30


@pytest.mark.parametrize("scale, shift", [(-1, 2), (2, 1), (0, 1)])
def test_cursor_check_sees_a_reversed_doubled_or_dead_tap(scale, shift):
    # the transistors' tap is reversed, doubled or dead while the model keeps the true one at the same code
    front = model.Front.example()
    codes = model.best_codes(front, 8).codes
    assert codes.tail > 10
    wrong = dataclasses.replace(front, tap={code: scale * tap for code, tap in front.tap.items()})
    tap = front.tap_cursors(8) * codes.tail / model.FULL_TAIL
    expected = shift * np.abs(tap[1:]).max() * 1e3
    assert lane.cursor_check(front, codes, lane_fit(wrong, codes), {}) == pytest.approx(expected, rel=0.02)


# CROSSED TAIL FILTER

def test_crossed_tail_patch_reverses_the_filter_outputs_only(tmp_path):
    patch = ROOT / "tests" / "faults" / "tail_filter_crossed.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "lane").mkdir()
    source = (ROOT / "lane" / "lane.cir").read_text()
    (tmp_path / "lane" / "lane.cir").write_text(source)
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    crossed = (tmp_path / "lane" / "lane.cir").read_text().split("\n")
    changed = [line for line in crossed if line not in source.split("\n")]
    assert len(crossed) == len(source.split("\n"))
    assert len(changed) == 1 and changed[0].startswith("Xfilt dfp dfn fn fp ")
