import dataclasses
import re

import cocotb
from cocotb.triggers import RisingEdge, Timer

from igura import codes as level_table
from igura import model
from igura.model import MID, Front, Lane
from igura.train import HARNESS_LATENCY, LANE_LATENCY, OVERRIDES, REGISTERS, ROOT, STATES, Harness, TrainingError

OFFSETS = {"ep": 0.005, "em": -0.004, "op": 0.003, "om": -0.006, "er": 0.002}
NOISE = 1e-3
WORDS = 40000            # limit on every sequence run to data
VOTE_DEPTH = int(re.search(r"VOTE_DEPTH = (\d+);", (ROOT / "rtl" / "igura_pkg.sv").read_text()).group(1))
SHORT_DWELLS = 250       # training length where the case is not about the trained codes

# Tolerances against the model's best codes, in LSBs of each DAC. The eye is flat near the best tail code (the
# example's statistical eye loses under 3% over four codes either side).
H1_TOLERANCE = 2
TAIL_TOLERANCE = 4
TRIM_TOLERANCE = 1

CODE_OUTPUTS = ("rc_code", "trim_ep", "trim_em", "trim_op", "trim_om", "trim_er", "h1", "tail", "dlev", "sel_force",
                "cal_zero", "bias_en")


# THE MODEL'S BEST CODES

def best(front, rc):
    """h1 and tail codes of the model's widest statistical eye at 1e-12 for the lane the logic sees here: 1 mV rms
    noise and no jitter, since the bit-level lane samples at fixed instants."""
    found = model.best_codes(front, rc, noise_rms=NOISE, jitter_rms_ui=0.0)
    return found.codes.h1, found.codes.tail


def expected_trims(front, offsets):
    """Trim codes that cancel each sampler's offset with h1 and dlev at 32, as the calibration holds them."""
    gain = front.gains
    half_h1 = gain["data.h1"] * (32 - MID)
    found = {}
    for name, sign in (("ep", 1), ("em", -1), ("op", 1), ("om", -1)):
        found[name] = MID - (offsets.get(name, 0.0) + sign * half_h1) / gain["data.trim"]
    found["er"] = MID - (offsets.get("er", 0.0) + gain["error.dlev"] * (32 - MID)) / gain["error.trim"]
    return found


def outputs(dut):
    return {name: int(getattr(dut, name).value) for name in CODE_OUTPUTS}


async def trained_lane(dut, lane, dwells=None, pairing=None, settings=None):
    """Reset, set registers while the tuning runs, and train to data. Returns the harness and the trims found
    by the calibration (read as training starts, before any common offset is added)."""
    harness = Harness(dut, lane, pairing)
    await harness.start()
    if dwells is not None:
        await harness.write("train_dwells", dwells)
    for name, value in (settings or {}).items():
        await harness.write(name, value)
    await harness.run(WORDS, lambda: harness.state() == STATES["train"])
    await harness.step()
    await harness.step()
    calibrated = {name: int(getattr(dut, f"trim_{name}").value) for name in level_table.SAMPLERS}
    await harness.train(WORDS)
    return harness, calibrated


def near(found, wanted, tolerance):
    return abs(found - wanted) <= tolerance


# TRAINING

@cocotb.test()
async def training_reaches_best_codes(dut):
    front = Front.example()
    lane = Lane(front, rc_ratio=1.0, seed=1, offsets=OFFSETS, noise_rms=NOISE)
    harness, calibrated = await trained_lane(dut, lane)

    rc = int(dut.rc_code.value)
    assert rc == level_table.search(level_table.level(1.0))[0], f"rc code {rc}"
    wanted = expected_trims(front, lane.offsets)
    for name, code in calibrated.items():
        assert near(code, wanted[name], TRIM_TOLERANCE + 0.5), f"trim {name} {code}, model's best {wanted[name]:.2f}"
    for name in ("ep", "em", "op", "om"):
        moved = int(getattr(dut, f"trim_{name}").value) - calibrated[name]
        assert abs(moved) <= 2, f"trim {name} moved {moved} codes with no CTLE offset"
    h1, tail = best(front, rc)
    assert near(int(dut.h1.value), h1, H1_TOLERANCE), f"h1 {int(dut.h1.value)}, model's best {h1}"
    assert near(int(dut.tail.value), tail, TAIL_TOLERANCE), f"tail {int(dut.tail.value)}, model's best {tail}"
    assert harness.status("trained") and not harness.status("cal_timeout") and not harness.status("rc_timeout")
    assert all(not harness.status(f"railed_{name}") for name in level_table.SAMPLERS)


