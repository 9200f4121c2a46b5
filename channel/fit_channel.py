#!/usr/bin/env python3
import argparse
import dataclasses
import functools
import os
import pathlib
import subprocess
import sys

# One BLAS thread, because the lane's simulations share the cores.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402
import skrf  # noqa: E402
from scipy import optimize  # noqa: E402
from skrf.media import DefinedGammaZ0  # noqa: E402
from skrf.vectorFitting import VectorFitting  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
NETLIST = HERE / "channel.spice"
PLOT = HERE.parent / "doc" / "channel_loss.png"

# LINK
BAUD = 16e9
UI = 1.0 / BAUD
NYQUIST = BAUD / 2
Z_REF = 50.0  # each odd-mode half
LOSS_TARGET_DB = 16.0

# STRIPLINE, ODD-MODE HALF
C0 = 299_792_458.0
F_REF = 1e9
DS_M1 = 3.0  # Djordjevic-Sarkar corners, 1 kHz and 1 THz
DS_M2 = 12.0


@dataclasses.dataclass(frozen=True)
class Physics:
    """Laminate, copper and edge connector of one odd-mode half."""

    eps_ref: float = 3.8  # real part at F_REF
    tan_delta: float = 0.016  # at F_REF
    r_dc: float = 12.0  # ohm/m
    r_skin: float = 4.2e-3  # ohm/m/sqrt(Hz), roughness included
    conn_c: float = 0.18e-12  # each side of the pi
    conn_l: float = 0.55e-9


HOST = Physics()

# LADDER
SECTIONS = 16
LADDER_DELAY = 30e-12  # left in the ladder, the rest goes to the T line
DELAY_FREQUENCY = 20e9
BRANCHES = 4  # real poles asked of the vector fit, fewer only if a pole is complex or unstable
FIT_TOLERANCE = 0.02  # RMS error of a start fit, relative to the RMS of the response
SHUNT_SCALE = 1e3  # admittance fitted in mS/m
FIT_BAND = (1e6, 30e9)
F_MIN = 1e3  # DC is evaluated here
FLOOR = 1e-18
CEILING = 1e6
NEGLIGIBLE = {"inductance": 1e-13, "capacitance": 1e-16, "conductance": 1e-7}


# TARGET PHYSICS
def permittivity(f, physics=HOST):
    """Djordjevic-Sarkar permittivity, set to eps_ref and tan_delta at F_REF."""
    w1, w2 = 2 * np.pi * 10**DS_M1, 2 * np.pi * 10**DS_M2

    def shape(freq):
        w = 2 * np.pi * np.asarray(freq, dtype=float)
        return np.log10((w2 + 1j * w) / (w1 + 1j * w)) / (DS_M2 - DS_M1)

    ref = shape(F_REF)
    delta = -physics.eps_ref * physics.tan_delta / ref.imag
    eps_inf = physics.eps_ref - delta * ref.real
    return eps_inf + delta * shape(f), eps_inf


