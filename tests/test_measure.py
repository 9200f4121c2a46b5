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


def test_tap_delay_takes_a_few_missed_decisions():
    edges, bits, cross, signs = _tap_case(0.6 * UI)
    cross, signs = np.delete(cross, [3, 4]), np.delete(signs, [3, 4])
    assert measure.tap_delay(edges, bits, cross, signs, UI) == pytest.approx(0.6 * UI)


def test_tap_delay_takes_stray_crossings():
    edges, bits, cross, signs = _tap_case(0.6 * UI)
    stray = np.array([cross[5] + 0.1 * UI, cross[5] + 0.2 * UI])
    every, order = np.concatenate([cross, stray]), None
    directions = np.concatenate([signs, [-signs[5], signs[5]]])
    order = np.argsort(every)
    assert measure.tap_delay(edges, bits, every[order], directions[order], UI) == pytest.approx(0.6 * UI, abs=0.02 * UI)


def test_tap_delay_fails_when_a_third_of_the_decisions_are_missed():
    edges, bits, cross, signs = _tap_case(0.6 * UI)
    keep = np.arange(len(cross)) % 3 != 0
    with pytest.raises(measure.MeasureError):
        measure.tap_delay(edges, bits, cross[keep], signs[keep], UI)


def test_tap_delay_fails_on_a_wandering_delay():
    edges, bits, cross, signs = _tap_case(0.6 * UI)
    wander = np.linspace(0, 1.5 * UI, len(cross))
    with pytest.raises(measure.MeasureError):
        measure.tap_delay(edges, bits, cross + wander, signs, UI)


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


# CURSOR FIT

FIT_K = np.arange(-2, 31)
LANE_BITS = prbs.prbs7(244)
JUDGED = np.arange(32, 196)


def channel_cursors():
    cursors = np.zeros(len(FIT_K))
    cursors[:4] = [-0.004, 0.009, 0.105, 0.046]
    cursors[4:] = 0.011 * 0.86 ** np.arange(len(FIT_K) - 4)
    return cursors


def tap_cursors(code=20):
    tap = np.zeros(len(FIT_K))
    tap[FIT_K >= 1] = -0.018 * code / 63 * 0.85 ** np.arange(30)
    return tap


def summer(cursors, dc=0.0, bits=LANE_BITS, index=JUDGED):
    symbols = 2.0 * bits - 1
    return np.array([dc + sum(value * symbols[n - k] for k, value in zip(FIT_K, cursors)) for n in index])


def test_cursor_fit_recovers_a_known_convolution():
    cursors = channel_cursors() + tap_cursors()
    k, fitted, dc = measure.fit_cursors(summer(cursors, dc=3e-3), LANE_BITS, JUDGED)
    assert np.array_equal(k, FIT_K)
    assert fitted == pytest.approx(cursors, abs=1e-12)
    assert dc == pytest.approx(3e-3, abs=1e-12)


def test_cursor_fit_with_a_small_disturbance():
    # cursors past 30 that the fit leaves out, and 0.3 mV rms of noise
    cursors = channel_cursors() + tap_cursors()
    symbols = 2.0 * LANE_BITS - 1
    beyond = np.array([sum(0.4e-3 * 0.8 ** (k - 31) * symbols[n - k] for k in range(31, 40)) for n in JUDGED])
    noise = np.random.default_rng(7).normal(0, 0.3e-3, len(JUDGED))
    _, fitted, dc = measure.fit_cursors(summer(cursors) + beyond + noise, LANE_BITS, JUDGED)
    assert np.abs(fitted - cursors).max() < 0.15e-3
    assert abs(dc) < 0.3e-3


@pytest.mark.parametrize("scale, shift", [(-1, 2), (2, 1)])
def test_cursor_comparison_sees_a_reversed_or_doubled_tap(scale, shift):
    # the model keeps the true tap; the transistors have it reversed (cursors move by twice the tap) or doubled
    channel, tap = channel_cursors(), tap_cursors()
    _, fitted, _ = measure.fit_cursors(summer(channel + scale * tap), LANE_BITS, JUDGED)
    worst, at = measure.worst_cursor_difference(FIT_K, fitted, channel + tap)
    assert worst == pytest.approx(shift * abs(tap[FIT_K == 2][0]), rel=1e-6)
    assert at == 2
    _, fitted, _ = measure.fit_cursors(summer(channel + tap), LANE_BITS, JUDGED)
    assert measure.worst_cursor_difference(FIT_K, fitted, channel + tap)[0] < 1e-9


