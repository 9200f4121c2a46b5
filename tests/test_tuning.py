import math

import numpy as np
import pytest

from igura import codes, measure, tuning
from igura.spice import Setup

TIMING = tuning.Search(code=0, flag_high=False, flag_low=True, taps=[16, 0], reset_cycles=4, integrate_cycles=4, settle_cycles=2)


# STEP TIME CONSTANT

def exponential(tau, rising=True, start=100e-12, stop=4.2e-9):
    time = np.linspace(0, stop, 8401)
    value = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return time, (0.2 + 0.3 * value) if rising else (0.2 - 0.3 * value)


@pytest.mark.parametrize("tau", [250e-12, 500e-12, 170e-12])
def test_step_tau_known_exponential(tau):
    time, value = exponential(tau)
    assert tuning.step_tau(time, value) == pytest.approx(tau, rel=0.005)


def test_step_tau_falling_step_is_positive():
    time, value = exponential(250e-12, rising=False)
    assert tuning.step_tau(time, value) == pytest.approx(250e-12, rel=0.005)


@pytest.mark.parametrize("tau", [170e-12, 250e-12])
def test_step_tau_from_20ps_steps_on_the_5ps_grid(tau):
    coarse, value = exponential(tau, stop=4.2e-9)
    coarse, value = coarse[::40], value[::40]
    fine = np.arange(0, 4.2e-9 + 1e-15, 5e-12)
    assert tuning.step_tau(fine, np.interp(fine, coarse, value)) == pytest.approx(tau, rel=0.003)


def test_step_tau_flat_or_broken_fails():
    time = np.linspace(0, 4.2e-9, 100)
    with pytest.raises(measure.MeasureError):
        tuning.step_tau(time, np.ones_like(time))
    _, value = exponential(250e-12)
    value[4000] = np.nan
    with pytest.raises(measure.MeasureError):
        tuning.step_tau(np.linspace(0, 4.2e-9, 8401), value)
    with pytest.raises(measure.MeasureError):
        tuning.step_tau(time[:10], np.zeros(10))


# WORST SIGNED ERROR

@pytest.mark.parametrize("values, worst", [
    ([9.0, -3.0, 2.0], 9.0), ([2.0, -3.0, 9.0], 9.0),
    ([-9.0, 3.0, 8.0], -9.0), ([8.0, 3.0, -9.0], -9.0),
    ([-1.5, 0.5], -1.5), ([0.5, -1.5], -1.5)])
def test_worst_signed_keeps_sign_in_any_order(values, worst):
    assert tuning.worst_signed(values) == worst


def test_worst_signed_needs_numbers():
    with pytest.raises(tuning.TuningError):
        tuning.worst_signed([])
    with pytest.raises(tuning.TuningError):
        tuning.worst_signed([1.0, math.nan])


# SEARCH OUTPUT AND THE LOGIC

GOOD = "tap = 16\ntap = 0\ntap = 8\ncode = 9\nflag_high = 0\nflag_low = 0\nreset_cycles = 4\nintegrate_cycles = 4\nsettle_cycles = 2\n"


def test_parse_search():
    search = tuning.parse_search(GOOD)
    assert (search.code, search.flagged, search.taps, search.integrate_cycles) == (9, False, [16, 0, 8], 4)


@pytest.mark.parametrize("text", [GOOD.replace("code = 9\n", ""), GOOD.replace("tap = 8", "tap = 21"),
                                  GOOD + "code = 3\n", "", GOOD.replace("tap = 16\ntap = 0\ntap = 8\n", "")])
def test_parse_search_rejects_missing_or_garbled(text):
    with pytest.raises(tuning.TuningError):
        tuning.parse_search(text)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return tuning.build_search(tmp_path_factory.mktemp("search"))


def tap_decisions(level):
    taps = [codes.FLAG_LOW, *codes.thresholds(), codes.FLAG_HIGH]
    return [int(level > tap) for tap in taps]


@pytest.mark.parametrize("level", [0.2, 0.32, 0.35, 0.48, 0.4896 + 1e-4, 0.5, 0.55, 0.6, 0.7, 0.93, 0.96, 1.1])
def test_logic_search_agrees_with_level_table(image, level):
    search = tuning.run_search(image, tap_decisions(level))
    code, flagged = codes.search(level)
    assert search.code == code
    assert (search.flag_high, search.flag_low) == (flagged and level > 0.5, flagged and level < 0.5)


def test_logic_timing(image):
    timing = tuning.search_timing(image)
    assert (timing.reset_cycles, timing.integrate_cycles, timing.settle_cycles) == (8, 4, 3)
    assert timing.flag_low and timing.taps == [16, 0]


def test_search_rejects_bad_decisions(image):
    with pytest.raises(tuning.TuningError):
        tuning.run_search(image, [1] * 16)
    with pytest.raises(tuning.TuningError):
        tuning.run_search(image, [1] * 16 + [2])


# REPLICA WAVEFORMS

