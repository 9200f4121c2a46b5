import dataclasses

import numpy as np
import pytest

from igura import model, wake
from igura.spice import read_waves, run_ngspice
from igura.codes import SAMPLERS, Codes

CASES = __import__("pathlib").Path(__file__).parent / "cases"
RTL = __import__("pathlib").Path(__file__).parent.parent / "rtl"


# SETTLING TIME

def _exponential(tau, final=1.0, start=0.0):
    time = np.linspace(-10e-9, 400e-9, 41001)
    since = np.clip(time - start, 0, None)
    return time, final * (1 - np.exp(-since / tau))


def test_settle_time_of_a_known_exponential():
    time, values = _exponential(10e-9)
    # 1% of the final value is reached after tau * ln(100)
    assert wake.settle_time(time, values, 0.0, 0.01, 1.0) == pytest.approx(10e-9 * np.log(100), rel=1e-3)
    time, values = _exponential(20e-9)
    assert wake.settle_time(time, values, 0.0, 0.01, 1.0) == pytest.approx(20e-9 * np.log(100), rel=1e-3)


def test_settle_time_from_either_side_and_from_the_edge():
    time, values = _exponential(10e-9, final=-2.0, start=30e-9)
    assert wake.settle_time(time, values, 30e-9, 0.02, -2.0) == pytest.approx(10e-9 * np.log(100), rel=1e-3)
    falling = 2.0 - values
    assert wake.settle_time(time, falling, 30e-9, 0.02, 4.0) == pytest.approx(10e-9 * np.log(100), rel=1e-3)


def test_settle_time_with_the_wrong_sign_of_final_fails():
    time, values = _exponential(10e-9)
    with pytest.raises(wake.WakeError):
        wake.settle_time(time, values, 0.0, 0.01, -1.0)


def test_settle_time_takes_the_last_exit_of_a_ringing_trace():
    time = np.linspace(0, 200e-9, 20001)
    values = 1 + 0.5 * np.exp(-time / 20e-9) * np.cos(2 * np.pi * time / 10e-9)
    found = wake.settle_time(time, values, 0.0, 0.01, 1.0)
    outside = time[np.abs(values - 1) > 0.01]
    assert found == pytest.approx(outside[-1], abs=2 * (time[1] - time[0]))
    assert found > 20e-9 * np.log(50) - 10e-9


def test_settle_time_final_value_from_the_end_of_the_trace():
    time, values = _exponential(10e-9, final=3.0)
    assert wake.settle_time(time, values, 0.0, 0.03) == pytest.approx(10e-9 * np.log(100), rel=2e-3)


def test_unsettled_or_garbled_traces_fail():
    time, values = _exponential(200e-9)
    with pytest.raises(wake.WakeError):
        wake.settle_time(time, values, 0.0, 0.01, 1.0)
    time, values = _exponential(10e-9)
    broken = values.copy()
    broken[500] = np.nan
    with pytest.raises(wake.WakeError):
        wake.settle_time(time, broken, 0.0, 0.01, 1.0)
    with pytest.raises(wake.WakeError):
        wake.settle_time(time[::-1], values, 0.0, 0.01, 1.0)
    with pytest.raises(wake.WakeError):
        wake.settle_time(time, values[:-1], 0.0, 0.01, 1.0)
    with pytest.raises(wake.WakeError):
        wake.settle_time(time, values, 1e-6, 0.01, 1.0)


def test_worst_in_both_orders():
    settles = {"xctle": 3e-9, "xsum": 7e-9, "xdfb": 5e-9}
    assert wake.worst(settles) == ("xsum", 7e-9)
    assert wake.worst(dict(reversed(list(settles.items())))) == ("xsum", 7e-9)
    with pytest.raises(wake.WakeError):
        wake.worst({})


# RTL

def test_rtl_constants_of_the_logic():
    assert wake.read_rtl() == (75, 2)


def _rtl():
    return (RTL / "igura_logic.sv").read_text(), (RTL / "bit_sync.sv").read_text()


def test_rtl_constants_follow_the_source():
    logic, sync = _rtl()
    assert wake.rtl_constants(logic.replace("bias_settle <= 16'd75;", "bias_settle <= 16'd120;"), sync) == (120, 2)
    deeper = (CASES / "bit_sync_three.sv").read_text()
    assert wake.rtl_constants(logic, deeper) == (75, 3)


