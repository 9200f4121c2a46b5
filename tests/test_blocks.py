import re

import numpy as np
import pytest

from igura import blocks, decks
from igura.decks import CLOCK_EDGE, LEAD, ROOT, UI
from igura.spice import Setup, SpiceError

DT = 0.5e-12
TIME = np.arange(0, LEAD + blocks.PULSE_BITS * UI, DT)


def square(edge_times, delay=0.0):
    """A +-0.3 V clock of 20 ps edges whose rising crossings fall at edge_times + delay, low before the first."""
    wave = np.full(len(TIME), -0.3)
    for rising in edge_times + delay:
        wave += 0.3 * (1 + np.tanh((TIME - rising) / 6e-12)) - 0.3 * (1 + np.tanh((TIME - rising - UI) / 6e-12))
    return wave


def differential(waves, name, values, common=2.0):
    waves[f"v({name}p)"] = common + values / 2
    waves[f"v({name}n)"] = common - values / 2


# SUMMER PULSE

START = LEAD + blocks.PULSE_AT * UI
PEAK_OFFSET = 1896e-12            # on the grid
BENCH_DELAY = 19.5e-12            # bench clock rising crossings
BUFFER_DELAY = 21.7e-12


def cursor_shape(time):
    """A main cursor of 100 mV, a 30 mV post-cursor lobe and a 12 mV pre-cursor, all positive."""
    peak = START + PEAK_OFFSET
    return (0.100 * np.exp(-((time - peak) / 30e-12) ** 2) + 0.030 * np.exp(-((time - peak - UI) / 30e-12) ** 2)
            + 0.012 * np.exp(-((time - peak + UI) / 30e-12) ** 2))


def pulse_runs():
    # the start-up drift is the same in both runs and must cancel
    drift = 0.008 * np.exp(-TIME / 1.5e-9) + 0.002
    edges = np.arange(decks.FRONT_CLOCK_START + BENCH_DELAY, TIME[-1], 2 * UI)
    runs = []
    for sign in (1, -1):
        waves = {"time": TIME.copy()}
        differential(waves, "sum", drift + sign * cursor_shape(TIME))
        differential(waves, "ck8", square(edges), 1.9)
        differential(waves, "ck", square(edges, BUFFER_DELAY), 1.5)
        runs.append(waves)
    return runs


def test_summer_pulse_known_peak_and_scale():
    pulse = blocks.pulse_from_runs(*pulse_runs())
    step = int(round(UI / DT))
    assert pulse.dt == pytest.approx(DT)
    assert pulse.peak == 2 * step
    assert pulse.peak_offset == pytest.approx(PEAK_OFFSET, abs=DT / 10)
    assert pulse.response[pulse.peak] == pytest.approx(cursor_shape(START + PEAK_OFFSET), rel=1e-9)
    assert 0.100 < pulse.response[pulse.peak] < 0.101
    expected = cursor_shape(START + PEAK_OFFSET + np.arange(-2, 25) * UI)
    assert pulse.response[pulse.peak + step * np.arange(-2, 25)] == pytest.approx(expected, abs=1e-9)


def test_summer_pulse_clock_lands_on_the_peak():
    pulse = blocks.pulse_from_runs(*pulse_runs())
    assert pulse.buffer_delay == pytest.approx(BUFFER_DELAY, abs=0.05e-12)
    buffered = pulse.clock_delay + CLOCK_EDGE / 2 + pulse.buffer_delay
    apart = (buffered - LEAD - pulse.peak_offset) % (2 * UI)
    assert min(apart, 2 * UI - apart) < 0.05e-12


def test_summer_pulse_swapped_runs_fail():
    one, zero = pulse_runs()
    with pytest.raises(SpiceError, match="swapped"):
        blocks.pulse_from_runs(zero, one)


@pytest.mark.parametrize("garble", ["missing", "shifted", "short", "nan", "uneven"])
def test_summer_pulse_garbled_runs_fail(garble):
    one, zero = pulse_runs()
    if garble == "missing":
        del zero["v(sumn)"]
    elif garble == "shifted":
        zero["time"] = zero["time"] + UI
    elif garble == "short":
        zero = {name: values[:-10] for name, values in zero.items()}
    elif garble == "nan":
        one["v(sump)"][5000] = np.nan
    else:
        one["time"] = one["time"] * (1 + 0.1 * (one["time"] > 3e-9))
    with pytest.raises(SpiceError):
        blocks.pulse_from_runs(one, zero)


