import numpy as np
import pytest

from igura import thresholds
from igura.spice import SpiceError

KEYS = ["data.trim", "data.h1", "error.trim", "error.dlev"]


# CROSSING

def test_crossing_of_a_line():
    x = np.arange(-0.3, 0.3001, 0.004)
    assert thresholds.crossing(x, 0.8 * (x - 0.0231)) == pytest.approx(0.0231, abs=1e-9)


def test_crossing_between_grid_points_of_a_curve():
    x = np.arange(-0.3, 0.3001, 0.004)
    y = np.tanh(3 * (x + 0.1))
    assert thresholds.crossing(x, y) == pytest.approx(-0.1, abs=2e-4)


def test_falling_difference_is_a_swapped_input():
    x = np.linspace(-0.3, 0.3, 151)
    with pytest.raises(SpiceError):
        thresholds.crossing(x, -(x - 0.01))


def test_no_crossing_fails():
    x = np.linspace(-0.3, 0.3, 151)
    with pytest.raises(SpiceError):
        thresholds.crossing(x, x + 0.5)


def test_two_crossings_fail():
    x = np.linspace(-0.3, 0.3, 151)
    with pytest.raises(SpiceError):
        thresholds.crossing(x, x ** 2 - 0.01)


def test_not_a_number_fails():
    x = np.linspace(-0.3, 0.3, 151)
    y = x.copy()
    y[40] = np.nan
    with pytest.raises(SpiceError):
        thresholds.crossing(x, y)


# GAINS

def test_gains_known_answer():
    low = {"data.trim": -0.0231, "data.h1": -0.0926, "error.trim": -0.0231, "error.dlev": -0.186}
    high = {key: -value for key, value in low.items()}
    gains = thresholds.gains(low, high)
    assert gains["data.trim"] == pytest.approx(0.0462 / 63)
    assert gains["data.h1"] == pytest.approx(0.1852 / 63)
    assert gains["error.dlev"] == pytest.approx(0.372 / 63)


def test_gains_reject_a_falling_threshold():
    low = {key: -0.02 for key in KEYS}
    high = {key: 0.02 for key in KEYS}
    high["error.dlev"], low["error.dlev"] = -0.1, 0.1
    with pytest.raises(SpiceError):
        thresholds.gains(low, high)


def test_gains_need_every_sampler():
    low = {key: -0.02 for key in KEYS}
    high = {key: 0.02 for key in KEYS[:3]}
    with pytest.raises(SpiceError):
        thresholds.gains(low, high)


# OUTPUT FILES

def write_sweep(path, offsets, slope=0.8):
    x = np.arange(-0.3, 0.3001, 0.004)
    columns = []
    for offset in offsets:
        columns += [x, slope * (x - offset)]
    np.savetxt(path, np.column_stack(columns))


def test_thresholds_from_a_written_sweep(tmp_path):
    write_sweep(tmp_path / "code0.txt", [-0.023, -0.092, -0.0231, -0.185])
    found = thresholds.thresholds(tmp_path / "code0.txt")
    assert list(found) == KEYS
    assert found["data.h1"] == pytest.approx(-0.092, abs=1e-9)
    assert found["error.dlev"] == pytest.approx(-0.185, abs=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceError):
        thresholds.thresholds(tmp_path / "code63.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "code0.txt").write_text("-0.3 0.1 -0.3 0.2\nnot a number\n")
    with pytest.raises(SpiceError):
        thresholds.thresholds(tmp_path / "code0.txt")


def test_short_file_fails(tmp_path):
    write_sweep(tmp_path / "code0.txt", [0.0, 0.0, 0.0])
    with pytest.raises(SpiceError):
        thresholds.thresholds(tmp_path / "code0.txt")


# DECK

def test_deck_connects_each_dac_as_the_lane_does(tmp_path):
    setup = type("Setup", (), {"header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp", "corner": "tt"})()
    text = thresholds.deck(setup)
    assert "vary vary vary vary vary vary s1p s1n vbn vdd 0 trim_dac m=4" in text
    assert "vary vary vary vary vary vary s3p s3n vbn vdd 0 trim_dac m=8" in text
    assert "0 0 0 0 0 mid s0p s0n vbn vdd 0 trim_dac m=4" in text
    assert text.count("wrdata") == 2


def test_thresholds_from_a_falling_sweep(tmp_path):
    x = np.arange(0.24, -0.2401, -0.004)
    np.savetxt(tmp_path / "code63.txt", np.column_stack([x, 0.8 * (x - 0.185)] * 4))
    found = thresholds.thresholds(tmp_path / "code63.txt")
    assert found["error.dlev"] == pytest.approx(0.185, abs=1e-9)