def test_rtl_parser_fails_on_a_broken_copy():
    logic, sync = _rtl()
    with pytest.raises(wake.WakeError):
        wake.rtl_constants(logic.replace("bias_settle <= 16'd75;", ""), sync)
    with pytest.raises(wake.WakeError):
        wake.rtl_constants(logic.replace("bias_settle <= 16'd75;", "bias_settle <= 16'd75;\n      bias_settle <= 16'd75;"), sync)
    with pytest.raises(wake.WakeError):
        wake.rtl_constants(logic.replace(".d(idle_request)", ".d(idle_line)"), sync)
    with pytest.raises(wake.WakeError):
        wake.rtl_constants(logic, sync.replace("logic [1:0] stages;", "logic stages;"))
    with pytest.raises(wake.WakeError):
        wake.rtl_constants(logic, sync.replace("{stages[0], d}", "{stages[1], d}"))


def test_timeline_of_the_logic():
    line = wake.Timeline(sync=2, settle=75)
    assert line.enable == pytest.approx(16e-9)
    assert line.data == pytest.approx(316e-9)
    assert line.data - line.enable == pytest.approx(300e-9)
    assert line.word_edge(0) == pytest.approx(320e-9)
    assert line.word_edge(2) == pytest.approx(328e-9)


# MODEL ALONG A TRACE

CODES = Codes(trim={name: 32 for name in SAMPLERS}, h1=48, dlev=50, tail=18, rc=8)
INSTANCES = [f"x{kind}_{name}" for kind in "th" for name in SAMPLERS]


def _trace(scale_main=1.0, dac_fraction=1.0, logic_scale=1.0):
    """Flat traces with the settled currents at the end, and a step at 100 ns on the asked lines."""
    time = np.linspace(-20e-9, 300e-9, 3201)
    early = np.where(time < 100e-9, 1.0, 0.0)
    step = lambda fraction: 1 - (1 - fraction) * early
    blocks = {"xctle": 4e-3 * step(scale_main), "xsum": 5e-3 * np.ones_like(time), "xdfb": 3e-3 * np.ones_like(time),
              "xfilt": 0.3e-3 * np.ones_like(time), "xs_ep": 3e-3 * np.ones_like(time),
              "xd1e": 2e-3 * step(logic_scale), "xclk": 5e-3 * np.ones_like(time)}
    blocks.update({name: 1e-4 * np.ones_like(time) for name in INSTANCES})
    difference = {name: 20e-6 * step(dac_fraction) for name in INSTANCES}
    total = {name: 200e-6 * np.ones_like(time) for name in INSTANCES}
    return wake.Traces(time, blocks, difference, total, np.ones_like(time), np.ones_like(time), np.ones_like(time))


def test_state_at_settled_currents_is_the_model():
    front = model.Front.example()
    scaled, offsets, scales = wake.state(_trace(), front, CODES, 50e-9)
    assert scales == {"main": pytest.approx(1.0), "tap": pytest.approx(1.0)}
    assert np.allclose(scaled.pulse, front.pulse)
    assert all(value == pytest.approx(0.0) for value in offsets.values())


def test_state_scales_the_pulse_and_moves_thresholds_toward_zero():
    front = model.Front.example()
    scaled, _, scales = wake.state(_trace(scale_main=0.5), front, CODES, 50e-9)
    assert scales["main"] == pytest.approx(0.5)
    assert np.allclose(scaled.pulse, 0.5 * front.pulse)
    # each DAC's settled difference is its share of the threshold, so at half of it every threshold is halved
    trace = _trace(dac_fraction=0.5)
    for instance, (_, gain, share) in wake.dac_contributions(front, CODES).items():
        trace.dac_difference[instance] = trace.dac_difference[instance] / 20e-6 * 200e-6 * share / (gain * 31.5)
    _, offsets, _ = wake.state(trace, front, CODES, 50e-9)
    thresholds = model.sampler_thresholds(front, CODES)
    for name in SAMPLERS:
        assert thresholds[name] + offsets[name] == pytest.approx(thresholds[name] / 2)


def test_words_right_only_once_settled():
    front = model.Front.example()
    logic = ["xd1e"]
    assert wake.word_right(_trace(), front, CODES, 50e-9, logic)
    assert not wake.word_right(_trace(logic_scale=0.9), front, CODES, 50e-9, logic)
    assert wake.word_right(_trace(logic_scale=0.9), front, CODES, 150e-9, logic)
    assert not wake.word_right(_trace(scale_main=0.05), front, CODES, 50e-9, logic)
    # past the end of the trace the currents hold their final values
    assert wake.word_right(_trace(logic_scale=0.9), front, CODES, 400e-9, logic)
    with pytest.raises(wake.WakeError):
        wake.word_right(_trace(), front, CODES, -30e-9, logic)


