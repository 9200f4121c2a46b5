"""Time constant of filter_tb at code 1000 against the cell's own tau_tail: python -m igura.filter_tau"""
import os
import re
import sys
from pathlib import Path

CELL = Path(__file__).resolve().parent.parent / "cells" / "tail_filter.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def target_seconds(cell_text):
    found = re.findall(r"(?im)^\.param\s+tau_tail\s*=\s*([0-9.]+(?:e[+-]?\d+)?)([fpnum]?)\s*(?:\$.*)?$", cell_text)
    if len(found) != 1:
        raise ValueError(f"expected one plain .param tau_tail in the cell, found {len(found)}")
    value, suffix = found[0]
    return float(value) * SCALE[suffix.lower()]


def measured_seconds(log_text):
    found = re.findall(r"(?im)^\s*tau_ps_1000\s*=\s*(\S+)\s*$", log_text)
    if len(found) != 1:
        raise ValueError(f"expected one tau_ps_1000 in the run's log, found {len(found)}")
    value = float(found[0])
    if not value > 0:
        raise ValueError(f"tau_ps_1000 is {value}, not a time constant")
    return value * 1e-12


def error_pct(log_text, cell_text):
    return (measured_seconds(log_text) / target_seconds(cell_text) - 1) * 100


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    error = error_pct((folder / "run.log").read_text(), CELL.read_text())
    print(f"tau_1000_error_pct = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as failure:
        sys.exit(f"filter_tau: {failure}")