@pytest.mark.parametrize("where, other", [(3, 9), (9, 3)])
def test_worst_cursor_difference_takes_the_larger_either_way(where, other):
    fitted, expected = np.zeros(len(FIT_K)), np.zeros(len(FIT_K))
    fitted[FIT_K == where] = -2e-3
    fitted[FIT_K == other] = 1e-3
    # k = 0 and 1 are not compared
    fitted[FIT_K == 1] = 50e-3
    fitted[FIT_K == 0] = -50e-3
    assert measure.worst_cursor_difference(FIT_K, fitted, expected) == (pytest.approx(2e-3), where)
    assert measure.worst_cursor_difference(FIT_K, expected, fitted) == (pytest.approx(2e-3), where)


def test_cursor_fit_needs_more_samples_than_unknowns():
    few = JUDGED[:34]
    with pytest.raises(measure.MeasureError):
        measure.fit_cursors(summer(channel_cursors(), index=few), LANE_BITS, few)
    enough = JUDGED[:40]
    _, fitted, _ = measure.fit_cursors(summer(channel_cursors(), index=enough), LANE_BITS, enough)
    assert fitted == pytest.approx(channel_cursors(), abs=1e-9)


@pytest.mark.parametrize("bits", [np.ones(244, int), np.arange(244) % 2, (np.arange(244) // 4) % 2])
def test_cursor_fit_of_a_singular_pattern_fails(bits):
    with pytest.raises(measure.MeasureError):
        measure.fit_cursors(summer(channel_cursors(), bits=bits), bits, JUDGED)


def test_cursor_fit_rejects_missing_or_garbled_input():
    samples = summer(channel_cursors())
    garbled = samples.copy()
    garbled[10] = np.nan
    bad_bits = LANE_BITS.copy()
    bad_bits[50] = 2
    for arguments in [(garbled, LANE_BITS, JUDGED), (samples[:-1], LANE_BITS, JUDGED), (samples, bad_bits, JUDGED),
                      (samples, LANE_BITS, JUDGED + 0.5), (samples, LANE_BITS, JUDGED - 10),
                      (samples, LANE_BITS[:190], JUDGED), ([], LANE_BITS, []), (samples, LANE_BITS, ["a"] * len(JUDGED))]:
        with pytest.raises(measure.MeasureError):
            measure.fit_cursors(*arguments)
    with pytest.raises(measure.MeasureError):
        measure.worst_cursor_difference(FIT_K, samples[:len(FIT_K)], np.r_[np.nan, np.zeros(len(FIT_K) - 1)])
    with pytest.raises(measure.MeasureError):
        measure.worst_cursor_difference(FIT_K[:-1], np.zeros(len(FIT_K)), np.zeros(len(FIT_K)))
    with pytest.raises(measure.MeasureError):
        measure.worst_cursor_difference(FIT_K[FIT_K < 2], np.zeros(4), np.zeros(4))


def test_agreement_known_answer():
    # a model eye of 110 mV against 100 mV on transistors is 10% off
    assert measure.agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    assert measure.agreement_pct(90.0, 100.0) == pytest.approx(10.0)


@pytest.mark.parametrize("model_eye, transistor_eye, expected", [(100.0, 125.0, 20.0), (125.0, 100.0, 25.0)])
def test_agreement_is_in_percent_of_the_transistor_eye_in_either_order(model_eye, transistor_eye, expected):
    assert measure.agreement_pct(model_eye, transistor_eye) == pytest.approx(expected)


@pytest.mark.parametrize("model_eye, transistor_eye", [(211.0, -10.0), (211.0, 0.0), (0.0, 0.0)])
def test_agreement_fails_on_a_closed_or_zero_transistor_eye(model_eye, transistor_eye):
    with pytest.raises(measure.MeasureError):
        measure.agreement_pct(model_eye, transistor_eye)


def test_a_closed_model_eye_is_a_large_disagreement():
    # the same pair the other way round: the transistors' eye is open, so the figure exists and fails the row
    assert measure.agreement_pct(-10.0, 211.0) == pytest.approx(221.0 / 211.0 * 100)


@pytest.mark.parametrize("model_eye, transistor_eye", [(float("nan"), 100.0), (100.0, float("inf")), ("garbled", 100.0)])
def test_agreement_rejects_garbled_eyes(model_eye, transistor_eye):
    with pytest.raises((measure.MeasureError, ValueError)):
        measure.agreement_pct(model_eye, transistor_eye)