def test_schedule_follows_the_logic():
    reset, integrate, windows = tuning.schedule(TIMING)
    assert reset[1] - reset[0] == pytest.approx(16e-9)
    assert integrate[0] - reset[1] == pytest.approx(4e-9)
    assert integrate[1] - integrate[0] == pytest.approx(16e-9)
    assert windows[16][0] == pytest.approx(integrate[1])
    assert windows[0][0] == pytest.approx(windows[16][1])
    assert windows[15][1] - windows[16][0] == pytest.approx(17 * 8e-9)


def comparator_waves(pattern, supply=1.2):
    _, _, windows = tuning.schedule(TIMING)
    time = np.arange(0, max(end for _, end in windows.values()) + 1e-9, 10e-12)
    output = np.zeros_like(time)
    for tap, (start, end) in windows.items():
        output[(time >= start + 1e-9) & (time < end)] = supply * pattern[tap]
    return {"time": time, "v(rc_cmp)": output, "v(vdd)": np.full_like(time, supply)}


def test_decisions_read_each_window():
    pattern = [1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0]
    assert tuning.decisions(comparator_waves(pattern), TIMING) == pattern
    flipped = [1 - bit for bit in pattern]
    assert tuning.decisions(comparator_waves(flipped), TIMING) == flipped


def test_decisions_need_the_comparator():
    waves = comparator_waves([0] * 17)
    del waves["v(rc_cmp)"]
    with pytest.raises(tuning.TuningError):
        tuning.decisions(waves, TIMING)


def held_waves(held, low=1.06, high=0.78):
    time = np.linspace(0, 200e-9, 2001)
    return {"time": time, "v(xtune.p)": np.full_like(time, held), "v(xtune.t0)": np.full_like(time, low),
            "v(xtune.t16)": np.full_like(time, high)}


def test_held_level_against_the_flag_taps():
    full_scale = (1.06 - 0.78) / (0.95 - 0.315)
    assert tuning.held_level(held_waves(1.06 - (0.5 - 0.315) * full_scale), TIMING) == pytest.approx(0.5)
    assert tuning.held_level(held_waves(0.78), TIMING) == pytest.approx(0.95)
    assert tuning.held_level(held_waves(1.06), TIMING) == pytest.approx(0.315)


def test_held_level_rejects_swapped_taps_and_missing_nodes():
    with pytest.raises(tuning.TuningError):
        tuning.held_level(held_waves(0.9, low=0.78, high=1.06), TIMING)
    waves = held_waves(0.9)
    del waves["v(xtune.p)"]
    with pytest.raises(tuning.TuningError):
        tuning.held_level(waves, TIMING)


# RESISTOR CASES

def test_scale_fit_inverts_the_level_model():
    model = lambda scale: 1 / (0.2 + 1.8 * scale)
    fit = tuning.scale_fit((1.0, model(1.0)), (0.8, model(0.8)))
    assert fit(model(0.6)) == pytest.approx(0.6)
    assert fit(model(1.7)) == pytest.approx(1.7)


def test_scale_fit_rejects_a_level_that_rises_with_resistance():
    with pytest.raises(tuning.TuningError):
        tuning.scale_fit((1.0, 0.5), (0.8, 0.45))
    with pytest.raises(tuning.TuningError):
        tuning.scale_fit((1.0, 0.5), (1.0, 0.6))


def test_cases_straddle_the_largest_steps_and_pass_both_ends():
    found = {name: (scale, flag) for name, scale, flag in tuning.cases(lambda level: 0.5 / level)}
    edges = codes.thresholds()
    assert 0.5 / found["step8_below"][0] < edges[8] < 0.5 / found["step8_above"][0]
    assert 0.5 / found["step9_below"][0] < edges[9] < 0.5 / found["step9_above"][0]
    assert 0.5 / found["beyond_high"][0] > codes.FLAG_HIGH and found["beyond_high"][1] == "high"
    assert 0.5 / found["beyond_low"][0] < codes.FLAG_LOW and found["beyond_low"][1] == "low"
    assert found["corner"] == (1.0, None)


# MISMATCH SAMPLES

@pytest.mark.parametrize("text, seed", [("", None), ("3", 3), ("10004", 10004)])
def test_sample_seed(text, seed):
    assert tuning.sample_seed({"SIGNOFF_SEED": text}) == seed


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_SEED": "x"}, {"SIGNOFF_SEED": "0"}, {"SIGNOFF_SEED": "-2"},
                                         {"SIGNOFF_SEED": " 3"}, {"SIGNOFF_SEED": "3.0"}, {"SIGNOFF_SEED": "1e3"}])
def test_sample_seed_missing_or_garbled_fails(environment):
    with pytest.raises(tuning.TuningError):
        tuning.sample_seed(environment)


PLAIN = ".lib /pdk/models/cornerMOSlv.lib mos_tt\n.lib /pdk/models/cornerRES.lib res_typ\n.option seed=1\n"
DRAWN = ".lib /pdk/models/cornerMOSlv.lib mos_tt_mismatch\n.lib /pdk/models/cornerRES.lib res_typ_mismatch\n.option seed=7\n"


