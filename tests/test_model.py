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


def tap_front(codes=(8,)):
    tau = 4 * UI
    time = np.arange(0, 60 * UI, UI / STEP)
    record = np.where(time >= 20 * UI, -0.04 * np.exp(-(time - 20 * UI) / tau), 0.0)
    return Front(pulse=np.r_[np.zeros(20), 0.1, np.zeros(20)], peak=20, tap={code: record for code in codes},
                 tap_zero=int(19.5 * STEP), gains=GAINS, dt=UI / STEP), tau


def test_tap_at_a_code_not_simulated_fails():
    front, _ = tap_front()
    with pytest.raises(ModelError):
        front.tap_cursors(12)
    with pytest.raises(ModelError):
        model.statistical_eye(front, codes_of(tail=20, rc=12), sweep=False)
    with pytest.raises(ModelError):
        model.tap_worth(front, 12)
    with pytest.raises(ModelError):
        Lane(front).step(codes_of(tail=20, rc=12))
    # with the tap off its code does nothing, so none is needed
    Lane(front).step(codes_of(tail=0, rc=12))
    eye = model.statistical_eye(front, codes_of(tail=0, rc=12), noise_rms=0, jitter_rms_ui=0, sweep=False)
    assert eye.height_v == pytest.approx(0.2, abs=1e-4)


def test_tap_at_another_rc_is_stretched_by_the_ratio():
    front, tau = tap_front()
    simulated, slower = front.tap_cursors(8), front.tap_cursors(8, rc_ratio=1.25)
    assert slower[3] / slower[2] == pytest.approx(np.exp(-UI / (1.25 * tau)), rel=1e-3)
    assert simulated[3] / simulated[2] == pytest.approx(np.exp(-UI / tau), rel=1e-3)
    # the resistor alone sets the pulse's area
    assert np.sum(slower) == pytest.approx(np.sum(simulated), rel=0.03)


def test_example_has_a_tap_at_every_code():
    front = Front.example()
    assert sorted(front.tap) == list(range(16))
    fast, slow = front.tap_cursors(0), front.tap_cursors(15)
    assert fast[4] / fast[3] < slow[4] / slow[3]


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
    for count in (3, 1, 70):
        hit.inject(count)
        wrong = 0
        for _ in range(3):
            word, _ = hit.step(codes)
            assert np.array_equal(clean.step(codes)[0], hit.expected)
            wrong += int(np.sum(word != hit.expected))
        assert wrong == count


def test_lane_is_deterministic_for_a_seed():
    front = Front.example()
    codes = codes_of(h1=0.048, dlev=0.11, tail=17)
    first, again, other = (Lane(front, seed=seed, noise_rms=20e-3) for seed in (5, 5, 6))
    assert np.array_equal(run(first, codes, 20)[0], run(again, codes, 20)[0])
    assert not np.array_equal(run(first, codes, 20)[1], run(other, codes, 20)[1])


@pytest.mark.parametrize("ratio, tap, above", [(1.0, 8, 1), (1.0, 9, 0), (1.0, 16, 0), (1.0, 0, 1),
                                               (0.5, 16, 1), (1.6, 0, 0), (1.5, 1, 0), (0.55, 15, 1)])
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


# SUMMER SAMPLES AND PATTERN EYE

def test_summer_samples_by_hand():
    front = front_of({-1: 0.01, 0: 0.1, 1: 0.03}, tap={2: -0.04}, ctle_offset=2e-3)
    bits = prbs.prbs7(127)
    a = 2 * bits - 1
    n = np.arange(2, 126)
    for tail, share in ((63, 1.0), (21, 1 / 3)):
        summer = model.summer_samples(front, codes_of(tail=tail), bits)
        wanted = 0.1 * a[n] + 0.03 * a[n - 1] + 0.01 * a[n + 1] - share * 0.04 * a[n - 2] + 2e-3
        assert summer[n] == pytest.approx(wanted, abs=1e-9)


def test_pattern_eye_by_hand():
    # h1 is unrolled, so only h2 and the pre-cursor close the eye
    front = front_of({-1: 0.01, 0: 0.1, 1: 0.045, 2: 0.02})
    assert model.pattern_eye(front, codes_of(), prbs.prbs7(3 * 127), start=254) == pytest.approx(2 * (0.1 - 0.03))


