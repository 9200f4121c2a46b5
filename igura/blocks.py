"""Block runs at the corner that the model and the lane take their figures from."""

import dataclasses
import math

import numpy as np

from . import measure, prbs
from .codes import SAMPLERS, Codes
from .decks import CLOCK_EDGE, FRONT_PROBES, LEAD, SETTLED, UI, decision_path, deck, front_deck
from .spice import SpiceError, simulate, simulate_all

PULSE_AT = 24            # bit at which the transmitter sends its one bit out of idle
PULSE_BITS = 80          # the channel alone delays the pulse by about 30 UI
TAP_LAUNCH = SETTLED     # decided-data pulse into the filter, once the bias lines have settled
COPY_DELAY = 32e-12      # clk_buf's ckdp after its ckp, 32 ps at tt and 37 ps at slow in the tap runs
DELAY_BITS = 40
DELAY_PROBES = ["v(sump)", "v(sumn)", "v(ckp)", "v(ckn)", "v(dfp)", "v(dfn)"]
TAP_PROBES = [*FRONT_PROBES, "v(dfp)", "v(dfn)", "v(ckdp)", "v(ckdn)"]
TAP_NEEDS = ["v(sump)", "v(sumn)", "v(dfp)", "v(dfn)"]


@dataclasses.dataclass
class Pulse:
    """The summer's response to one bit out of idle, and the clock phase that samples it at its peak."""
    dt: float
    response: np.ndarray    # baseline removed, from two bits before the peak
    peak: int               # index of the sampling instant of the bit itself
    peak_offset: float      # bit start at the transmitter to that instant
    clock_delay: float      # bench clock delay that puts a buffered clock edge there
    buffer_delay: float


@dataclasses.dataclass
class Tap:
    """The summer's response to one bit of decided data into the tail filter at full tail code."""
    rc: int
    dt: float
    response: np.ndarray    # baseline removed; decided data steps by two symbols, low to high and back
    zero: int               # index of the sampling instant of the bit that launched it


def summer_output(waves):
    return waves["v(sump)"] - waves["v(sumn)"]


def sampling_edges(waves):
    """Rising and falling crossings of the buffered clock, each the sampling instant of one bit."""
    times, _ = measure.crossing_directions(waves["time"], waves["v(ckp)"] - waves["v(ckn)"])
    return times


def clock_buffer_delay(waves, after):
    """Delay from the bench clock's rising crossing to the buffered clock's."""
    bench = measure.crossings(waves["time"], waves["v(ck8p)"] - waves["v(ck8n)"], 0, 1)
    buffered = measure.crossings(waves["time"], waves["v(ckp)"] - waves["v(ckn)"], 0, 1)
    delays = [buffered[buffered > edge][0] - edge for edge in bench[bench > after] if np.any(buffered > edge)]
    if len(delays) < 4:
        raise SpiceError("the clock buffer's output did not follow the bench clock")
    return float(np.median(delays))


def clock_delay_for(peak_offset, buffer_delay):
    """Bench clock delay that puts a buffered clock crossing on each bit's pulse peak."""
    return float((LEAD + peak_offset - buffer_delay - CLOCK_EDGE / 2) % (2 * UI))


def grid(waves):
    time = waves["time"]
    dt = float(time[1] - time[0])
    if not np.allclose(np.diff(time), dt, rtol=1e-3, atol=0):
        raise SpiceError("a pulse record is not on a uniform grid")
    return time, dt


def paired(first, second, probes):
    """The shared uniform grid of two runs that must hold every probe as finite values on the same times."""
    for waves in (first, second):
        missing = [name for name in ["time", *probes] if name not in waves]
        if missing:
            raise SpiceError(f"a run holds no {', '.join(missing)}")
        lengths = {len(waves[name]) for name in ["time", *probes]}
        if len(lengths) != 1 or min(lengths) < 3 or not all(np.all(np.isfinite(waves[name])) for name in ["time", *probes]):
            raise SpiceError("a run holds vectors of different lengths or values that are not numbers")
    time, dt = grid(first)
    if len(second["time"]) != len(time) or not np.allclose(second["time"], time, rtol=0, atol=dt / 100):
        raise SpiceError("the two runs are not on the same grid")
    return time, dt