@cocotb.test()
async def training_over_swept_fronts(dut):
    # A record read on a finer or coarser time step narrows or widens the pulse (h1 from 40 to 56 mV), and a
    # scaled tap moves the tail code that cancels the same tail (best code 13 and 26).
    example = Front.example()
    misses = []
    for step, scale in ((0.45e-12, 1.4), (0.55e-12, 0.7)):
        front = dataclasses.replace(example, dt=step, tap={code: tap * scale for code, tap in example.tap.items()})
        lane = Lane(front, rc_ratio=1.0, seed=12, offsets=OFFSETS, noise_rms=NOISE)
        await trained_lane(dut, lane)
        h1, tail = best(front, int(dut.rc_code.value))
        found = int(dut.h1.value), int(dut.tail.value)
        dut._log.info(f"step {step * 1e12:.2f} ps, tap x{scale}: h1 {found[0]}, tail {found[1]}; best {h1}, {tail}")
        if not (near(found[0], h1, H1_TOLERANCE) and near(found[1], tail, TAIL_TOLERANCE)):
            misses.append(f"step {step * 1e12:.2f} ps, tap x{scale}: trained {found}, best {h1}, {tail}")
    assert not misses, "; ".join(misses)


@cocotb.test()
async def ctle_offset_learned_through_l00(dut):
    front = Front.example()
    ctle_offset = 0.010
    lane = Lane(front, rc_ratio=1.0, seed=2, offsets=OFFSETS, ctle_offset=ctle_offset, noise_rms=NOISE)
    harness, calibrated = await trained_lane(dut, lane)

    wanted = ctle_offset / front.gains["data.trim"]
    for name in ("ep", "em", "op", "om"):
        moved = int(getattr(dut, f"trim_{name}").value) - calibrated[name]
        assert near(moved, wanted, 3), f"trim {name} moved {moved} codes for {wanted:.1f}"
    fine = int(dut.trim_er.value) - calibrated["er"]
    assert -4 <= fine <= 3, f"the error sampler's trim moved {fine} codes, more than a level's fine part"
    h1, tail = best(front, int(dut.rc_code.value))
    assert near(int(dut.h1.value), h1, H1_TOLERANCE), f"h1 {int(dut.h1.value)}, model's best {h1}"
    assert near(int(dut.tail.value), tail, TAIL_TOLERANCE), f"tail {int(dut.tail.value)}, model's best {tail}"


@cocotb.test()
async def error_bits_pair_with_their_data_bits(dut):
    # err[k] is the error of word[k]. Rotating the error bits by one slot pairs each with the wrong data bit, and
    # the same logic must then miss the model's best codes, or the case shows nothing.
    front = Front.example()
    h1_best, tail_best = best(front, 8)
    found = {}
    for label, pairing in (("straight", None), ("rotated", lambda err: ((err << 1) | (err >> 7)) & 0xFF)):
        lane = Lane(front, rc_ratio=1.0, seed=3, offsets=OFFSETS, noise_rms=NOISE)
        await trained_lane(dut, lane, pairing=pairing)
        found[label] = (int(dut.h1.value), int(dut.tail.value))
        dut._log.info(f"{label} pairing: h1 {found[label][0]}, tail {found[label][1]}; best {h1_best}, {tail_best}")
    h1, tail = found["straight"]
    assert near(h1, h1_best, H1_TOLERANCE) and near(tail, tail_best, TAIL_TOLERANCE), f"straight pairing {found}"
    h1, tail = found["rotated"]
    assert not (near(h1, h1_best, H1_TOLERANCE) and near(tail, tail_best, TAIL_TOLERANCE)), \
        f"rotated pairing trained as well as the right one {found}"