def test_summer_pulse_uneven_grid_in_both_runs_fails():
    one, zero = pulse_runs()
    uneven = TIME + 0.2 * DT * np.sin(np.arange(len(TIME)))
    one["time"], zero["time"] = uneven, uneven.copy()
    with pytest.raises(SpiceError, match="uniform"):
        blocks.pulse_from_runs(one, zero)


def test_summer_pulse_one_run_missing_a_clock_fails():
    one, zero = pulse_runs()
    del one["v(ck8p)"]
    with pytest.raises(SpiceError):
        blocks.pulse_from_runs(one, zero)


# TAP PULSE

RISE = 3.5312e-9                  # rising crossing of dfp-dfn in the launched run
DELAY = 41.3e-12


def tap_shape(time):
    """-50 mV at the summer through a 250 ps filter, starting 12 ps after the decided data rises."""
    since = time - RISE - 12e-12
    charge = np.where(since > 0, 1 - np.exp(-np.clip(since, 0, UI) / 250e-12), 0.0)
    return -0.2 * charge * np.where(since > UI, np.exp(-np.clip(since - UI, 0, None) / 250e-12), 1.0)


def decided(launched, length=UI):
    """Decided data at the filter: from near zero at power-up (one falling crossing) to -0.3 V, and in the
    launched run one bit of 0.6 V, 15 ps edges, whose rising crossing is at RISE."""
    wave = 0.01 - 0.31 * np.clip(TIME / 0.4e-9, 0, 1)
    if launched:
        wave += 0.6 * np.clip((TIME - RISE) / 15e-12 + 0.5, 0, 1) - 0.6 * np.clip((TIME - RISE - length) / 15e-12 + 0.5, 0, 1)
    return wave


def tap_runs(length=UI):
    drift = -0.006 * np.exp(-TIME / 2e-9)
    launched, idle = {"time": TIME.copy()}, {"time": TIME.copy()}
    differential(launched, "sum", drift + tap_shape(TIME))
    differential(idle, "sum", drift)
    differential(launched, "df", decided(True, length), 2.35)
    differential(idle, "df", decided(False), 2.35)
    return launched, idle


def test_tap_known_zero_sign_and_scale():
    tap = blocks.tap_from_runs(8, *tap_runs(), DELAY)
    step = int(round(UI / DT))
    assert tap.rc == 8
    assert tap.zero == 2 * step
    start = RISE - DELAY - 2 * UI
    assert tap.zero * DT + start == pytest.approx(RISE - DELAY, abs=DT / 2)
    instants = RISE - DELAY + np.arange(0, 30) * UI
    measured = np.interp(instants, start + DT * np.arange(len(tap.response)), tap.response)
    assert measured == pytest.approx(tap_shape(instants), abs=2e-4)
    assert tap.response.min() == pytest.approx(tap_shape(TIME).min(), abs=1e-9)


def test_tap_zero_follows_the_measured_crossing():
    first = blocks.tap_from_runs(8, *tap_runs(), DELAY)
    later = blocks.tap_from_runs(8, *tap_runs(), DELAY + UI)
    step = int(round(UI / DT))
    assert np.argmin(later.response) - later.zero == np.argmin(first.response) - first.zero + step


def test_tap_swapped_runs_fail():
    launched, idle = tap_runs()
    with pytest.raises(SpiceError):
        blocks.tap_from_runs(8, idle, launched, DELAY)


@pytest.mark.parametrize("garble", ["missing", "shifted", "short", "nan", "idle_high", "two_bits", "delay_ps", "delay_negative"])
def test_tap_garbled_runs_fail(garble):
    launched, idle = tap_runs(2 * UI if garble == "two_bits" else UI)
    delay = {"delay_ps": 41.3, "delay_negative": -DELAY}.get(garble, DELAY)
    if garble == "missing":
        del launched["v(dfn)"]
    elif garble == "shifted":
        idle["time"] = idle["time"] + UI
    elif garble == "short":
        idle = {name: values[:-10] for name, values in idle.items()}
    elif garble == "nan":
        idle["v(sumn)"][7000] = np.nan
    elif garble == "idle_high":
        idle["v(dfp)"], idle["v(dfn)"] = idle["v(dfn)"], idle["v(dfp)"]
    with pytest.raises(SpiceError):
        blocks.tap_from_runs(8, launched, idle, delay)