# SUMMER PULSE

def summer_pulse(setup, level, rc):
    """One bit out of idle through pad, channel, CTLE and summer, tap off, with the five samplers as load."""
    stop = LEAD + PULSE_BITS * UI
    one, zero = simulate_all(setup, [(f"pulse_{name}", front_deck(setup, level, PULSE_AT, 0, None, 0.0, stop, rc, sign=sign),
                                      FRONT_PROBES) for name, sign in (("one", 1), ("zero", -1))])
    return pulse_from_runs(one, zero)


def pulse_from_runs(one, zero):
    """The summer pulse from a one and a zero sent out of idle at bit PULSE_AT.

    The summer is still settling from the supply ramp when the bit arrives, by a few mV that decay over
    the channel's tail. Half the difference of the two runs cancels that drift point by point, so the
    long tail is kept; a median taken before the bit put about 1 mV into every later cursor.
    """
    time, dt = paired(one, zero, FRONT_PROBES)
    response = (summer_output(one) - summer_output(zero)) / 2
    start = LEAD + PULSE_AT * UI
    window = (time > start) & (time < start + 48 * UI)
    if not np.any(window):
        raise SpiceError("the pulse runs end before the bit is sent")
    peak = int(np.nonzero(window)[0][np.argmax(response[window])])
    if response[peak] <= 0 or response[peak] < -response[window].min():
        raise SpiceError(f"the summer pulse peaks at {response[peak] * 1e3:.1f} mV and dips to "
                         f"{response[window].min() * 1e3:.1f} mV, so the one and the zero are swapped")
    first = peak - int(round(2 * UI / dt))
    buffer_delay = clock_buffer_delay(one, SETTLED)
    peak_offset = float(time[peak]) - start
    return Pulse(dt, response[first:], peak - first, peak_offset, clock_delay_for(peak_offset, buffer_delay), buffer_delay)


# TAP DELAY

def tap_delay(setup, level, pulse, h1_code):
    """Sampling edge to the decided data at the filter, from a short PRBS through the lane's decision path.

    The tap is off, so the decisions are the bits sent as long as the eye is open, which the pairing of
    every change of decision with a crossing of the fed-back data checks.
    """
    bits = prbs.prbs7(DELAY_BITS)
    stop = LEAD + pulse.peak_offset + (DELAY_BITS + 2) * UI
    start = Codes(trim={key: 32 for key in SAMPLERS}, h1=h1_code, dlev=32, tail=0, rc=8)
    folder = setup.folder / "tap_delay"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "decision_path.cir").write_text(decision_path())
    text = deck(setup, level, bits, start, pulse.clock_delay, stop, DELAY_PROBES, top=folder / "decision_path.cir")
    waves = simulate(setup, "tap_delay", text, DELAY_PROBES)
    edges = sampling_edges(waves)
    index = np.round((edges - LEAD - pulse.peak_offset) / UI).astype(int)
    keep = (index >= 12) & (index < DELAY_BITS)
    cross, signs = measure.crossing_directions(waves["time"], waves["v(dfp)"] - waves["v(dfn)"])
    return measure.tap_delay(edges[keep], bits[index[keep]], cross, signs, UI)


# TAP PULSE

def even_rise(pulse):
    """Rise of dfb_mux's even input, half a UI ahead of the first delayed clock edge after TAP_LAUNCH."""
    delayed = pulse.clock_delay + CLOCK_EDGE / 2 + pulse.buffer_delay + COPY_DELAY
    edge = delayed + 2 * UI * math.ceil((TAP_LAUNCH - delayed) / (2 * UI))
    return edge - UI / 2


