import dataclasses
import json
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from . import measure, prbs
from .codes import BANK, FLAG_HIGH, FLAG_LOW, SAMPLERS, Codes, level, thresholds

UI = prbs.UI
MID = 31.5                       # offset-binary centre of a 6-bit code
FULL_TAIL = 63
GAIN_KEYS = ("data.trim", "data.h1", "error.trim", "error.dlev")
BRANCH_MAP = (0, -4, -2, -6, -1, -5, -3, -7)
WORD_BITS = 64

# word[8*b + k] is the bit at time index 8*k + 7 + map[b] of the word
WORD_INDEX = np.array([8 * k + 7 + BRANCH_MAP[b] for b in range(8) for k in range(8)])
ERROR_INDEX = 8 * np.arange(8) + 7
EVEN_PHASE = np.arange(WORD_BITS) % 2 == 1

JITTER_SPAN = 8.0                # jitter nodes reach this many sigma
JITTER_NODES_PER_SIGMA = 2
PHASE_STEP_UI = 0.02
VOLTAGE_STEP = 50e-6             # grid of the ISI distributions


class ModelError(ValueError):
    """An input that the model cannot use."""


def _finite_array(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not an array of numbers") from None
    if array.ndim != 1 or len(array) < minimum:
        raise ModelError(f"{name} must be a 1-D array of {minimum} samples or more")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not a number")
    return array


def _finite(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number") from None
    if not np.isfinite(value) or (positive and value <= 0):
        raise ModelError(f"{name} must be a {'positive' if positive else 'finite'} number, not {value}")
    return value


def _index(value, length, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or not 0 <= value < length:
        raise ModelError(f"{name} must be an index into a record of {length} samples, not {value!r}")
    return int(value)


# FRONT END FROM THE TRANSISTOR RUNS

@dataclasses.dataclass
class Front:
    pulse: np.ndarray            # summer response to one bit out of idle, volts, baseline removed
    peak: int                    # index of cursor 0's sampling instant
    tap: dict                    # rc code -> summer response to one decided bit at tail code 63
    tap_zero: int                # index of the sampling instant of the bit that launched the tap pulse
    gains: dict                  # volts of threshold per code step
    offsets: dict = dataclasses.field(default_factory=dict)
    ctle_offset: float = 0.0
    corner: str = "tt"
    ui: float = UI
    dt: float = 0.5e-12
    rc_ratio: float = 1.0        # RC of the run behind the tap records, against nominal

    def __post_init__(self):
        self.ui = _finite(self.ui, "ui", positive=True)
        self.dt = _finite(self.dt, "dt", positive=True)
        if self.dt >= self.ui:
            raise ModelError("the records must be sampled more finely than one UI")
        self.pulse = _finite_array(self.pulse, "pulse")
        self.peak = _index(self.peak, len(self.pulse), "peak")

        if not isinstance(self.tap, dict) or not self.tap:
            raise ModelError("tap needs the response at one rc code or more")
        taps = {}
        for code, response in self.tap.items():
            try:
                code = int(code)
            except (TypeError, ValueError):
                raise ModelError(f"tap key {code!r} is not an rc code") from None
            if not 0 <= code < 16:
                raise ModelError(f"rc code {code} is outside 0..15")
            taps[code] = _finite_array(response, f"tap at rc code {code}")
            _index(self.tap_zero, len(taps[code]), f"tap_zero of rc code {code}")
        self.tap = dict(sorted(taps.items()))
        self.tap_zero = int(self.tap_zero)

        if not isinstance(self.gains, dict) or set(self.gains) != set(GAIN_KEYS):
            raise ModelError(f"gains must give exactly {', '.join(GAIN_KEYS)}")
        self.gains = {key: _finite(self.gains[key], f"gain {key}", positive=True) for key in GAIN_KEYS}
        self.offsets = _sampler_offsets(self.offsets)
        self.ctle_offset = _finite(self.ctle_offset, "ctle_offset")
        self.rc_ratio = _finite(self.rc_ratio, "rc_ratio", positive=True)
        self.corner = str(self.corner)

    @property
    def step(self):
        """Samples per UI, not necessarily whole."""
        return self.ui / self.dt

    def cursor_range(self):
        first = -int(np.floor(self.peak / self.step))
        last = int(np.floor((len(self.pulse) - 1 - self.peak) / self.step))
        return np.arange(first, last + 1)

    def cursors(self, shift_ui=0.0):
        """Cursors of the +-1 symbol response, sampled shift_ui later than the chosen instants."""
        k = self.cursor_range()
        position = self.peak + (k + np.atleast_1d(shift_ui)[:, None]) * self.step
        values = np.interp(position, np.arange(len(self.pulse)), self.pulse, left=0.0, right=0.0)
        return k, (values[0] if np.ndim(shift_ui) == 0 else values)

    def tap_cursors(self, rc, rc_ratio=None):
        """Tap cursors g[1..] per +-1 decided symbol at full tail code, at an rc code and the lane's RC.

        Only a simulated code has cursors. A lane whose RC differs from the run's stretches the record in time
        after the pulse's onset by the ratio of the two and scales it down by the same ratio, because the
        filter's resistor alone sets the area of its pulse. The decided data idles at 0 (symbol -1), so the
        record is a swing of two symbols and is halved.
        """
        if isinstance(rc, bool) or not isinstance(rc, (int, np.integer)) or not 0 <= rc < 16:
            raise ModelError(f"rc code {rc!r} is outside 0..15")
        if rc not in self.tap:
            simulated = ", ".join(f"{code:04b}" for code in self.tap)
            raise ModelError(f"rc code {rc:04b} has no tap record; the tap was simulated at {simulated}")
        rc_ratio = self.rc_ratio if rc_ratio is None else _finite(rc_ratio, "rc_ratio", positive=True)
        record = self.tap[rc]
        stretch = rc_ratio / self.rc_ratio

        count = int(np.floor((len(record) - 1 - self.tap_zero) / self.step))
        position = self.tap_zero + np.arange(1, count + 1) * self.step
        if stretch != 1.0:
            onset = _onset(record, self.tap_zero)
            later = position > onset
            position[later] = onset + (position[later] - onset) / stretch
        values = np.interp(position, np.arange(len(record)), record, left=0.0, right=0.0)
        return values / stretch / 2

    @classmethod
    def example(cls):
        """A plausible typical front end: h0 about 110 mV, h1 about 49 mV and a tail of about 250 ps, with a tap
        record at every rc code."""
        dt, ui = 0.5e-12, UI
        time = np.arange(0, 60 * ui, dt)
        start = 10 * ui
        since = time - start

        # uneven main lobe and exponential tail
        rise, fall, tau = 30e-12, 64e-12, 250e-12
        lobe = np.exp(-(since / np.where(since < 0, rise, fall)) ** 2)
        tail = np.where(since > 0, (1 - np.exp(-np.clip(since, 0, None) / 20e-12)) * np.exp(-since / tau), 0.0)
        pulse = 0.110 * lobe + 0.0085 * tail

        # one decided bit through the RC filter at each code's time constant, leaving 0.6 UI after its sampling
        # instant, then the summer's bandwidth
        tap_zero = int(round(start / dt))
        after = time - start - 0.6 * ui
        smooth = np.exp(-np.arange(0, 40e-12, dt) / 8e-12)
        taps = {}
        for code, size in enumerate(BANK):
            filter_tau = tau * size
            charge = np.where(after > 0, 1 - np.exp(-np.clip(after, 0, ui) / filter_tau), 0.0)
            decay = np.where(after > ui, np.exp(-np.clip(after - ui, 0, None) / filter_tau), 1.0)
            taps[code] = -0.18 * np.convolve(charge * decay, smooth / smooth.sum())[:len(time)]

        step = 2 * 0.024 / 63 * np.array([4.0, 4.0, 4.0, 8.0])
        gains = dict(zip(GAIN_KEYS, step))
        return cls(pulse=pulse, peak=int(round(start / dt)), tap=taps, tap_zero=tap_zero, gains=gains,
                   corner="example", ui=ui, dt=dt)

    # SAVE AND LOAD

    def _meta(self):
        return {"peak": self.peak, "tap_zero": self.tap_zero, "gains": self.gains, "offsets": self.offsets,
                "ctle_offset": self.ctle_offset, "corner": self.corner, "ui": self.ui, "dt": self.dt,
                "rc_ratio": self.rc_ratio}

    def save(self, path):
        path = Path(path)
        if path.suffix == ".json":
            data = {**self._meta(), "pulse": self.pulse.tolist(), "tap": {str(code): tap.tolist() for code, tap in self.tap.items()}}
            path.write_text(json.dumps(data))
        elif path.suffix == ".npz":
            arrays = {f"tap_{code}": tap for code, tap in self.tap.items()}
            np.savez(path, pulse=self.pulse, meta=np.array(json.dumps(self._meta())), **arrays)
        else:
            raise ModelError(f"a front end is saved as .npz or .json, not {path.suffix or 'no suffix'}")

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            if path.suffix == ".json":
                data = json.loads(path.read_text())
            elif path.suffix == ".npz":
                with np.load(path, allow_pickle=False) as stored:
                    data = json.loads(str(stored["meta"]))
                    data["pulse"] = stored["pulse"]
                    data["tap"] = {int(name[4:]): stored[name] for name in stored.files if name.startswith("tap_")}
            else:
                raise ModelError(f"a front end is read from .npz or .json, not {path.suffix or 'no suffix'}")
            return cls(**data)
        except (KeyError, TypeError, json.JSONDecodeError) as error:
            raise ModelError(f"{path} is not a saved front end: {error}") from None


def _onset(record, start):
    """First sample after `start` at which the tap pulse exceeds 5% of its peak."""
    magnitude = np.abs(record[start:])
    if magnitude.max() <= 0:
        return float(start)
    return float(start + np.argmax(magnitude > 0.05 * magnitude.max()))


def _sampler_offsets(offsets):
    offsets = {} if offsets is None else offsets
    if not isinstance(offsets, dict) or not set(offsets) <= set(SAMPLERS):
        raise ModelError(f"offsets are keyed by sampler, one of {', '.join(SAMPLERS)}")
    return {name: _finite(offsets.get(name, 0.0), f"offset of {name}") for name in SAMPLERS}


# CODES AND THRESHOLDS

def check_codes(codes):
    def code(value, name, width):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 1 << width:
            raise ModelError(f"{name} must be a {width}-bit code, not {value!r}")

    if not isinstance(codes.trim, dict) or set(codes.trim) != set(SAMPLERS):
        raise ModelError(f"trim must give a code for each of {', '.join(SAMPLERS)}")
    for name in SAMPLERS:
        code(codes.trim[name], f"trim of {name}", 6)
    for name in ("h1", "dlev", "tail"):
        code(getattr(codes, name), name, 6)
    code(codes.rc, "rc", 4)
    code(codes.cal_zero, "cal_zero", 1)
    code(codes.bias_en, "bias_en", 1)
    if codes.sel_force not in (0, 1, 2):
        raise ModelError(f"sel_force must be 00, 01 or 10, not {codes.sel_force!r}")
    return codes


def sampler_thresholds(front, codes, offsets=None):
    """Threshold of each sampler in volts at the summer output."""
    check_codes(codes)
    offsets = front.offsets if offsets is None else offsets
    gain = front.gains
    h1 = gain["data.h1"] * (codes.h1 - MID)
    found = {}
    for name, sign in (("ep", 1), ("em", -1), ("op", 1), ("om", -1)):
        found[name] = gain["data.trim"] * (codes.trim[name] - MID) + sign * h1 + offsets[name]
    found["er"] = gain["error.dlev"] * (codes.dlev - MID) + gain["error.trim"] * (codes.trim["er"] - MID) + offsets["er"]
    return found


def _bits(values, name="bits"):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not an array") from None
    if array.ndim != 1 or len(array) == 0:
        raise ModelError(f"{name} must be a 1-D array of one bit or more")
    if not np.all((array == 0) | (array == 1)):
        raise ModelError(f"{name} must be 0 or 1")
    return array.astype(np.int8)


# PATTERNS

class _Lfsr:
    """b[n] = b[n - length] xor b[n - tap], started from a state whose bit j is b[-1 - j], as prbs.prbs7."""

    def __init__(self, length, tap, state):
        if not 0 < state < 1 << length:
            raise ModelError(f"a PRBS{length} seed must be 1 to {(1 << length) - 1}, not {state}")
        self.length, self.tap = length, tap
        self.last = np.array([(state >> (length - 1 - index)) & 1 for index in range(length)], dtype=np.int8)

    def take(self, count):
        bits = np.empty(self.length + count, dtype=np.int8)
        bits[:self.length] = self.last
        # every bit of a block of `tap` depends only on bits before the block
        for start in range(self.length, len(bits), self.tap):
            end = min(start + self.tap, len(bits))
            bits[start:end] = bits[start - self.length:end - self.length] ^ bits[start - self.tap:end - self.tap]
        self.last = bits[-self.length:]
        return bits[self.length:]


class _Repeat:
    def __init__(self, bits):
        self.bits, self.at = _bits(bits, "pattern"), 0

    def take(self, count):
        index = (self.at + np.arange(count)) % len(self.bits)
        self.at = (self.at + count) % len(self.bits)
        return self.bits[index]


def _pattern(pattern, seed):
    if isinstance(pattern, str):
        if pattern == "prbs7":
            return _Lfsr(7, 6, seed)
        if pattern == "prbs31":
            return _Lfsr(31, 28, seed)
        raise ModelError(f"unknown pattern {pattern!r}, not prbs7, prbs31 or an array of bits")
    return _Repeat(pattern)


# BIT-LEVEL LANE

class Lane:
    """The lane word by word, with the logic's codes, for the logic's testbench."""

    def __init__(self, front, rc_ratio=None, pattern="prbs7", seed=1, offsets=None, ctle_offset=0.0, noise_rms=0.0):
        self.front = front
        self.rc_ratio = front.rc_ratio if rc_ratio is None else _finite(rc_ratio, "rc_ratio", positive=True)
        extra = _sampler_offsets(offsets)
        self.offsets = {name: front.offsets[name] + extra[name] for name in SAMPLERS}
        self.ctle_offset = front.ctle_offset + _finite(ctle_offset, "ctle_offset")
        self.noise_rms = _finite(noise_rms, "noise_rms")
        if self.noise_rms < 0:
            raise ModelError("noise_rms cannot be negative")

        k, self.cursor = front.cursors()
        self.pre, self.post = -k[0], k[-1]
        self.memory = max(self.post, max(len(front.tap_cursors(code, self.rc_ratio)) for code in front.tap))
        self.source = _pattern(pattern, seed)
        self.random = np.random.default_rng(seed)
        self._taps = {}

        # pattern and line start at index self.base, and the first word follows a full history
        self.base = 0
        self.pattern = self.source.take(self.memory + 4 * WORD_BITS)
        self.line = self.pattern.copy()
        self.time = self.memory
        self.decided = self.pattern[:self.memory].copy()
        self.flip_next = self.time
        self.words = 0
        self.expected = None     # the last word as sent before any injected error

    def _tap(self, rc):
        if rc not in self._taps:
            cursors = self.front.tap_cursors(rc, self.rc_ratio)
            self._taps[rc] = np.r_[0.0, cursors, np.zeros(self.memory - len(cursors))]
        return self._taps[rc]

    def _extend(self, end):
        if end > self.base + len(self.line):
            more = self.source.take(max(end - self.base - len(self.line), 16 * WORD_BITS))
            self.pattern = np.r_[self.pattern, more]
            self.line = np.r_[self.line, more]
        keep = self.time - self.memory - self.base
        if keep > 32 * WORD_BITS:
            self.pattern, self.line, self.base = self.pattern[keep:], self.line[keep:], self.base + keep

    def inject(self, count):
        """Flip the next `count` bits sent, after the reference pattern is taken."""
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
            raise ModelError(f"count must be a whole number of bits, not {count!r}")
        start = max(self.flip_next, self.time)
        self._extend(start + count)
        self.line[start - self.base:start - self.base + count] ^= 1
        self.flip_next = start + count

    def rc_cmp(self, tap):
        """Tuning comparator: 1 when the held level is above the reference at ladder tap `tap`.

        The taps are numbered as on the replica's ladder: 0 is the low flag, k the threshold below code k
        (between codes k - 1 and k) and 16 the high flag.
        """
        if isinstance(tap, bool) or not isinstance(tap, (int, np.integer)) or not 0 <= tap <= 16:
            raise ModelError(f"ladder tap must be 0 to 16, not {tap!r}")
        reference = ([FLAG_LOW] + thresholds() + [FLAG_HIGH])[tap]
        return int(level(self.rc_ratio) > reference)

    def step(self, codes):
        """The next 64-bit word and its 8 error bits, as arrays of 0 and 1 in the lane's word format."""
        check_codes(codes)
        start = self.time
        self._extend(start + WORD_BITS + self.pre)
        at = start - self.base
        sent = self.line[at - self.post:at + WORD_BITS + self.pre].astype(float) * 2 - 1
        self.expected = self.pattern[at:at + WORD_BITS][WORD_INDEX]
        self.time += WORD_BITS
        self.words += 1

        if not codes.bias_en:
            self.decided = np.r_[self.decided, np.zeros(WORD_BITS, np.int8)][-self.memory:]
            return np.zeros(WORD_BITS, np.int8), np.zeros(8, np.int8)

        # summer without the tap
        noise = self.random.normal(0.0, self.noise_rms, WORD_BITS) if self.noise_rms > 0 else 0.0
        if codes.cal_zero:
            channel = noise + np.zeros(WORD_BITS)
        else:
            channel = np.convolve(sent, self.cursor, "valid") + self.ctle_offset + noise

        # thresholds by phase
        threshold = sampler_thresholds(self.front, codes, self.offsets)
        plus = np.where(EVEN_PHASE, threshold["ep"], threshold["op"])
        minus = np.where(EVEN_PHASE, threshold["em"], threshold["om"])

        # with the tap off its rc code plays no part, so that code needs no tap record
        if codes.cal_zero or codes.tail == 0:
            tap = np.zeros(self.memory + 1)
        else:
            tap = self._tap(codes.rc) * codes.tail / FULL_TAIL

        # Decisions feed back through the tap, so each bit waits on the ones before it. We start from the bits
        # sent and repeat until nothing changes. Pass m fixes bit m for good, and one pass is the usual case.
        guess = self.line[at:at + WORD_BITS].copy()
        for _ in range(WORD_BITS + 1):
            history = np.r_[self.decided, guess].astype(float) * 2 - 1
            summer = channel + np.convolve(history, tap, "valid")[:WORD_BITS]
            above_plus, above_minus = summer > plus, summer > minus
            if codes.sel_force == 1:
                decided = above_plus
            elif codes.sel_force == 2:
                decided = above_minus
            else:
                previous = np.r_[self.decided[-1], guess[:-1]]
                decided = np.where(previous == 1, above_plus, above_minus)
            decided = decided.astype(np.int8)
            if np.array_equal(decided, guess):
                break
            guess = decided

        self.decided = np.r_[self.decided, decided][-self.memory:]
        errors = (summer[ERROR_INDEX] > threshold["er"]).astype(np.int8)
        return decided[WORD_INDEX], errors


def pack(bits):
    """An array of bits as an integer, bit i of the integer from bits[i]."""
    return int(sum(int(bit) << index for index, bit in enumerate(bits)))


# SUMMER AT THE SAMPLING INSTANTS

def _folded(front, codes, shifts):
    """Cursors per +-1 symbol at each shift (UI), with the tail tap's cursors added as if every decision were right."""
    k, cursor = front.cursors(np.asarray(shifts, dtype=float))
    if codes.tail == 0:
        return k, cursor
    tap = front.tap_cursors(codes.rc) * codes.tail / FULL_TAIL
    if len(tap) > k[-1]:
        extra = len(tap) - k[-1]
        k = np.r_[k, k[-1] + 1 + np.arange(extra)]
        cursor = np.pad(cursor, ((0, 0), (0, extra)))
    first = int(np.nonzero(k == 1)[0][0])
    cursor[:, first:first + len(tap)] += tap
    return k, cursor


def summer_samples(front, codes, bits, phase_ui=0.0):
    """Summer output at each bit's sampling instant for a pattern sent, its ends held as the bench transmitter holds them."""
    check_codes(codes)
    bits = _bits(bits)
    k, cursor = _folded(front, codes, [_finite(phase_ui, "phase_ui")])
    symbols = 2.0 * bits - 1
    padded = np.r_[np.full(k[-1], symbols[0]), symbols, np.full(-k[0], symbols[-1])]
    return np.convolve(padded, cursor[0], "valid") + front.ctle_offset


def pattern_eye(front, codes, bits, start=0):
    """Smaller of the two eyes split by the previous bit, over the pattern from bit `start` on."""
    bits = _bits(bits)
    summer = summer_samples(front, codes, bits)
    previous = np.r_[bits[0], bits[:-1]]
    return measure.split_eye(summer[start:], bits[start:], previous[start:])


# STATISTICAL EYE

@dataclasses.dataclass
class Eye:
    height_v: float              # smaller of the two split eyes at the sampling instant
    width_ui: float              # smaller horizontal opening
    margin_v: float              # twice the distance from the nearer edge to each sampler's threshold, smallest
    heights_v: tuple             # previous bit 0, previous bit 1
    thresholds_v: dict
    phase_ui: np.ndarray
    top_v: np.ndarray            # lower edge of the ones at the rate, by previous bit and phase
    bottom_v: np.ndarray         # upper edge of the zeros
    ber: float
    noise_rms: float
    jitter_rms_ui: float
    corner: str

    def label(self):
        return (f"model estimate at {self.ber:.0e}, {self.noise_rms * 1e3:g} mV rms noise, "
                f"{self.jitter_rms_ui:g} UI rms jitter")


def _jitter(jitter_rms_ui):
    """Sampling offsets in node steps, their Gaussian weights, and the node step in UI."""
    if jitter_rms_ui == 0:
        return np.zeros(1, int), np.ones(1), PHASE_STEP_UI
    count = int(np.ceil(JITTER_SPAN * JITTER_NODES_PER_SIGMA))
    nodes = np.arange(-count, count + 1)
    weights = np.exp(-0.5 * (nodes / JITTER_NODES_PER_SIGMA) ** 2)
    return nodes, weights / weights.sum(), jitter_rms_ui / JITTER_NODES_PER_SIGMA


def _isi(values, half):
    """Distribution of sum(values[k] * a[k]) over independent +-1 symbols, on a grid of 2 * half + 1 bins."""
    size = 2 * half + 1
    pmf = np.zeros(size)
    pmf[half] = 1.0
    for value in np.abs(values):
        shift = value / VOLTAGE_STEP
        if shift == 0:
            continue
        whole, part = int(shift), shift - int(shift)
        up, down = np.zeros(size), np.zeros(size)
        up[whole:] += (1 - part) * pmf[:size - whole]
        up[whole + 1:] += part * pmf[:size - whole - 1]
        down[:size - whole] += (1 - part) * pmf[whole:]
        down[:size - whole - 1] += part * pmf[whole + 1:]
        pmf = 0.5 * (up + down)
    return pmf


def _distributions(front, codes, shifts, noise_rms):
    """Main cursor, first cursor and the cumulative ISI-plus-noise distributions below and above each grid level."""
    k, cursor = _folded(front, codes, shifts)
    zero = int(np.nonzero(k == 0)[0][0])
    h0, h1 = cursor[:, zero], cursor[:, zero + 1]
    isi = np.delete(cursor, [zero, zero + 1], axis=1)
    reach = np.abs(isi).sum(axis=1).max() + JITTER_SPAN * noise_rms + 4 * VOLTAGE_STEP
    half = int(np.ceil(reach / VOLTAGE_STEP))

    if noise_rms > 0:
        width = int(np.ceil(JITTER_SPAN * noise_rms / VOLTAGE_STEP))
        edges = (np.arange(-width, width + 2) - 0.5) * VOLTAGE_STEP / noise_rms
        kernel = np.diff(ndtr(edges))
    below, above = [], []
    for row in isi:
        pmf = _isi(row, half)
        if noise_rms > 0:
            pmf = np.convolve(pmf, kernel / kernel.sum(), "same")
        below.append(np.cumsum(pmf))
        above.append(np.cumsum(pmf[::-1])[::-1])
    return h0, h1, np.array(below), np.array(above), -half * VOLTAGE_STEP


def _edge(cumulative, rows, origin, means, weights, ber, ones):
    """Level with probability `ber` of a one below it (ones) or of a zero above it, mixed over the jitter nodes."""
    keep = weights > 1e-3 * ber
    rows, means, weights = rows[keep], means[keep], weights[keep]
    size = cumulative.shape[1]

    def probability(level):
        position = (level - means - origin) / VOLTAGE_STEP
        index = np.clip(np.floor(position).astype(int), 0, size - 2)
        fraction = np.clip(position - index, 0.0, 1.0)
        value = (1 - fraction) * cumulative[rows, index] + fraction * cumulative[rows, index + 1]
        return float(np.sum(weights * value))

    # the mixture's probability is monotonic in the level, so bisect it
    low, high = means.min() + origin, means.max() + origin + (size - 1) * VOLTAGE_STEP
    for _ in range(48):
        middle = 0.5 * (low + high)
        if (probability(middle) >= ber) == ones:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def _edges(front, codes, noise_rms, jitter_rms_ui, ber, phases):
    """Top and bottom edges at the rate, by previous bit (0, 1) and phase, with phases in jitter node steps."""
    nodes, weights, node_step = _jitter(jitter_rms_ui)
    lowest, highest = phases.min() + nodes.min(), phases.max() + nodes.max()
    offsets = np.arange(lowest, highest + 1)
    h0, h1, below, above, origin = _distributions(front, codes, offsets * node_step, noise_rms)

    top, bottom = np.zeros((2, len(phases))), np.zeros((2, len(phases)))
    for column, phase in enumerate(phases):
        rows = phase + nodes - lowest
        for previous, sign in ((0, -1), (1, 1)):
            centre = sign * h1[rows] + front.ctle_offset
            top[previous, column] = _edge(below, rows, origin, centre + h0[rows], weights, ber, True)
            bottom[previous, column] = _edge(above, rows, origin, centre - h0[rows], weights, ber, False)
    return top, bottom, node_step


def _width(phase_ui, opening):
    """Span of phases around 0 over which the opening stays positive, its ends interpolated."""
    centre = int(np.argmin(np.abs(phase_ui)))
    if opening[centre] <= 0:
        return 0.0
    ends = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < len(opening) and opening[index + direction] > 0:
            index += direction
        outer = index + direction
        if not 0 <= outer < len(opening):
            ends.append(phase_ui[index])
            continue
        fraction = opening[index] / (opening[index] - opening[outer])
        ends.append(phase_ui[index] + fraction * (phase_ui[outer] - phase_ui[index]))
    return float(ends[1] - ends[0])


def _margin(threshold, top, bottom):
    """Twice the distance from each half's samplers to its nearer edge, smallest; half 0 is the -h1 side."""
    found = []
    for previous, names in ((0, ("em", "om")), (1, ("ep", "op"))):
        for name in names:
            found.append(2 * min(top[previous] - threshold[name], threshold[name] - bottom[previous]))
    return min(found)


def _check_rate(noise_rms, jitter_rms_ui, ber):
    noise_rms, jitter_rms_ui, ber = (_finite(noise_rms, "noise_rms"), _finite(jitter_rms_ui, "jitter_rms_ui"),
                                     _finite(ber, "ber"))
    if noise_rms < 0 or not 0 <= jitter_rms_ui < 0.1 or not 0 < ber < 0.1:
        raise ModelError("noise and jitter must be small and not negative, and the rate between 0 and 0.1")
    return noise_rms, jitter_rms_ui, ber


def statistical_eye(front, codes, noise_rms=1e-3, jitter_rms_ui=0.02, ber=1e-12, sweep=True):
    """Eye at a bit error rate estimate from every cursor's two-point distribution, Gaussian noise and sampling jitter.

    Each half, split by the previous decided bit, is its own eye about its own +h1 or -h1 threshold. Jitter moves
    the sampling instant against the channel's pulse. The tap pulse leaves on the same clock, so it is held still.
    """
    check_codes(codes)
    noise_rms, jitter_rms_ui, ber = _check_rate(noise_rms, jitter_rms_ui, ber)
    _, _, node_step = _jitter(jitter_rms_ui)
    stride = max(1, int(round(PHASE_STEP_UI / node_step)))
    count = int(np.floor(0.5 / (stride * node_step))) if sweep else 0
    phases = stride * np.arange(-count, count + 1)
    top, bottom, _ = _edges(front, codes, noise_rms, jitter_rms_ui, ber, phases)

    phase_ui = phases * node_step
    centre = int(np.argmin(np.abs(phase_ui)))
    heights = (float(top[0, centre] - bottom[0, centre]), float(top[1, centre] - bottom[1, centre]))

    # horizontal opening at the samplers' own thresholds, which stay put as the phase moves
    threshold = sampler_thresholds(front, codes)
    width = float("nan")
    if sweep:
        spans = []
        for previous, names in ((0, ("em", "om")), (1, ("ep", "op"))):
            clear = np.min([np.minimum(top[previous] - threshold[name], threshold[name] - bottom[previous])
                            for name in names], axis=0)
            spans.append(_width(phase_ui, clear))
        width = min(spans)
    return Eye(height_v=min(heights), width_ui=width, margin_v=_margin(threshold, top[:, centre], bottom[:, centre]),
               heights_v=heights, thresholds_v=threshold, phase_ui=phase_ui, top_v=top, bottom_v=bottom, ber=ber,
               noise_rms=noise_rms, jitter_rms_ui=jitter_rms_ui, corner=front.corner)


# BEST CODES

@dataclasses.dataclass
class Best:
    codes: Codes                 # trims as calibration leaves them, dlev at the (1, 1) level
    dlev10: int                  # dlev code of the (1, 0) level
    height_v: float
    margin_v: float
    method: str


def calibrated_trims(front):
    """Trim codes as offset calibration leaves them, with h1 and dlev held at code 32 (half a step above centre)."""
    gain, offset = front.gains, front.offsets
    wanted = {"ep": offset["ep"] + 0.5 * gain["data.h1"], "op": offset["op"] + 0.5 * gain["data.h1"],
              "em": offset["em"] - 0.5 * gain["data.h1"], "om": offset["om"] - 0.5 * gain["data.h1"]}
    trims = {name: MID - volts / gain["data.trim"] for name, volts in wanted.items()}
    trims["er"] = MID - (offset["er"] + 0.5 * gain["error.dlev"]) / gain["error.trim"]
    return {name: int(min(max(round(trims[name]), 0), 63)) for name in SAMPLERS}


def _halves(front, codes, method, options):
    """Top and bottom edge of each half at the sampling instant."""
    if method == "statistical":
        top, bottom, _ = _edges(front, codes, *options, np.zeros(1, int))
        return top[:, 0], bottom[:, 0]
    bits = prbs.prbs7(3 * 127)
    summer = summer_samples(front, codes, bits)[2 * 127:]
    current, previous = bits[2 * 127:], bits[2 * 127 - 1:-1]
    top = [summer[(previous == before) & (current == 1)].min() for before in (0, 1)]
    bottom = [summer[(previous == before) & (current == 0)].max() for before in (0, 1)]
    return np.array(top), np.array(bottom)


def best_codes(front, rc_code, method="statistical", tails=None, noise_rms=1e-3, jitter_rms_ui=0.02, ber=1e-12):
    """Tail, h1 and the two error levels at which the model's eye is widest, at an rc code.

    The tail code maximises the smaller opening. The h1 code then centres the two halves on their thresholds
    as far as its step allows, and dlev sits at the mean (1, 1) and (1, 0) levels that the LMS converges to.
    """
    if method not in ("statistical", "pattern"):
        raise ModelError(f"method must be statistical or pattern, not {method!r}")
    options = _check_rate(noise_rms, jitter_rms_ui, ber)
    trims = calibrated_trims(front)
    codes = Codes(trim=trims, h1=32, dlev=32, tail=0, rc=rc_code)
    check_codes(codes)

    # tail code, coarse scan then its neighbours
    found = {}

    def opening(tail):
        if tail not in found:
            codes.tail = tail
            top, bottom = _halves(front, codes, method, options)
            found[tail] = (float(np.min(top - bottom)), top, bottom)
        return found[tail][0]

    if tails is None:
        coarse = max(list(range(0, 64, 4)) + [63], key=opening)
        tails = range(max(coarse - 3, 0), min(coarse + 4, 64))
    tail = max(tails, key=opening)
    height, top, bottom = found[tail]
    codes.tail = tail

    # h1 code with the widest margin
    margins = []
    for h1 in range(64):
        codes.h1 = h1
        margins.append(_margin(sampler_thresholds(front, codes), top, bottom))
    codes.h1 = int(np.argmax(margins))

    # error levels
    k, cursor = _folded(front, codes, [0.0])
    h0, h1 = cursor[0, k == 0][0], cursor[0, k == 1][0]
    rest = front.gains["error.trim"] * (trims["er"] - MID) + front.offsets["er"]
    levels = [int(min(max(round((h0 + sign * h1 + front.ctle_offset - rest) / front.gains["error.dlev"] + MID), 0), 63))
              for sign in (1, -1)]
    codes.dlev = levels[0]
    return Best(codes=codes, dlev10=levels[1], height_v=height, margin_v=float(max(margins)), method=method)


@dataclasses.dataclass
class TapWorth:
    off_v: float                 # tail tap off, h1 trained
    fixed_v: float               # trained at rc code 1000
    tuned_v: float               # trained at the tuned rc code
    tuned_rc: int
    label: str


def tap_worth(front, tuned_rc, noise_rms=1e-3, jitter_rms_ui=0.02, ber=1e-12):
    """Eye at the rate with the tail tap off, trained at the fixed code 1000, and trained at the tuned code."""
    options = {"noise_rms": noise_rms, "jitter_rms_ui": jitter_rms_ui, "ber": ber}
    off = best_codes(front, 8, tails=[0], **options)
    fixed = best_codes(front, 8, **options)
    tuned = best_codes(front, tuned_rc, **options)
    eye = statistical_eye(front, tuned.codes, sweep=False, **options)
    return TapWorth(off_v=off.height_v, fixed_v=fixed.height_v, tuned_v=tuned.height_v, tuned_rc=tuned_rc, label=eye.label())
