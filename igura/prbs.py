"""PRBS patterns and the bench transmitter's piecewise-linear waveform."""

import numpy as np

UI = 62.5e-12
SEED = 0x7F


def prbs7(count, seed=SEED):
    """Bits of x^7 + x^6 + 1 from a non-zero 7-bit start state, first bit first."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1 to 127, not {seed}")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=int)


def pwl(bits, high, low, edge, start=0.0, ui=UI):
    """Time and value pairs of an NRZ waveform whose edges are linear ramps of `edge` seconds, centred on the bit boundary."""
    if edge <= 0 or edge >= ui:
        raise ValueError(f"edge of {edge} s does not fit a {ui} s bit")
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = start + index * ui
            points.append((boundary - edge / 2, high if bits[index - 1] else low))
            points.append((boundary + edge / 2, high if bits[index] else low))
    return points


def pwl_text(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