@pytest.mark.parametrize("bits", [[], [0, 1, 2, 1], [[0, 1], [1, 0]], [0.5, 1]])
def test_summer_samples_reject_bad_bits(bits):
    with pytest.raises(ModelError):
        model.summer_samples(front_of({0: 0.1}), codes_of(), bits)


# STATISTICAL EYE

def test_statistical_eye_without_noise_is_the_worst_case():
    eye = model.statistical_eye(front_of({0: 0.1, 1: 0.045, 2: 0.02}), codes_of(), noise_rms=0, jitter_rms_ui=0)
    assert eye.height_v == pytest.approx(0.16, abs=1e-4)


def test_statistical_eye_with_noise_by_hand():
    # the worst ISI pattern has probability 1/2 in each half, so each edge sits Q^-1(2 ber) sigma inside it
    eye = model.statistical_eye(front_of({0: 0.1, 1: 0.045, 2: 0.02}), codes_of(), noise_rms=1e-3, jitter_rms_ui=0,
                                sweep=False)
    assert eye.height_v == pytest.approx(0.16 - 2 * 1e-3 * 6.9334, abs=1e-4)
    assert eye.heights_v[0] == pytest.approx(eye.heights_v[1], abs=1e-6)
    assert "1e-12" in eye.label() and "1 mV" in eye.label() and "0.02 UI" not in eye.label()


def test_statistical_eye_with_jitter_by_hand():
    # a triangle 1 UI wide at its base: a sampling error t loses 2 t / UI of the peak, and |t| beyond
    # Q^-1(ber / 2) sigma has probability ber
    peak, height = 40, 0.1
    pulse = np.zeros(400)
    pulse[peak - 5:peak + 6] = height * (1 - np.abs(np.arange(-5, 6)) / 5)
    front = Front(pulse=pulse, peak=peak, tap={8: np.zeros(400)}, tap_zero=peak, gains=GAINS, dt=UI / STEP)
    eye = model.statistical_eye(front, codes_of(), noise_rms=0, jitter_rms_ui=0.02, sweep=False)
    assert eye.height_v == pytest.approx(2 * height * (1 - 2 * 0.02 * 7.1305), abs=2e-3)
    assert "0.02 UI" in eye.label()


@pytest.mark.parametrize("offsets, half", [({"ep": 0.02}, 1), ({"em": -0.02}, 0), ({"op": 0.015, "om": -0.01}, 1),
                                           ({"op": 0.01, "om": -0.015}, 0)])
def test_margin_and_width_take_the_worse_half(offsets, half):
    # a triangle 1 UI wide: at threshold th the half stays open for 1 - |th| / h0 of a UI
    peak, height = 40, 0.1
    pulse = np.zeros(400)
    pulse[peak - 5:peak + 6] = height * (1 - np.abs(np.arange(-5, 6)) / 5)
    front = Front(pulse=pulse, peak=peak, tap={8: np.zeros(400)}, tap_zero=peak, gains=GAINS, dt=UI / STEP,
                  offsets=offsets)
    codes = codes_of()
    threshold = model.sampler_thresholds(front, codes)
    worst = max(abs(threshold[name]) for name in (("em", "om"), ("ep", "op"))[half])
    eye = model.statistical_eye(front, codes, noise_rms=0, jitter_rms_ui=0)
    assert eye.margin_v == pytest.approx(2 * (height - worst), abs=1e-4)
    assert eye.width_ui == pytest.approx(1 - worst / height, abs=2e-3)


@pytest.mark.parametrize("options", [{"ber": 0}, {"ber": 0.5}, {"noise_rms": np.nan}, {"noise_rms": -1e-3},
                                     {"jitter_rms_ui": -0.01}, {"jitter_rms_ui": 0.5}])
def test_statistical_eye_rejects_bad_options(options):
    with pytest.raises(ModelError):
        model.statistical_eye(front_of({0: 0.1}), codes_of(), **options)


# BEST CODES

