"""Threshold gain of each trim_dac at the samplers, in volts of input threshold per code step."""

import numpy as np

from . import codes
from .spice import SpiceError, head, read_waves, run_ngspice

SWEEP = (-0.3, 0.3, 0.004)   # differential input, dlev reaches about 0.19 V at either end
CODES = (0, 63)
# sampler, DAC swept and the other DAC at mid-scale, as the lane connects them
SAMPLERS = {
    "data.trim": ("data", "trim"),
    "data.h1": ("data", "h1"),
    "error.trim": ("error", "trim"),
    "error.dlev": ("error", "dlev"),
}
SCALE = {"trim": f" m={codes.TRIM_SCALE}", "h1": f" m={codes.H1_SCALE}", "dlev": " m=8"}


def sampler_lines(name, kind, swept):
    """One sampler on the common input with its trim DAC and its h1 or dlev DAC."""
    other = {"data": "h1", "error": "dlev"}[kind]
    bits = lambda dac: " ".join(["vary"] * 6) if dac == swept else "0 0 0 0 0 mid"
    cell = {"data": "sampler", "error": "error_sampler"}[kind]
    lines = [f"X{name} inp inn {name}p {name}n ckp ckn {name}qp {name}qn vbn vcc 0 {cell}",
             f"C{name}qp {name}qp 0 10f", f"C{name}qn {name}qn 0 10f"]
    for dac in ("trim", other):
        lines.append(f"X{name}{dac} {bits(dac)} {name}p {name}n vbn vdd 0 trim_dac{SCALE[dac]}")
    return lines


def deck(setup):
    names = {key: f"s{index}" for index, key in enumerate(SAMPLERS)}
    lines = head(setup, "threshold gains") + [
        "Vbias_en bias_en 0 {vdd_cmos}",
        "Xbias iref bias_en vbn vbnc vcc vdd 0 bias", "",
        "* CLOCK HELD WITH CKP LOW, 50 OHM",
        "Vckp cks 0 {vdd-1.2}", "Vckn ckns 0 {vdd-0.9}", "Rckp cks ckp 50", "Rckn ckns ckn 50", "",
        "* SUMMER OUTPUT, 50 OHM EACH SIDE ABOUT ITS COMMON MODE",
        "* the floating source splits equally across the two resistors",
        "Vcm cm 0 {vdd-0.4}", "Rinp cm inp 50", "Rinn cm inn 50", "Vx inp inn 0", "",
        "* CODES",
        ".param high=0",
        "Vvary vary 0 {vdd_cmos*high}", "Vmid mid 0 {vdd_cmos}", ""]
    for key, (kind, swept) in SAMPLERS.items():
        lines += sampler_lines(names[key], kind, swept)
    differences = [f"let d{names[key]} = v({names[key]}p) - v({names[key]}n)" for key in SAMPLERS]
    vectors = " ".join(f"d{names[key]}" for key in SAMPLERS)
    control = [".control"]
    for code in CODES:
        control += [f"alterparam high = {code // 63}", "reset", f"dc vx {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
                    *differences, f"wrdata code{code}.txt {vectors}", "destroy all"]
    lines += ["", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(x, y):
    """The input at which y rises through zero, by linear interpolation; exactly one crossing is allowed."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2 or x.shape != y.shape or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise SpiceError("a threshold sweep is empty, uneven or holds a value that is not a number")
    if np.any(np.diff(x) <= 0):
        raise SpiceError("a threshold sweep does not rise monotonically in its input")
    sign = np.sign(y)
    changes = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    changes = changes[sign[changes] != sign[changes + 1]]
    if len(changes) != 1:
        raise SpiceError(f"a threshold sweep crosses zero {len(changes)} times, not once")
    k = changes[0]
    if y[k + 1] < y[k]:
        raise SpiceError("a sampler's load difference falls with its input, so its inputs are crossed")
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def gains(low, high, span=CODES[1] - CODES[0]):
    """Volts per code step from the thresholds at the lowest and highest codes of each DAC."""
    result = {}
    for key in SAMPLERS:
        if key not in low or key not in high:
            raise SpiceError(f"no threshold was found for {key}")
        gain = (high[key] - low[key]) / span
        if not gain > 0:
            raise SpiceError(f"{key} lowers the threshold as its code rises ({gain * 1e3:.4g} mV per code)")
        result[key] = gain
    return result


def thresholds(path):
    names = [f"s{index}" for index in range(len(SAMPLERS))]
    waves = read_waves(path, names)
    order = np.argsort(waves["time"])
    return {key: crossing(waves["time"][order], waves[name][order]) for key, name in zip(SAMPLERS, names)}


def threshold_gains(setup):
    """Volts of input threshold per code step, keyed data.trim, data.h1, error.trim and error.dlev."""
    folder = setup.folder / "thresholds"
    folder.mkdir(parents=True, exist_ok=True)
    for code in CODES:
        (folder / f"code{code}.txt").unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck(setup))
    run_ngspice(folder)
    low, high = (thresholds(folder / f"code{code}.txt") for code in CODES)
    return gains(low, high)