# FEEDBACK MUX TIMING

def test_even_input_straddles_a_delayed_clock_edge():
    pulse = blocks.Pulse(DT, np.zeros(10), 2, PEAK_OFFSET, 37.1e-12, BUFFER_DELAY)
    rise = blocks.even_rise(pulse)
    delayed = pulse.clock_delay + CLOCK_EDGE / 2 + pulse.buffer_delay + blocks.COPY_DELAY
    apart = (rise + UI / 2 - delayed) % (2 * UI)
    assert min(apart, 2 * UI - apart) < 1e-15
    assert blocks.TAP_LAUNCH <= rise + UI / 2 < blocks.TAP_LAUNCH + 2 * UI


@pytest.mark.parametrize("late", [0.0, 9e-12, -13e-12])
def test_select_margin(late):
    rise = 3.4e-9
    waves = {"time": TIME}
    differential(waves, "ckd", square(np.arange(1.0e-9, TIME[-1], 2 * UI) - 1.0e-9 + rise + UI / 2 + late - 2 * UI * 20), 1.5)
    assert blocks.select_margin(waves, rise) == pytest.approx(UI / 2 - abs(late), abs=0.05e-12)


def test_select_margin_inverted_clock_fails():
    rise = 3.4e-9
    waves = {"time": TIME}
    differential(waves, "ckd", -square(np.arange(rise + UI / 2 - 2 * UI * 20, TIME[-1], 2 * UI)), 1.5)
    with pytest.raises(SpiceError):
        blocks.select_margin(waves, rise)


# FRONT DECKS

def front(mux, filter_pulse=None):
    setup = Setup(ROOT / "header.spice", ROOT / "cells.spice", ROOT / "build", 2.5, 1.2, "tt", "typ", "typ", 27)
    level = {node: 1.0 for node in decks.LEVEL_NODES + decks.PAD_NODES}
    return decks.front_deck(setup, level, None, 63, filter_pulse, 0.0, 5e-9, mux=mux, probes=blocks.TAP_PROBES)


def test_front_deck_mux_as_in_the_lane():
    lane = (ROOT / "lane" / "lane.cir").read_text()
    line = re.search(r"^Xdfb .*$", lane, re.M).group(0)
    assert line in front(True, 3.5e-9).split("\n")
    assert "Vdfp" not in front(True, 3.5e-9)
    latch = (ROOT / "cells" / "cml_latch.spice").read_text()
    load = re.search(r"^XRp vcc qp gnd (rppd .*)$", latch, re.M).group(1).replace("units", "10")
    assert load == decks.LATCH_LOAD
    # the selection latch of sel_mux is a default cml_latch, ten units
    assert re.search(r"^Xl .* cml_latch$", (ROOT / "cells" / "sel_mux.spice").read_text(), re.M)


def steps(deck, name):
    numbers = re.search(rf"^{name} \S+ 0 I = pwl\(time, (.*)\)$", deck, re.M).group(1).split(", ")
    return np.array(numbers, dtype=float).reshape(-1, 2)


def test_front_deck_even_input_high_for_one_clock_period():
    rise = 3.5e-9
    launched, idle = front(True, rise), front(True)
    even_n = steps(launched, "Bl_evn")
    high = even_n[even_n[:, 1] > decks.LATCH_CURRENT / 2, 0]
    assert high[0] == pytest.approx(rise + decks.LATCH_EDGE / 2, abs=1e-15)
    assert high[1] == pytest.approx(rise + 2 * UI - decks.LATCH_EDGE / 2, abs=1e-15)
    assert steps(launched, "Bl_evp")[:, 1] + even_n[:, 1] == pytest.approx(
        np.r_[0.0, np.full(len(even_n) - 1, decks.LATCH_CURRENT)])
    # idle: even and odd inputs low throughout
    for deck in (launched, idle):
        assert list(steps(deck, "Bl_odp")[1:, 1]) == [decks.LATCH_CURRENT] * 2
    assert list(steps(idle, "Bl_evp")[1:, 1]) == [decks.LATCH_CURRENT] * 2
    assert list(steps(idle, "Bl_evn")[:, 1]) == [0.0] * 3


def test_front_deck_bench_source_takes_no_pulse():
    assert "Rdfp dfs dfp 50" in front(False)
    assert "Xdfb" not in front(False)
    with pytest.raises(SpiceError):
        front(False, 3.5e-9)