def test_model_settle_and_first_word_on_a_step():
    front = model.Front.example()
    trace = _trace(scale_main=0.05)
    assert wake.model_settle(trace, front, CODES, ["xd1e"], grid=5e-9) == pytest.approx(100e-9)
    line = wake.Timeline(sync=2, settle=10)
    # words judged from 60 ns after the edge on; the first whose earliest bit is past 100 ns is right
    end, index = wake.first_word(trace, front, CODES, ["xd1e"], line)
    assert end - wake.EARLIEST_BIT - line.enable >= 100e-9
    assert end - wake.EARLIEST_BIT - line.enable - wake.WORD_PERIOD < 100e-9
    assert index > 0


def test_traces_save_and_load(tmp_path):
    trace = _trace()
    trace.save(tmp_path / "trace.npz")
    loaded = wake.Traces.load(tmp_path / "trace.npz")
    assert set(loaded.blocks) == set(trace.blocks)
    assert np.array_equal(loaded.dac_difference["xh_em"], trace.dac_difference["xh_em"])
    np.savez(tmp_path / "broken.npz", time=trace.time)
    with pytest.raises(wake.WakeError):
        wake.Traces.load(tmp_path / "broken.npz")


def test_traces_need_every_wave():
    waves = {"time": np.linspace(0, 1e-6, 11), "i(vs_vcc_xctle)": np.ones(11)}
    with pytest.raises(wake.WakeError):
        wake.traces(None, waves, {"xctle": ["vs_vcc_xctle", "vs_vdd_xctle"]}, {})


def test_idle_that_still_moves_fails():
    trace = _trace()
    trace.blocks["xctle"] = trace.blocks["xctle"] + np.where(trace.time < 0, 1e-5 * trace.time / 1e-9, 0.0)
    with pytest.raises(wake.WakeError):
        wake.idle_check(trace)
    wake.idle_check(_trace())


def test_split_supplies_gives_each_block_its_sources():
    top = "Xsum a b c vbn vcc vdd 0 summer\nXt_ep t0 t1 t2 t3 t4 t5 th_ep th_en vbn vdd 0 trim_dac m=2\nCw a 0 1f\n"
    text, supplies, outputs = wake.split_supplies(top)
    assert supplies == {"xsum": ["vs_vcc_xsum", "vs_vdd_xsum"], "xt_ep": ["vs_vdd_xt_ep"]}
    assert outputs["xt_ep"] == [("th_ep", "vo_xt_ep_th_ep"), ("th_en", "vo_xt_ep_th_en")]
    assert "Xt_ep t0 t1 t2 t3 t4 t5 th_ep_xt_ep th_en_xt_ep vbn vdd_xt_ep 0 trim_dac m=2" in text
    assert "Vs_vcc_xsum vcc vcc_xsum 0" in text
    with pytest.raises(wake.WakeError):
        wake.split_supplies("Xt_ep t0 t1 th_ep th_en vbn vdd 0 trim_dac\n")


def test_trace_that_still_moves_at_its_end_fails():
    wake.end_check(_trace())
    trace = _trace()
    trace.blocks["xsum"] = trace.blocks["xsum"] * (1 + 0.2 * trace.time / trace.time[-1])
    with pytest.raises(wake.WakeError):
        wake.end_check(trace)
    trace = _trace()
    trace.dac_difference["xh_ep"] = trace.dac_difference["xh_ep"] + 40e-6 * trace.time / trace.time[-1]
    with pytest.raises(wake.WakeError):
        wake.end_check(trace)


def test_settling_table_judges_each_dac_output():
    trace = _trace()
    # one output settles 3 uA late on one side only, which the difference and the sum both see
    late = np.where((trace.time > 0) & (trace.time < 20e-9), 3e-6, 0.0)
    trace.dac_difference["xt_om"] = trace.dac_difference["xt_om"] + late
    trace.dac_sum["xt_om"] = trace.dac_sum["xt_om"] + late
    table = wake.settling_table(trace, 4e-6)
    assert table["xt_om output"] == pytest.approx(20e-9, abs=0.2e-9)
    assert table["xt_ep output"] == 0.0
    assert wake.settling_table(trace, 7e-6)["xt_om output"] == 0.0
    assert "xclk" not in table and "xfilt" not in table


def _corners(line):
    values = [float(token) for token in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2])


