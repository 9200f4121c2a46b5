import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from . import codes, measure
from .spice import RAMP, ROOT, Setup, SpiceError, head, read_waves, run_ngspice

WORD_CLOCK = 4e-9
CONTROL_EDGE = 50e-12
CONTROL_SOURCE = 1e3     # output resistance standing for the logic's drivers
SEARCH_START = 12e-9     # the bias lines have settled by now
SAMPLE_LEAD = 20e-12     # the logic samples rc_cmp this long before the edge that moves the tap
TAPS = 17
SWEEP = [16, *range(16)]
TEMPERATURES = (0.0, 100.0)

# Resistor cases: each side of the two largest code steps, and past each end of the code range
STEP_THRESHOLDS = (8, 9)
STEP_MARGIN = 0.003
FLAG_LEVELS = (0.97, 0.30)
SECOND_SCALE = 0.8
# The comparator's pair loads p a little differently near the high flag, so the two-point fit can
# place the high flag case short of its level (0.951 at slow and 100 C). Such a case is moved by
# secant steps until it reads within this much of its level or past it.
FLAG_TOLERANCE = 0.005
FLAG_STEPS = 3

RTL = [ROOT / "rtl" / "rc_tune_ctrl.sv", ROOT / "benches" / "rc_tune_search.sv"]

STEP_BEFORE = 90e-12     # as in the tail filter's own testbench
STEP_AFTER = 4.1e-9
STEP_STOP = 4.2e-9
# 20 ps against 5 ps moved every tau by at most 0.2 ps and the worst errors by under 0.08
# points at tt, slow and fast, with a quarter of the time points
STEP_MAX = 20e-12

# 200 ps against 50 ps left every decision, code and printed level as it was at tt, slow and
# fast, at 0 and 100 C, and runs 3.3 times faster
REPLICA_MAX_STEP = 200e-12


class TuningError(RuntimeError):
    pass


@dataclasses.dataclass
class Search:
    code: int
    flag_high: bool
    flag_low: bool
    taps: list
    reset_cycles: int
    integrate_cycles: int
    settle_cycles: int

    @property
    def flagged(self):
        return self.flag_high or self.flag_low


# LOGIC

