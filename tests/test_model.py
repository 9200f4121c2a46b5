import numpy as np
import pytest

from igura import model, prbs
from igura.codes import BANK, SAMPLERS, Codes
from igura.model import Front, Lane, ModelError

UI = prbs.UI
STEP = 10                         # samples per UI in the hand-made records
GAIN = 2 * 0.024 / 63             # one trim step
GAINS = {"data.trim": GAIN, "data.h1": 4 * GAIN, "error.trim": GAIN, "error.dlev": 8 * GAIN}
MAP = (0, -4, -2, -6, -1, -5, -3, -7)


def front_of(cursors, tap=None, peak=40, length=400, **extra):
    """A front end whose records are straight lines between the given cursors (k: volts per +-1 symbol)."""
    pulse = np.zeros(length)
    for k, value in cursors.items():
        pulse[peak + k * STEP] = value
    record = np.zeros(length)
    for k, value in (tap or {}).items():
        record[peak + k * STEP] = 2 * value
    return Front(pulse=pulse, peak=peak, tap={8: record}, tap_zero=peak, gains=GAINS, ui=UI, dt=UI / STEP, **extra)


def codes_of(h1=0.0, dlev=0.0, tail=0, rc=8, **extra):
    """Codes with the trims at mid-scale and h1 and dlev nearest the given volts."""
    return Codes(trim={name: 32 for name in SAMPLERS}, h1=int(round(h1 / GAINS["data.h1"] + 31.5)),
                 dlev=int(round(dlev / GAINS["error.dlev"] + 31.5)), tail=tail, rc=rc, **extra)


def run(lane, codes, words):
    found = [lane.step(codes) for _ in range(words)]
    return np.array([word for word, _ in found]), np.array([error for _, error in found])


# FRONT END

def test_cursors_are_the_pulse_itself():
    # a bit out of idle is one symbol high, so the +-1 cursors are the pulse's samples
    front = front_of({-1: 0.01, 0: 0.1, 1: 0.04})
    k, cursor = front.cursors()
    assert cursor[k == 0][0] == pytest.approx(0.1)
    assert cursor[k == 1][0] == pytest.approx(0.04)
    assert cursor[k == -1][0] == pytest.approx(0.01)


def test_tap_cursors_halve_the_record():
    # idle decided data is the symbol -1, so one decided bit swings two symbols
    front = front_of({0: 0.1}, tap={2: -0.02, 3: -0.01})
    tap = front.tap_cursors(8)
    assert tap[1] == pytest.approx(-0.02)
    assert tap[2] == pytest.approx(-0.01)
    assert tap[0] == pytest.approx(0.0)


def test_tap_at_another_code_is_stretched_by_the_bank():
    tau = 4 * UI
    time = np.arange(0, 60 * UI, UI / STEP)
    record = np.where(time >= 20 * UI, -0.04 * np.exp(-(time - 20 * UI) / tau), 0.0)
    front = Front(pulse=np.r_[np.zeros(20), 0.1, np.zeros(20)], peak=20, tap={8: record}, tap_zero=int(19.5 * STEP),
                  gains=GAINS, dt=UI / STEP)
    simulated, larger = front.tap_cursors(8), front.tap_cursors(12)
    assert larger[3] / larger[2] == pytest.approx(np.exp(-UI / (BANK[12] * tau)), rel=1e-3)
    assert simulated[3] / simulated[2] == pytest.approx(np.exp(-UI / tau), rel=1e-3)
    # the resistor alone sets the pulse's area
    assert np.sum(larger) == pytest.approx(np.sum(simulated), rel=0.03)


def test_example_is_plausible():
    front = Front.example()
    k, cursor = front.cursors()
    assert 0.10 < cursor[k == 0][0] < 0.12
    assert 0.04 < cursor[k == 1][0] < 0.05
    assert -0.020 < front.tap_cursors(8)[1] < -0.010


