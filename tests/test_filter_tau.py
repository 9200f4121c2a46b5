import subprocess
import sys
from pathlib import Path

import pytest

from igura import filter_tau

ROOT = Path(__file__).resolve().parent.parent
CELL = ".subckt tail_filter dp dn\n.param tau_tail = 450p\n.param rfilt = 640      $ XRp\n.ends\n"


def log(value):
    return f"tau_ps_0000 = 3.000000e+02\ntau_ps_1000 = {value}\ntau_ps_1111 = 6.000000e+02\n"


def test_known_answer():
    assert filter_tau.error_pct(log("4.635000e+02"), CELL) == pytest.approx(3.0)
    assert filter_tau.error_pct(log("4.410000e+02"), CELL) == pytest.approx(-2.0)


def test_factor_of_two_is_seen():
    assert filter_tau.error_pct(log("9.000000e+02"), CELL) == pytest.approx(100.0)
    assert filter_tau.error_pct(log("2.250000e+02"), CELL) == pytest.approx(-50.0)


def test_target_read_with_its_suffix():
    assert filter_tau.target_seconds(CELL.replace("450p", "0.45n")) == pytest.approx(450e-12)
    assert filter_tau.target_seconds(CELL.replace("450p", "4.5e-10")) == pytest.approx(450e-12)


def test_target_from_the_project_cell():
    assert filter_tau.target_seconds(filter_tau.CELL.read_text()) == pytest.approx(450e-12)


@pytest.mark.parametrize("text", ["", log("nan"), log("-4.5e+02"), log("4.5e+02") + "tau_ps_1000 = 4.6e+02\n",
                                  "tau_ps_0000 = 3e+02\n"])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        filter_tau.error_pct(text, CELL)


@pytest.mark.parametrize("cell", ["", CELL.replace("tau_tail", "tau_other"), CELL.replace("450p", "{cnom*640}"),
                                  CELL + ".param tau_tail = 500p\n"])
def test_garbled_cell_fails(cell):
    with pytest.raises(ValueError):
        filter_tau.error_pct(log("4.5e+02"), cell)


def test_missing_run_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "igura.filter_tau"], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "tau_1000_error_pct" not in done.stdout


def test_prints_the_figure(tmp_path):
    (tmp_path / "run.log").write_text(log("4.590000e+02"))
    done = subprocess.run([sys.executable, "-m", "igura.filter_tau"], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True, check=True, cwd=ROOT)
    assert done.stdout.strip() == "tau_1000_error_pct = 2.000"