def geometric_front(tap_stretch=1.0):
    # channel tail 10 mV * r^(k-2) from h2 on, r = exp(-1/4); the tap's record leaves at 1.5 UI and at full
    # code gives -20 mV * r^(k-2), or decays tap_stretch times slower
    ratio = np.exp(-0.25)
    cursors = {0: 0.1, 1: 0.04, **{k: 0.01 * ratio ** (k - 2) for k in range(2, 30)}}
    front = front_of(cursors)
    after = np.arange(400) / STEP - 2 - front.tap_zero / STEP
    front.tap[8] = np.where(after >= -0.5, -0.04 * ratio ** (after / tap_stretch), 0.0)
    return front


def test_best_codes_by_hand():
    front = geometric_front()
    best = model.best_codes(front, 8, noise_rms=0, jitter_rms_ui=0)
    codes = best.codes
    assert codes.tail in (31, 32)
    assert codes.h1 == 45                                          # 40 mV in 3.05 mV steps from 31.5
    rest = GAIN * (codes.trim["er"] - 31.5)
    assert codes.dlev == round((0.14 - rest) / (8 * GAIN) + 31.5)  # (1, 1) level, h0 + h1
    assert best.dlev10 == round((0.06 - rest) / (8 * GAIN) + 31.5)
    assert best.height_v == pytest.approx(0.2, abs=2.5e-3)
    assert model.best_codes(front, 8, method="pattern", noise_rms=0, jitter_rms_ui=0).codes.tail in (31, 32)


def test_calibrated_trims_absorb_the_half_step():
    trims = model.calibrated_trims(front_of({0: 0.1}, offsets={"ep": 3e-3}))
    # ep: 3 mV offset and half an h1 step (1.52 mV) above, in 0.76 mV steps
    assert trims["ep"] == round(31.5 - (3e-3 + 2 * GAIN) / GAIN)
    assert trims["em"] == round(31.5 + 2)
    assert trims["er"] == round(31.5 - 4)


def test_tap_worth_orders_off_fixed_and_tuned():
    # the tap simulated at code 1000 decays 25% slower than the channel; at code 0011 it was simulated at the
    # channel's own rate
    front = geometric_front(tap_stretch=1.25)
    with pytest.raises(ModelError):
        model.tap_worth(front, 3, noise_rms=1e-3, jitter_rms_ui=0)
    after = np.arange(400) / STEP - 2 - front.tap_zero / STEP
    front.tap[3] = np.where(after >= -0.5, -0.04 * np.exp(-0.25) ** after, 0.0)
    worth = model.tap_worth(front, 3, noise_rms=1e-3, jitter_rms_ui=0)
    assert worth.off_v < worth.fixed_v < worth.tuned_v
    assert worth.tuned_v == pytest.approx(0.2 - 2e-3 * 7.03, abs=1.5e-3)
    assert "1e-12" in worth.label


def test_best_codes_rejects_bad_input():
    with pytest.raises(ModelError):
        model.best_codes(front_of({0: 0.1}), 16)
    with pytest.raises(ModelError):
        model.best_codes(front_of({0: 0.1}), 8, method="median")


def test_lane_is_error_free_at_the_best_codes():
    front = Front.example()
    best = model.best_codes(front, 8)
    lane = Lane(front, noise_rms=1e-3, seed=3)
    words, _ = run(lane, best.codes, 1)
    wrong = sum(int(np.sum(lane.step(best.codes)[0] != lane.expected)) for _ in range(500))
    assert wrong == 0


# PLOTS

def test_plots_are_small_pngs(tmp_path):
    from igura import plots

    front = geometric_front()
    eye = model.statistical_eye(front, model.best_codes(front, 8, tails=[31]).codes, jitter_rms_ui=0)
    plots.model_eye(eye, tmp_path / "eye.png", "geometric pulse")
    trace = {"word": np.arange(100), "h1": np.arange(100) % 64, "tail": np.zeros(100), "dlev": np.full(100, 40)}
    plots.training_trace(trace, tmp_path / "training.png", "ramp", best={"h1": 45, "tail": 31})
    for name in ("eye.png", "training.png"):
        assert (tmp_path / name).read_bytes()[:4] == b"\x89PNG"
        assert (tmp_path / name).stat().st_size < 150_000
    with pytest.raises(ValueError):
        plots.training_trace({"word": np.arange(3)}, tmp_path / "none.png", "empty")
