import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_lms_vote_matches_single_clock_vote(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH, so the LMS vote bench cannot run")
    binary = tmp_path / "lms_vote_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "lms_vote_tb", "-o", str(binary),
                            str(ROOT / "rtl" / "igura_pkg.sv"), str(ROOT / "rtl" / "lms_vote.sv"),
                            str(ROOT / "tests" / "rtl" / "lms_vote_tb.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "FAIL" not in output, output
    assert "lms_vote_tb: 0 failures" in output, output
    assert "\nPASS\n" in output, output
