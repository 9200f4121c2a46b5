"""The model and lane benches: block runs at the corner, the model, the logic's training, then PRBS7 on transistors.

Run by signoff as two command benches: `python -m igura.lane model` stops after the model and the logic's
training on it, and `python -m igura.lane` goes on to run the whole transistor lane with the codes the
logic found. Both read $SIGNOFF_HEADER and $SIGNOFF_NETLIST, work only in $SIGNOFF_DIR and
print their figures as `name = number`.
"""

import argparse
import dataclasses
import datetime
import json
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, loads, measure, model, prbs, thresholds, train, tuning
from .blocks import sampling_edges, summer_output
from .decks import (BIT_RATE, BRANCH_MAP, ERROR_MARGIN, LEAD, PATTERN_BITS, PROBES, RST_RELEASE, TAIL_BITS, UI,
                    WARMUP_BITS, deck, levels)
from .spice import LaneError, Setup, SpiceError, simulate

# Slot of the 2 GHz capture edges, counted from the first after rst, at which the 1:8 starts a word.
# rst leaves the dividers at a fixed time, so it is the same at every corner; a lane that gives another fails.
WORD_PHASE = 4
TRAIN_SEED = 1
# Every trim, h1 and dlev DAC is settled by 8 ns from the start of the run at every corner (dac_settling
# gives 7.3 ns at slow), so the settled figures judge only bits sampled after it.
DAC_SETTLED = 8e-9
FIT_CURSORS = (-2, 30)
SETTLED_BITS_MIN = 64


# BLOCKS AND MODEL

def front_end(setup, report):
    """Every block figure the model takes, measured at this corner, and the model's front end."""
    level = levels(setup)
    gains = thresholds.threshold_gains(setup)
    rc, flags, held = tuning.tuned_code(setup)
    report.update(levels=level, gains_mv_per_step={key: value * 1e3 for key, value in gains.items()},
                  rc_code=rc, rc_flags=flags, rc_level=held)

    pulse = blocks.summer_pulse(setup, level, rc)
    step = int(round(UI / pulse.dt))
    cursors = pulse.response[pulse.peak + step * np.arange(-1, 24)]
    h1_code = int(np.clip(round(cursors[2] / gains["data.h1"] + 31.5), 0, 63))
    # the tap runs need the delay only to place their zero, so the decision path runs beside them
    with ThreadPoolExecutor(max_workers=1) as side:
        pending_delay = side.submit(blocks.tap_delay, setup, level, pulse, h1_code)
        runs = blocks.tap_runs(setup, level, pulse, sorted({rc, 8}))
        delay = pending_delay.result()
    taps = {code: blocks.tap_from_runs(code, *pair, delay) for code, pair in runs.items()}
    report.update(cursors_mv=np.round(cursors * 1e3, 3).tolist(), peak_offset_ps=pulse.peak_offset * 1e12,
                  clock_delay_ps=pulse.clock_delay * 1e12, tap_delay_ps=delay * 1e12)

    front = model.Front(ui=UI, dt=pulse.dt, pulse=pulse.response, peak=pulse.peak,
                        tap={code: tap.response for code, tap in taps.items()},
                        tap_zero=taps[rc].zero, gains=gains, corner=setup.corner, rc_ratio=0.5 / held)
    return level, pulse, front, rc, held


def model_figures(front, rc, chosen, report):
    """The model's eye at a 1e-12 estimate at the codes the logic trained, at its own best codes, and what the
    tail tap and its tuning are worth (project figures)."""
    best = model.best_codes(front, rc)
    eye = model.statistical_eye(front, chosen)
    best_eye = model.statistical_eye(front, best.codes, sweep=False)
    worth = model.tap_worth(front, rc)
    report.update(model_best_codes=dataclasses.asdict(best.codes), model_eye=eye.label())
    return {"eye_mv": eye.height_v * 1e3, "eye_width_ui": eye.width_ui, "eye_best_mv": best_eye.height_v * 1e3,
            "eye_tap_off_mv": worth.off_v * 1e3, "eye_fixed_rc_mv": worth.fixed_v * 1e3,
            "eye_tuned_rc_mv": worth.tuned_v * 1e3, "tuning_worth_mv": (worth.tuned_v - worth.fixed_v) * 1e3,
            "tail_tap_worth_mv": (worth.tuned_v - worth.off_v) * 1e3}


