"""Measurements on lane waveforms: crossings, sampled bits, the summer eye, alignment, tap delay, energy and the model's agreement."""

import numpy as np


class MeasureError(ValueError):
    """A waveform or record that a measurement cannot use."""


def _checked(times, values):
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise MeasureError("a waveform holds a value that is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("a waveform's time must rise at every point")
    return times, values


def crossings(times, values, level=0.0, direction=0):
    """Times at which the waveform crosses `level`, interpolated; direction +1 rising, -1 falling, 0 both."""
    times, values = _checked(times, values)
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction > 0:
        index = index[rising]
    elif direction < 0:
        index = index[~rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def crossing_directions(times, values, level=0.0):
    """Crossing times and their directions (+1 rising, -1 falling), in time order."""
    times, values = _checked(times, values)
    up, down = crossings(times, values, level, 1), crossings(times, values, level, -1)
    every = np.concatenate([up, down])
    signs = np.concatenate([np.ones(len(up), int), -np.ones(len(down), int)])
    order = np.argsort(every)
    return every[order], signs[order]


def sample(times, values, at):
    times, values = _checked(times, values)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < times[0] or at.max() > times[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(at, times, values)


def bits_at(times, values, at, level=0.0):
    return (sample(times, values, at) > level).astype(int)


def align(received, sent):
    """The offset into `sent` at which `received` has the fewest errors, and that count."""
    received, sent = np.asarray(received, dtype=int), np.asarray(sent, dtype=int)
    if len(received) == 0 or len(received) > len(sent):
        raise MeasureError(f"cannot align {len(received)} received bits against {len(sent)} sent")
    if not set(np.unique(received)) <= {0, 1} or not set(np.unique(sent)) <= {0, 1}:
        raise MeasureError("bits must be 0 or 1")
    errors = [int(np.sum(received != sent[offset:offset + len(received)])) for offset in range(len(sent) - len(received) + 1)]
    best = int(np.argmin(errors))
    return best, errors[best]


def place(stream, sent, step=8):
    """Offset into `sent` whose every step-th bit matches the stream best, and its error count.

    A branch may start before the pattern does, so an offset can be negative; bits that fall outside
    `sent` are not compared, and an offset must leave all but one step's worth of the stream in it.
    """
    stream, sent = np.asarray(stream, dtype=int), np.asarray(sent, dtype=int)
    if len(stream) < 2 or not set(np.unique(stream)) <= {0, 1} or not set(np.unique(sent)) <= {0, 1}:
        raise MeasureError("a stream needs two or more bits of 0 or 1")
    best = None
    for offset in range(-step, len(sent) - step * (len(stream) - 1) + step):
        positions = offset + step * np.arange(len(stream))
        inside = (positions >= 0) & (positions < len(sent))
        if np.sum(inside) < len(stream) - 1:
            continue
        count = int(np.sum(sent[positions[inside]] != stream[inside]))
        if best is None or count < best[1]:
            best = (offset, count)
    if best is None:
        raise MeasureError("the stream is longer than the bits sent")
    return best


def split_eye(samples, current, previous):
    """Eye height at the sampling instants, the smaller of the eyes split by the previous bit.

    For each previous bit the eye is the lowest sample of a current one less the highest sample of a current zero.
    """
    samples = np.asarray(samples, dtype=float)
    current, previous = np.asarray(current, dtype=int), np.asarray(previous, dtype=int)
    if not samples.shape == current.shape == previous.shape:
        raise MeasureError("samples and bits differ in length")
    eyes = []
    for before in (0, 1):
        ones = samples[(previous == before) & (current == 1)]
        zeros = samples[(previous == before) & (current == 0)]
        if len(ones) == 0 or len(zeros) == 0:
            raise MeasureError(f"no pattern with previous bit {before} has both a one and a zero")
        eyes.append(ones.min() - zeros.max())
    return min(eyes)


def tap_delay(edges, bits, cross_times, cross_signs, ui, least_share=0.75):
    """Delay from each sampling edge to the decided-data crossing that carries its transition.

    `edges` are the sampling instants of consecutive bits and `bits` the bits sent there. A change of bit
    pairs at a delay d when a crossing of the fed-back data in its direction lies within a quarter UI of
    its edge plus d. Every delay between 0 and 3 UI that a change and a crossing give is tried, and the one
    that pairs the most changes, then with the least spread, is kept; the median of its delays is returned.
    At least `least_share` of the changes must pair. The rest may be missed, because the samplers decide
    a bit wrong now and then while their threshold DACs still settle (up to 7.3 ns at slow).
    """
    edges, bits = np.asarray(edges, dtype=float), np.asarray(bits, dtype=int)
    cross_times, cross_signs = np.asarray(cross_times, dtype=float), np.asarray(cross_signs, dtype=int)
    if len(edges) != len(bits) or len(cross_times) != len(cross_signs):
        raise MeasureError("edges and bits, or crossings and directions, differ in length")
    change = np.nonzero(np.diff(bits))[0] + 1
    if len(change) < 4:
        raise MeasureError("too few changes of decision to find the tap delay")
    launch, signs = edges[change], np.where(bits[change] > bits[change - 1], 1, -1)
    candidates = sorted({float(time - start) for start, sign in zip(launch, signs)
                         for time in cross_times[cross_signs == sign] if 0 < time - start < 3 * ui})
    best = None
    for delay in candidates:
        found = []
        for start, sign in zip(launch, signs):
            near = cross_times[(cross_signs == sign) & (np.abs(cross_times - start - delay) < ui / 4)]
            if len(near):
                found.append(float(near[np.argmin(np.abs(near - start - delay))] - start))
        key = (len(found), -float(np.ptp(found)))
        if best is None or key > best[0]:
            best = (key, found)
    if best is None or len(best[1]) < least_share * len(launch) or -best[0][1] > ui / 2:
        raise MeasureError("no crossing of the fed-back data follows enough changes of decision")
    return float(np.median(best[1]))


def energy_per_bit(powers_w, bit_rate):
    """Energy per bit in joules from a list of (name, watts)."""
    if bit_rate <= 0:
        raise MeasureError("bit rate must be positive")
    total = 0.0
    for name, watts in powers_w:
        if not np.isfinite(watts) or watts < 0:
            raise MeasureError(f"power of {name} is {watts} W")
        total += watts
    return total / bit_rate


def eye_width(times, values, edges, current, previous, ui, step=0.5e-12):
    """Horizontal opening of the split eye around the sampling instants, in seconds.

    Each half of the eye (split by the previous bit) keeps the threshold midway across its opening at
    the sampling instants, as its slicer would. The instants are then moved together in steps of `step`
    out to half a UI either side, and the opening is the span of offsets around zero at which every
    sample of both halves stays on its own side of its half's threshold.
    """
    times, values = _checked(times, values)
    edges = np.asarray(edges, dtype=float)
    current, previous = np.asarray(current, dtype=int), np.asarray(previous, dtype=int)
    if step <= 0 or step >= ui / 4:
        raise MeasureError(f"a step of {step} s does not resolve a {ui} s bit")
    if len(edges) == 0 or not edges.shape == current.shape == previous.shape:
        raise MeasureError("sampling instants and bits differ in length, or there are none")
    count = int(np.floor(ui / 2 / step))
    offsets = step * np.arange(-count, count + 1)
    if edges.min() + offsets[0] < times[0] or edges.max() + offsets[-1] > times[-1]:
        raise MeasureError("the sampling instants moved by half a UI leave the waveform")

    halves = []
    centre = np.interp(edges, times, values)
    for before in (0, 1):
        ones, zeros = (previous == before) & (current == 1), (previous == before) & (current == 0)
        if not np.any(ones) or not np.any(zeros):
            raise MeasureError(f"no pattern with previous bit {before} has both a one and a zero")
        halves.append((ones, zeros, (centre[ones].min() + centre[zeros].max()) / 2))

    def margin(offset):
        sampled = np.interp(edges + offset, times, values)
        return min(min(sampled[ones].min() - threshold, threshold - sampled[zeros].max())
                   for ones, zeros, threshold in halves)

    opening = np.array([margin(offset) for offset in offsets])
    if opening[count] <= 0:
        return 0.0
    low, high = count, count
    while low > 0 and opening[low - 1] > 0:
        low -= 1
    while high < len(offsets) - 1 and opening[high + 1] > 0:
        high += 1
    return float(offsets[high] - offsets[low])


# CURSORS BY LEAST SQUARES

def fit_cursors(samples, bits, index, first=-2, last=30):
    """Cursors of the +-1 symbol response and a DC term, fitted to samples taken at the bits `index` of `bits`.

    Sample n is taken as DC + sum over k of c[k] a[index[n] - k], with a = 2 bits - 1, so the symbols from
    index - last to index - first must all be in `bits`. Returns k, the cursors and the DC term.
    """
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits)
    try:
        index = np.asarray(index, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("bit indices must be whole numbers") from None
    if samples.ndim != 1 or samples.shape != index.shape:
        raise MeasureError("samples and bit indices differ in length")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not a number")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    if not np.all(np.isfinite(index)) or np.any(index != np.round(index)):
        raise MeasureError("bit indices must be whole numbers")
    if first > last:
        raise MeasureError(f"no cursors from {first} to {last}")
    index = index.astype(int)
    k = np.arange(first, last + 1)
    unknowns = len(k) + 1
    # one more sample than unknowns leaves a residual, so a fit that explains every sample exactly is not taken
    if len(samples) <= unknowns:
        raise MeasureError(f"{len(samples)} samples cannot fit {unknowns} unknowns")
    if index.min() - last < 0 or index.max() - first >= len(bits):
        raise MeasureError(f"a sample needs a symbol outside the {len(bits)} bits sent")

    symbols = 2.0 * bits - 1
    matrix = np.column_stack([symbols[index - shift] for shift in k] + [np.ones(len(samples))])
    if np.linalg.matrix_rank(matrix) < unknowns:
        raise MeasureError("the pattern cannot tell every cursor apart")
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    return k, solution[:-1], float(solution[-1])


def worst_cursor_difference(k, fitted, expected, first=2):
    """Largest |fitted - expected| over cursors k >= first, and the cursor at which it is found."""
    k = np.asarray(k)
    fitted, expected = np.asarray(fitted, dtype=float), np.asarray(expected, dtype=float)
    if not k.ndim == fitted.ndim == expected.ndim == 1 or not len(k) == len(fitted) == len(expected):
        raise MeasureError("cursor numbers and the two sets of cursors differ in length")
    if not np.all(np.isfinite(fitted)) or not np.all(np.isfinite(expected)):
        raise MeasureError("a cursor is not a number")
    chosen = k >= first
    if not np.any(chosen):
        raise MeasureError(f"no cursor from {first} on")
    difference = np.abs(fitted[chosen] - expected[chosen])
    worst = int(np.argmax(difference))
    return float(difference[worst]), int(k[chosen][worst])


def agreement_pct(model_eye_mv, transistor_eye_mv):
    """How far the model's eye lies from the transistors', in percent of the transistors' eye.

    A closed or zero transistor eye leaves nothing to agree with, so it fails rather than giving a
    negative or infinite percentage that an upper limit would pass.
    """
    model_eye, transistor_eye = float(model_eye_mv), float(transistor_eye_mv)
    if not (np.isfinite(model_eye) and np.isfinite(transistor_eye)):
        raise MeasureError(f"an eye is not a number (model {model_eye}, transistors {transistor_eye})")
    if not transistor_eye > 0:
        raise MeasureError(f"the transistors' eye is closed ({transistor_eye:.4g} mV), so the model cannot be held to it")
    return abs(model_eye - transistor_eye) / transistor_eye * 100