def line_per_meter(f, physics=HOST):
    """Series impedance and shunt admittance per meter of one half."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    inductance = Z_REF * np.sqrt(physics.eps_ref) / C0
    capacitance = np.sqrt(physics.eps_ref) / (Z_REF * C0)
    # causal skin term: real part r_skin*sqrt(f), equal internal reactance
    series = physics.r_dc + physics.r_skin * np.sqrt(2j * np.asarray(f, dtype=float)) + 1j * w * inductance
    eps, _ = permittivity(f, physics)
    shunt = 1j * w * capacitance * eps / physics.eps_ref
    return series, shunt


# NETWORKS
def band(f):
    return np.maximum(np.atleast_1d(np.asarray(f, dtype=float)), F_MIN)


def lumped_media(f):
    return DefinedGammaZ0(skrf.Frequency.from_f(f, unit="Hz"), z0_port=Z_REF, z0=Z_REF)


def line_network(f, length, physics=HOST):
    series, shunt = line_per_meter(f, physics)
    media = DefinedGammaZ0(skrf.Frequency.from_f(f, unit="Hz"), z0_port=Z_REF, z0=np.sqrt(series / shunt), gamma=np.sqrt(series * shunt))
    return media.line(length, "m")


def connector_network(media, physics=HOST):
    return media.shunt_capacitor(physics.conn_c) ** media.inductor(physics.conn_l) ** media.shunt_capacitor(physics.conn_c)


def delay_network(f, delay):
    media = DefinedGammaZ0(skrf.Frequency.from_f(f, unit="Hz"), z0_port=Z_REF, z0=Z_REF, gamma=2j * np.pi * f / C0)
    return media.line(C0 * delay, "m")


def s21_of(network, f):
    s21 = network.s[:, 1, 0]
    return s21[0] if np.ndim(f) == 0 else s21


def target_s21(f, length, physics=HOST):
    frequencies = band(f)
    return s21_of(connector_network(lumped_media(frequencies), physics) ** line_network(frequencies, length, physics), f)


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def solve_length(physics=HOST):
    def miss(length):
        return loss_db(target_s21(NYQUIST, length, physics)) - LOSS_TARGET_DB

    return optimize.brentq(miss, 0.05, 1.0, xtol=1e-7)


# LADDER FIT
@dataclasses.dataclass
class Ladder:
    """Element values of one odd-mode half, summed over all sections."""

    length: float
    resistance: float
    inductance: float
    conductance: float
    capacitance: float
    skin: list  # (R, L) of each parallel branch
    dielectric: list  # (R, C) of each series branch
    delay: float  # T line
    physics: Physics = HOST

    def series_z(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        z = self.resistance + s * self.inductance
        for r, l in self.skin:
            z = z + s * l * r / (r + s * l)
        return z

    def shunt_y(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        y = self.conductance + s * self.capacitance
        for r, c in self.dielectric:
            y = y + s * c / (1 + s * r * c)
        return y


def repeat(network, count):
    """`count` copies of a two-port in cascade, by repeated squaring."""
    out = None
    while count:
        if count & 1:
            out = network if out is None else out ** network
        count >>= 1
        if count:
            network = network ** network
    return out


def ladder_network(ladder, media, f):
    z = ladder.series_z(f) / SECTIONS
    y = ladder.shunt_y(f) / SECTIONS
    half = media.resistor(z / 2)
    section = half ** media.shunt(media.resistor(1 / y) ** media.short()) ** half
    return repeat(section, SECTIONS)


def model_s21(ladder, f):
    frequencies = band(f)
    media = lumped_media(frequencies)
    network = connector_network(media, ladder.physics) ** ladder_network(ladder, media, frequencies) ** delay_network(frequencies, ladder.delay)
    return s21_of(network, f)


@dataclasses.dataclass
class PoleFit:
    """Real-pole fit of one per-meter response as d + e*s + sum c_k/(s - p_k)."""

    fit: VectorFitting
    poles: np.ndarray  # rad/s
    branches: np.ndarray  # c_k/p_k, the R of a series branch or 1/R of a shunt branch
    constant: float  # d less the branches, the value left at DC
    proportional: float  # e
    rms_error: float  # relative to the RMS of the response
    bounded: bool = False  # refitted with every term held positive


def vector_fit(f, response, scale=1.0, count=BRANCHES):
    """Fit `response` with scikit-rf, every term a positive branch, dropping a pole only if one is complex or unstable."""
    # The response is fitted as the Z of a one-port. Its S round trip through
    # 50 ohm keeps full precision only near 50 ohm, so admittances are scaled.
    target = response * scale
    network = skrf.Network.from_z(target.reshape(-1, 1, 1), frequency=skrf.Frequency.from_f(f, unit="Hz"))
    size = np.sqrt(np.mean(np.abs(target) ** 2))
    for order in range(count, 0, -1):
        fit = VectorFitting(network)
        fit.vector_fit(n_poles_real=order, n_poles_cmplx=0, init_pole_spacing="log", parameter_type="z", fit_constant=True, fit_proportional=True)
        if not (np.all(fit.poles.imag == 0) and np.all(fit.poles.real < 0)):
            continue
        branches = (fit.residues[0] / fit.poles).real
        proportional = fit.proportional_coeff[0].real
        if np.all(branches > 0) and proportional >= 0:
            return PoleFit(
                fit=fit,
                poles=fit.poles.real,
                branches=branches / scale,
                constant=(fit.constant_coeff[0].real - branches.sum()) / scale,
                proportional=proportional / scale,
                rms_error=float(fit.get_rms_error(parameter_type="z") / size),
            )

        # A small negative proportional term or branch cannot be drawn. Dropping a pole
        # cost the second loss split more than 2 % RMS, so the same poles are refitted
        # with every term held positive, starting from what vector fitting found.
        poles, branches, constant, proportional, error = _positive_fit(f, target, fit.poles.real, branches, fit.constant_coeff[0].real, size)
        if error < FIT_TOLERANCE:
            return PoleFit(fit=fit, poles=poles, branches=branches / scale, constant=constant / scale,
                           proportional=proportional / scale, rms_error=error, bounded=True)
    raise RuntimeError("vector fitting found no realisable real-pole model")


def _positive_fit(f, target, poles, branches, level, size):
    """Least squares of d + e*s + sum b_k*p_k/(s - p_k) with e >= 0, p_k < 0 and b_k > 0, in units of `size`."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    rate = 2 * np.pi * f[-1]
    count = len(poles)

    def model(x):
        rates, values = np.exp(x[:count]), size * np.exp(x[count:2 * count])
        out = size * x[-2] + size * x[-1] * s / rate
        for a, b in zip(rates, values):
            out = out - b * a / (s + a)
        return out

    def residual(x):
        error = (model(x) - target) / size
        return np.concatenate([error.real, error.imag])

    start_branches = np.maximum(branches, 1e-3 * np.max(np.abs(branches)))
    start = np.concatenate([np.log(-poles), np.log(start_branches / size), [level / size, 0.0]])
    lower = np.concatenate([np.full(2 * count + 1, -np.inf), [0.0]])
    result = optimize.least_squares(residual, start, bounds=(lower, np.inf), method="trf", xtol=1e-12, ftol=1e-12, max_nfev=2000)
    x = result.x
    fitted_branches = size * np.exp(x[count:2 * count])
    error = float(np.sqrt(np.mean(np.abs(model(x) - target) ** 2)) / size)
    return -np.exp(x[:count]), fitted_branches, size * x[-2] - fitted_branches.sum(), size * x[-1] / rate, error


