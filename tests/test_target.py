import numpy as np
import pytest

from igura import model
from igura.target import stretched, tail_fit

DT = 0.5e-12


def tap_record(tau, height=-0.02, zero=100, delay=40):
    time = np.arange(4000) * DT
    start = (zero + delay) * DT
    return np.where(time >= start, height * np.exp(-(time - start) / tau), 0.0)


def test_identity_at_one():
    record = tap_record(250e-12)
    assert np.allclose(stretched(record, 100, DT, 1.0), record)


def test_stretch_doubles_the_decay_and_halves_the_height():
    record = tap_record(250e-12)
    found = stretched(record, 100, DT, 2.0)
    onset = 140
    assert found[onset] == pytest.approx(-0.01, rel=1e-3)
    later = onset + 1000
    assert found[later] / found[onset] == pytest.approx(np.exp(-1000 * DT / 500e-12), rel=1e-3)


def test_shrink_is_not_the_stretch():
    record = tap_record(250e-12)
    longer, shorter = stretched(record, 100, DT, 1.5), stretched(record, 100, DT, 1 / 1.5)
    assert abs(longer[140]) < abs(record[140]) < abs(shorter[140])
    assert longer[1140] / longer[140] > shorter[1140] / shorter[140]


def test_onset_ahead_of_the_pulse_is_untouched():
    record = tap_record(250e-12)
    found = stretched(record, 100, DT, 2.0)
    assert np.all(found[:140] == 0.0)


@pytest.mark.parametrize("factor", [0.0, -1.0, float("nan")])
def test_bad_factor_fails(factor):
    with pytest.raises(ValueError):
        stretched(tap_record(250e-12), 100, DT, factor)


def test_silent_record_fails():
    with pytest.raises(ValueError):
        stretched(np.zeros(1000), 100, DT, 1.2)


def front_with_tail(tau, height=0.004, sign=1.0):
    front = model.Front.example()
    step = front.step
    k = (np.arange(len(front.pulse)) - front.peak) / step
    pulse = np.where(k >= 2.5, sign * height * np.exp(-(k - 3) * front.ui / tau), 0.0)
    pulse[front.peak] = 0.1
    return model.Front(ui=front.ui, dt=front.dt, pulse=pulse, peak=front.peak, tap=front.tap, tap_zero=front.tap_zero,
                       gains=front.gains)


@pytest.mark.parametrize("tau", [300e-12, 450e-12, 700e-12])
def test_tail_fit_recovers_the_decay(tau):
    assert tail_fit(front_with_tail(tau)) == pytest.approx(tau, rel=1e-3)


def test_tail_fit_tells_a_longer_tail_from_a_shorter_one():
    assert tail_fit(front_with_tail(600e-12)) > tail_fit(front_with_tail(300e-12))


def test_tail_fit_fails_on_a_negative_or_rising_tail():
    with pytest.raises(ValueError):
        tail_fit(front_with_tail(450e-12, sign=-1.0))
    with pytest.raises(ValueError):
        tail_fit(front_with_tail(-450e-12))
