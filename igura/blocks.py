"""Block runs at the corner that the model and the lane take their figures from."""

import dataclasses

import numpy as np

from . import measure, prbs
from .codes import SAMPLERS, Codes
from .decks import CLOCK_EDGE, FRONT_PROBES, LEAD, SETTLED, UI, decision_path, deck, front_deck
from .spice import SpiceError, simulate, simulate_all

PULSE_AT = 24            # bit at which the transmitter sends its one bit out of idle
PULSE_BITS = 80          # the channel alone delays the pulse by about 30 UI
TAP_LAUNCH = SETTLED     # decided-data pulse into the filter, once the bias lines have settled
DELAY_BITS = 40
DELAY_PROBES = ["v(sump)", "v(sumn)", "v(ckp)", "v(ckn)", "v(dfp)", "v(dfn)"]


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
    if not np.allclose(np.diff(time), dt, rtol=1e-3):
        raise SpiceError("a pulse record is not on a uniform grid")
    return time, dt


# SUMMER PULSE

def summer_pulse(setup, level, rc):
    """One bit out of idle through pad, channel, CTLE and summer, tap off, with the five samplers as load.

    The summer is still settling from the supply ramp when the bit arrives, by a few mV that decay over
    the channel's tail. Half the difference of a one and a zero out of idle cancels that drift point by
    point, so the long tail is kept; a median taken before the bit put about 1 mV into every later cursor.
    """
    stop = LEAD + PULSE_BITS * UI
    runs = simulate_all(setup, [(f"pulse_{name}", front_deck(setup, level, PULSE_AT, 0, None, 0.0, stop, rc, sign=sign),
                                 FRONT_PROBES) for name, sign in (("one", 1), ("zero", -1))])
    time, dt = grid(runs[0])
    if len(runs[1]["time"]) != len(time) or not np.allclose(runs[1]["time"], time):
        raise SpiceError("the two pulse runs are not on the same grid")
    response = (summer_output(runs[0]) - summer_output(runs[1])) / 2
    start = LEAD + PULSE_AT * UI
    window = (time > start) & (time < start + 48 * UI)
    peak = int(np.nonzero(window)[0][np.argmax(response[window])])
    first = peak - int(round(2 * UI / dt))
    buffer_delay = clock_buffer_delay(runs[0], SETTLED)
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

def tap_runs(setup, level, pulse, rcs):
    """Decided-data pulse into the tail filter at full tail code with the line idle, and the same run
    without it, at each tail filter code asked for; each code's pair of waves."""
    stop = LEAD + PULSE_BITS * UI
    names = [(rc, name, launch) for rc in rcs for name, launch in (("pulse", TAP_LAUNCH), ("idle", None))]
    runs = simulate_all(setup, [(f"tap_{rc:04b}_{name}", front_deck(setup, level, None, 63, launch, pulse.clock_delay, stop, rc),
                                 FRONT_PROBES) for rc, name, launch in names])
    return {rc: tuple(waves for (code, _, _), waves in zip(names, runs) if code == rc) for rc in rcs}


def tap_from_runs(rc, launched, idle, delay):
    """The tap pulse, the run less the idle one. Bit n's pulse enters the filter `delay` after bit n's own
    sampling instant, which is the tap's zero."""
    time, dt = grid(launched)
    if len(idle["time"]) != len(time) or not np.allclose(idle["time"], time):
        raise SpiceError("the two tap runs are not on the same grid")
    response = summer_output(launched) - summer_output(idle)
    zero = int(round((TAP_LAUNCH - delay - time[0]) / dt))
    first = zero - int(round(2 * UI / dt))
    if first < 0:
        raise SpiceError("the tap pulse record starts too late")
    return Tap(rc, dt, response[first:], zero - first)


def tap_pulses(setup, level, pulse, rcs, delay):
    return {rc: tap_from_runs(rc, *runs, delay) for rc, runs in tap_runs(setup, level, pulse, rcs).items()}
