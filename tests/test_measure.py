import numpy as np
import pytest

from igura import measure, prbs

UI = prbs.UI


# PRBS AND TRANSMITTER

def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    runs = np.diff(np.nonzero(np.diff(np.r_[-1, bits[:127], -1]))[0])
    assert runs.max() == 7


def test_prbs7_known_start():
    assert list(prbs.prbs7(14, 0x7F)) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_bad_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(10, 0)


def test_pwl_edges_centred_on_boundary():
    points = prbs.pwl([0, 1, 1, 0], 0.4, -0.4, 25e-12, start=1e-9)
    assert points[0] == (0.0, -0.4)
    assert points[1] == pytest.approx((1e-9 + UI - 12.5e-12, -0.4))
    assert points[2] == pytest.approx((1e-9 + UI + 12.5e-12, 0.4))
    assert points[3] == pytest.approx((1e-9 + 3 * UI - 12.5e-12, 0.4))
    assert points[4] == pytest.approx((1e-9 + 3 * UI + 12.5e-12, -0.4))


def test_pwl_rejects_edge_longer_than_bit():
    with pytest.raises(ValueError):
        prbs.pwl([0, 1], 1, 0, 70e-12)


# CROSSINGS AND SAMPLING

def _sine(period=100e-12, amplitude=0.3, delay=0.0, count=4001):
    times = np.linspace(0, 1e-9, count)
    return times, amplitude * np.sin(2 * np.pi * (times - delay) / period)


def test_crossings_of_a_sine():
    times, values = _sine(delay=10e-12)
    up = measure.crossings(times, values, 0, 1)
    down = measure.crossings(times, values, 0, -1)
    assert up[0] == pytest.approx(10e-12, abs=0.1e-12)
    assert down[0] == pytest.approx(60e-12, abs=0.1e-12)
    assert np.diff(up) == pytest.approx(100e-12, abs=0.1e-12)


def test_crossing_directions_not_swapped():
    times, values = _sine(delay=10e-12)
    at, signs = measure.crossing_directions(times, values)
    assert signs[0] == 1 and signs[1] == -1
    assert at[1] - at[0] == pytest.approx(50e-12, abs=0.1e-12)


def test_sample_and_bits():
    times, values = _sine()
    assert measure.sample(times, values, [25e-12])[0] == pytest.approx(0.3, rel=1e-3)
    assert list(measure.bits_at(times, values, [25e-12, 75e-12])) == [1, 0]


@pytest.mark.parametrize("times, values", [
    ([0, 1], [0]), ([0, 0, 1], [1, 2, 3]), ([0, 1, 2], [0, np.nan, 1]), ([], []),
])
def test_garbled_waveform_fails(times, values):
    with pytest.raises(measure.MeasureError):
        measure.crossings(times, values)


def test_sample_outside_fails():
    times, values = _sine()
    with pytest.raises(measure.MeasureError):
        measure.sample(times, values, [2e-9])


# ALIGNMENT

def test_align_finds_offset_and_errors():
    sent = prbs.prbs7(300)
    received = sent[37:37 + 127].copy()
    received[[5, 90]] ^= 1
    assert measure.align(received, sent) == (37, 2)


def test_align_rejects_bad_bits():
    with pytest.raises(measure.MeasureError):
        measure.align([0, 2, 1], [0, 1, 1, 0])
    with pytest.raises(measure.MeasureError):
        measure.align([], [0, 1])


# SPLIT EYE

def _eye_case(h0, h1, closed_after_one, closed_after_zero):
    bits = prbs.prbs7(127)
    previous = np.r_[bits[-1], bits[:-1]]
    levels = h0 * (2 * bits - 1) + h1 * (2 * previous - 1)
    levels[np.nonzero((previous == 1) & (bits == 1))[0][3]] -= closed_after_one
    levels[np.nonzero((previous == 0) & (bits == 0))[0][5]] += closed_after_zero
    return levels, bits, previous


def test_split_eye_known_answer():
    # h1 shifts both levels of each eye alike, so each eye is 2 h0 less its own closure
    levels, bits, previous = _eye_case(0.1, 0.04, 0.02, 0.0)
    assert measure.split_eye(levels, bits, previous) == pytest.approx(0.18)


@pytest.mark.parametrize("after_one, after_zero", [(0.02, 0.05), (0.05, 0.02)])
def test_split_eye_takes_the_worse_either_way(after_one, after_zero):
    levels, bits, previous = _eye_case(0.1, 0.04, after_one, after_zero)
    assert measure.split_eye(levels, bits, previous) == pytest.approx(0.15)