async def counted_words(dut, lane, dwells, settle=None):
    """Train for `dwells` dwells and return, for every counted word, the dlev, error trim and cal_zero the model
    decided it on, with those the logic showed for the word's dwell."""
    harness = Harness(dut, lane, record=True)
    await harness.start()
    await harness.write("train_dwells", dwells)
    if settle is not None:
        await harness.write("dwell_settle", settle)
    # The votes being counted are those of the word the harness drove this many steps before: the harness
    # latency, the word register and the vote pipeline.
    behind = HARNESS_LATENCY + 1 + VOTE_DEPTH
    found = []
    while harness.state() != STATES["data"]:
        if harness.words > WORDS:
            raise TrainingError(f"no data after {WORDS} word clocks")
        await harness.step()
        if not int(dut.training.counting.value):
            continue
        index = len(harness.record["codes"]) - 1 - behind
        used = harness.record["codes"][index]
        driven = harness.record["err"][index]
        held = int(dut.training.voted_err.value)
        assert held == driven, f"word {index}: the votes counted are another word's"
        shown = (int(dut.dlev.value), int(dut.trim_er.value), 0)
        found.append(((used.dlev, used.trim["er"], used.cal_zero), shown))
    return found


@cocotb.test()
async def counted_words_see_their_own_level(dut):
    # The model decides each word on the codes of the lane's latency before, so a dwell that counted a word
    # decided on the class before it would show here. A settling one word short must show it.
    front = Front.example()
    found = await counted_words(dut, Lane(front, rc_ratio=1.0, seed=14, offsets=OFFSETS, noise_rms=NOISE), 120)
    stale = [(used, shown) for used, shown in found if used != shown]
    dut._log.info(f"DWELL_SETTLE as reset: {len(stale)} of {len(found)} counted words decided on another level")
    assert len(found) >= 119 * 8, f"only {len(found)} counted words"
    assert not stale, f"{len(stale)} counted words decided on another level, first {stale[:3]}"

    short = await counted_words(dut, Lane(front, rc_ratio=1.0, seed=14, offsets=OFFSETS, noise_rms=NOISE), 60,
                                settle=LANE_LATENCY - 1)
    stale = [(used, shown) for used, shown in short if used != shown]
    dut._log.info(f"DWELL_SETTLE {LANE_LATENCY - 1}: {len(stale)} of {len(short)} counted words on another level")
    assert stale, "settling one word short of the lane's latency left no counted word on another level"


# STEPS THAT CAN'T SUCCEED

@cocotb.test()
async def resistor_flag_high(dut):
    lane = Lane(Front.example(), rc_ratio=0.5, seed=4, offsets=OFFSETS, noise_rms=NOISE)
    harness, _ = await trained_lane(dut, lane, dwells=SHORT_DWELLS)
    assert level_table.search(level_table.level(0.5)) == (15, True)
    assert int(dut.rc_code.value) == 15
    assert harness.status("rc_flag_high") and not harness.status("rc_flag_low") and harness.status("rc_done")


@cocotb.test()
async def resistor_flag_low(dut):
    lane = Lane(Front.example(), rc_ratio=1.7, seed=5, offsets=OFFSETS, noise_rms=NOISE)
    harness, _ = await trained_lane(dut, lane, dwells=SHORT_DWELLS)
    assert level_table.search(level_table.level(1.7)) == (0, True)
    assert int(dut.rc_code.value) == 0
    assert harness.status("rc_flag_low") and not harness.status("rc_flag_high") and harness.status("rc_done")


@cocotb.test()
async def trim_beyond_range_keeps_end_code(dut):
    # a third beyond the trim's reach at either end, whatever the trim DAC's scale
    front = Front.example()
    reach = 31.5 * front.gains["data.trim"]
    offsets = dict(OFFSETS, ep=1.33 * reach, om=-1.33 * reach)
    lane = Lane(front, rc_ratio=1.0, seed=6, offsets=offsets, noise_rms=NOISE)
    harness, calibrated = await trained_lane(dut, lane, dwells=SHORT_DWELLS)
    assert calibrated["ep"] == 0, f"railed trim left at {calibrated['ep']}, not code 0"
    assert calibrated["om"] == 63, f"railed trim left at {calibrated['om']}, not code 63"
    assert harness.status("railed_ep") and harness.status("railed_om")
    assert not any(harness.status(f"railed_{name}") for name in ("em", "op", "er"))
    assert harness.status("trained")


