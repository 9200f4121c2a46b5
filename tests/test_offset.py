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
        waves[f"i(vq_{name}p)-i(vq_{name}n)"] = 1e-4 * u
    first, second = offset.split(waves, [(0, 1e-6), (1e-6, 2e-6)])
    assert second["dac_om"][0] == pytest.approx(-0.5e-4)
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
    # the search keeps the highest code whose threshold lies below the quiet summer output, and op, beyond the
    # range, keeps code 0
    assert found == {"ep": (25, False), "em": (35, False), "op": (0, True), "om": (31, False), "er": (45, False)}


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


def failing_runs(monkeypatch):
    """Every ngspice run fails; the decks it was given, in order."""
    decks = []

    def broken(folder):
        decks.append((folder / "deck.sp").read_text())
        raise offset.SpiceError(f"ngspice failed in {folder.name}")

    monkeypatch.setattr(offset, "run_ngspice", broken)
    return decks


def test_every_attempt_runs_and_the_last_failure_fails(tmp_path, monkeypatch):
    decks = failing_runs(monkeypatch)
    report = {}
    with pytest.raises(offset.SpiceError):
        offset.simulate(setup_at(tmp_path), "untrimmed", offset.probe_settings(), report)
    assert len(decks) == len(offset.ATTEMPTS) == len(report["failed_attempts"])
    assert " uic\n" in decks[0] and all(" uic\n" not in text for text in decks[1:])


# CLOCKED CONFIRMATION

START = 4e-6              # first hold, after the sweeps
FIRST = START - 2 * offset.PERIOD + offset.decks.UI / 2