def bulk_delay(length, physics=HOST):
    """Phase delay of the line at DELAY_FREQUENCY, less what the ladder keeps."""
    series, shunt = line_per_meter(DELAY_FREQUENCY, physics)
    beta = np.sqrt(series * shunt).imag
    return beta / (2 * np.pi * DELAY_FREQUENCY) * length - LADDER_DELAY


def vector_fits(length, physics=HOST):
    """Series impedance less r_dc and shunt admittance per meter of the ladder, both fitted."""
    f = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 241)
    w = 2 * np.pi * f
    series, shunt = line_per_meter(f, physics)
    zc = np.sqrt(series / shunt)
    delay = bulk_delay(length, physics)

    # The removed delay takes the line's own impedance with it, so the short
    # ladder keeps the full attenuation and stays matched to the T line.
    short_series = series - 1j * w * delay * zc / length
    short_shunt = shunt - 1j * w * delay / (zc * length)
    return vector_fit(f, short_series - physics.r_dc), vector_fit(f, short_shunt, SHUNT_SCALE)


def fit_ladder(length, physics=HOST):
    series, shunt = vector_fits(length, physics)

    # A parallel R-L branch is R*s/(s + R/L) and a series R-C branch is
    # (1/R)*s/(s + 1/(RC)), so each pole p and branch value c/p give one
    # branch. What the series fit leaves at DC is resistance on top of r_dc.
    # The shunt leftover is a DC conductance the laminate does not have, so
    # it is dropped and the refinement absorbs the difference.
    start = Ladder(
        length=length,
        resistance=(physics.r_dc + series.constant) * length,
        inductance=series.proportional * length,
        conductance=0.0,
        capacitance=shunt.proportional * length,
        skin=[(r * length, r * length / -p) for r, p in zip(series.branches, series.poles)],
        dielectric=[(1 / (g * length), g * length / -p) for g, p in zip(shunt.branches, shunt.poles)],
        delay=bulk_delay(length, physics),
        physics=physics,
    )
    return _tidy(refine(start, length))


