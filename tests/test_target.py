import numpy as np
import pytest

from igura.target import stretched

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
