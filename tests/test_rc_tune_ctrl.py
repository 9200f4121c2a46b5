import re
import shutil
import subprocess

import pytest

from igura import codes
from igura.spice import ROOT

SOURCES = [ROOT / "rtl" / "rc_tune_ctrl.sv", ROOT / "tests" / "rtl" / "rc_tune_ctrl_tb.sv"]


def tap_levels():
    return [codes.FLAG_LOW, *codes.thresholds(), codes.FLAG_HIGH]


def region_cases():
    """The middle and both edges of every region of the level table, flags included, with codes.search's answer."""
    edges = [0.2, *tap_levels(), 1.2]
    for low, high in zip(edges[:-1], edges[1:]):
        for level in ((low + high) / 2, low + 1e-4, high - 1e-4):
            code, flagged = codes.search(level)
            yield level, code, int(flagged and level > 0.5), int(flagged and level < 0.5)


def run_bench(tmp_path, lines):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    cases = tmp_path / "cases.txt"
    cases.write_text("\n".join(lines) + "\n")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), *map(str, SOURCES)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp"), f"+cases={cases}"], capture_output=True, text=True)


def figure(run, name):
    assert run.returncode == 0, run.stdout + run.stderr
    output = run.stdout
    found = re.findall(rf"^{name} = (\d+)$", output, re.M)
    assert len(found) == 1, output
    return int(found[0])


def test_every_region_of_the_level_table(tmp_path):
    lines = [" ".join(f"{level:.6f}" for level in tap_levels())]
    lines += [f"{level:.6f} {code} {high} {low}" for level, code, high, low in region_cases()]
    run = run_bench(tmp_path, lines)
    assert figure(run, "failures") == 0, run.stdout
    assert figure(run, "cases") == 3 * 18


def test_a_wrong_expectation_is_caught(tmp_path):
    lines = [" ".join(f"{level:.6f}" for level in tap_levels()), "0.500000 9 0 0", "0.960000 15 0 1"]
    run = run_bench(tmp_path, lines)
    assert figure(run, "failures") == 2


def test_a_garbled_table_fails(tmp_path):
    run = run_bench(tmp_path, ["0.3 0.4 0.5"])
    assert run.returncode != 0 and "failures" not in run.stdout