def select_margin(waves, rise):
    """Least time between the delayed clock's edges that pass the even input and that input's own edges.

    The decided bit must take both its edges from the clock, so the even input must be high through the
    whole half period of ckdp that selects it.
    """
    times, signs = measure.crossing_directions(waves["time"], waves["v(ckdp)"] - waves["v(ckdn)"])
    inside = (times > rise) & (times < rise + 2 * UI)
    if list(signs[inside]) != [1, -1]:
        raise SpiceError(f"the delayed clock crosses {len(signs[inside])} times while the even input is high, "
                         "not rising and then falling once each")
    return float(min(times[inside][0] - rise, rise + 2 * UI - times[inside][1]))


def tap_runs(setup, level, pulse, rcs):
    """One bit of decided data through dfb_mux into the tail filter at full tail code with the line idle,
    and the same run with the mux's inputs idle, at each tail filter code asked for; each code's pair of waves."""
    stop = LEAD + PULSE_BITS * UI
    rise = even_rise(pulse)
    names = [(rc, name, launch) for rc in rcs for name, launch in (("pulse", rise), ("idle", None))]
    runs = simulate_all(setup, [(f"tap_{rc:04b}_{name}",
                                 front_deck(setup, level, None, 63, launch, pulse.clock_delay, stop, rc, mux=True, probes=TAP_PROBES),
                                 TAP_PROBES) for rc, name, launch in names])
    for (rc, name, launch), waves in zip(names, runs):
        margin = UI if launch is None else select_margin(waves, launch)
        if margin < UI / 4:
            raise SpiceError(f"in tap_{rc:04b}_{name} the delayed clock switches dfb_mux {margin * 1e12:.1f} ps "
                             "from an edge of its even input")
    return {rc: tuple(waves for (code, _, _), waves in zip(names, runs) if code == rc) for rc in rcs}


def launch_crossing(launched, idle):
    """The rising crossing of dfp-dfn that carries the decided bit, and the falling one that ends it.

    Only crossings where the idle run's decided data sits low are counted, which leaves out the
    power-up, when both runs start from the same levels.
    """
    time = launched["time"]
    data = launched["v(dfp)"] - launched["v(dfn)"]
    rest = idle["v(dfp)"] - idle["v(dfn)"]
    low = float(np.median(rest[len(rest) // 2:]))
    if not low < 0:
        raise SpiceError(f"the idle run's decided data settles at {low * 1e3:.0f} mV, not low")
    times, signs = measure.crossing_directions(time, data)
    held = np.interp(times, time, rest) < low / 2
    times, signs = times[held], signs[held]
    if list(signs) != [1, -1]:
        raise SpiceError(f"the decided data crosses {len(signs)} times in the launched run, not rising and then falling once each")
    if not 0.5 * UI < times[1] - times[0] < 1.5 * UI:
        raise SpiceError(f"the decided bit is {(times[1] - times[0]) / UI:.2f} UI long, not one")
    return float(times[0]), float(times[1])


def tap_from_runs(rc, launched, idle, delay):
    """The tap pulse, the launched run less the idle one. Its zero is the sampling instant of the bit that
    launched it, the measured rise of the decided data less the tap delay."""
    if not 0 < delay < 3 * UI:
        raise SpiceError(f"a tap delay of {delay * 1e12:.1f} ps is outside 0 to 3 UI")
    time, dt = paired(launched, idle, TAP_NEEDS)
    response = summer_output(launched) - summer_output(idle)
    rise, _ = launch_crossing(launched, idle)
    zero = int(round((rise - delay - time[0]) / dt))
    first = zero - int(round(2 * UI / dt))
    if first < 0:
        raise SpiceError("the tap pulse record starts too late")
    return Tap(rc, dt, response[first:], zero - first)


def tap_pulses(setup, level, pulse, rcs, delay):
    return {rc: tap_from_runs(rc, *runs, delay) for rc, runs in tap_runs(setup, level, pulse, rcs).items()}
