"""The split of the equalisation between the CTLE's boost and the tail tap, judged by the model at a corner.

Run by signoff as a command bench of signoff/studies/studies.toml, never in CI: for each value of the
CTLE's degeneration capacitor it simulates the summer pulse, and the model gives the 1e-12 eye with the
tail tap off and trained, the tail code it trains to, and the pre-cursor.
"""

import json
import re
import sys

import numpy as np

from . import blocks, model, thresholds, tuning
from .decks import UI, levels
from .spice import Setup, SpiceError

# Side of the square cap_cmim between the CTLE's emitters, in um; 11.5 is the design's 200 fF.
SIDES = (11.5, 9.0, 7.0)
DESIGN_SIDE = 11.5


def with_ctle_cap(netlist, side):
    """The cell netlist with the CTLE's degeneration capacitor drawn at `side` um square."""
    pattern = re.compile(r"^(\s*Xce\s+e1\s+e2\s+cap_cmim)\s+w=\S+\s+l=\S+", re.IGNORECASE | re.MULTILINE)
    changed, count = pattern.subn(rf"\1 w={side}u l={side}u", netlist)
    if count != 1:
        raise SpiceError(f"found {count} CTLE degeneration capacitors in the netlist, not one")
    return changed


def ctle_variant_pulse(setup, level, rc, side, name):
    """The summer pulse with the CTLE's degeneration capacitor drawn at `side` um square, in a folder of its own."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(with_ctle_cap(setup.netlist.read_text(), side))
    variant = Setup(setup.header, folder / "cells.spice", folder, setup.vdd, setup.vdd_cmos, setup.corner, setup.res,
                    setup.cap, setup.temp)
    return blocks.summer_pulse(variant, level, rc)


def publish(setup, name, report, figures):
    """The study's report beside its runs, and its figures as signoff reads them."""
    (setup.folder / f"{name}.json").write_text(json.dumps(report, indent=1, default=float))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")

def main():
    setup = Setup.from_environment()
    level = levels(setup)
    gains = thresholds.threshold_gains(setup)
    rc, _, held = tuning.tuned_code(setup)

    # the decision path and the tap do not depend on the CTLE, so both are taken once at the design's value
    design = blocks.summer_pulse(setup, level, rc)
    step = int(round(UI / design.dt))
    h1_code = int(np.clip(round(design.response[design.peak + step] / gains["data.h1"] + 31.5), 0, 63))
    delay = blocks.tap_delay(setup, level, design, h1_code)
    # the fixed code 1000 beside the tuned one, for the tap's worth
    taps = blocks.tap_pulses(setup, level, design, sorted({rc, 8}), delay)

    figures, report = {}, {"corner": setup.corner, "rc_code": rc, "tap_delay_ps": delay * 1e12}
    for side in SIDES:
        if side == DESIGN_SIDE:
            pulse = design
        else:
            pulse = ctle_variant_pulse(setup, level, rc, side, f"ctle_{side:g}u")
        front = model.Front(ui=UI, dt=pulse.dt, pulse=pulse.response, peak=pulse.peak,
                            tap={code: tap.response for code, tap in taps.items()}, tap_zero=taps[rc].zero,
                            gains=gains, corner=setup.corner, rc_ratio=0.5 / held)
        worth = model.tap_worth(front, rc)
        best = model.best_codes(front, rc)
        cursors = front.cursors()
        name = f"ce{side:g}".replace(".", "p")
        figures.update({f"{name}_h0_mv": pulse.response[pulse.peak] * 1e3,
                        f"{name}_precursor_mv": pulse.response[pulse.peak - step] * 1e3,
                        f"{name}_eye_tap_off_mv": worth.off_v * 1e3, f"{name}_eye_trained_mv": worth.tuned_v * 1e3,
                        f"{name}_tail_code": best.codes.tail})
        report[name] = {"side_um": side, "cursors_mv": np.round(np.asarray(cursors[1]) * 1e3, 3).tolist()}
    publish(setup, "split", report, figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, model.ModelError, ValueError) as error:
        print(f"split failed: {error}", file=sys.stderr)
        sys.exit(1)