@pytest.mark.parametrize("suffix", [".npz", ".json"])
def test_save_and_load(tmp_path, suffix):
    front = Front.example()
    front.offsets["op"] = 2e-3
    path = tmp_path / f"front{suffix}"
    front.save(path)
    again = Front.load(path)
    assert np.array_equal(again.pulse, front.pulse)
    assert np.array_equal(again.tap[8], front.tap[8])
    assert again.offsets == front.offsets
    assert (again.peak, again.tap_zero, again.gains) == (front.peak, front.tap_zero, front.gains)


@pytest.mark.parametrize("change", [
    {"pulse": np.r_[0.1, np.nan, 0.0]},
    {"pulse": []},
    {"peak": 10_000},
    {"peak": -1},
    {"tap": {}},
    {"tap": {16: np.zeros(400)}},
    {"tap": {8: np.zeros(20)}},
    {"gains": {"data.trim": GAIN}},
    {"gains": {**GAINS, "data.h1": -1.0}},
    {"offsets": {"xx": 1e-3}},
    {"dt": 1e-9},
])
def test_garbled_front_fails(change):
    fields = {"pulse": np.r_[np.zeros(40), 0.1, np.zeros(359)], "peak": 40, "tap": {8: np.zeros(400)}, "tap_zero": 40,
              "gains": GAINS, "dt": UI / STEP}
    with pytest.raises(ModelError):
        Front(**{**fields, **change})


def test_load_of_a_bad_file_fails(tmp_path):
    path = tmp_path / "front.json"
    path.write_text('{"pulse": [0.1, 0.0]}')
    with pytest.raises(ModelError):
        Front.load(path)


# THRESHOLDS

def test_thresholds_follow_the_lane_notes():
    front = front_of({0: 0.1}, offsets={"ep": 1e-3, "er": -2e-3})
    codes = Codes(trim={"ep": 40, "em": 40, "op": 32, "om": 32, "er": 30}, h1=42, dlev=20, tail=0, rc=8)
    threshold = model.sampler_thresholds(front, codes)
    assert threshold["ep"] == pytest.approx(GAIN * 8.5 + 4 * GAIN * 10.5 + 1e-3)
    assert threshold["em"] == pytest.approx(GAIN * 8.5 - 4 * GAIN * 10.5)
    assert threshold["op"] == pytest.approx(GAIN * 0.5 + 4 * GAIN * 10.5)
    assert threshold["er"] == pytest.approx(8 * GAIN * -11.5 + GAIN * -1.5 - 2e-3)


@pytest.mark.parametrize("change", [{"h1": 64}, {"tail": -1}, {"rc": 16}, {"sel_force": 3}, {"cal_zero": 2},
                                    {"trim": {"ep": 32}}, {"dlev": 31.5}, {"bias_en": True}])
def test_garbled_codes_fail(change):
    codes = codes_of()
    for name, value in change.items():
        setattr(codes, name, value)
    with pytest.raises(ModelError):
        Lane(front_of({0: 0.1})).step(codes)


# LANE

def test_word_format_and_pattern():
    lane = Lane(front_of({0: 0.1}), pattern="prbs7", seed=1)
    start = lane.time
    words, _ = run(lane, codes_of(), 3)
    sent = prbs.prbs7(start + 3 * 64, 1)[start:]
    for number, word in enumerate(words):
        for b in range(8):
            for k in range(8):
                assert word[8 * b + k] == sent[64 * number + 8 * k + 7 + MAP[b]]


def test_prbs31_recurrence():
    lane = Lane(front_of({0: 0.1}), pattern="prbs31", seed=0x7FFFFFFF)
    bits = lane.source.take(500)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert 200 < bits.sum() < 300


def test_error_bits_pair_with_branch_zero():
    lane = Lane(front_of({0: 0.1}))
    words, errors = run(lane, codes_of(dlev=0.05), 4)
    assert np.array_equal(errors, words[:, :8])
    assert errors.sum() > 0
    _, errors = run(lane, codes_of(dlev=0.12), 4)
    assert errors.sum() == 0


