import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_prbs_checker_bench(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH, so the PRBS checker bench cannot run")
    binary = tmp_path / "prbs_checker_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(ROOT / "rtl" / "tree_sum.sv"),
                            str(ROOT / "rtl" / "prbs_checker.sv"), str(ROOT / "tests" / "rtl" / "prbs_checker_tb.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "FAIL" not in output, output
    assert "prbs_checker_tb: 0 failures" in output, output
    assert "\nPASS\n" in output, output