def trained_codes(front, held, report, folder, pattern=train.TRAINING_PATTERN):
    """The codes the logic trains on the model, as the lane runs them."""
    start = clock.monotonic()
    chosen, trace = train.train(front, rc_ratio=0.5 / held, seed=TRAIN_SEED, folder=folder / "train", pattern=pattern)
    report["train_seconds"] = round(clock.monotonic() - start, 1)
    report["training_pattern"] = pattern
    report["codes"] = dataclasses.asdict(chosen)
    np.savez(folder / "training.npz", **{key: np.asarray(value) for key, value in trace.items()})
    return chosen


# PRBS RUN

def branch_streams(waves, half, after):
    """Each branch's bits as the 1:8 takes them, on the falling 2 GHz CMOS clock."""
    time = waves["time"]
    capture = measure.crossings(time, waves["v(ck2)"], half, -1)
    capture = capture[capture > after]
    return capture, [measure.bits_at(time, waves[f"v(b{n})"], capture, half) for n in range(8)]


def run_prbs(setup, level, chosen, pulse, demux_loads):
    bits = prbs.prbs7(PATTERN_BITS)
    sent = np.r_[bits, bits[:TAIL_BITS]]
    stop = LEAD + (PATTERN_BITS + TAIL_BITS) * UI
    waves = simulate(setup, "prbs", deck(setup, level, sent, chosen, pulse.clock_delay, stop, loads=demux_loads), PROBES)
    return waves, sent


def error_level(chosen, gains):
    """The error sampler's threshold in volts at the summer, from the gains measured at this corner."""
    return gains["error.dlev"] * (chosen.dlev - 31.5) + gains["error.trim"] * (chosen.trim["er"] - 31.5)


