import shutil
import types

import numpy as np
import pytest

from igura import offset
from igura.offset import OffsetError


# THRESHOLD FROM A SWEEP

def latch(summer, at, gain=10.0):
    return np.tanh(gain * (summer - at) / 0.3) * 0.3


@pytest.mark.parametrize("at", [0.004, -0.0071, 0.0])
def test_threshold_known_crossing(at):
    summer = np.linspace(-0.03, 0.03, 23)
    assert offset.threshold(summer, latch(summer, at)) == pytest.approx(at, abs=2e-5)


def test_threshold_rejects_falling_crossing():
    summer = np.linspace(-0.03, 0.03, 23)
    with pytest.raises(OffsetError):
        offset.threshold(summer, -latch(summer, 0.004))


def test_threshold_rejects_no_crossing_and_two_crossings():
    summer = np.linspace(-0.03, 0.03, 23)
    with pytest.raises(OffsetError):
        offset.threshold(summer, latch(summer, 0.05))
    with pytest.raises(OffsetError):
        offset.threshold(summer, np.where(np.abs(summer) < 0.01, -1.0, 1.0))


def test_threshold_rejects_garbled_records():
    summer = np.linspace(-0.03, 0.03, 23)
    broken = latch(summer, 0.0)
    broken[3] = np.nan
    with pytest.raises(OffsetError):
        offset.threshold(summer, broken)
    with pytest.raises(OffsetError):
        offset.threshold(summer[:-1], latch(summer, 0.0))
    with pytest.raises(OffsetError):
        offset.threshold(summer[::-1], latch(summer, 0.0)[::-1])


def test_quiet_level_at_zero_injection():
    record = {"u": np.linspace(-0.5, 0.5, 11), "summer": 0.092 * np.linspace(-0.5, 0.5, 11) - 0.0063}
    assert offset.quiet(record) == pytest.approx(-0.0063)
    with pytest.raises(OffsetError):
        offset.quiet({"u": np.linspace(0.1, 0.5, 5), "summer": np.linspace(0, 0.04, 5)})


def test_thresholds_against_quiet():
    u = np.linspace(-0.5, 0.5, 41)
    summer = 0.09 * u - 0.005
    record = {"u": u, "summer": summer, "ep": latch(summer, 0.001), "em": latch(summer, -0.012),
              "er": latch(summer, 0.0), "op": latch(summer, 0.02), "om": latch(summer, -0.02)}
    found, = offset.thresholds([record])
    assert sorted(found) == sorted(offset.SAMPLERS)
    assert found["ep"] == pytest.approx(0.006, abs=3e-5)
    assert found["em"] == pytest.approx(-0.007, abs=3e-5)
    assert found["op"] == pytest.approx(0.025, abs=3e-5)
    assert found["om"] == pytest.approx(-0.015, abs=3e-5)


# DAC TRANSFER

def test_transfer_interpolates_and_extends():
    table = offset.transfer({16: -0.010, 32: 0.002, 48: 0.014})
    assert table[32] == pytest.approx(0.002)
    assert table[40] == pytest.approx(0.008)
    assert table[0] == pytest.approx(-0.022)
    assert table[63] == pytest.approx(0.02525)


def test_transfer_rejects_falling_threshold():
    with pytest.raises(OffsetError):
        offset.transfer({16: 0.010, 32: 0.002, 48: -0.006})


# RESIDUALS AND WORST

def test_residuals_at_h1_against_the_common_step():
    zero = {"ep": 0.001, "em": -0.002, "op": 0.0005, "om": 0.0, "er": -0.003}
    lifted = {"ep": 0.048, "em": -0.045, "op": 0.0465, "om": -0.044}
    at_zero, at_h1, step = offset.residuals(zero, lifted)
    assert step == pytest.approx(0.045)
    assert at_zero == zero
    assert at_h1["ep"] == pytest.approx(0.003)
    assert at_h1["em"] == pytest.approx(0.0, abs=1e-12)
    assert at_h1["op"] == pytest.approx(0.0015)
    assert at_h1["om"] == pytest.approx(0.001)