def test_split_eye_is_not_the_plain_eye():
    levels, bits, previous = _eye_case(0.1, 0.04, 0.0, 0.0)
    plain = levels[bits == 1].min() - levels[bits == 0].max()
    assert plain == pytest.approx(0.12)
    assert measure.split_eye(levels, bits, previous) == pytest.approx(0.2)


def test_split_eye_needs_both_classes():
    with pytest.raises(measure.MeasureError):
        measure.split_eye([0.1, 0.2], [1, 1], [0, 0])
    with pytest.raises(measure.MeasureError):
        measure.split_eye([0.1], [1, 0], [0, 0])


# TAP DELAY

def _tap_case(delay):
    bits = prbs.prbs7(60)
    edges = 1e-9 + np.arange(60) * UI
    change = np.nonzero(np.diff(bits))[0] + 1
    cross = edges[change] + delay
    signs = np.where(bits[change] > bits[change - 1], 1, -1)
    return edges, bits, cross, signs


@pytest.mark.parametrize("delay", [0.7 * UI, 1.4 * UI])
def test_tap_delay_known(delay):
    edges, bits, cross, signs = _tap_case(delay)
    assert measure.tap_delay(edges, bits, cross, signs, UI) == pytest.approx(delay)


def test_tap_delay_rejects_inverted_feedback():
    edges, bits, cross, signs = _tap_case(0.7 * UI)
    with pytest.raises(measure.MeasureError):
        measure.tap_delay(edges, bits, cross, -signs, UI)


# ENERGY

def test_energy_per_bit():
    assert measure.energy_per_bit([("vcc", 0.15), ("vdd", 0.01)], 16e9) == pytest.approx(10e-12)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit([("vcc", float("nan"))], 16e9)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit([("vcc", -0.1)], 16e9)


# BRANCH PLACE

def test_place_finds_branch_and_negative_start():
    sent = prbs.prbs7(334)
    assert measure.place(sent[30::8][:36], sent) == (30, 0)
    early = np.r_[1 - sent[7], sent[7::8][:35]]
    assert measure.place(early, sent) == (-1, 0)


def test_place_counts_errors_and_prefers_fewer():
    sent = prbs.prbs7(334)
    stream = sent[12::8][:36].copy()
    stream[[3, 20]] ^= 1
    assert measure.place(stream, sent) == (12, 2)


def test_place_rejects_garbled():
    sent = prbs.prbs7(100)
    with pytest.raises(measure.MeasureError):
        measure.place([0, 3, 1], sent)
    with pytest.raises(measure.MeasureError):
        measure.place(np.zeros(40, dtype=int), sent)


# EYE WIDTH

def jittered_nrz(bits, ui, shift, edge=4e-12, dt=0.25e-12):
    """NRZ at +-1 whose transitions are moved alternately early and late by `shift`."""
    times = np.arange(0, (len(bits) + 1) * ui, dt)
    values = np.full(times.shape, 2.0 * bits[0] - 1)
    moved = 0
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        centre = index * ui + (shift if moved % 2 else -shift)
        moved += 1
        level_before, level_after = 2.0 * bits[index - 1] - 1, 2.0 * bits[index] - 1
        ramp = np.clip((times - centre) / edge + 0.5, 0, 1)
        after = times >= centre - edge / 2
        values[after] = (level_before + (level_after - level_before) * ramp)[after]
    return times, values


def eye_inputs(shift):
    ui = 62.5e-12
    bits = prbs.prbs7(127)
    times, values = jittered_nrz(bits, ui, shift)
    index = np.arange(8, 120)
    edges = (index + 0.5) * ui
    return times, values, edges, bits[index], bits[index - 1], ui


def test_eye_width_is_a_ui_less_twice_the_shift():
    for shift in (5e-12, 10e-12):
        times, values, edges, current, previous, ui = eye_inputs(shift)
        assert measure.eye_width(times, values, edges, current, previous, ui) == pytest.approx(ui - 2 * shift, abs=1.5e-12)


def test_eye_width_of_a_closed_eye_is_zero():
    times, values, edges, current, previous, ui = eye_inputs(5e-12)
    assert measure.eye_width(times, -values, edges, current, previous, ui) == 0.0


def test_eye_width_rejects_instants_off_the_waveform_and_garbled_input():
    times, values, edges, current, previous, ui = eye_inputs(5e-12)
    with pytest.raises(measure.MeasureError):
        measure.eye_width(times, values, edges + 60 * ui, current, previous, ui)
    garbled = values.copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.eye_width(times, garbled, edges, current, previous, ui)
    with pytest.raises(measure.MeasureError):
        measure.eye_width(times, values, edges, current[:-1], previous, ui)