def test_unrolled_first_tap():
    # h1 above h0 closes a single threshold, and only the right sign of h1 opens it
    front = front_of({0: 0.05, 1: 0.07})

    def errors(codes):
        lane = Lane(front)
        words = [(lane.step(codes)[0] != lane.expected).sum() for _ in range(50)]
        return int(np.sum(words))

    assert errors(codes_of(h1=0.07)) == 0
    assert errors(codes_of(h1=-0.07)) > 100
    assert errors(codes_of(h1=0.0)) > 100
    assert errors(codes_of(h1=0.07, sel_force=1)) > 100
    assert errors(codes_of(h1=0.07, sel_force=2)) > 100


def test_tail_tap_cancels_with_its_own_sign():
    front = front_of({0: 0.05, 2: 0.06}, tap={2: -0.06})

    def errors(tail):
        lane = Lane(front)
        return int(sum((lane.step(codes_of(tail=tail))[0] != lane.expected).sum() for _ in range(50)))

    assert errors(63) == 0
    assert errors(0) > 100


@pytest.mark.parametrize("trim, even", [(25, 1), (26, 0)])
def test_calibration_zero_sees_offsets_and_trims(trim, even):
    # threshold of ep: (trim - 31.5) steps, half an h1 step at code 32, and its 3 mV offset
    lane = Lane(front_of({0: 0.1}), offsets={"ep": 3e-3})
    codes = codes_of(sel_force=1, cal_zero=1)
    codes.h1 = 32
    codes.trim["ep"] = trim
    word, _ = lane.step(codes)
    assert np.all(word[:32] == even)
    assert np.all(word[32:] == 0)


@pytest.mark.parametrize("dlev, error", [(32, 0), (31, 1)])
def test_calibration_zero_error_sampler(dlev, error):
    lane = Lane(front_of({0: 0.1}), offsets={"er": -2e-3})
    codes = codes_of(cal_zero=1)
    codes.dlev = dlev
    assert np.all(lane.step(codes)[1] == error)


def test_bias_off_gives_zeros():
    lane = Lane(front_of({0: 0.1}))
    word, errors = lane.step(codes_of(bias_en=0, dlev=-0.19))
    assert word.sum() == 0 and errors.sum() == 0


def test_inject_gives_exactly_that_many_errors():
    front = Front.example()
    clean, hit = Lane(front), Lane(front)
    codes = codes_of(h1=0.048, dlev=0.11, tail=17)
    run(clean, codes, 2)
    run(hit, codes, 2)
    hit.inject(3)
    hit.inject(2)
    wrong = 0
    for _ in range(4):
        word, _ = hit.step(codes)
        assert np.array_equal(clean.step(codes)[0], hit.expected)
        wrong += int(np.sum(word != hit.expected))
    assert wrong == 5


def test_lane_is_deterministic_for_a_seed():
    front = Front.example()
    codes = codes_of(h1=0.048, dlev=0.11, tail=17)
    first, again, other = (Lane(front, seed=seed, noise_rms=20e-3) for seed in (5, 5, 6))
    assert np.array_equal(run(first, codes, 20)[0], run(again, codes, 20)[0])
    assert not np.array_equal(run(first, codes, 20)[1], run(other, codes, 20)[1])


@pytest.mark.parametrize("ratio, tap, above", [(1.0, 7, 1), (1.0, 8, 0), (1.0, 15, 0), (1.0, 16, 1),
                                               (0.5, 15, 1), (1.6, 16, 0), (1.5, 0, 0), (0.55, 14, 1)])
def test_tuning_comparator(ratio, tap, above):
    assert Lane(front_of({0: 0.1}), rc_ratio=ratio).rc_cmp(tap) == above


@pytest.mark.parametrize("tap", [-1, 17, 2.0])
def test_tuning_comparator_rejects_a_bad_tap(tap):
    with pytest.raises(ModelError):
        Lane(front_of({0: 0.1})).rc_cmp(tap)


def test_lane_rejects_a_bad_pattern():
    with pytest.raises(ModelError):
        Lane(front_of({0: 0.1}), pattern="prbs9")
    with pytest.raises(ModelError):
        Lane(front_of({0: 0.1}), pattern=[0, 1, 2])
    with pytest.raises(ModelError):
        Lane(front_of({0: 0.1}), seed=0)


def test_pack():
    assert model.pack([1, 0, 1, 1]) == 0b1101