def test_residuals_reject_h1_the_wrong_way_and_missing_slicers():
    zero = {"ep": 0.0, "em": 0.0, "op": 0.0, "om": 0.0, "er": 0.0}
    with pytest.raises(OffsetError):
        offset.residuals(zero, {"ep": -0.045, "em": 0.045, "op": -0.045, "om": 0.045})
    with pytest.raises(OffsetError):
        offset.residuals({"ep": 0.0}, {"ep": 0.045, "em": -0.045, "op": 0.045, "om": -0.045})


@pytest.mark.parametrize("values", [[-0.005, 0.001, 0.004], [0.001, 0.004, -0.005], [0.004, -0.005, 0.001]])
def test_worst_takes_the_largest_magnitude_in_any_order(values):
    assert offset.worst(values) == -0.005


def test_worst_rejects_empty_and_nan():
    with pytest.raises(OffsetError):
        offset.worst([])
    with pytest.raises(OffsetError):
        offset.worst([0.001, float("nan")])


# SWEEP PLAN

def test_timeline_alternates_and_passes_zero():
    sel, inject, windows, stop = offset.timeline([0.5, 0.5, 0.2])
    assert len(windows) == 3
    assert stop == pytest.approx(windows[-1][1])
    levels = dict(inject)
    assert levels[windows[0][0]] == -0.5 and levels[windows[0][1]] == 0.5
    assert levels[windows[1][0]] == 0.5 and levels[windows[1][1]] == -0.5
    assert levels[windows[2][0]] == -0.2 and levels[windows[2][1]] == 0.2
    assert windows[0][1] - windows[0][0] == pytest.approx(offset.SWEEP_PER_VOLT)
    times, values = np.array([time for time, _ in sel]), np.array([value for _, value in sel])
    assert np.all(np.diff(times) > 0) and np.all(np.diff(values) >= 0)
    assert values[0] == 0 and values[-1] == 2
    first = np.nonzero(values > 0)[0][0] - 1
    assert times[first] == pytest.approx(windows[0][1])
    reached = np.nonzero(values == 1)[0][0]
    assert times[reached] - times[first] == pytest.approx(offset.SWITCH)
    assert np.all(np.diff([time for time, _ in inject]) > 0)


def test_split_orders_each_window_by_summer_output():
    time = np.linspace(0, 2e-6, 201)
    u = np.where(time < 1e-6, -0.5 + time / 1e-6, 0.5 - (time - 1e-6) / 1e-6)
    waves = {"time": time, "v(u)": u, "v(sump)-v(sumn)": 0.09 * u}
    for name in offset.SAMPLERS:
        waves[f"v(xs_{name}.ap)-v(xs_{name}.an)"] = u
    first, second = offset.split(waves, [(0, 1e-6), (1e-6, 2e-6)])
    assert np.all(np.diff(second["summer"]) >= 0)
    assert second["u"][0] == pytest.approx(-0.5)
    with pytest.raises(OffsetError):
        offset.split(waves, [(3e-6, 4e-6)])


# SEARCH IN ICARUS

def harness_output(lines, done=True):
    return "\n".join(lines + (["search done"] if done else [])) + "\n"


def test_parse_search_reads_every_slicer():
    text = harness_output([f"trim {index} {20 + index} 0" for index in range(4)] + ["trim 4 32 1"])
    found = offset.parse_search(text)
    assert found["ep"] == (20, False) and found["om"] == (23, False) and found["er"] == (32, True)


@pytest.mark.parametrize("text, code", [
    (harness_output([f"trim {index} 30 0" for index in range(4)]), 0),
    (harness_output([f"trim {index} 30 0" for index in range(5)], done=False), 0),
    (harness_output([f"trim {index} 30 0" for index in range(4)] + ["trim 4 thirty 0"]), 0),
    (harness_output([f"trim {index} 30 0" for index in range(4)] + ["trim 3 30 0"]), 0),
    (harness_output([f"trim {index} 30 0" for index in range(5)]), 1),
])
def test_parse_search_rejects_missing_garbled_or_failed(text, code):
    with pytest.raises(OffsetError):
        offset.parse_search(text, code)