def clocked(holds, stop, flip=(), shift=0.001, gain=3.0, memory=0.004):
    """Waves of a clocked run in which every sampler decides by the sign of its hold, except those in `flip`.

    The master reads gain * (input - shift) plus a memory of the last decision; outputs follow one period late.
    """
    time = np.arange(START - 1e-9, stop + 2 * offset.PERIOD, 1e-12)
    waves = {"time": time, "v(ckp)-v(ckn)": 0.3 * np.sin(2 * np.pi * (time - FIRST) / offset.PERIOD),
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
    return offset.confirm_plan(inputs, START)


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


def test_hold_inputs_either_side_of_each_predicted_threshold():
    predicted = {"ep": 0.001, "em": -0.002, "op": 0.0, "om": 0.003, "er": -0.001}
    inputs = offset.hold_inputs(predicted, 0.1)
    assert inputs["ep"] == pytest.approx((-0.03, 0.05))
    assert inputs["em"] == pytest.approx((-0.06, 0.02))
    assert inputs["om"] == pytest.approx((-0.01, 0.07))
    with pytest.raises(OffsetError):
        offset.hold_inputs(predicted, -0.1)
    with pytest.raises(OffsetError):
        offset.hold_inputs({"ep": 0.001}, 0.1)


def test_decisions_known_answer():
    holds, _, _, stop = plan_of()
    found = offset.decisions(clocked(holds, stop), holds)
    assert len(found) == len(holds) * (offset.HOLD_PERIODS - 1)
    assert offset.wrong(found) == 0
    assert [summer for name, _, _, _, summer in found if name == "om"][0] == pytest.approx(0.0015 - 0.004 + 0.0003)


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


def test_holds_deck_holds_the_muxes_and_the_odd_latch(tmp_path):
    trims = {name: 20 + index for index, name in enumerate(offset.SAMPLERS)}
    inputs = {name: (-0.1 - index / 100, 0.1 + index / 100) for index, name in enumerate(offset.SAMPLERS)}
    settings = [(trims, offset.MID, 0.2), (trims, offset.H1_CODE, 0.6)]
    tail = offset.HoldsTail(trims, inputs)
    text = offset.deck(setup_at(tmp_path), settings, ramp=True, tail=tail)
    lines = text.split("\n")
    assert any(line.startswith("Xm_e sep sen smp smn odp odn ckp ckn evp evn sf0 sf1 ") for line in lines)
    assert any(line.startswith("Xm_o sop son sqp sqn evp evn ckn ckp odp odn sf0 sf1 ") for line in lines)
    assert any(line.startswith("Xrt odp odn ckp ckn orp orn ") for line in lines)
    assert not any(line.startswith(("Clsep", "Clsop", "Vckps")) for line in lines)
    assert ".option method=gear reltol=1e-4 rshunt=1e9 klu" in lines
    # the codes of the holds follow the two sweeps: trims as found, h1 back at 32
    assert "Btrop1 trop1 0 V = v(ramp)*pwl(v(sel), 0, 1.2, 1, 1.2, 2, 1.2)" in lines
    assert "Bh15 h15 0 V = v(ramp)*pwl(v(sel), 0, 1.2, 1, 1.2, 2, 1.2)" in lines
    assert "Bh11 h11 0 V = v(ramp)*pwl(v(sel), 0, 0, 1, 1.2, 2, 0)" in lines
    _, inject, windows, stop, plan = offset.layout(settings, offset.SWITCH, 0.0, tail, False)
    holds = plan["holds"]
    assert holds[0][2] > windows[-1][1] + offset.MOVE + offset.SETTLE
    assert dict(inject)[holds[0][2] + offset.EDGE] == pytest.approx(-0.1)
    assert stop == pytest.approx(holds[-1][3] + offset.PERIOD)
    # every even sampling edge falls half a bit after a level change
    edges = offset.decision_edges(plan["first"], False, 40)[True]
    for _, _, begin, end in holds:
        inside = [edge for edge in edges if begin <= edge < end]
        assert len(inside) == offset.HOLD_PERIODS
        assert inside[0] - begin == pytest.approx(offset.decks.UI / 2)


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


# LATCH OFFSETS THROUGH THE DECISIONS

def test_dac_gain_known_slope_in_either_order():
    u = np.linspace(-0.5, 0.5, 41)
    records, found = [], []
    for current in (-1e-4, 0.0, 1e-4):
        summer = 0.09 * u - 0.004
        record = {"u": u, "summer": summer}
        setting = {}
        for index, name in enumerate(offset.SAMPLERS):
            gain = 200.0 + 20 * index          # volts per ampere
            level = gain * current + 0.001 * index
            setting[name] = level
            record[name] = latch(summer, level - 0.004)
            record[f"dac_{name}"] = np.full_like(u, current)
        records.append(record)
        found.append(setting)
    gains = offset.dac_gain(records, found)
    assert gains["ep"] == pytest.approx(200.0) and gains["er"] == pytest.approx(280.0)
    assert offset.dac_gain(records[::-1], found[::-1]) == pytest.approx(gains)


def test_dac_gain_rejects_a_reversed_or_still_current():
    u = np.linspace(-0.5, 0.5, 41)
    records = [{"u": u, "summer": 0.09 * u, **{f"dac_{name}": np.full_like(u, current) for name in offset.SAMPLERS}}
               for current in (-1e-4, 1e-4)]
    rising = [{name: 0.02 * sign for name in offset.SAMPLERS} for sign in (-1, 1)]
    with pytest.raises(OffsetError):
        offset.dac_gain(records, rising[::-1])
    for record in records:
        record["dac_op"] = np.zeros_like(u)
    with pytest.raises(OffsetError):
        offset.dac_gain(records, rising)
    records[0]["dac_op"] = np.full_like(u, np.nan)
    with pytest.raises(OffsetError):
        offset.dac_gain(records, rising)


def search_waves(plan, nulls, servo=5.0, flip=(), quiet=()):
    """Waves of the search: each slicer's loop steps toward its null current, decided by its held slave output.

    Slicers in `flip` step against their decision, and those in `quiet` give a slave output too small to read.
    """
    time = np.arange(plan["off"] - 1e-9, plan["stop"] + 1e-12, 0.5e-12)
    waves = {"time": time}
    for name in offset.SAMPLERS:
        loop, output = np.full_like(time, servo), np.full_like(time, 0.3)
        level = servo
        for edge, size in zip(plan["edges"][name in offset.EVEN], plan["steps"]):
            decided = 1.0 if level < nulls[name] else -1.0
            output[time >= edge + offset.HOLD_AFTER[1]] = (0.01 if name in quiet else 0.3) * decided
            begin, end = edge + offset.STEP_AFTER[0], edge + offset.STEP_AFTER[1]
            moved = size * decided * (-1 if name in flip else 1)
            inside = (time >= begin) & (time < end)
            loop[inside] = level + moved * (time[inside] - begin) / (end - begin)
            loop[time >= end] = level + moved
            level += moved
        waves[f"v(sv_{name})"] = loop
        waves[f"v(hd_{name})"] = output
    return waves


NULLS = {"ep": 12.3, "em": -20.0, "op": 5.0, "om": 40.1, "er": -31.7}


def latch_plan():
    return offset.LatchTail(48).plan(5e-6, False)


def test_search_through_decisions_ends_at_each_null():
    plan = latch_plan()
    read = offset.search_through_decisions(search_waves(plan, NULLS), plan)
    last = plan["steps"][-1]
    for name, null in NULLS.items():
        assert read[name]["servo_ua"] == pytest.approx(5.0)
        assert abs(read[name]["decided_ua"] - null) <= last
    assert read["ep"]["decisions"][:3] == [1, -1, -1]
    assert read["em"]["decisions"][:2] == [-1, 1]


@pytest.mark.parametrize("trouble", [{"flip": ("op",)}, {"quiet": ("er",)}, {"nulls": {**NULLS, "om": 110.0}},
                                     {"nulls": {**NULLS, "ep": -110.0}}])
def test_search_through_decisions_rejects_a_swapped_step_a_quiet_slave_or_a_railed_search(trouble):
    plan = latch_plan()
    with pytest.raises(OffsetError):
        offset.search_through_decisions(search_waves(plan, trouble.pop("nulls", NULLS), **trouble), plan)


def test_search_through_decisions_rejects_missing_or_short_waves():
    plan = latch_plan()
    waves = search_waves(plan, NULLS)
    del waves["v(hd_em)"]
    with pytest.raises(OffsetError):
        offset.search_through_decisions(waves, plan)
    waves = search_waves(plan, NULLS)
    short = waves["time"] < plan["stop"] - 100e-12
    with pytest.raises(OffsetError):
        offset.search_through_decisions({key: value[short] for key, value in waves.items()}, plan)


def test_latch_offsets_known_answer_and_sign():
    gains = {name: 230.0 for name in offset.SAMPLERS}         # volts per ampere, 0.23 mV/uA
    gains["om"] = 460.0
    untrimmed = {name: 0.010 for name in offset.SAMPLERS}
    read = {name: {"servo_ua": -10.0 / 0.23, "decided_ua": -10.0 / 0.23 - 8.0} for name in offset.SAMPLERS}
    read["om"] = {"servo_ua": -10.0 / 0.46, "decided_ua": -10.0 / 0.46 + 4.0}
    offsets, disagreement = offset.latch_offsets(read, gains, untrimmed)
    # the decisions needed more current than the gain stage, so they see the threshold lower
    assert offsets["ep"] == pytest.approx(0.00184)
    assert offsets["om"] == pytest.approx(-0.00184)
    assert all(abs(value) < 1e-9 for value in disagreement.values())


def test_latch_offsets_reject_a_servo_off_its_threshold_or_a_missing_slicer():
    gains = {name: 230.0 for name in offset.SAMPLERS}
    untrimmed = {name: 0.010 for name in offset.SAMPLERS}
    read = {name: {"servo_ua": -10.0 / 0.23, "decided_ua": 0.0} for name in offset.SAMPLERS}
    read["er"] = {"servo_ua": -12.0 / 0.23, "decided_ua": 0.0}
    with pytest.raises(OffsetError):
        offset.latch_offsets(read, gains, untrimmed)
    del read["er"]
    with pytest.raises(OffsetError):
        offset.latch_offsets(read, gains, untrimmed)


def test_latch_deck_servo_and_steps_follow_the_clock(tmp_path):
    tail = offset.LatchTail(48)
    text = offset.deck(setup_at(tmp_path), offset.probe_settings(), ramp=True, tail=tail)
    lines = text.split("\n")
    assert "Bin_om th_qp th_qn I = 0.5e-6*v(sv_om)" in lines
    assert any(line.startswith("Bsv_op 0 sv_op I = v(servo)*0.07*(v(xs_op.ap)-v(xs_op.an)) + v(stepo)*tanh(v(hd_op)/0.01)")
               for line in lines)
    assert "Bhd_op 0 hd_op I = v(tracko)*0.5*(v(sop)-v(son)-v(hd_op))" in lines
    assert "Vq_erp th_rp dq_erp 0" in lines and any(line.startswith("Xt_er trer0 ") and " dq_erp dq_ern " in line for line in lines)
    _, _, windows, stop, plan = offset.layout(offset.probe_settings(), offset.SWITCH, 0.0, tail, False)
    assert plan["off"] - windows[-1][1] == pytest.approx(offset.SWITCH + offset.MOVE + offset.SERVO_TIME)
    assert plan["steps"] == pytest.approx([48.0, 24.0, 12.0, 6.0, 3.0, 1.5])
    # the tail keeps the last sweep's codes, so no DAC moves before the servo
    assert "Btrep5 trep5 0 V = v(ramp)*pwl(v(sel), 0, 0, 1, 1.2, 2, 1.2, 3, 1.2)" in lines
    assert "Btrep4 trep4 0 V = v(ramp)*pwl(v(sel), 0, 1.2, 1, 0, 2, 1.2, 3, 1.2)" in lines
    even, odd = plan["edges"][True], plan["edges"][False]
    assert even[0] == pytest.approx(plan["first"]) and odd[0] == pytest.approx(plan["first"] + offset.decks.UI)
    # the search uses every second decision of its phase, holds it once settled, then steps ahead of the next
    for edges in (even, odd):
        assert np.diff(edges) == pytest.approx(2 * offset.PERIOD)
        assert all(edge + offset.HOLD_AFTER[1] + offset.STEP_EDGE <= edge + offset.STEP_AFTER[0] for edge in edges)
        assert all(edge + offset.STEP_AFTER[1] + offset.STEP_EDGE < following - 40e-12
                   for edge, following in zip(edges, edges[1:]))
    assert stop == pytest.approx(odd[-1] + offset.STEP_AFTER[1] + offset.STEP_EDGE)
    flipped = offset.layout(offset.probe_settings(), offset.SWITCH, 0.0, tail, True)[4]
    assert flipped["edges"][True][0] == pytest.approx(flipped["first"] + offset.decks.UI)
    assert any(line.startswith("Xclk ck8n ck8p ckp ckn ") for line in
               offset.deck(setup_at(tmp_path), offset.probe_settings(), flipped=True, tail=tail).split("\n"))


def test_a_run_with_a_tail_only_ramps_up(tmp_path, monkeypatch):
    decks = failing_runs(monkeypatch)
    report = {}
    with pytest.raises(offset.SpiceError):
        offset.simulate(setup_at(tmp_path), "untrimmed", offset.probe_settings(), report, offset.LatchTail(48))
    assert len(decks) == len(offset.TAIL_ATTEMPTS) == len(report["failed_attempts"])
    assert all(" uic\n" in text for text in decks)
    assert "method=trap" in decks[-1] and all("method=gear" in text for text in decks[:-1])
    assert any("Xclk ck8n ck8p " in text for text in decks) and any("Xclk ck8p ck8n " in text for text in decks)
