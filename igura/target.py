"""Where the tail tap's time constant pays: the model's eye against the filter's time constant at a corner.

Run by signoff as a command bench of signoff/studies/studies.toml, never in CI. The summer pulse and the tap
pulse at code 1000 are simulated at the corner, and the tap record is then stretched in time to each time
constant of a sweep. The same sweep is made with larger CTLE degeneration capacitors, and with the capacitor
scaled by the corner's RC ratio, as if it followed the tuning code too.
"""

import sys

import numpy as np

from . import blocks, model, thresholds, tuning
from .codes import BANK
from .decks import UI, levels
from .spice import Setup, SpiceError
from .split import DESIGN_SIDE, ctle_variant_pulse, publish

TAUS_PS = tuple(range(250, 801, 50))
RECORDED_CODE = 8
TAIL_FIT = (3, 16)      # cursors of the log-linear fit to the summer's tail
# CTLE degeneration capacitors beside the design's (11.5 um square, 200 fF): name, side in um, and whether
# its RC is held at the typical value as if the tuning code set it too
VARIANTS = (("tracked", DESIGN_SIDE, True), ("side12p5", 12.5, False), ("side12p5_tracked", 12.5, True),
            ("side13p5", 13.5, False), ("side14p5", 14.5, False))


def stretched(record, zero, dt, factor):
    """A tap record whose decay is `factor` times slower after its onset, and whose height is `factor`
    times lower, because the filter's resistor alone sets the area of its pulse."""
    if not factor > 0:
        raise ValueError(f"a stretch must be positive, not {factor}")
    record = np.asarray(record, dtype=float)
    magnitude = np.abs(record[zero:])
    if magnitude.max() <= 0:
        raise ValueError("the tap record never leaves zero after its launch")
    onset = zero + int(np.argmax(magnitude > 0.05 * magnitude.max()))
    index = np.arange(len(record), dtype=float)
    later = index > onset
    index[later] = onset + (index[later] - onset) / factor
    return np.interp(index, np.arange(len(record)), record) / factor


def tail_fit(front, first=TAIL_FIT[0], last=TAIL_FIT[1]):
    """Time constant of a log-linear fit to the cursors from `first` to `last`, all of which must be positive."""
    k, cursors = front.cursors()
    chosen = (k >= first) & (k <= last)
    if np.sum(chosen) != last - first + 1 or not np.all(cursors[chosen] > 0):
        raise ValueError(f"cursors {first} to {last} are not all there and positive")
    slope = np.polyfit(k[chosen], np.log(cursors[chosen]), 1)[0]
    if not slope < 0:
        raise ValueError("the tail does not decay")
    return -front.ui / slope


def sweep(front, record, zero, tau_of_record):
    """Eye at the model's best codes (1e-12 estimate) for each time constant of the sweep, in volts."""
    found = {}
    for tau_ps in TAUS_PS:
        variant = model.Front(ui=front.ui, dt=front.dt, pulse=front.pulse, peak=front.peak,
                              tap={RECORDED_CODE: stretched(record, zero, front.dt, tau_ps * 1e-12 / tau_of_record)},
                              tap_zero=zero, gains=front.gains, corner=front.corner, rc_ratio=front.rc_ratio)
        found[tau_ps] = model.best_codes(variant, RECORDED_CODE).height_v
    return found


def main():
    setup = Setup.from_environment()
    level = levels(setup)
    gains = thresholds.threshold_gains(setup)
    _, _, held = tuning.tuned_code(setup)
    rc_ratio = 0.5 / held
    tau_of_record = tuning.tau_target() * BANK[RECORDED_CODE] * rc_ratio

    # the tap and the decision path do not depend on the CTLE, so they are taken once
    design = blocks.summer_pulse(setup, level, RECORDED_CODE)
    step = int(round(UI / design.dt))
    h1_code = int(np.clip(round(design.response[design.peak + step] / gains["data.h1"] + 31.5), 0, 63))
    delay = blocks.tap_delay(setup, level, design, h1_code)
    tap = blocks.tap_pulses(setup, level, design, [RECORDED_CODE], delay)[RECORDED_CODE]

    # CTLE variants
    pulses = {"design": design}
    for name, nominal, tracked in VARIANTS:
        side = nominal / np.sqrt(rc_ratio) if tracked else nominal
        pulses[name] = ctle_variant_pulse(setup, level, RECORDED_CODE, round(side, 3), f"ctle_{name}")

    figures, report = {"rc_ratio": rc_ratio}, {"corner": setup.corner}
    figures["design_tail_fit_ps"] = tail_fit(model.Front(ui=UI, dt=design.dt, pulse=design.response, peak=design.peak,
                                                         tap={RECORDED_CODE: tap.response}, tap_zero=tap.zero,
                                                         gains=gains, corner=setup.corner)) * 1e12
    for name, pulse in pulses.items():
        front = model.Front(ui=UI, dt=pulse.dt, pulse=pulse.response, peak=pulse.peak, tap={RECORDED_CODE: tap.response},
                            tap_zero=tap.zero, gains=gains, corner=setup.corner, rc_ratio=rc_ratio)
        eyes = sweep(front, tap.response, tap.zero, tau_of_record)
        best = max(eyes, key=eyes.get)
        figures.update({f"{name}_best_tau_ps": best, f"{name}_best_eye_mv": eyes[best] * 1e3})
        figures.update({f"{name}_eye_{tau}ps_mv": value * 1e3 for tau, value in eyes.items()})
        report[name] = {"eye_mv": {tau: value * 1e3 for tau, value in eyes.items()},
                        "cursors_mv": np.round(np.asarray(front.cursors()[1]) * 1e3, 3).tolist()}
    publish(setup, "target", report, figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, model.ModelError, ValueError) as error:
        print(f"target failed: {error}", file=sys.stderr)
        sys.exit(1)