def _tidy(ladder):
    """Round to the printed precision and drop elements too small to matter."""
    values = {name: _round(getattr(ladder, name)) for name in ("resistance", "inductance", "conductance", "capacitance")}
    for name, limit in NEGLIGIBLE.items():
        if values[name] < limit:
            values[name] = 0.0
    return dataclasses.replace(
        ladder,
        **values,
        skin=[(_round(r), _round(l)) for r, l in ladder.skin],
        dielectric=[(_round(r), _round(c)) for r, c in ladder.dielectric],
        delay=_round(ladder.delay),
    )


def _pack(ladder):
    values = [ladder.resistance, ladder.inductance, ladder.conductance, ladder.capacitance]
    for pair in ladder.skin + ladder.dielectric:
        values += list(pair)
    return np.log(np.clip(values, FLOOR, CEILING))


def _unpack(x, template):
    values = np.exp(x)
    count = len(template.skin)
    pairs = values[4:].reshape(-1, 2)
    return dataclasses.replace(
        template,
        resistance=values[0],
        inductance=values[1],
        conductance=values[2],
        capacitance=values[3],
        skin=[tuple(pair) for pair in pairs[:count]],
        dielectric=[tuple(pair) for pair in pairs[count:]],
    )


def refine(ladder, length):
    """Least squares of the whole S21, delay removed, against the target."""
    f = np.concatenate([np.logspace(6, 8.5, 26), np.arange(400e6, FIT_BAND[1], 100e6)])
    turn = np.exp(2j * np.pi * f * (ladder.delay + LADDER_DELAY))
    target = target_s21(f, length, ladder.physics) * turn
    media = lumped_media(f)
    connector = connector_network(media, ladder.physics)
    tline = delay_network(f, ladder.delay)

    def residual(x):
        network = connector ** ladder_network(_unpack(x, ladder), media, f) ** tline
        error = s21_of(network, f) * turn - target
        return np.concatenate([error.real, error.imag])

    # Bounds keep a negligible element from running off to overflow.
    start = _pack(ladder)
    bounds = (np.full_like(start, np.log(FLOOR)), np.full_like(start, np.log(CEILING)))
    result = optimize.least_squares(residual, start, bounds=bounds, method="trf", xtol=1e-10, ftol=1e-10, max_nfev=300)
    return _unpack(result.x, ladder)


def _round(value):
    return float(f"{value:.6g}")


# NETLIST
HEADER = """\
* Host channel: differential stripline and edge connector, one 50 ohm odd-mode half a side.
* Generated by channel/fit_channel.py. Do not edit by hand, rerun the script.
"""


def _value(number):
    return f"{number:.6g}"