def analyse(setup, waves, sent, pulse, chosen, gains, report):
    """The lane's figures from its PRBS run."""
    time = waves["time"]
    half = setup.vdd_cmos / 2

    # summer eye at the sampling instants, height and horizontal opening
    edges = sampling_edges(waves)
    index = np.round((edges - LEAD - pulse.peak_offset) / UI).astype(int)
    keep = (index >= WARMUP_BITS) & (index < PATTERN_BITS)
    summer = measure.sample(time, summer_output(waves), edges[keep])
    current, previous = sent[index[keep]], sent[index[keep] - 1]
    eye = measure.split_eye(summer, current, previous)
    width = measure.eye_width(time, summer_output(waves), edges[keep], current, previous, UI)
    np.savez(setup.folder / "eye.npz", summer=summer, current=current, previous=previous)

    # the same after the DACs have settled
    settled_from = max(WARMUP_BITS, int(np.ceil((DAC_SETTLED - LEAD - pulse.peak_offset) / UI)))
    settled = index[keep] >= settled_from
    settled_eye = measure.split_eye(summer[settled], current[settled], previous[settled])

    # cursors fitted to the bits sent
    fit = measure.fit_cursors(summer, sent, index[keep], *FIT_CURSORS)

    # tap delay, sampling edge to the decided data at the filter
    cross, signs = measure.crossing_directions(time, waves["v(dfp)"] - waves["v(dfn)"])
    tap = measure.tap_delay(edges[keep], current, cross, signs, UI)

    # branches: each at its own place, which must match the branch map
    capture, streams = branch_streams(waves, half, LEAD + WARMUP_BITS * UI)
    places = [measure.place(stream, sent) for stream in streams]
    offsets = [offset - places[0][0] for offset, _ in places]
    report["branch_offsets"] = offsets
    if offsets != list(BRANCH_MAP):
        raise LaneError(f"the branch map is {offsets}, not {list(BRANCH_MAP)}")
    errors, checked, settled_errors, settled_checked = 0, 0, 0, 0
    for stream, (offset, _) in zip(streams, places):
        positions = offset + 8 * np.arange(len(stream))
        valid = (positions >= WARMUP_BITS) & (positions < PATTERN_BITS)
        wrong = stream[valid] != sent[positions[valid]]
        late = positions[valid] >= settled_from
        errors += int(np.sum(wrong))
        checked += int(np.sum(valid))
        settled_errors += int(np.sum(wrong & late))
        settled_checked += int(np.sum(late))
    if settled_checked < SETTLED_BITS_MIN:
        raise LaneError(f"only {settled_checked} branch bits are judged after the DACs settle")

    # error bits against the data bits they pair with: the error stream is retimed and subsampled by
    # the same clock edges as branch 0, so its k-th bit is the error of branch 0's k-th bit. Only bits
    # after the DACs settle are judged, because the level is the settled one: at slow the dlev DAC
    # carries 306 of its 432 uA at 5 ns, and the threshold then sits 34 mV under it. The judged bits
    # run on into the tail of the pattern as far as the run has their sampling instants.
    level = error_level(chosen, gains)
    error_bits = measure.bits_at(time, waves["v(berr)"], capture, half)
    instants = dict(zip(index.tolist(), edges.tolist()))
    positions = places[0][0] + 8 * np.arange(len(error_bits))
    usable = [(bit, instants[position]) for bit, position in zip(error_bits, positions)
              if settled_from <= position < PATTERN_BITS + TAIL_BITS and position in instants]
    values = measure.sample(time, summer_output(waves), [instant for _, instant in usable])
    clear = np.abs(values - level) > ERROR_MARGIN
    if np.sum(clear) < 8:
        raise LaneError(f"only {int(np.sum(clear))} error bits lie clear of the error level")
    expected = (values > level).astype(int)
    error_mismatches = int(np.sum(np.array([bit for bit, _ in usable])[clear] != expected[clear]))
    report.update(error_level_mv=level * 1e3, error_bits_checked=int(np.sum(clear)))

    # the simulated 1:8: its word phase against the capture edges since rst, and its bits against those sent
    every = measure.crossings(time, waves["v(ck2)"], half, -1)
    every = every[every > RST_RELEASE]
    branch0 = measure.bits_at(time, waves["v(b0)"], every, half)
    word_loads = measure.crossings(time, waves["v(ckw)"], half, -1)
    word_loads = word_loads[(word_loads > capture[0] + 8 * 0.5e-9) & (word_loads + 2e-9 < time[-1])]
    words = np.array([measure.bits_at(time, waves[f"v(w{n})"], word_loads + 2e-9, half) for n in range(8)]).T
    serial = words.reshape(-1)
    if len(serial) < 16:
        raise LaneError("the simulated 1:8 gave fewer than two words")
    start, _ = measure.align(serial, branch0)
    first = measure.place(branch0, sent)[0]
    positions = first + 8 * (start + np.arange(len(serial)))
    judged = (positions >= WARMUP_BITS) & (positions < PATTERN_BITS)
    word_wrong = serial[judged] != sent[positions[judged]]
    word_errors = int(np.sum(word_wrong))
    settled_errors += int(np.sum(word_wrong & (positions[judged] >= settled_from)))
    phase = int(start % 8)
    report.update(word_bits=int(np.sum(judged)), word_errors=word_errors, word_phase=phase)
    if phase != WORD_PHASE:
        raise LaneError(f"the 1:8 starts its words at capture slot {phase}, not {WORD_PHASE}")
    if np.sum(judged) < 16:
        raise LaneError("fewer than two words of the simulated 1:8 fall in the judged window")
    errors += word_errors

    # energy over the checked window, every 1:8 counted
    window = (time > LEAD + WARMUP_BITS * UI) & (time < LEAD + PATTERN_BITS * UI)
    powers = [("vcc", -np.mean(waves["i(vcc)"][window]) * setup.vdd),
              ("vdd", -np.mean(waves["i(vdd)"][window]) * setup.vdd_cmos),
              ("nine 1:8", -9 * np.mean(waves["i(vdd18)"][window]) * setup.vdd_cmos)]
    report["power_mw"] = {name: watts * 1e3 for name, watts in powers}
    energy = measure.energy_per_bit(powers, BIT_RATE)

    report["settled_from_bit"] = settled_from
    figures = {"bit_errors": errors, "bits_checked": checked, "summer_eye_mv": eye * 1e3,
               "summer_eye_width_ui": width / UI, "energy_pj_per_bit": energy * 1e12, "tap_delay_ui": tap / UI,
               "error_pair_mismatches": error_mismatches, "summer_eye_settled_mv": settled_eye * 1e3,
               "bit_errors_settled": settled_errors, "bits_checked_settled": settled_checked}
    return figures, fit


