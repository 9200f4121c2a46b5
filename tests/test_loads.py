import numpy as np
import pytest

from igura import loads
from igura.spice import SpiceError

STEP = 0.5e-12
EDGE = 40e-12


def _source(capacitance, swing, rises, falls, stop, steady=0.0):
    """Time and source current of a capacitor driven by ramps of EDGE, with a steady current on top."""
    time = np.arange(0, stop, STEP)
    volts = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        volts += swing * np.clip((time - rise) / EDGE, 0, 1) - swing * np.clip((time - fall) / EDGE, 0, 1)
    return time, -capacitance * np.gradient(volts, time) + steady


def test_known_capacitor():
    rises, falls = [1e-9, 3e-9], [2e-9, 4e-9]
    time, current = _source(4e-15, 1.2, rises, falls, 5e-9)
    assert loads.charge_capacitance(time, current, rises, falls, 0.9e-9, 1.2) == pytest.approx(4e-15, rel=0.02)


def test_steady_current_cancels():
    # 1 uA over 0.9 ns is 0.9 fC, close to a quarter of the 4.8 fC that the edges move
    rises, falls = [1e-9, 3e-9], [2e-9, 4e-9]
    time, current = _source(4e-15, 1.2, rises, falls, 5e-9, steady=1e-6)
    assert loads.charge_capacitance(time, current, rises, falls, 0.9e-9, 1.2) == pytest.approx(4e-15, rel=0.02)


def test_swing_scales_the_answer():
    rises, falls = [1e-9], [2e-9]
    time, current = _source(10e-15, 0.6, rises, falls, 3e-9)
    assert loads.charge_capacitance(time, current, rises, falls, 0.9e-9, 0.6) == pytest.approx(10e-15, rel=0.02)
    assert loads.charge_capacitance(time, current, rises, falls, 0.9e-9, 1.2) == pytest.approx(5e-15, rel=0.02)


def test_swapped_edges_or_sign_fail():
    rises, falls = [1e-9, 3e-9], [2e-9, 4e-9]
    time, current = _source(4e-15, 1.2, rises, falls, 5e-9)
    with pytest.raises(SpiceError):
        loads.charge_capacitance(time, current, falls, rises, 0.9e-9, 1.2)
    with pytest.raises(SpiceError):
        loads.charge_capacitance(time, -current, rises, falls, 0.9e-9, 1.2)


def test_garbled_input_fails():
    rises, falls = [1e-9], [2e-9]
    time, current = _source(4e-15, 1.2, rises, falls, 3e-9)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(SpiceError):
        loads.charge_capacitance(time, broken, rises, falls, 0.9e-9, 1.2)
    with pytest.raises(SpiceError):
        loads.charge_capacitance(time, current[:-5], rises, falls, 0.9e-9, 1.2)
    with pytest.raises(SpiceError):
        loads.charge_capacitance(time, current, rises, falls, 1.5e-9, 1.2)
    with pytest.raises(SpiceError):
        loads.charge_capacitance(time, current, [], falls, 0.9e-9, 1.2)
    with pytest.raises(SpiceError):
        loads.charge_capacitance(time, current, rises, falls, 0.9e-9, 0)


def test_missing_waves_fail(tmp_path):
    from igura import spice
    with pytest.raises(SpiceError):
        spice.read_waves(tmp_path / "waves.txt", list(loads.PINS.values()))
    (tmp_path / "waves.txt").write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(SpiceError):
        spice.read_waves(tmp_path / "waves.txt", list(loads.PINS.values()))