def netlist_text(ladder):
    n = SECTIONS
    lines = [HEADER.rstrip("\n"), f"* length {ladder.length * 100:.2f} cm, {n} sections, T line {ladder.delay * 1e12:.2f} ps", ""]

    def series_block(name, scale):
        block = [f".subckt {name} a b"]
        nodes = ["a"] + [f"n{k}" for k in range(1, len(ladder.skin) + 1)]
        if ladder.inductance > 0:
            nodes.append(f"n{len(nodes)}")
        nodes.append("b")
        block.append(f"r0 {nodes[0]} {nodes[1]} {_value(ladder.resistance * scale)}")
        position = 1
        for k, (r, l) in enumerate(ladder.skin, start=1):
            block.append(f"rs{k} {nodes[position]} {nodes[position + 1]} {_value(r * scale)}")
            block.append(f"ls{k} {nodes[position]} {nodes[position + 1]} {_value(l * scale)}")
            position += 1
        if ladder.inductance > 0:
            block.append(f"l0 {nodes[position]} {nodes[position + 1]} {_value(ladder.inductance * scale)}")
        block.append(f".ends {name}")
        return block

    # SECTION ELEMENTS
    lines += series_block("channel_series_end", 1 / (2 * n))
    lines.append("")
    lines += series_block("channel_series", 1 / n)
    lines.append("")
    shunt = [".subckt channel_shunt a"]
    if ladder.capacitance > 0:
        shunt.append(f"c0 a 0 {_value(ladder.capacitance / n)}")
    if ladder.conductance > 0:
        shunt.append(f"r0 a 0 {_value(n / ladder.conductance)}")
    for k, (r, c) in enumerate(ladder.dielectric, start=1):
        shunt.append(f"rd{k} a d{k} {_value(r * n)}")
        shunt.append(f"cd{k} d{k} 0 {_value(c / n)}")
    shunt.append(".ends channel_shunt")
    lines += shunt
    lines.append("")

    # ODD-MODE HALF
    half = [".subckt channel_half in out"]
    half.append(f"cc1 in 0 {_value(ladder.physics.conn_c)}")
    half.append(f"lc in s0 {_value(ladder.physics.conn_l)}")
    half.append(f"cc2 s0 0 {_value(ladder.physics.conn_c)}")
    half.append("xs0 s0 m1 channel_series_end")
    for k in range(1, n + 1):
        half.append(f"xy{k} m{k} channel_shunt")
        tail = f"m{k + 1}" if k < n else "far"
        kind = "channel_series" if k < n else "channel_series_end"
        half.append(f"xs{k} m{k} {tail} {kind}")
    half.append(f"t1 far 0 out 0 z0={_value(Z_REF)} td={_value(ladder.delay)} rel=10")
    half.append(".ends channel_half")
    lines += half
    lines.append("")

    lines += [".subckt channel inp inn outp outn", "xp inp outp channel_half", "xn inn outn channel_half", ".ends channel", ""]
    return "\n".join(lines)


# PULSE MEASUREMENT
EDGE = 25e-12
PULSE_START = 50e-12
SOURCE_VOLTS = 0.5  # each side, so 1 V open-circuit differential


class ChannelCheckError(RuntimeError):
    pass


def source_spectrum(f, width=UI, edge=EDGE, start=PULSE_START):
    """Trapezoid of 1 V with linear edges, `width` wide at half height."""
    f = np.asarray(f, dtype=float)
    return width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * (start + (width + edge) / 2))


def fft_pulse(s21, step=1e-12, span=40e-9):
    """Differential load voltage for the trapezoid pulse, from a callable S21(f) of one half."""
    count = int(round(span / step))
    f = np.fft.rfftfreq(count, step)
    # each half sees SOURCE_VOLTS * S21 / 2 at its load, opposite in sign
    response = SOURCE_VOLTS * source_spectrum(f) * np.asarray(s21(f))
    if not np.all(np.isfinite(response)):
        raise ChannelCheckError("S21 has non-finite values")
    return np.arange(count) * step, np.fft.irfft(response, count) / step