def cursor_check(front, chosen, fit, report):
    """Worst difference of the fitted cursors from the model's folded ones, tail tap included, over k >= 2."""
    k, fitted, dc = fit
    model_k, folded = model._folded(front, chosen, [0.0])
    # the model takes a cursor past its records as zero
    expected = np.array([folded[0][model_k == shift][0] if np.any(model_k == shift) else 0.0 for shift in k])
    worst, at = measure.worst_cursor_difference(k, fitted, expected)
    report["cursor_fit"] = {"k": k.tolist(), "fitted_mv": np.round(fitted * 1e3, 3).tolist(),
                            "model_mv": np.round(expected * 1e3, 3).tolist(), "dc_mv": round(dc * 1e3, 3),
                            "worst_at": at}
    return worst * 1e3


def agreement(front, chosen, sent, transistor_eye_mv):
    """Model against transistors: the summer eye on the simulated pattern, in percent of the transistors'."""
    eye = model.pattern_eye(front, chosen, sent[:PATTERN_BITS], start=WARMUP_BITS)
    return eye * 1e3, measure.agreement_pct(eye * 1e3, transistor_eye_mv)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m igura.lane")
    parser.add_argument("bench", nargs="?", default="lane", choices=["lane", "model"])
    parser.add_argument("--tail-off", action="store_true", help="run the lane with the tail code the logic found set to 0")
    parser.add_argument("--training-pattern", choices=["prbs7", "prbs31"], default=train.TRAINING_PATTERN,
                        help="what the host sends while the logic trains on the model")
    options = parser.parse_args(argv)
    setup = Setup.from_environment()
    report = {"corner": setup.corner, "date": datetime.date.today().isoformat(), "bench": options.bench}
    try:
        # the 1:8's pin loads need nothing from the front end, so the lane bench takes them alongside it
        background = ThreadPoolExecutor(max_workers=1)
        pending_loads = background.submit(loads.demux18_loads, setup) if options.bench == "lane" else None
        level, pulse, front, rc, held = front_end(setup, report)
        front.save(setup.folder / "front.npz")
        chosen = trained_codes(front, held, report, setup.folder, options.training_pattern)
        figures = model_figures(front, rc, chosen, report)
        if options.bench == "lane":
            if options.tail_off:
                chosen = dataclasses.replace(chosen, tail=0)
            report["lane_codes"] = dataclasses.asdict(chosen)
            demux_loads = pending_loads.result()
            report["demux18_loads_ff"] = {key: value * 1e15 for key, value in demux_loads.items()}
            report["bits_sent"] = PATTERN_BITS + TAIL_BITS
            waves, sent = run_prbs(setup, level, chosen, pulse, demux_loads)
            lane_figures, fit = analyse(setup, waves, sent, pulse, chosen, front.gains, report)
            model_eye, error_pct = agreement(front, chosen, sent, lane_figures["summer_eye_mv"])
            lane_figures.update(model_summer_eye_mv=model_eye, model_error_pct=error_pct,
                                cursor_error_mv=cursor_check(front, chosen, fit, report))
            # the model bench runs where its row binds; the lane gives the same figures at every corner
            lane_figures.update({f"model_{name}": value for name, value in figures.items()})
            figures = lane_figures
    except (LaneError, SpiceError, measure.MeasureError, model.ModelError, train.TrainingError, ValueError) as error:
        (setup.folder / f"{options.bench}.json").write_text(json.dumps(report, indent=1, default=float))
        print(f"{options.bench} failed: {error}", file=sys.stderr)
        return 1
    report["figures"] = figures
    (setup.folder / f"{options.bench}.json").write_text(json.dumps(report, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