def test_search_in_icarus_finds_known_codes(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH, so the trim search cannot run")
    lsb = 0.75e-3
    offsets = {"ep": 0.005, "em": -0.003, "op": 0.030, "om": 0.0001, "er": -0.010}
    tables = {name: value + (np.arange(64) - 32) * lsb for name, value in offsets.items()}
    found = offset.search(types.SimpleNamespace(folder=tmp_path), tables)
    # the search keeps the highest code whose threshold lies below the quiet summer output
    assert found == {"ep": (25, False), "em": (35, False), "op": (32, True), "om": (31, False), "er": (45, False)}


def test_summer_gain_is_the_least_slope():
    u = np.linspace(-0.8, 0.8, 33)
    records = [{"u": u, "summer": 0.092 * u + 0.01}, {"u": u, "summer": 0.088 * u - 0.02}]
    assert offset.summer_gain(records) == pytest.approx(0.088)
    assert offset.summer_gain(records[::-1]) == pytest.approx(0.088)
    with pytest.raises(OffsetError):
        offset.summer_gain([{"u": u, "summer": -0.09 * u}])


def test_timeline_from_another_operating_point():
    _, inject, windows, _ = offset.timeline([0.5, 0.5], first=-0.5)
    assert inject[0] == (0.0, -0.5)
    assert dict(inject)[windows[0][0]] == -0.5
    assert windows[0][0] == pytest.approx(offset.SETTLE)


# DECKS AND ATTEMPTS

def setup_at(folder):
    from igura.spice import Setup
    return Setup(folder / "header.spice", folder / "cells.spice", folder, 2.5, 1.2, "tt", "typ", "typ", 25.0)


def test_ramped_deck_starts_every_source_from_zero(tmp_path):
    text = offset.deck(setup_at(tmp_path), offset.probe_settings(), ramp=True)
    lines = text.split("\n")
    assert [line for line in lines if line.startswith("tran ")][0].endswith(" uic")
    for name in ("Vcc vcc", "Vdd vdd", "Vbias_en bias_en", "Vcal_zero cal_zero", "Vfcm fcm", "Vckps ckps", "Vckns ckns", "Vicm icm"):
        assert any(line.startswith(f"{name} 0 pwl(0 0 3e-10 ") for line in lines), name
    codes = [line for line in lines if line.startswith("Btr") or line.startswith("Bh1")]
    assert len(codes) == 36 and all(" V = v(ramp)*pwl(v(sel), " in line for line in codes)
    assert "Vramp ramp 0 pwl(0 0 3e-10 1)" in lines


def test_deck_from_an_operating_point_is_unchanged(tmp_path):
    text = offset.deck(setup_at(tmp_path), offset.probe_settings())
    assert "uic" not in text and "pwl(0 0 3e-10" not in text and "v(ramp)" not in text
    assert "Vcc vcc 0 {vdd}" in text and "Vckps ckps 0 1.3" in text and "Vckns ckns 0 1.6" in text
    flipped = offset.deck(setup_at(tmp_path), offset.probe_settings(), flipped=True)
    assert "Vckps ckps 0 1.6" in flipped and "Vckns ckns 0 1.3" in flipped


def test_every_attempt_runs_and_the_last_failure_fails(tmp_path, monkeypatch):
    decks = []

    def broken(folder):
        decks.append((folder / "deck.sp").read_text())
        raise offset.SpiceError(f"ngspice failed in {folder.name}")

    monkeypatch.setattr(offset, "run_ngspice", broken)
    report = {}
    with pytest.raises(offset.SpiceError):
        offset.simulate(setup_at(tmp_path), "untrimmed", offset.probe_settings(), report)
    assert len(decks) == len(offset.ATTEMPTS) == len(report["failed_attempts"])
    assert " uic\n" in decks[0] and all(" uic\n" not in text for text in decks[1:])


# CLOCKED CONFIRMATION

def clocked(holds, stop, flip=(), shift=0.001, gain=3.0, memory=0.004):
    """Waves of a clocked run in which every sampler decides by the sign of its hold, except those in `flip`.

    The master reads gain * (input - shift) plus a memory of the last decision; outputs follow one period late.
    """
    time = np.arange(0.0, stop + 2 * offset.PERIOD, 1e-12)
    waves = {"time": time, "v(ckp)-v(ckn)": 0.3 * np.sin(2 * np.pi * (time - offset.CLOCK_DELAY) / offset.PERIOD),
             "v(sump)-v(sumn)": np.zeros_like(time)}
    for name in offset.SAMPLERS:
        waves[f"v(xs_{name}.mp)-v(xs_{name}.mn)"] = np.full_like(time, 0.2)
    for key in ("v(evp)-v(evn)", "v(odp)-v(odn)", "v(serp)-v(sern)"):
        waves[key] = np.full_like(time, 0.3)
    for name, sign, begin, end in holds:
        positive, negative = offset.READ_AT[name].split()
        decided = -sign if name in flip else sign
        late = (time >= begin + offset.PERIOD) & (time < end + offset.PERIOD)
        waves[f"v({positive})-v({negative})"][late] = 0.3 * decided
        inside = (time >= begin) & (time < end)
        summer = LEVELS[name] + sign * offset.DELTA + SUMMER_ERROR
        waves[f"v(xs_{name}.mp)-v(xs_{name}.mn)"][inside] = gain * (summer - LEVELS[name] - shift) + memory * sign
        waves["v(sump)-v(sumn)"][inside] = summer
    return waves


LEVELS = {"ep": 0.001, "em": -0.002, "op": 0.0005, "om": 0.0015, "er": -0.003}
SUMMER_ERROR = 0.0003    # the held summer output misses its aim, and the shift must not move with it


def plan_of():
    inputs = {name: (-0.1 - index / 100, 0.1 + index / 100) for index, name in enumerate(offset.SAMPLERS)}
    return offset.confirm_plan(inputs)


def test_confirm_plan_holds_each_sampler_low_then_high_under_its_force():
    holds, force, inject, stop = plan_of()
    assert [(name, sign) for name, sign, *_ in holds] == [(name, sign) for name in offset.ORDER for sign in (-1, 1)]
    assert [value for _, value in force] == [1, 1, 2, 2, 0]
    assert stop == pytest.approx(holds[-1][3] + offset.PERIOD)
    levels = dict(inject)
    for name, sign, begin, end in holds:
        assert levels[begin + offset.EDGE] == (-0.1 - offset.SAMPLERS.index(name) / 100) * (sign < 0) + \
            (0.1 + offset.SAMPLERS.index(name) / 100) * (sign > 0)
        assert end - begin == pytest.approx(offset.HOLD_PERIODS * offset.PERIOD)
        switched = [time for time, _ in force[1::2] if time <= begin]
        wanted = offset.FORCE[name]
        assert [value for time, value in force if time <= begin + offset.EDGE][-1] == wanted
        assert not switched or begin - switched[-1] >= offset.FORCE_SETTLE - 1e-15


def test_confirm_inputs_from_a_linear_sweep():
    u = np.linspace(-0.2, 0.2, 41)
    record = {"u": u, "summer": 0.1 * u + 0.002}
    zero = {"ep": 0.001, "em": -0.002, "op": 0.0, "om": 0.003, "er": -0.001}
    inputs = offset.confirm_inputs(record, zero)
    assert inputs["ep"] == pytest.approx((0.01 - 0.04, 0.01 + 0.04))
    assert inputs["em"] == pytest.approx((-0.02 - 0.04, -0.02 + 0.04))
    with pytest.raises(OffsetError):
        offset.confirm_inputs({"u": u, "summer": 0.01 * u}, zero)


def test_decisions_known_answer_and_latch_shift():
    holds, _, _, stop = plan_of()
    found = offset.decisions(clocked(holds, stop), holds)
    assert len(found) == len(holds) * (offset.HOLD_PERIODS - 1)
    assert offset.wrong(found) == 0
    assert [summer for name, _, _, _, summer in found if name == "om"][0] == pytest.approx(0.0015 - 0.004 + 0.0003)
    shifts = offset.latch_offsets(offset.decisions(clocked(holds, stop, memory=0.0), holds), LEVELS)
    assert all(value == pytest.approx(0.001, abs=1e-9) for value in shifts.values())
    shifts = offset.latch_offsets(offset.decisions(clocked(holds, stop, shift=-0.0025, memory=0.0), holds), LEVELS)
    assert shifts["om"] == pytest.approx(-0.0025, abs=1e-9)
    # with a memory m beside a swing g delta, the shift reads (shift g delta + error m) / (g delta + m)
    assert offset.latch_offsets(found, LEVELS)["ep"] == pytest.approx((0.001 * 0.012 + 0.0003 * 0.004) / 0.016, abs=1e-9)


@pytest.mark.parametrize("flip", [("ep",), ("om",), ("er",), ("em", "op")])
def test_decisions_count_a_swapped_sign(flip):
    holds, _, _, stop = plan_of()
    found = offset.decisions(clocked(holds, stop, flip=flip), holds)
    assert offset.wrong(found) == len(flip) * 2 * (offset.HOLD_PERIODS - 1)


def test_decisions_reject_unreadable_missing_or_short():
    holds, _, _, stop = plan_of()
    waves = clocked(holds, stop)
    waves["v(odp)-v(odn)"] = waves["v(odp)-v(odn)"] * 0.1
    with pytest.raises(OffsetError):
        offset.decisions(waves, holds)
    waves = clocked(holds, stop)
    waves["v(evp)-v(evn)"][len(waves["time"]) // 2:] = np.nan
    with pytest.raises(OffsetError):
        offset.decisions(waves, holds)
    waves = clocked(holds, stop)
    del waves["v(serp)-v(sern)"]
    with pytest.raises(OffsetError):
        offset.decisions(waves, holds)
    waves = clocked(holds, stop)
    waves["v(ckp)-v(ckn)"][waves["time"] > holds[3][2]] = 0.3
    with pytest.raises(OffsetError):
        offset.decisions(waves, holds)


def test_latch_offsets_reject_a_reversed_master_or_one_side():
    holds, _, _, stop = plan_of()
    found = offset.decisions(clocked(holds, stop, gain=-3.0, memory=0.0), holds)
    with pytest.raises(OffsetError):
        offset.latch_offsets(found, LEVELS)
    found = offset.decisions(clocked(holds, stop), holds)
    with pytest.raises(OffsetError):
        offset.latch_offsets([entry for entry in found if entry[1] > 0], LEVELS)
    with pytest.raises(OffsetError):
        offset.latch_offsets(found, {name: value for name, value in LEVELS.items() if name != "er"})


def test_confirm_deck_holds_the_muxes_and_the_odd_latch(tmp_path):
    plan = plan_of()
    trims = {name: 20 + index for index, name in enumerate(offset.SAMPLERS)}
    text = offset.confirm_deck(setup_at(tmp_path), trims, plan)
    lines = text.split("\n")
    assert any(line.startswith("Xm_e sep sen smp smn odp odn ckp ckn evp evn sf0 sf1 ") for line in lines)
    assert any(line.startswith("Xm_o sop son sqp sqn evp evn ckn ckp odp odn sf0 sf1 ") for line in lines)
    assert any(line.startswith("Xrt odp odn ckp ckn orp orn ") for line in lines)
    assert not any(line.startswith("Clsep") or line.startswith("Clsop") for line in lines)
    assert "Vtrop0 trop0 0 pwl(0 0 3e-10 0)" in lines and "Vtrop1 trop1 0 pwl(0 0 3e-10 1.2)" in lines
    assert [line for line in lines if line.startswith("tran ")][0].endswith(" uic")


@pytest.mark.parametrize("seed, chosen", [(None, True), ("", True), ("1", True), ("4", True), ("5", False),
                                          ("20", False), ("10001", True), ("10005", False)])
def test_confirmed_samples(seed, chosen):
    assert offset.confirmed(seed) is chosen


@pytest.mark.parametrize("seed", ["0", "-3", "two", "1.5"])
def test_confirmed_rejects_a_garbled_seed(seed):
    with pytest.raises(OffsetError):
        offset.confirmed(seed)


def test_held_margin_and_a_missed_hold():
    holds, _, _, stop = plan_of()
    found = offset.decisions(clocked(holds, stop), holds)
    assert offset.held(found, LEVELS) == pytest.approx(offset.DELTA - SUMMER_ERROR)
    shifted = {name: value + 0.0025 for name, value in LEVELS.items()}
    with pytest.raises(OffsetError):
        offset.held(found, shifted)
    with pytest.raises(OffsetError):
        offset.held([], LEVELS)
    with pytest.raises(OffsetError):
        offset.held(found, {"ep": 0.001})