def test_breakpoints_land_on_the_edges_and_hold_the_wake_step():
    for active in (False, True):
        times = _corners(wake.breakpoints(active)[1])
        assert np.all(np.diff(times) > 0)
        assert np.min(np.abs(times - wake.EDGE)) < 1e-15
        # the 50 ps rise of bias_en itself is one step; the steps after it are bounded
        wake_span = times[(times >= wake.EDGE + 2 * wake.ENABLE_RISE) & (times < wake.EDGE + wake.WAKE_SPAN - wake.WAKE_STEP)]
        assert np.max(np.diff(wake_span)) <= wake.WAKE_STEP * 1.001
    power_up = _corners(wake.breakpoints(True)[1])
    early = power_up[power_up < wake.IDLE_FROM]
    assert np.max(np.diff(early)) <= wake.WAKE_STEP * 1.001
    assert np.min(np.abs(power_up - wake.IDLE_FROM)) < 1e-15
    assert np.all(_corners(wake.breakpoints(False)[1])[1:] >= wake.EDGE)


def test_an_idle_start_can_take_short_steps_through_its_power_up():
    guided = _corners(wake.breakpoints(False, 1e-9)[1])
    assert np.all(np.diff(guided) > 0)
    early = guided[guided <= 1e-9]
    assert early[0] == 0.0 and early[-1] == pytest.approx(1e-9, abs=1e-15)
    assert np.max(np.diff(early)) <= wake.WAKE_STEP * 1.001
    # nothing between the power-up and the edge, so the idle takes long steps
    assert not np.any((guided > 1e-9 + 1e-15) & (guided < wake.EDGE - 1e-15))
    assert np.array_equal(_corners(wake.breakpoints(True)[1]), _corners(wake.breakpoints(True, wake.IDLE_FROM)[1]))


def test_the_tries_of_each_start():
    for tries in (wake.IDLE_TRIES, wake.ACTIVE_TRIES):
        assert tries[0][0] == "gear" and len(set(tries)) == len(tries)
        assert all(method in ("gear", "trap") for method, _, _ in tries)
    assert all(power_up == wake.IDLE_FROM for _, _, power_up in wake.ACTIVE_TRIES)


# INTEGRATION

def _stiff_step(tmp_path, method):
    """A 0.1 ps RC driven by steps at 1 ns and 7 ns, on 0.1 ns steps, so the trapezoidal rule rings in its current."""
    deck = ["* stiff step", "V1 a 0 pwl(0 0 1n 0 1.001n 1 7n 1 7.001n 2)", "Vm a b 0", "R1 b c 0.1", "C1 c 0 1p",
            ".tran 0.1n 10n 0 0.1n", f".option method={method}", ".control", *wake.analysis(method),
            "wrdata waves.txt i(vm)", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    run_ngspice(tmp_path)
    return read_waves(tmp_path / "waves.txt", ["i(vm)"])


def test_a_trapezoidal_start_goes_on_under_gear(tmp_path):
    assert wake.GEAR_FROM < 7e-9
    (tmp_path / "trap").mkdir()
    (tmp_path / "gear").mkdir()
    switched, gear = _stiff_step(tmp_path / "trap", "trap"), _stiff_step(tmp_path / "gear", "gear")
    before = (switched["time"] > 1.5e-9) & (switched["time"] < wake.GEAR_FROM)
    after = switched["time"] > 7.5e-9
    # the trapezoidal rule keeps the current alternating in sign after the first step
    assert np.all(np.diff(np.sign(switched["i(vm)"][before])) != 0)
    assert np.min(np.abs(switched["i(vm)"][before])) > 1e-4
    # gear, on its own and after the change, leaves no current once the capacitor has followed the step
    assert np.max(np.abs(switched["i(vm)"][after])) < 1e-9
    assert np.max(np.abs(gear["i(vm)"][(gear["time"] > 1.5e-9) & (gear["time"] < 7e-9)])) < 1e-9


def test_only_a_start_under_another_rule_is_resumed():
    assert wake.analysis("gear") == ["run"]
    switched = wake.analysis("trap")
    assert switched[0] == f"stop when time = {wake.GEAR_FROM:.4g}"
    assert switched.index("option method=gear") < switched.index("resume")


def test_a_start_that_stops_before_the_change_is_not_run_again(tmp_path):
    deck = ["* stops early", "V1 a 0 pwl(0 0 1p 1)", "R1 a c 1k", "C1 c 0 1p", f".tran 0.1n {wake.GEAR_FROM / 2:.4g} 0 0.1n uic",
            ".option method=trap", ".control", *wake.analysis("trap"), "wrdata waves.txt v(c)", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    run_ngspice(tmp_path)
    assert (tmp_path / "ngspice.log").read_text().count("now using transient initial conditions") == 1
    assert not (tmp_path / "waves.txt").exists()