def pulse_peak(t, v):
    """Time and height of the largest sample, refined by a parabola through its neighbours."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise ChannelCheckError("pulse needs matching time and voltage arrays of 3 or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ChannelCheckError("pulse has non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise ChannelCheckError("pulse time is not increasing")
    k = int(np.clip(np.argmax(v), 1, len(v) - 2))
    left, mid, right = v[k - 1], v[k], v[k + 1]
    bend = left - 2 * mid + right
    shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
    shift = float(np.clip(shift, -1, 1))
    step = t[k + 1] - t[k] if shift > 0 else t[k] - t[k - 1]
    return t[k] + shift * step, mid - 0.25 * (left - right) * shift


def cursors(t, v, offsets=(1, 2, 5, 10, 20)):
    """Peak and the samples `offsets` UI after it."""
    t_peak, height = pulse_peak(t, v)
    when = t_peak + UI * np.asarray(offsets, dtype=float)
    if when[-1] > t[-1]:
        raise ChannelCheckError(f"pulse ends at {t[-1] * 1e9:.2f} ns, before the last cursor")
    return t_peak, height, dict(zip(offsets, np.interp(when, t, v)))


def tail_decay(t, v, first=3, last=20):
    """Mean ratio of one post-cursor to the one before, over a log fit."""
    t_peak, _ = pulse_peak(t, v)
    index = np.arange(first, last + 1)
    samples = np.interp(t_peak + UI * index, t, v)
    if np.any(samples <= 0):
        raise ChannelCheckError("tail crosses zero, no decay to fit")
    slope = np.polyfit(index, np.log(samples), 1)[0]
    return float(np.exp(slope))


def compare_pulses(test, reference, peak_rel=0.10, time_abs=10e-12, tail_abs=0.005, tail_rel=0.10):
    """Mismatches of `test` against `reference`, both (t, v), worst tail first."""
    t_test, h_test, tail_test = cursors(*test, offsets=(5, 10, 20))
    t_ref, h_ref, tail_ref = cursors(*reference, offsets=(5, 10, 20))
    problems = []
    if abs(h_test - h_ref) > peak_rel * abs(h_ref):
        problems.append(f"peak {h_test * 1e3:.2f} mV against {h_ref * 1e3:.2f} mV")
    if abs(t_test - t_ref) > time_abs:
        problems.append(f"peak at {t_test * 1e12:.1f} ps against {t_ref * 1e12:.1f} ps")
    misses = []
    for offset in tail_ref:
        error = abs(tail_test[offset] - tail_ref[offset])
        allowed = tail_abs * abs(h_ref) + tail_rel * abs(tail_ref[offset])
        if error > allowed:
            misses.append((error / allowed, f"cursor +{offset} UI {tail_test[offset] * 1e3:.2f} mV against {tail_ref[offset] * 1e3:.2f} mV"))
    problems += [text for _, text in sorted(misses, key=lambda item: item[0], reverse=True)]
    return problems


def check_pulses(test, reference, **limits):
    problems = compare_pulses(test, reference, **limits)
    if problems:
        raise ChannelCheckError("channel pulse mismatch: " + "; ".join(problems))


# NGSPICE
STOP = 5e-9
SWEEP_BAND = (1e6, 16e9)  # to the first null of the pulse spectrum
SWEEP_POINTS = 40  # per decade


def pulse_deck(netlist):
    rise, fall = PULSE_START + EDGE, PULSE_START + UI
    points = f"0 0 {PULSE_START:.4g} 0 {rise:.4g} {{a}} {fall:.4g} {{a}} {fall + EDGE:.4g} 0"
    return "\n".join([
        "* Channel pulse response",
        f".include {netlist}",
        f"vp sp 0 dc 0 ac {SOURCE_VOLTS} 0 pwl(" + points.format(a=SOURCE_VOLTS) + ")",
        f"vn sn 0 dc 0 ac {SOURCE_VOLTS} 180 pwl(" + points.format(a=-SOURCE_VOLTS) + ")",
        f"rsp sp inp {_value(Z_REF)}",
        f"rsn sn inn {_value(Z_REF)}",
        "xch inp inn outp outn channel",
        f"rlp outp 0 {_value(Z_REF)}",
        f"rln outn 0 {_value(Z_REF)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1p {STOP:.4g} 0 1p",
        "wrdata pulse.txt v(outp)-v(outn)",
        f"ac dec {SWEEP_POINTS} {SWEEP_BAND[0]:.4g} {SWEEP_BAND[1]:.4g}",
        "let s21 = 2 * (v(outp)-v(outn))/(v(sp)-v(sn))",
        "wrdata s21.txt s21",
        "ac lin 1 8e9 8e9",
        "let loss = -db((v(outp)-v(outn))/(v(sp)-v(sn)) * 2)",
        "print loss",
        ".endc",
        ".end",
        "",
    ])


def read_wrdata(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ChannelCheckError(f"no waveform written at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelCheckError(f"unreadable waveform {path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 2:
        raise ChannelCheckError(f"waveform {path} has shape {data.shape}, expected N x 2")
    return data[:, 0], data[:, 1]


def read_sweep(path):
    """Frequency and complex S21 from an AC wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ChannelCheckError(f"no S21 sweep written at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelCheckError(f"unreadable S21 sweep {path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise ChannelCheckError(f"S21 sweep {path} has shape {data.shape} or non-finite values, expected N x 3")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


@dataclasses.dataclass
class SpiceResponse:
    pulse: tuple  # (t, v) differential at the loads
    loss_8ghz_db: float
    frequency: np.ndarray
    s21: np.ndarray


def simulate(netlist, workdir):
    """Pulse response, S21 sweep and 8 GHz loss of the netlist in plain ngspice."""
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise ChannelCheckError(f"netlist not found: {netlist}")
    workdir = pathlib.Path(workdir)
    deck = workdir / "pulse.sp"
    deck.write_text(pulse_deck(netlist))

    # A run that writes nothing must not be judged on an earlier run's waves.
    for name in ("pulse.txt", "s21.txt"):
        (workdir / name).unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (workdir / "pulse.log").write_text(log)
    fatal = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "could not find" in line.lower()]
    if run.returncode != 0 or fatal:
        detail = "\n".join(fatal[:5] or log.splitlines()[-5:])
        raise ChannelCheckError(f"ngspice failed on {netlist.name} (exit {run.returncode}):\n{detail}")
    loss = [line for line in log.splitlines() if line.strip().startswith("loss =")]
    if not loss:
        raise ChannelCheckError(f"ngspice printed no 8 GHz loss for {netlist.name}")
    frequency, s21 = read_sweep(workdir / "s21.txt")
    return SpiceResponse(read_wrdata(workdir / "pulse.txt"), float(loss[0].split("=")[1]), frequency, s21)


# JUDGE
# A netlist is judged by its own ngspice response against the target physics,
# never by its digits, because the refined values move in their fifth digit
# with the numerical libraries and the CPU. The limits are in channel/README.md.
JUDGE_LOSS_DB = 0.1
JUDGE_FIT_ERROR = 10 ** (JUDGE_LOSS_DB / 20) - 1  # of |S21| at every point of the sweep
JUDGE_CURSORS = range(-2, 41)
JUDGE_CURSOR_SUM = 0.01  # of h0
JUDGE_PEAK_TIME = 0.02 * UI
JUDGE_TAIL_TAU = 0.02


def tail_time_constant(t, v):
    return -UI / np.log(tail_decay(t, v))


@functools.lru_cache(maxsize=4)
def _target_pulse(physics):
    length = solve_length(physics)
    return length, fft_pulse(lambda f: target_s21(f, length, physics))


def judge_netlist(netlist, workdir, physics=HOST):
    """Figures of a channel netlist against the target; raises ChannelCheckError on any miss."""
    response = simulate(netlist, workdir)
    length, reference = _target_pulse(physics)
    t, v = response.pulse

    # loss and fit error
    target = target_s21(response.frequency, length, physics)
    fit_error = np.abs(response.s21 - target) / np.abs(target)
    worst = int(np.argmax(fit_error))

    # cursors at the target's sampling instants
    t_ref, h0 = pulse_peak(*reference)
    t_peak, _ = pulse_peak(t, v)
    when = t_ref + UI * np.asarray(JUDGE_CURSORS, dtype=float)
    if when[-1] > t[-1]:
        raise ChannelCheckError(f"pulse ends at {t[-1] * 1e9:.2f} ns, before the last cursor")
    cursor_sum = np.sum(np.abs(np.interp(when, t, v) - np.interp(when, *reference))) / h0
    tau, tau_ref = tail_time_constant(t, v), tail_time_constant(*reference)

    figures = {
        "loss_8ghz_db": response.loss_8ghz_db,
        "fit_error": float(fit_error[worst]),
        "fit_error_ghz": float(response.frequency[worst] / 1e9),
        "peak_time_ps": (t_peak - t_ref) * 1e12,
        "cursor_sum": float(cursor_sum),
        "tail_tau_ps": tau * 1e12,
        "tail_tau_error": float(tau / tau_ref - 1),
    }
    problems = []
    if not abs(response.loss_8ghz_db - LOSS_TARGET_DB) <= JUDGE_LOSS_DB:
        problems.append(f"loss at 8 GHz {response.loss_8ghz_db:.3f} dB against {LOSS_TARGET_DB:.1f} dB")
    if not figures["fit_error"] <= JUDGE_FIT_ERROR:
        problems.append(f"S21 off the target by {figures['fit_error']:.2%} at {figures['fit_error_ghz']:.3g} GHz")
    if not abs(t_peak - t_ref) <= JUDGE_PEAK_TIME:
        problems.append(f"peak at {figures['peak_time_ps']:+.2f} ps from the target's")
    if not cursor_sum <= JUDGE_CURSOR_SUM:
        problems.append(f"cursors {JUDGE_CURSORS[0]} to {JUDGE_CURSORS[-1]} off the target's by {cursor_sum:.2%} of h0 in sum")
    if not abs(figures["tail_tau_error"]) <= JUDGE_TAIL_TAU:
        problems.append(f"tail time constant {tau * 1e12:.1f} ps against {tau_ref * 1e12:.1f} ps")
    if problems:
        raise ChannelCheckError(f"{pathlib.Path(netlist).name} is not the host channel: " + "; ".join(problems))
    return figures


# FIGURES AND PLOT
def figures(ladder):
    t, v = fft_pulse(lambda f: model_s21(ladder, f))
    t_peak, height, post = cursors(t, v)
    return {
        "length_cm": ladder.length * 100,
        "loss_8ghz_target_db": float(loss_db(target_s21(NYQUIST, ladder.length, ladder.physics))),
        "loss_8ghz_model_db": float(loss_db(model_s21(ladder, NYQUIST))),
        "t_line_delay_ps": ladder.delay * 1e12,
        "pulse_peak_mv": height * 1e3,
        "pulse_peak_ps": (t_peak - PULSE_START) * 1e12,
        "h1_over_h0": post[1] / height,
        "h5_over_h0": post[5] / height,
        "h10_over_h0": post[10] / height,
        "h20_over_h0": post[20] / height,
        "tail_decay_per_ui": tail_decay(t, v),
    }


def plot(ladder, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    f = np.linspace(10e6, 25e9, 500)
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(f / 1e9, -loss_db(target_s21(f, ladder.length, ladder.physics)), label="target (line and connector)")
    axes.plot(f / 1e9, -loss_db(model_s21(ladder, f)), "--", label=f"ladder, {SECTIONS} sections, and T line")
    at_nyquist = -loss_db(model_s21(ladder, NYQUIST))
    axes.plot([NYQUIST / 1e9], [at_nyquist], "o", color="black")
    axes.annotate(f"{at_nyquist:.2f} dB at 8 GHz", (NYQUIST / 1e9, at_nyquist), textcoords="offset points", xytext=(8, 8))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_xlim(0, 25)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the host channel ladder and write channel.spice.")
    parser.add_argument("--plot", action="store_true", help="also write doc/channel_loss.png")
    args = parser.parse_args(argv)

    ladder = fit_ladder(solve_length())
    NETLIST.write_text(netlist_text(ladder))
    if args.plot:
        plot(ladder, PLOT)
    for name, value in figures(ladder).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