def build_search(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TuningError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "search.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, RTL)], capture_output=True, text=True)
    if done.returncode:
        raise TuningError(f"iverilog failed: {done.stderr.strip()}")
    return image


def parse_search(output):
    figures = {}
    taps = []
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match:
            continue
        if match[1] == "tap":
            taps.append(int(match[2]))
        elif match[1] in figures:
            raise TuningError(f"the search printed {match[1]} twice")
        else:
            figures[match[1]] = int(match[2])
    names = ("code", "flag_high", "flag_low", "reset_cycles", "integrate_cycles", "settle_cycles")
    missing = [name for name in names if name not in figures]
    if missing:
        raise TuningError(f"the search printed no {', '.join(missing)}")
    if not taps or any(tap >= TAPS for tap in taps):
        raise TuningError(f"the search visited taps {taps}")
    return Search(figures["code"], bool(figures["flag_high"]), bool(figures["flag_low"]), taps,
                  figures["reset_cycles"], figures["integrate_cycles"], figures["settle_cycles"])


def run_search(image, decisions):
    """The logic's search, answered at each tap by the comparator's decision at that tap."""
    if len(decisions) != TAPS or any(bit not in (0, 1) for bit in decisions):
        raise TuningError(f"a search needs 17 decisions of 0 or 1, not {decisions}")
    text = "".join(str(bit) for bit in decisions)
    done = subprocess.run(["vvp", "-n", str(image), f"+decisions={text}"], capture_output=True, text=True)
    if done.returncode:
        raise TuningError(f"vvp failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return parse_search(done.stdout)


def search_timing(image):
    """Cycle counts of the logic's control outputs, from a search with every decision low."""
    return run_search(image, [0] * TAPS)


# REPLICA AND COMPARATOR

def schedule(timing):
    """Start and end of reset and integration, and the window of each tap in the sweep, as the logic times them."""
    reset = (SEARCH_START, SEARCH_START + timing.reset_cycles * WORD_CLOCK)
    integrate = (reset[1] + WORD_CLOCK, reset[1] + (1 + timing.integrate_cycles) * WORD_CLOCK)
    window = timing.settle_cycles * WORD_CLOCK
    windows = {tap: (integrate[1] + index * window, integrate[1] + (index + 1) * window) for index, tap in enumerate(SWEEP)}
    return reset, integrate, windows


def control_source(name, changes, level=0):
    """A logic output as a PWL through the driver's resistance, from `level`; changes are (time, level) in order."""
    points = [f"0 {{vdd_cmos*{level}}}"]
    for time, new in changes:
        if new == level:
            continue
        points += [f"{time:.6e} {{vdd_cmos*{level}}}", f"{time + CONTROL_EDGE:.6e} {{vdd_cmos*{new}}}"]
        level = new
    return [f"V{name} {name}_drive 0 pwl({' '.join(points)})", f"R{name} {name}_drive {name} {CONTROL_SOURCE:g}"]


REPLICA_PROBES = ["v(rc_cmp)", "v(xtune.p)", "v(xtune.t0)", "v(xtune.t16)", "v(vdd)"]


def sheet_line(setup, scale):
    if scale == 1:
        return []
    if not scale > 0:
        raise TuningError(f"a resistor scale must be positive, not {scale}")
    return [f".param rsh_rppd = {codes.RPPD_SHEET[setup.res] * scale:.6g}"]


def replica_deck(setup, timing, scale=1.0):
    reset, integrate, windows = schedule(timing)
    stop = max(end for _, end in windows.values())
    lines = head(setup, "rc_tune replica and comparator", ramp=True) + sheet_line(setup, scale) + [
        f"Vbias_en bias_en 0 pwl(0 0 {RAMP} {{vdd_cmos}})",
        "Xbias iref bias_en vbn vbnc vcc vdd 0 bias", "",
        "* LOGIC OUTPUTS",
        *control_source("rc_reset", [(reset[0], 1), (reset[1], 0)]),
        *control_source("rc_integrate", [(integrate[0], 1), (integrate[1], 0)])]
    for bit in range(5):
        changes = [(windows[tap][0], (tap >> bit) & 1) for tap in SWEEP]
        lines += control_source(f"rc_tap{bit}", changes, (SWEEP[0] >> bit) & 1)
    lines += [
        "", "Xtune rc_reset rc_integrate rc_tap0 rc_tap1 rc_tap2 rc_tap3 rc_tap4 rc_cmp vbn vdd 0 rc_tune",
        "Cin rc_cmp 0 3f   $ the logic's input flop", "",
        f".save {' '.join(REPLICA_PROBES)}", ".control",
        f"tran 10p {stop:.6e} 0 {REPLICA_MAX_STEP:g} uic", "linearize", f"wrdata waves.txt {' '.join(REPLICA_PROBES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def needs(waves, names):
    missing = [name for name in ("time", *names) if name not in waves]
    if missing:
        raise TuningError(f"the run holds no {', '.join(missing)}")


def decisions(waves, timing):
    """Comparator output at the end of each tap's window, as the logic's flop takes it at half the supply."""
    needs(waves, ("v(vdd)", "v(rc_cmp)"))
    _, _, windows = schedule(timing)
    result = []
    for tap in range(TAPS):
        at = windows[tap][1] - SAMPLE_LEAD
        supply, output = (measure.sample(waves["time"], waves[name], [at])[0] for name in ("v(vdd)", "v(rc_cmp)"))
        result.append(int(output > supply / 2))
    return result


def held_level(waves, timing):
    """Held level as a fraction of full scale, read against the two flag taps of the ladder."""
    needs(waves, ("v(xtune.p)", "v(xtune.t0)", "v(xtune.t16)"))
    _, integrate, _ = schedule(timing)
    at = [integrate[1] + WORD_CLOCK]
    held, low, high = (measure.sample(waves["time"], waves[name], at)[0] for name in ("v(xtune.p)", "v(xtune.t0)", "v(xtune.t16)"))
    if not low > high:
        raise TuningError(f"the ladder's flag taps are out of order ({low:.4f} V, {high:.4f} V)")
    return codes.FLAG_LOW + (low - held) / (low - high) * (codes.FLAG_HIGH - codes.FLAG_LOW)


def run_replica(setup, name, timing, scale=1.0):
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(replica_deck(setup, timing, scale))
    run_ngspice(folder)
    waves = read_waves(folder / "waves.txt", REPLICA_PROBES)
    return decisions(waves, timing), held_level(waves, timing)


# TAIL FILTER

def tau_target():
    text = (ROOT / "cells" / "tail_filter.spice").read_text()
    found = re.findall(r"^\.param\s+tau_tail\s*=\s*([\d.]+)p\b", text, re.M)
    if len(found) != 1:
        raise TuningError("tail_filter.spice does not give tau_tail once, in ps")
    return float(found[0]) * 1e-12


def filter_deck(setup, code, temp, scale=1.0):
    rc = codes.bits(code, 4)
    lines = head(setup, f"tail filter at code {code:04b}") + sheet_line(setup, scale) + [
        f".temp {temp:g}",
        "Vbias_en bias_en 0 {vdd_cmos}", "Xbias iref bias_en vbn vbnc vcc vdd 0 bias", "",
        "* DECIDED DATA",
        "* one rising step at L1 from the feedback mux's 200 ohm loads",
        "Vdp dps 0 pwl(0 {vdd-0.3} 100p {vdd-0.3} 120p {vdd})",
        "Vdn dns 0 pwl(0 {vdd} 100p {vdd} 120p {vdd-0.3})",
        "Rdp dps dp 200", "Rdn dns dn 200", "",
        "* FILTER AND ITS LOAD",
        *[f"Vrc{bit} rc{bit} 0 {{vdd_cmos*{level}}}" for bit, level in enumerate(rc)],
        "Xfilt dp dn fp fn rc0 rc1 rc2 rc3 vbn vcc vdd 0 tail_filter",
        "Vicm icm 0 {vdd-0.3}", "Rinp icm inp 125", "Rinn icm inn 125",
        "Xsum inp inn fp fn op on vdd vdd vdd vdd vdd vdd vbn vcc vdd 0 summer",
        "* five sampler bases and the estimated wire to them", "Cop op 0 115f", "Con on 0 115f", "",
        "* the first operating-point step can meet a singular matrix at the fast corner without this start",
        ".nodeset v(xfilt.cm)={vdd-0.1}",
        ".save v(fp) v(fn)", ".control", f"tran 5p {STEP_STOP:g} 0 {STEP_MAX:g}", "linearize", "wrdata waves.txt v(fp) v(fn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_tau(time, values, before=STEP_BEFORE, after=STEP_AFTER):
    """Time constant of a step from its 20% and 80% crossings, which leaves out the driver's delay."""
    start, end = measure.sample(time, values, [before, after])
    swing = end - start
    if not abs(swing) > 0:
        raise measure.MeasureError("the step does not move")
    direction = 1 if swing > 0 else -1
    times = []
    for share in (0.2, 0.8):
        found = measure.crossings(time, values, start + share * swing, direction)
        found = found[found > before]
        if len(found) == 0:
            raise measure.MeasureError(f"the step never crosses {share:.0%} of its swing")
        times.append(found[0])
    return (times[1] - times[0]) / math.log(4)


def filter_tau(setup, name, code, temp, scale=1.0):
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(filter_deck(setup, code, temp, scale))
    run_ngspice(folder)
    waves = read_waves(folder / "waves.txt", ["v(fp)", "v(fn)"])
    return step_tau(waves["time"], waves["v(fp)"] - waves["v(fn)"])


# CASES

def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values or not all(np.isfinite(values)):
        raise TuningError(f"no worst of {values}")
    return max(values, key=abs)


def scale_fit(first, second):
    """Held level against resistor scale as 1/(a + b*scale), from two (scale, level) runs.

    The rppd heads and the replica switch do not follow the sheet resistance, so the level is
    not simply inverse to the scale.
    """
    (s1, l1), (s2, l2) = first, second
    if not (l1 > 0 and l2 > 0) or s1 == s2:
        raise TuningError(f"cannot fit levels {l1} and {l2} at scales {s1} and {s2}")
    slope = (1 / l1 - 1 / l2) / (s1 - s2)
    offset = 1 / l1 - slope * s1
    if not slope > 0:
        raise TuningError("the held level does not fall as the resistors grow")
    return lambda level: (1 / level - offset) / slope


def place_flag_case(replica, scale, anchor, level, flag):
    """Scale, decisions and held level of a flag case, stepped from `scale` until it reads past `level` less the tolerance.

    replica(scale) gives (decisions, held level); anchor is the (scale, level) of the nearest fit run.
    """
    def short(read):
        return read < level - FLAG_TOLERANCE if flag == "high" else read > level + FLAG_TOLERANCE

    # each step aims a tolerance past the level, since the bend makes a secant fall short
    aim = level + FLAG_TOLERANCE if flag == "high" else level - FLAG_TOLERANCE
    found, read = replica(scale)
    previous = anchor
    for _ in range(FLAG_STEPS):
        if not short(read):
            return scale, found, read
        previous, scale = (scale, read), scale_fit(previous, (scale, read))(aim)
        found, read = replica(scale)
    if short(read):
        raise TuningError(f"the {flag} flag case reads {read:.4f} after {FLAG_STEPS} steps, short of {level}")
    return scale, found, read


def cases(fit):
    found = [("corner", 1.0, None)]
    thresholds = codes.thresholds()
    for index in STEP_THRESHOLDS:
        for side, share in (("below", 1 - STEP_MARGIN), ("above", 1 + STEP_MARGIN)):
            found.append((f"step{index}_{side}", fit(thresholds[index] * share), None))
    found.append(("beyond_high", fit(FLAG_LEVELS[0]), "high"))
    found.append(("beyond_low", fit(FLAG_LEVELS[1]), "low"))
    return found


# MISMATCH SAMPLES

def sample_seed(environment):
    """The mismatch sample that signoff asks for, or None for a run without mismatch.

    signoff always sets SIGNOFF_SEED, empty when there is no sample, so a missing variable means the
    bench was started some other way.
    """
    if "SIGNOFF_SEED" not in environment:
        raise TuningError("SIGNOFF_SEED is not set; signoff sets it, empty for a run without mismatch")
    text = environment["SIGNOFF_SEED"]
    if text == "":
        return None
    if not re.fullmatch(r"[1-9][0-9]*", text):
        raise TuningError(f"SIGNOFF_SEED is {text!r}, not a sample number")
    return int(text)


def check_mismatch(header, seed):
    """The corner's header must load the kit's mismatch sections exactly when a sample is asked for."""
    loads = re.search(r"^\.lib\s+\S+\s+mos_\w+_mismatch\s*$", header, re.M) is not None
    if seed is None and loads:
        raise TuningError("the header loads the kit's mismatch sections, but no sample is set")
    if seed is not None and not loads:
        raise TuningError(f"sample {seed} has a header without the kit's mismatch sections")


def sample_cases(found):
    """The cases a mismatch sample runs: the corner, both sides of the two largest code steps, and the two flag cases."""
    wanted = ["corner", *(f"step{index}_{side}" for index in STEP_THRESHOLDS for side in ("below", "above")), "beyond_high", "beyond_low"]
    named = {case[0]: case for case in found}
    missing = [name for name in wanted if name not in named]
    if missing:
        raise TuningError(f"no case {', '.join(missing)} to sample")
    return [named[name] for name in wanted]


def tuned_code(setup, image=None):
    """The code that the replica, the comparator and the logic's search find at the corner.

    Returns the code, the flags (high, low) and the held level as a fraction of full scale.
    """
    image = image or build_search(setup.folder / "search")
    timing = search_timing(image)
    found, level = run_replica(setup, "replica_corner", timing)
    search = run_search(image, found)
    return search.code, (search.flag_high, search.flag_low), level


def main():
    setup = Setup.from_environment()
    seed = sample_seed(os.environ)
    try:
        header = setup.header.read_text()
    except OSError as error:
        raise TuningError(f"cannot read the header: {error}") from None
    check_mismatch(header, seed)
    if seed is not None:
        print(f"# mismatch sample {seed}")

    image = build_search(setup.folder / "search")
    timing = search_timing(image)
    target = tau_target()

    first = run_replica(setup, "replica_corner", timing)
    second = run_replica(setup, "replica_fit", timing, SECOND_SCALE)
    fit = scale_fit((1.0, first[1]), (SECOND_SCALE, second[1]))

    errors, flag_failures = [], 0
    chosen = cases(fit) if seed is None else sample_cases(cases(fit))
    for name, scale, expected_flag in chosen:
        if expected_flag is not None:
            names = iter([f"replica_{name}", *(f"replica_{name}_{step}" for step in range(1, FLAG_STEPS + 1))])
            replica = lambda trial, names=names: run_replica(setup, next(names), timing, trial)
            anchor, aim = ((SECOND_SCALE, second[1]), FLAG_LEVELS[0]) if expected_flag == "high" else ((1.0, first[1]), FLAG_LEVELS[1])
            scale, found, level = place_flag_case(replica, scale, anchor, aim, expected_flag)
        else:
            found, level = first if name == "corner" else run_replica(setup, f"replica_{name}", timing, scale)
        search = run_search(image, found)
        flags = "high" if search.flag_high else "low" if search.flag_low else "none"
        report = f"# {name}: scale {scale:.4f}, level {level:.4f}, decisions {''.join(map(str, found))}, code {search.code:04b}, flag {flags}"

        # a resistor past the code range is judged by its flag and end code alone
        if expected_flag is not None:
            end_code = 15 if expected_flag == "high" else 0
            if flags != expected_flag or search.code != end_code:
                flag_failures += 1
            print(report)
            continue

        taus = {temp: filter_tau(setup, f"filter_{name}_{temp:g}", search.code, temp, scale) for temp in TEMPERATURES}
        errors += [(tau / target - 1) * 100 for tau in taus.values()]
        print(report + ", tau " + ", ".join(f"{taus[temp] * 1e12:.1f} ps at {temp:g} C" for temp in TEMPERATURES))
        if name == "corner":
            print(f"code = {search.code}")
            print(f"level = {level:.4f}")
            print(f"flagged = {int(search.flagged)}")

    print(f"tau_error_pct = {worst_signed(errors):.3f}")
    print(f"flag_cases_failed = {flag_failures}")
    print(f"cases = {len(errors) // len(TEMPERATURES)}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, TuningError, measure.MeasureError, ValueError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