def test_mismatch_sections_only_with_a_seed():
    tuning.check_mismatch(PLAIN, None)
    tuning.check_mismatch(DRAWN, 7)
    with pytest.raises(tuning.TuningError):
        tuning.check_mismatch(PLAIN, 7)
    with pytest.raises(tuning.TuningError):
        tuning.check_mismatch(DRAWN, None)


def test_sample_cases_are_the_corner_the_largest_steps_and_the_flags():
    found = tuning.cases(lambda level: 0.5 / level)
    chosen = tuning.sample_cases(found)
    assert [name for name, _, _ in chosen] == ["corner", "step8_below", "step8_above", "step9_below", "step9_above",
                                               "beyond_high", "beyond_low"]
    assert all(case in found for case in chosen)
    assert tuning.sample_cases(list(reversed(found))) == chosen


def test_sample_cases_need_every_case():
    found = tuning.cases(lambda level: 0.5 / level)
    for drop in ("corner", "step9_above", "beyond_low"):
        with pytest.raises(tuning.TuningError):
            tuning.sample_cases([case for case in found if case[0] != drop])


@pytest.mark.parametrize("seed, header", [(None, DRAWN), ("x", DRAWN), ("4", PLAIN), ("", None)])
def test_bench_stops_before_simulating_on_a_bad_seed_or_header(tmp_path, monkeypatch, seed, header):
    environment = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_DIR": tmp_path,
                   "SIGNOFF_VDD": "2.5", "SIGNOFF_VDD_CMOS": "1.2", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "0"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    if header is not None:
        (tmp_path / "header.spice").write_text(header)
    monkeypatch.setattr(tuning, "build_search", lambda folder: pytest.fail("the bench went on to simulate"))
    with pytest.raises(tuning.TuningError):
        tuning.main()


def bent_replica(bend, calls):
    """Held level against scale with a top end that bends down, as the comparator's pair makes it."""
    def replica(scale):
        calls.append(scale)
        linear = 0.5 / scale
        return [1] * 17, linear - bend * max(0.0, linear - 0.8) ** 2
    return replica


def test_flag_case_is_stepped_past_its_level():
    calls = []
    replica = bent_replica(1.5, calls)
    fit = tuning.scale_fit((1.0, replica(1.0)[1]), (0.8, replica(0.8)[1]))
    start = fit(0.97)
    assert replica(start)[1] < 0.97 - tuning.FLAG_TOLERANCE
    calls.clear()
    scale, _, level = tuning.place_flag_case(replica, start, (0.8, 0.625), 0.97, "high")
    assert level >= 0.97 - tuning.FLAG_TOLERANCE and scale < start
    assert calls[0] == start and calls[-1] == scale and 2 <= len(calls) <= 1 + tuning.FLAG_STEPS


def test_flag_case_on_its_level_takes_one_run():
    calls = []
    replica = bent_replica(0.0, calls)
    scale, _, level = tuning.place_flag_case(replica, 0.5 / 0.97, (0.8, 0.625), 0.97, "high")
    assert calls == [scale] and level == pytest.approx(0.97)
    calls.clear()
    scale, _, level = tuning.place_flag_case(replica, 0.5 / 0.30, (1.0, 0.5), 0.30, "low")
    assert calls == [scale] and level == pytest.approx(0.30)


def test_flag_case_that_cannot_reach_its_level_fails():
    stuck = lambda scale: ([1] * 17, min(0.94, 0.5 / scale))
    with pytest.raises(tuning.TuningError):
        tuning.place_flag_case(stuck, 0.5 / 0.97, (0.8, 0.625), 0.97, "high")
    with pytest.raises(tuning.TuningError):
        tuning.place_flag_case(lambda scale: ([0] * 17, max(0.36, 0.5 / scale)), 0.5 / 0.30, (1.0, 0.5), 0.30, "low")


def test_sheet_scales_the_corner_value():
    setup = Setup("h", "n", "f", 2.375, 1.14, "slow", "wcs", "wcs", 100.0)
    assert tuning.sheet_line(setup, 1.0) == []
    assert tuning.sheet_line(setup, 1.5) == [".param rsh_rppd = 429"]
    with pytest.raises(tuning.TuningError):
        tuning.sheet_line(setup, 0.0)


def test_tau_target_is_the_cells_own():
    assert tuning.tau_target() == pytest.approx(450e-12)


# DECKS

def test_decks_keep_their_output_grid_with_longer_steps():
    setup = Setup("h", "n", "f", 2.5, 1.2, "tt", "typ", "typ", 25.0)
    replica = tuning.replica_deck(setup, TIMING)
    assert f"tran 10p {tuning.schedule(TIMING)[2][15][1]:.6e} 0 2e-10 uic" in replica
    assert "tran 5p 4.2e-09 0 2e-11" in tuning.filter_deck(setup, 8, 0.0)