@cocotb.test()
async def tuning_time_out(dut):
    # RC 0.6 times nominal tunes to code 13, so a time-out shows as the nominal code in its place
    lane = Lane(Front.example(), rc_ratio=0.6, seed=13, offsets=OFFSETS, noise_rms=NOISE)
    harness, _ = await trained_lane(dut, lane, dwells=SHORT_DWELLS, settings={"rc_timeout": 12})
    assert harness.status("rc_timeout") and not harness.status("rc_done")
    assert int(dut.rc_code.value) == 8, f"rc code {int(dut.rc_code.value)} after a time-out"
    assert not harness.status("cal_timeout")
    assert harness.status("trained")


@cocotb.test()
async def calibration_time_out(dut):
    lane = Lane(Front.example(), rc_ratio=1.0, seed=7, offsets=OFFSETS, noise_rms=NOISE)
    harness, calibrated = await trained_lane(dut, lane, dwells=SHORT_DWELLS, settings={"cal_timeout": 20})
    assert harness.status("cal_timeout")
    assert all(code == 32 for code in calibrated.values()), f"timed-out trims {calibrated}"
    assert harness.status("trained")


@cocotb.test()
async def time_out_written_below_running_count(dut):
    # Each step is let run, then its time-out is written at half the count already reached. The step must end on
    # the clock after the write, not when the count comes round again.
    lane = Lane(Front.example(), rc_ratio=1.0, seed=15, offsets=OFFSETS, noise_rms=NOISE)
    harness = Harness(dut, lane)
    await harness.start()
    misses = []
    for step, register, status in (("rc_tune", "rc_timeout", "rc_timeout"), ("cal_plus", "cal_timeout", "cal_timeout")):
        await harness.run(WORDS, lambda: harness.state() == STATES[step])
        for _ in range(20):
            await harness.step()
        running = int(dut.control.count.value)
        await harness.write(register, running // 2)
        clocks = 0
        while harness.state() == STATES[step] and clocks < 40:
            await harness.step()
            clocks += 1
        for _ in range(3):
            await harness.step()
        dut._log.info(f"{step}: {register} written to {running // 2} at count {running}, step ended {clocks} clocks later")
        if clocks > 2:
            misses.append(f"{step}: ended {clocks} clocks after {register} was written below the count")
        if not harness.status(status):
            misses.append(f"{step}: no time-out status")
    if int(dut.rc_code.value) != 8:
        misses.append(f"rc code {int(dut.rc_code.value)} after the time-out")
    assert not misses, "; ".join(misses)


def offsets_at(front, codes):
    """Sampler offsets that each trim cancels at the given code (a fraction of a code is allowed), with h1 and dlev at
    32 as the calibration holds them."""
    gain = front.gains
    half_h1 = gain["data.h1"] * (32 - MID)
    found = dict(OFFSETS)
    for name, sign in (("ep", 1), ("em", -1), ("op", 1), ("om", -1)):
        if name in codes:
            found[name] = (MID - codes[name]) * gain["data.trim"] - sign * half_h1
    return found


@cocotb.test()
async def trim_in_range_at_both_end_codes(dut):
    # ep and em are cancelled 0.3 mV short of the end codes, op and om 1.83 mV beyond them. At 1 mV rms noise the end
    # code's trial then sees 62% and 38% ones short of the ends and 97% and 3% beyond.
    front = Front.example()
    short, beyond = 0.3e-3 / front.gains["data.trim"], 1.83e-3 / front.gains["data.trim"]
    balance = {"ep": 63 + short, "em": -short, "op": 63 + beyond, "om": -beyond}
    lane = Lane(front, rc_ratio=1.0, seed=16, offsets=offsets_at(front, balance), noise_rms=NOISE)
    harness = Harness(dut, lane)
    await harness.start()
    await harness.run(WORDS, lambda: harness.state() == STATES["train"])
    await harness.step()
    await harness.step()
    found = {name: int(getattr(dut, f"trim_{name}").value) for name in balance}
    railed = {name: harness.status(f"railed_{name}") for name in balance}
    dut._log.info(f"trims {found}, railed {railed}")
    wanted = {"ep": (63, 0), "em": (0, 0), "op": (63, 1), "om": (0, 1)}
    misses = [f"{name}: trim {found[name]} railed {railed[name]}, wanted {wanted[name]}" for name in balance
              if (found[name], railed[name]) != wanted[name]]
    assert not misses, "; ".join(misses)


class JudgeWatch:
    """Which sel_force each word clock's bits were decided under, and the clocks counted by each judge since its
    last trial."""

    def __init__(self, dut):
        self.dut = dut
        self.selected = {}
        self.counted = {"even": [], "odd": []}

    def sample(self, clock):
        # read right after the edge, so these are the values the edge acted on
        dut = self.dut
        self.selected[clock] = int(dut.sel_force.value)
        for name, judge in (("even", dut.even_vote), ("odd", dut.odd_vote)):
            if int(judge.new_trial.value):
                self.counted[name] = []
            elif int(judge.busy.value) and int(judge.waiting.value) == 0:
                self.counted[name].append(clock)

    def stale(self, name, select):
        """Counted clocks whose bits, taken one to three clocks back, were not all decided under `select`."""
        return [clock for clock in self.counted[name]
                if any(self.selected.get(clock - back) != select for back in (1, 2, 3))]


@cocotb.test()
async def next_step_judges_only_its_own_bits(dut):
    # A first run finds when the even judge gives its second strobe in the +h1 step. Later runs time that step out
    # one to three clocks before the strobe, and the -h1 step's first judgements must count only bits decided with
    # sel_force at 10.
    front = Front.example()
    harness = Harness(dut, Lane(front, rc_ratio=1.0, seed=17, offsets=OFFSETS, noise_rms=NOISE))
    await harness.start()
    await harness.run(WORDS, lambda: harness.state() == STATES["cal_plus"])
    strobes = []
    while harness.state() == STATES["cal_plus"] and len(strobes) < 2:
        await harness.step()
        if int(dut.even_judge.value):
            strobes.append(int(dut.control.count.value))
    assert len(strobes) == 2, f"the +h1 step gave {len(strobes)} even strobes"

    misses = []
    for early in (1, 2, 3):
        timeout = strobes[1] - early - 1
        harness = Harness(dut, Lane(front, rc_ratio=1.0, seed=17, offsets=OFFSETS, noise_rms=NOISE))
        await harness.start()
        await harness.write("cal_timeout", timeout)
        watch = JudgeWatch(dut)
        taken = {}
        for _ in range(WORDS):
            await harness.step()
            if harness.state() == STATES["cal_minus"]:
                judged = int(dut.search_judge.value)
                for name, bit in (("even", 1), ("odd", 3)):
                    if name not in taken and (judged >> bit) & 1:
                        taken[name] = watch.stale(name, 2)
            watch.sample(harness.words)
            if len(taken) == 2 or harness.state() == STATES["cal_error"]:
                break
        if not harness.status("cal_timeout"):
            misses.append(f"time-out {timeout}: the +h1 step did not time out")
        for name in ("even", "odd"):
            if name not in taken:
                misses.append(f"time-out {timeout}: no first {name} judgement in the -h1 step")
            elif taken[name]:
                misses.append(f"time-out {timeout}: the -h1 step's first {name} judgement counted bits of "
                              f"clocks {taken[name]} decided under another sel_force")
    assert not misses, "; ".join(misses)


# IDLE

@cocotb.test()
async def idle_in_every_step(dut):
    front = Front.example()
    h1_best, tail_best = best(front, 8)
    steps = ("rc_tune", "cal_plus", "cal_minus", "cal_error", "train")
    following = {"rc_tune": "cal_plus", "cal_plus": "cal_minus", "cal_minus": "cal_error", "cal_error": "train",
                 "train": "train"}
    misses = []
    for step in steps:
        lane = Lane(front, rc_ratio=1.0, seed=8, offsets=OFFSETS, noise_rms=NOISE)
        harness = Harness(dut, lane)
        await harness.start()
        await harness.run(WORDS, lambda: harness.state() == STATES[step])
        dut.idle_request.value = 1

        # the step runs to its end (training to the end of a dwell) with the bias on
        while harness.state() == STATES[step]:
            if not int(dut.bias_en.value):
                misses.append(f"{step}: bias cut inside the step")
                break
            await harness.step()
        if harness.state() != STATES["idle"]:
            misses.append(f"{step}: went to state {harness.state()}, not idle")
        await harness.step()
        await harness.step()
        held = outputs(dut)
        for _ in range(50):
            await harness.step()
            moved = {name: (held[name], value) for name, value in outputs(dut).items() if value != held[name]}
            if moved:
                misses.append(f"{step}: codes moved in idle {moved}")
                break
        if held["bias_en"]:
            misses.append(f"{step}: bias on in idle")

        dut.idle_request.value = 0
        await harness.run(WORDS, lambda: harness.state() not in (STATES["idle"], STATES["wake"]))
        if harness.state() != STATES[following[step]]:
            misses.append(f"{step}: woke into state {harness.state()}, not {following[step]}")
        await harness.train(WORDS)
        h1, tail = int(dut.h1.value), int(dut.tail.value)
        if not (near(h1, h1_best, H1_TOLERANCE) and near(tail, tail_best, TAIL_TOLERANCE)):
            misses.append(f"{step}: trained to h1 {h1}, tail {tail} against {h1_best}, {tail_best}")

    # from data, idle and wake go straight back without retraining
    held = outputs(dut)
    dut.idle_request.value = 1
    await harness.run(20, lambda: harness.state() == STATES["idle"])
    seen = set()
    for _ in range(30):
        await harness.step()
    dut.idle_request.value = 0
    for _ in range(200):
        await harness.step()
        seen.add(harness.state())
    if not seen <= {STATES["idle"], STATES["wake"], STATES["data"]} or harness.state() != STATES["data"]:
        misses.append(f"data: states {sorted(seen)} after wake")
    moved = {name: (held[name], value) for name, value in outputs(dut).items() if value != held[name]}
    if moved:
        misses.append(f"data: codes changed across idle {moved}")
    assert not misses, "; ".join(misses)


def levels(dut):
    return {name: int(getattr(dut.training, name).value) for name in ("level11", "level10", "level00", "dwell_class")}


@cocotb.test()
async def idle_late_in_training_holds_codes(dut):
    # Idle is taken at the end of a dwell late in training. Every code, the tail included, must hold through idle
    # and wake, and training must go on from the same levels. The tail takes its average on the way to data only,
    # so the case looks for an idle at which the tail is off its average.
    lane = Lane(Front.example(), rc_ratio=1.0, seed=15, offsets=OFFSETS, noise_rms=NOISE)
    harness = Harness(dut, lane)
    await harness.start()
    await harness.write("train_dwells", SHORT_DWELLS)
    await harness.run(WORDS, lambda: harness.state() == STATES["train"] and int(dut.control.dwells.value) >= 200)
    misses = []
    off_average = False
    for _ in range(4):
        await harness.run(WORDS, lambda: int(dut.training.tail.value) != int(dut.training.tail_rounded.value))
        dut.idle_request.value = 1
        await harness.run(400, lambda: harness.state() == STATES["idle"])
        held = {name: value for name, value in outputs(dut).items() if name != "bias_en"}
        held_levels = levels(dut)
        off_average |= held["tail"] != int(dut.training.tail_rounded.value)
        for _ in range(50):
            await harness.step()
            moved = {name: (value, outputs(dut)[name]) for name, value in held.items() if outputs(dut)[name] != value}
            if moved:
                misses.append(f"codes moved in idle {moved}")
                break
        dut.idle_request.value = 0
        await harness.run(WORDS, lambda: harness.state() not in (STATES["idle"], STATES["wake"]))
        if harness.state() != STATES["train"]:
            misses.append(f"woke into state {harness.state()}, not training")
        moved = {name: (value, outputs(dut)[name]) for name, value in held.items() if outputs(dut)[name] != value}
        if moved or levels(dut) != held_levels:
            misses.append(f"training resumed from other codes {moved} or levels {held_levels}, {levels(dut)}")
        if off_average or misses:
            break
    assert off_average, "the tail sat on its average at every idle, so the case shows nothing"
    await harness.train(WORDS)
    assert harness.status("trained")
    assert not misses, "; ".join(misses)


# PRBS CHECKERS

async def count_injected(dut, pattern, seed):
    lane = Lane(Front.example(), rc_ratio=1.0, pattern=pattern, seed=seed, offsets=OFFSETS, noise_rms=NOISE)
    harness, _ = await trained_lane(dut, lane, dwells=SHORT_DWELLS)
    locked = "prbs7_locked" if pattern == "prbs7" else "prbs31_locked"
    other = "prbs31_locked" if pattern == "prbs7" else "prbs7_locked"
    await harness.run(200, lambda: harness.status(locked))
    for _ in range(20):
        await harness.step()
    register = "prbs7_errors" if pattern == "prbs7" else "prbs31_errors"
    await harness.write(register, 0)
    clean = await harness.register(register)
    assert clean == 0, f"{clean} errors counted before any was injected"

    injected = 0
    for burst in (1, 1, 2, 1, 3, 1, 5, 1):
        lane.inject(burst)
        injected += burst
        for _ in range(9):
            await harness.step()
    for _ in range(8):
        await harness.step()
    counted = await harness.register(register)
    assert counted == injected, f"{pattern}: counted {counted} of {injected} injected errors"
    assert harness.status(locked) and not harness.status(other)


@cocotb.test()
async def prbs7_counts_injected_errors(dut):
    await count_injected(dut, "prbs7", 9)


@cocotb.test()
async def prbs31_counts_injected_errors(dut):
    await count_injected(dut, "prbs31", 10)


@cocotb.test()
async def checker_relocks_after_wake_from_data(dut):
    # The data runs on through idle while the checker waits, so a lock kept from before would count every bit of
    # the first words after wake.
    lane = Lane(Front.example(), rc_ratio=1.0, pattern="prbs7", seed=14, offsets=OFFSETS, noise_rms=NOISE)
    harness, _ = await trained_lane(dut, lane, dwells=SHORT_DWELLS)
    await harness.run(200, lambda: harness.status("prbs7_locked"))
    for _ in range(20):
        await harness.step()
    misses = []

    dut.idle_request.value = 1
    await harness.run(20, lambda: harness.state() == STATES["idle"])
    for _ in range(30):
        await harness.step()
    if harness.status("prbs7_locked"):
        misses.append("lock held in idle")
    await harness.write("prbs7_errors", 0)

    dut.idle_request.value = 0
    fall = harness.words
    await harness.run(400, lambda: harness.state() == STATES["data"] and harness.status("prbs7_locked"))
    relock = harness.words - fall
    dut._log.info(f"prbs7 relocked {relock} word clocks after idle_request fell")
    for _ in range(64):
        await harness.step()
    counted = await harness.register("prbs7_errors")
    if counted:
        misses.append(f"{counted} errors counted in the 64 word clocks after relock")
    if not harness.status("prbs7_locked"):
        misses.append("lock lost after relock")
    assert not misses, "; ".join(misses)


# REGISTERS

async def read_back(harness, name):
    """A register and the output it reads, at the same clock."""
    dut = harness.dut
    dut.reg_addr.value = REGISTERS[name]
    await harness.step()
    output = int(getattr(dut, name).value)
    await harness.step()
    return int(dut.reg_rdata.value), output


@cocotb.test()
async def registers_read_back_override_and_restart(dut):
    front = Front.example()
    lane = Lane(front, rc_ratio=1.0, seed=18, offsets=OFFSETS, noise_rms=NOISE)
    harness = Harness(dut, lane)
    await harness.start()
    misses = []

    # READ-BACK OF THE CONTROL OUTPUTS
    async def compare(where, wanted):
        for name, value in wanted.items():
            read, pin = await read_back(harness, name)
            if (read, pin) != (value, value):
                misses.append(f"{where}: {name} reads {read}, output {pin}, wanted {value}")

    for step, select in (("cal_plus", 1), ("cal_minus", 2)):
        await harness.run(WORDS, lambda: harness.state() == STATES[step])
        for _ in range(10):
            await harness.step()
        await compare(step, {"sel_force": select, "cal_zero": 1, "bias_en": 1})
    await harness.train(WORDS)
    await compare("data", {"sel_force": 0, "cal_zero": 0, "bias_en": 1})
    dut.idle_request.value = 1
    await harness.run(20, lambda: harness.state() == STATES["idle"])
    await harness.step()
    await harness.step()
    await compare("idle", {"sel_force": 0, "cal_zero": 0, "bias_en": 0})
    dut.idle_request.value = 0
    await harness.run(200, lambda: harness.state() == STATES["data"])
    for _ in range(4):
        await harness.step()

    # OVERRIDE AND RELEASE
    trained = {name: int(getattr(dut, name).value) for name in OVERRIDES}
    h1_best, tail_best = best(front, trained["rc_code"])
    if not (near(trained["h1"], h1_best, H1_TOLERANCE) and near(trained["tail"], tail_best, TAIL_TOLERANCE)):
        misses.append(f"from reset: h1 {trained['h1']}, tail {trained['tail']} against {h1_best}, {tail_best}")
    forced = {name: (value + 5 + index) % (16 if name == "rc_code" else 64)
              for index, (name, value) in enumerate(trained.items())}
    for name, value in forced.items():
        await harness.write(f"{name}_set", value)
    await harness.write("override", (1 << len(OVERRIDES)) - 1)
    await harness.step()
    for name, value in forced.items():
        read = await harness.register(name)
        pin = int(getattr(dut, name).value)
        if (read, pin) != (value, value):
            misses.append(f"override: {name} reads {read}, output {pin}, set to {value}")
    await harness.write("override", 0)
    await harness.step()
    for name, value in trained.items():
        read = await harness.register(name)
        pin = int(getattr(dut, name).value)
        if (read, pin) != (value, value):
            misses.append(f"released: {name} reads {read}, output {pin}, trained {value}")

    # SOFT RESTART
    await harness.write("cal_timeout", 1000)
    await harness.write("restart", 1)
    await harness.run(10, lambda: harness.state() == STATES["rc_tune"])
    if harness.status("trained"):
        misses.append("trained status kept through the restart")
    await harness.train(WORDS)
    kept = {name: await harness.register(name) for name in ("cal_timeout", "h1_set", "override")}
    if kept != {"cal_timeout": 1000, "h1_set": forced["h1"], "override": 0}:
        misses.append(f"registers after the restart {kept}")
    h1, tail = int(dut.h1.value), int(dut.tail.value)
    dut._log.info(f"from reset h1 {trained['h1']}, tail {trained['tail']}; after the restart h1 {h1}, tail {tail}; "
                  f"best {h1_best}, {tail_best}")
    if not (near(h1, h1_best, H1_TOLERANCE) and near(tail, tail_best, TAIL_TOLERANCE)):
        misses.append(f"after the restart: h1 {h1}, tail {tail} against {h1_best}, {tail_best}")
    if not harness.status("trained"):
        misses.append("not trained after the restart")
    assert not misses, "; ".join(misses)


# RESET

@cocotb.test()
async def reset_with_word_clock_stopped(dut):
    # The dividers hold the word clock while rst is high, so the logic must reach its reset state with no clock
    # edge at all, and start cleanly when the clock comes back before rst is released.
    for name in ("word", "err", "rc_cmp", "reg_addr", "reg_wdata", "reg_write", "idle_request"):
        getattr(dut, name).value = 0
    dut.clk_word.value = 0
    dut.rst.value = 1
    await Timer(20, "ns")
    values = {name: getattr(dut, name).value for name in (*CODE_OUTPUTS, "status", "word128", "reg_rdata")}
    unknown = [name for name, value in values.items() if not value.is_resolvable]
    assert not unknown, f"unknown with the clock stopped in reset: {unknown}"
    assert outputs(dut) == {"rc_code": 8, "trim_ep": 32, "trim_em": 32, "trim_op": 32, "trim_om": 32, "trim_er": 32,
                            "h1": 32, "tail": 0, "dlev": 32, "sel_force": 0, "cal_zero": 0, "bias_en": 1}

    lane = Lane(Front.example(), rc_ratio=1.0, seed=11, offsets=OFFSETS, noise_rms=NOISE)
    harness = Harness(dut, lane)
    harness.start_clock()
    for _ in range(5):
        await RisingEdge(dut.clk_word)
    harness.clock.stop()
    await Timer(100, "ns")
    assert int(dut.control.state.value) == STATES["start"]

    harness.start_clock()
    for _ in range(3):
        await RisingEdge(dut.clk_word)
    dut.rst.value = 0
    for _ in range(3):
        await harness.step()
    await harness.write("train_dwells", SHORT_DWELLS)
    try:
        await harness.train(WORDS)
    except TrainingError as error:
        raise AssertionError(f"no data after the clock came back: {error}") from None
    assert harness.status("trained")
