import json
import os
import shutil
import subprocess
import sys

import numpy as np

from . import codes, decks
from .codes import SAMPLERS
from .spice import RAMP, ROOT, Setup, SpiceError, head, read_waves, run_ngspice

# SLICERS
# Each threshold is read where the gain stage hands the decision to the master latch (ap, an), with
# the clock held. Reading the latches themselves needs the clock held both ways, and neither the odd
# side's operating point nor a flip of a held clock converged reliably.
H1_SIGN = {"ep": 1, "em": -1, "op": 1, "om": -1}
FORCE = {"ep": 1, "op": 1, "em": 2, "om": 2, "er": 0}   # sel_force that shows each sampler, 0 for its own path
OUTPUTS = {"ep": "sep sen", "em": "smp smn", "op": "sop son", "om": "sqp sqn", "er": "serp sern"}

# INJECTION AT THE SUMMER INPUT
INJECT_R = 1e3           # each side, against the CTLE's 125 ohm loads, so the CTLE stays the source of the offset
INJECT_CM = 0.25         # below vcc, the CTLE output level in calibration
SEARCH_SPAN = 0.8        # about 74 mV at the summer output, for a front end as far off as 20 mV
MARGIN = 0.008           # around the thresholds that the search predicts, for the runs after it

# SWEEP TIMING
# The HBTs' thermal time constant is about 5 ns. A sweep of 1 us per volt injected with 20 ns steps
# keeps every point settled, so it reads the threshold a static calibration input meets.
SWEEP_PER_VOLT = 1e-6
MAX_STEP = 20e-9
MOVE = 50e-9
SETTLE = 150e-9
# Codes change within 1 ns, with breakpoints through the change and after it, so the time step is
# short while the DACs move. Slow ramps through the bits' mid-level, or a long step into the change,
# stalled the run.
SWITCH = 1e-9
# Time step, code change, where the operating point is taken (as a share of the first span), which
# way the clock is held and whether the run starts from zero supplies, for each attempt.
# The first attempt ramps every source up from zero and takes no operating point. On the 20
# seeds at tt, 16 of 56 attempts from an operating point failed (13 at the operating point), at
# about 30 s each, and no ramped attempt failed. Where both ran the same sweep, with the same
# clock and step, the thresholds agreed to 1 uV. An operating point that fails at one injection
# or clock often converges at another, so those attempts stay behind it.
ATTEMPTS = ((20e-9, 1e-9, 0.0, False, True), (20e-9, 1e-9, 0.0, False, False), (10e-9, 2e-9, -1.0, False, False),
            (10e-9, 1e-9, 0.0, True, False), (5e-9, 1e-9, -1.0, True, False))
CALM = (0.2e-9, 0.5e-9, 1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9)

PROBE_CODES = (16, 32, 48)
H1_VOLTS = 0.045
H1_CODE = codes.offset_binary(H1_VOLTS, codes.DAC_FULL_SCALE_V * codes.H1_SCALE)
MID = 32
HARNESS = ROOT / "igura" / "offset_search.sv"
RTL = ROOT / "rtl" / "trim_search.sv"


class OffsetError(RuntimeError):
    pass


# DECK

def source(name, level, ramp=False):
    """A DC source, or one that rises from zero over the supplies' ramp."""
    return f"{name} 0 pwl(0 0 {RAMP} {level})" if ramp else f"{name} 0 {level}"


def blocks(ramp=False, clocked=False):
    lines = [
        "* BLOCKS",
        "Xbias iref bias_en vbn vbnc vcc vdd 0 bias",
        "Xpad rxp rxn padp padn vcc 0 rx_pad",
        "* idle line, 50 ohm each side to its own common mode",
        "Rlinep rxp line 50", "Rlinen rxn line 50",
        "Xctle padp padn ctp ctn cal_zero vbn vcc vdd 0 ctle",
        "Xsum ctp ctn fp fn sump sumn " + " ".join(f"tail{n}" for n in range(6)) + " vbn vcc vdd 0 summer",
        "* the tail filter's output level and resistance, its tap slices being off at tail code 0",
        source("Vfcm fcm", "{vdd-0.5}", ramp), "Rfp fcm fp 640", "Rfn fcm fn 640",
        "Xs_ep sump sumn th_ep th_en ckp ckn sep sen vbn vcc 0 sampler",
        "Xs_em sump sumn th_mp th_mn ckp ckn smp smn vbn vcc 0 sampler",
        "Xs_op sump sumn th_op th_on ckn ckp sop son vbn vcc 0 sampler",
        "Xs_om sump sumn th_qp th_qn ckn ckp sqp sqn vbn vcc 0 sampler",
        "Xs_er sump sumn th_rp th_rn ckp ckn serp sern vbn vcc 0 sampler",
        "Xt_ep trep0 trep1 trep2 trep3 trep4 trep5 th_ep th_en vbn vdd 0 trim_dac m=2",
        "Xt_em trem0 trem1 trem2 trem3 trem4 trem5 th_mp th_mn vbn vdd 0 trim_dac m=2",
        "Xt_op trop0 trop1 trop2 trop3 trop4 trop5 th_op th_on vbn vdd 0 trim_dac m=2",
        "Xt_om trom0 trom1 trom2 trom3 trom4 trom5 th_qp th_qn vbn vdd 0 trim_dac m=2",
        "Xt_er trer0 trer1 trer2 trer3 trer4 trer5 th_rp th_rn vbn vdd 0 trim_dac m=2",
        "Xh_ep h10 h11 h12 h13 h14 h15 th_ep th_en vbn vdd 0 trim_dac m=4",
        "Xh_em h10 h11 h12 h13 h14 h15 th_mn th_mp vbn vdd 0 trim_dac m=4",
        "Xh_op h10 h11 h12 h13 h14 h15 th_op th_on vbn vdd 0 trim_dac m=4",
        "Xh_om h10 h11 h12 h13 h14 h15 th_qn th_qp vbn vdd 0 trim_dac m=4",
        "Xh_er dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 th_rp th_rn vbn vdd 0 trim_dac m=8",
    ]
    if clocked:
        return lines + [
            "* SELECTION AS IN THE LANE",
            "Xclk ck8p ck8n ckp ckn ckdp ckdn vbnc vcc 0 clk_buf",
            "Xm_e sep sen smp smn odp odn ckp ckn evp evn sf0 sf1 vbn vcc vdd 0 sel_mux",
            "Xm_o sop son sqp sqn evp evn ckn ckp odp odn sf0 sf1 vbn vcc vdd 0 sel_mux",
            "Xrt odp odn ckp ckn orp orn vbn vcc 0 cml_latch",
            "* the error path's first latch",
            "Clserp serp 0 10f", "Clsern sern 0 10f"]
    lines.append("* sel_mux data inputs and the error path's first latch")
    for sampler in SAMPLERS:
        positive, negative = OUTPUTS[sampler].split()
        lines += [f"Cl{positive} {positive} 0 10f", f"Cl{negative} {negative} 0 10f"]
    return lines


def table(net, values, scale, ramp=False):
    """A source that steps through `values` as v(sel) takes 0, 1, 2 ...; v(ramp) scales it from a ramped start."""
    if len(values) == 1:
        return source(f"V{net} {net}", f"{values[0] * scale:.6g}", ramp)
    points = ", ".join(f"{index}, {value * scale:.6g}" for index, value in enumerate(values))
    return f"B{net} {net} 0 V = {'v(ramp)*' if ramp else ''}pwl(v(sel), {points})"


def timeline(spans, switch=SWITCH, first=0.0):
    """Sweep windows and the sel and injection waveforms for settings swept one after another.

    Each setting is swept from one end of its span to the other, alternately up and down, and the next
    one is switched in where the last sweep ended. The run starts from an operating point at the first
    setting, with `first` injected.
    """
    sel, inject, windows = [(0.0, 0.0)], [(0.0, first)], []
    time, level = 0.0, first
    for index, span in enumerate(spans):
        start = -span if index % 2 == 0 else span
        if index:
            sel += [(time + switch * k / 10, index - 1 + k / 10) for k in range(11)]
            sel += [(time + switch + after, float(index)) for after in CALM]
            time += switch
        if start != level:
            if time > inject[-1][0]:
                inject.append((time, level))
            time += MOVE
        inject.append((time, start))
        time += SETTLE
        inject.append((time, start))
        begin = time
        time += SWEEP_PER_VOLT * 2 * span
        level = -start
        inject.append((time, level))
        windows.append((begin, time))
    sel.append((time, float(len(spans) - 1)))
    return sel, inject, windows, time


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def injection(inject, ramp):
    """The differential input into the CTLE's loads, and the options and control lines that open the run."""
    return ["* INJECTION",
            f"Vu u 0 pwl({pwl(inject)})", source("Vicm icm", f"{{vdd-{INJECT_CM}}}", ramp),
            "Einjp injp icm u 0 0.5", "Einjn injn icm u 0 -0.5",
            f"Rinjp injp ctp {INJECT_R:g}", f"Rinjn injn ctn {INJECT_R:g}", "",
            ".option method=gear reltol=1e-4 rshunt=1e9",
            ".control"]


def deck(setup, settings, max_step=MAX_STEP, switch=SWITCH, first=0.0, flipped=False, ramp=False):
    """Slow sweeps of the injected input for each setting, on one transient from one operating point.

    A setting is (trims, h1, span): a dict of trim codes, the h1 code and the injected half-range. The
    codes and the injection move slowly and the time step is long against the HBTs' thermal time
    constant, so every point is a settled operating point, self-heating included. The gain stages
    need no clock, so `flipped` holds it either way. With `ramp` every source rises from zero and
    the transient takes no operating point; the move and settling time before the first sweep
    then covers the power-up.
    """
    high, low = setup.vdd - 0.9, setup.vdd - 1.2
    sel, inject, _, stop = timeline([span for *_, span in settings], switch, first)
    if flipped:
        high, low = low, high
    lines = head(setup, "offset", ramp) + [source("Vbias_en bias_en", "{vdd_cmos}", ramp),
                                           source("Vcal_zero cal_zero", "{vdd_cmos}", ramp), *blocks(ramp), ""]
    lines += ["* CODES, ONE SET A SETTING", f"Vsel sel 0 pwl({pwl(sel)})"]
    if ramp:
        lines.append(source("Vramp ramp", 1, ramp))
    lines += [f"Vtail{n} tail{n} 0 0" for n in range(6)]
    for sampler in SAMPLERS:
        for bit in range(6):
            lines.append(table(f"tr{sampler}{bit}", [codes.bits(trims[sampler], 6)[bit] for trims, _, _ in settings],
                               setup.vdd_cmos, ramp))
    for bit in range(6):
        lines.append(table(f"h1{bit}", [codes.bits(h1, 6)[bit] for _, h1, _ in settings], setup.vdd_cmos, ramp))
        lines.append(table(f"dlev{bit}", [codes.bits(MID, 6)[bit]], setup.vdd_cmos, ramp))
    lines += [
        "", "* CLOCK HELD, 50 OHM",
        source("Vckps ckps", f"{low:.6g}", ramp), source("Vckns ckns", f"{high:.6g}", ramp),
        "Rckp ckps ckp 50", "Rckn ckns ckn 50", "",
        *injection(inject, ramp),
        f"tran {max_step:.6g} {stop:.6g} 0 {max_step:.6g}{' uic' if ramp else ''}",
        "wrdata sweep.txt " + " ".join(probes()),
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probes():
    return ["v(u)", "v(sump)-v(sumn)", *[f"v(xs_{name}.ap)-v(xs_{name}.an)" for name in SAMPLERS]]


def simulate(setup, name, settings, report):
    """Records of every setting, in order.

    The first run starts from zero supplies. A run that fails is repeated from an operating point,
    then with shorter steps from another one. Every failed attempt is listed in the report, and the
    last failure fails the bench.
    """
    for attempt, (max_step, switch, share, flipped, ramp) in enumerate(ATTEMPTS):
        folder = setup.folder / f"{name}_{attempt}"
        folder.mkdir(parents=True, exist_ok=True)
        first = share * settings[0][2]
        (folder / "deck.sp").write_text(deck(setup, settings, max_step, switch, first, flipped, ramp))
        try:
            run_ngspice(folder)
            waves = read_waves(folder / "sweep.txt", probes())
            _, _, windows, _ = timeline([span for *_, span in settings], switch, first)
            return split(waves, windows)
        except (SpiceError, OffsetError) as error:
            report.setdefault("failed_attempts", []).append(f"{name}_{attempt}: {error}")
            if attempt == len(ATTEMPTS) - 1:
                raise
    raise OffsetError("no attempt was made")


def split(waves, windows):
    """One record of (u, summer output, each gain stage's output) a sweep window, in rising summer output."""
    records = []
    for index, (begin, end) in enumerate(windows):
        rows = (waves["time"] >= begin) & (waves["time"] <= end)
        if np.sum(rows) < 8:
            raise OffsetError(f"sweep {index} holds {int(np.sum(rows))} points")
        order = np.argsort(waves["v(sump)-v(sumn)"][rows])
        records.append({"u": waves["v(u)"][rows][order], "summer": waves["v(sump)-v(sumn)"][rows][order],
                        **{name: waves[f"v(xs_{name}.ap)-v(xs_{name}.an)"][rows][order] for name in SAMPLERS}})
    return records


# MEASUREMENT

def threshold(summer, master):
    """Summer output at which the gain stage's output crosses zero upward, interpolated.

    Exactly one upward crossing must lie in the sweep; none, or a second one, voids the measurement.
    """
    summer, master = np.asarray(summer, dtype=float), np.asarray(master, dtype=float)
    if summer.ndim != 1 or summer.shape != master.shape or len(summer) < 2:
        raise OffsetError("a sweep needs matching summer and gain-stage records of two points or more")
    if not (np.all(np.isfinite(summer)) and np.all(np.isfinite(master))):
        raise OffsetError("a sweep holds a value that is not a number")
    if np.any(np.diff(summer) <= 0):
        raise OffsetError("the summer output does not rise along the sweep")
    above = master > 0
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(rising) != 1 or len(falling):
        raise OffsetError(f"the gain stage's output crosses zero {len(rising)} times upward and {len(falling)} times downward")
    k = rising[0]
    return float(summer[k] + (summer[k + 1] - summer[k]) * -master[k] / (master[k + 1] - master[k]))


def quiet(record):
    """Summer output with nothing injected, the level the slicers see in calibration."""
    if not record["u"][0] < 0 < record["u"][-1]:
        raise OffsetError("a sweep does not pass through zero injection")
    return float(np.interp(0.0, record["u"], record["summer"]))


def thresholds(records):
    """Each sampler's threshold against the quiet summer output, per setting."""
    found = []
    for record in records:
        level = quiet(record)
        found.append({name: threshold(record["summer"], record[name]) - level for name in SAMPLERS})
    return found


def summer_gain(records):
    """Summer output per volt injected, the least over the sweeps."""
    slopes = [np.polyfit(record["u"], record["summer"], 1)[0] for record in records]
    if not slopes or min(slopes) <= 0:
        raise OffsetError("the summer output does not follow the injected input")
    return float(min(slopes))


def transfer(points):
    """Threshold at each of the 64 trim codes, linear between the probed codes and beyond the end ones."""
    probed = sorted(points)
    if len(probed) < 2:
        raise OffsetError("a DAC transfer needs two probed codes")
    x = np.array(probed, dtype=float)
    y = np.array([points[code] for code in probed])
    if np.any(np.diff(y) <= 0):
        raise OffsetError("the threshold does not rise with the trim code")
    everywhere = np.interp(np.arange(64), x, y)
    low, high = np.arange(64) < x[0], np.arange(64) > x[-1]
    everywhere[low] = y[0] + (np.arange(64)[low] - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    everywhere[high] = y[-1] + (np.arange(64)[high] - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return everywhere


def residuals(zero, lifted):
    """Residual offsets after trim at the zero threshold and at the +-h1 thresholds.

    zero and lifted hold each sampler's threshold against the quiet summer at h1 code 32 and at the
    trained h1 code. The h1 step common to the four data samplers is the trained h1 itself, which the
    LMS sets, so each sampler's error at +-h1 is its own step's departure from that mean, added to its
    residual at zero.
    """
    missing = [name for name in SAMPLERS if name not in zero] + [name for name in H1_SIGN if name not in lifted]
    if missing:
        raise OffsetError(f"no threshold for {', '.join(missing)}")
    steps = {name: H1_SIGN[name] * (lifted[name] - zero[name]) for name in H1_SIGN}
    mean = float(np.mean(list(steps.values())))
    if mean <= 0:
        raise OffsetError(f"the h1 code moves the thresholds the wrong way ({mean * 1e3:.3g} mV)")
    at_h1 = {name: lifted[name] - H1_SIGN[name] * mean for name in H1_SIGN}
    return dict(zero), at_h1, mean


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise OffsetError("no value to take the worst of")
    if not all(np.isfinite(values)):
        raise OffsetError("a value is not a number")
    return max(values, key=abs)


# CLOCKED CONFIRMATION
# At the codes found, the summer output is held DELTA below and then above each trimmed threshold
# while the clock runs, and every decision is read where the lane takes it.
DELTA = 0.004            # summer output either side of each threshold, about 2.7 trim LSB
PERIOD = 2 * decks.UI
HOLD_PERIODS = 3         # at each level, the first decision is not judged
# With mismatch the quiet summer output moves by up to 10 mV over the first 50 ns after power-up,
# so the run settles with the clock held, as the static runs do, and only then starts the clock.
POWER_UP = 100e-9
CLOCK_DELAY = POWER_UP - 2 * PERIOD + decks.UI / 2   # sampling edges fall between the level changes
FORCE_SETTLE = 2 * PERIOD
EDGE = 10e-12
# The step is left to the truncation error once the clock runs, which held it to 2 ps on average
# there in the run without mismatch, while the settling before it takes long steps.
CONFIRM_STEP = 4e-12
GUARD = 5e-12            # readings this far ahead of the edge that opens the next latch
READABLE = 0.05          # smallest differential output taken as a decision
ORDER = ("ep", "op", "em", "om", "er")
EVEN = ("ep", "em", "er")
READ_AT = {"ep": "evp evn", "em": "evp evn", "op": "odp odn", "om": "odp odn", "er": "serp sern"}
# A clocked run costs 70 to 95 s of CPU against 36 s for the rest of a sample, so it runs on the
# first CONFIRMED samples of a draw (seeds 1 to 4 in CI) and on a run without mismatch.
CONFIRMED = 4
SEEDS_A_DRAW = 10_000


def confirmed(seed):
    """Whether the sample with this SIGNOFF_SEED gets the clocked run."""
    if seed is None or seed.strip() == "":
        return True
    if not seed.strip().isdigit() or int(seed) < 1:
        raise OffsetError(f"SIGNOFF_SEED is {seed!r}, not a sample number")
    return (int(seed) - 1) % SEEDS_A_DRAW < CONFIRMED


def confirm_plan(inputs):
    """Holds (sampler, sign, begin, end), the sel_force and injection waveforms and the stop time,
    one period after the last hold so that its last decision is read.

    inputs holds, for each sampler, the injected levels that put the summer output DELTA below and
    DELTA above its threshold.
    """
    holds, force, inject = [], [(0.0, FORCE[ORDER[0]])], [(0.0, 0.0)]
    time = POWER_UP
    for name in ORDER:
        if FORCE[name] != force[-1][1]:
            force += [(time, force[-1][1]), (time + EDGE, FORCE[name])]
            time += FORCE_SETTLE
        for sign, level in zip((-1, 1), inputs[name]):
            inject += [(time, inject[-1][1]), (time + EDGE, level)]
            holds.append((name, sign, time, time + HOLD_PERIODS * PERIOD))
            time += HOLD_PERIODS * PERIOD
    return holds, force, inject, time + PERIOD


def confirm_probes():
    return ["v(ckp)-v(ckn)", "v(sump)-v(sumn)", "v(evp)-v(evn)", "v(odp)-v(odn)", "v(serp)-v(sern)",
            *[f"v(xs_{name}.mp)-v(xs_{name}.mn)" for name in SAMPLERS]]


def confirm_deck(setup, trims, plan):
    """The calibration path as in the lane, muxes and odd latch included, clocked, at the codes found."""
    _, force, inject, stop = plan
    lines = head(setup, "offset confirmation", True) + [
        source("Vbias_en bias_en", "{vdd_cmos}", True), source("Vcal_zero cal_zero", "{vdd_cmos}", True),
        *blocks(True, clocked=True), "", "* CODES"]
    lines += [f"Vtail{n} tail{n} 0 0" for n in range(6)]
    for sampler in SAMPLERS:
        for bit, value in enumerate(codes.bits(trims[sampler], 6)):
            lines.append(source(f"Vtr{sampler}{bit} tr{sampler}{bit}", f"{value * setup.vdd_cmos:.6g}", True))
    for name in ("h1", "dlev"):
        for bit, value in enumerate(codes.bits(MID, 6)):
            lines.append(source(f"V{name}{bit} {name}{bit}", f"{value * setup.vdd_cmos:.6g}", True))
    for bit in range(2):
        points = [(0.0, 0.0)] + [(max(time, RAMP), codes.bits(value, 2)[bit] * setup.vdd_cmos) for time, value in force]
        lines.append(f"Vsf{bit} sf{bit} 0 pwl({pwl(points)})")
    lines += [
        "", *decks.clock(setup, CLOCK_DELAY), "",
        *injection(inject, True),
        f"tran {CONFIRM_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g} uic",
        "wrdata confirm.txt " + " ".join(confirm_probes()),
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def confirm_inputs(record, zero):
    """Injected levels that put the summer output DELTA either side of each threshold, from a static sweep."""
    level = quiet(record)
    inputs = {}
    for name in SAMPLERS:
        targets = [level + zero[name] + sign * DELTA for sign in (-1, 1)]
        if not record["summer"][0] < targets[0] < targets[1] < record["summer"][-1]:
            raise OffsetError(f"the sweep after trim does not reach {DELTA * 1e3:g} mV either side of {name}'s threshold")
        inputs[name] = tuple(float(np.interp(target, record["summer"], record["u"])) for target in targets)
    return inputs


def crossings(time, wave, rising=True):
    """Times at which a wave crosses zero upward (or downward), interpolated."""
    above = np.asarray(wave) > 0
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return time[index] + (time[index + 1] - time[index]) * -wave[index] / (wave[index + 1] - wave[index])


def decisions(waves, holds):
    """Every judged decision (sampler, sign, output, master, summer) in volts, read where the lane takes it.

    A sampler decides at its clock edge (rising ckp for the even phase, falling for the odd one), and
    its mux or its own path holds the decision until the same edge one period later, so the output
    is read just ahead of that edge and the master latch just ahead of the decision. Every hold must
    give HOLD_PERIODS - 1 readings, each far enough from zero to be a decision.
    """
    missing = [key for key in ("time", *confirm_probes()) if key not in waves]
    if missing:
        raise OffsetError(f"the clocked run gave no {', '.join(missing)}")
    time, clock = waves["time"], waves["v(ckp)-v(ckn)"]
    edges = {True: crossings(time, clock, True), False: crossings(time, clock, False)}
    found = []
    for name, sign, begin, end in holds:
        phase = edges[name in EVEN]
        taken = [k for k, edge in enumerate(phase[:-1]) if begin + PERIOD <= edge < end]
        if len(taken) != HOLD_PERIODS - 1:
            raise OffsetError(f"{name} has {len(taken)} clock edges in its hold at {begin * 1e9:.3f} ns, not {HOLD_PERIODS - 1}")
        positive, negative = READ_AT[name].split()
        output, master = waves[f"v({positive})-v({negative})"], waves[f"v(xs_{name}.mp)-v(xs_{name}.mn)"]
        for k in taken:
            value = float(np.interp(phase[k + 1] - GUARD, time, output))
            if not np.isfinite(value) or abs(value) < READABLE:
                raise OffsetError(f"{name}'s decision at {phase[k] * 1e9:.3f} ns cannot be read ({value * 1e3:.3g} mV)")
            found.append((name, sign, value, float(np.interp(phase[k] - GUARD, time, master)),
                          float(np.interp(phase[k], time, waves["v(sump)-v(sumn)"]))))
    return found


def wrong(found):
    """Decisions whose sign differs from the input's."""
    return sum(1 for _, sign, value, *_ in found if np.sign(value) != sign)


def held(found, levels):
    """Smallest distance of the summer output past a threshold, on the side of its hold, at a judged decision.

    A hold that missed its aim by half of DELTA or more tests nothing, and fails the run.
    """
    if not found or any(name not in levels for name, *_ in found):
        raise OffsetError("no judged decision, or one of a sampler without a threshold")
    margin = min(sign * (summer - levels[name]) for name, sign, _, _, summer in found)
    if not margin >= DELTA / 2:
        raise OffsetError(f"the summer output came within {margin * 1e3:.3g} mV of a threshold in its hold")
    return float(margin)


def latch_offsets(found, levels):
    """Shift of each master latch's zero crossing from the gain stage's threshold, at the summer output.

    levels holds each threshold as a summer output level. The master's output at its decision edge
    is taken as linear in the summer output between the means of the two holds. A memory of the last
    decision adds to x+ and takes from x- by the same amount, so it steepens the line, and the shift
    reads low by the memory's share of x+ - x-.
    """
    offsets = {}
    for name in SAMPLERS:
        high = [(master, summer) for sampler, sign, _, master, summer in found if sampler == name and sign > 0]
        low = [(master, summer) for sampler, sign, _, master, summer in found if sampler == name and sign < 0]
        if not high or not low or name not in levels:
            raise OffsetError(f"no readings on both sides of {name}'s threshold")
        (plus, above), (minus, below) = np.mean(high, axis=0), np.mean(low, axis=0)
        if plus <= minus or above <= below:
            raise OffsetError(f"{name}'s master does not follow the input ({plus * 1e3:.3g} and {minus * 1e3:.3g} mV)")
        offsets[name] = float(below - minus * (above - below) / (plus - minus) - levels[name])
    return offsets


def confirm(setup, trims, record, zero):
    """Clocked run at the codes found; the judged decisions."""
    plan = confirm_plan(confirm_inputs(record, zero))
    folder = setup.folder / "confirm"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(confirm_deck(setup, trims, plan))
    run_ngspice(folder)
    return decisions(read_waves(folder / "confirm.txt", confirm_probes()), plan[0])


# LOGIC

def search(setup, tables):
    """The logic's trim search for each slicer, in Icarus, each decision taken from that slicer's transfer."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise OffsetError(f"{tool} is not on PATH, so the trim search cannot run")
    folder = setup.folder / "search"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "thresholds.txt", "w") as out:
        for name in SAMPLERS:
            microvolts = np.round(tables[name] * 1e6).astype(int)
            out.write(f"{SAMPLERS.index(name)} {FORCE[name]} " + " ".join(str(value) for value in microvolts) + "\n")
    build = subprocess.run(["iverilog", "-g2012", "-o", "search.vvp", str(RTL), str(HARNESS)], cwd=folder,
                           capture_output=True, text=True)
    if build.returncode:
        raise OffsetError(f"iverilog failed: {build.stderr.strip()[:300]}")
    run = subprocess.run(["vvp", "-n", "search.vvp", "+thresholds=thresholds.txt"], cwd=folder,
                         capture_output=True, text=True, timeout=60)
    (folder / "search.log").write_text(run.stdout + run.stderr)
    return parse_search(run.stdout, run.returncode)


def parse_search(output, returncode=0):
    """Codes from the harness's `trim INDEX CODE RAILED` lines; every slicer exactly once."""
    if returncode:
        raise OffsetError(f"the search harness exited with {returncode}")
    found = {}
    for line in output.split("\n"):
        words = line.split()
        if not words or words[0] != "trim":
            continue
        if len(words) != 4 or not all(word.isdigit() for word in words[1:]):
            raise OffsetError(f"the search harness printed an unreadable line: {line!r}")
        index, code, railed = (int(word) for word in words[1:])
        if index >= len(SAMPLERS) or code > 63 or railed > 1 or SAMPLERS[index] in found:
            raise OffsetError(f"the search harness printed an unexpected line: {line!r}")
        found[SAMPLERS[index]] = (code, bool(railed))
    if "search done" not in output:
        raise OffsetError("the search harness did not finish")
    if len(found) != len(SAMPLERS):
        raise OffsetError(f"the search harness gave {len(found)} codes, not {len(SAMPLERS)}")
    return found


# BENCH

def probe_settings():
    return [({name: code for name in SAMPLERS}, MID, SEARCH_SPAN) for code in PROBE_CODES]


def main():
    setup = Setup.from_environment()
    report = {"corner": setup.corner, "h1_code": H1_CODE}
    try:
        settings = probe_settings()
        records = simulate(setup, "untrimmed", settings, report)
        probed = thresholds(records)
        points = {name: {} for name in SAMPLERS}
        for (trims, *_), found in zip(settings, probed):
            for name, value in found.items():
                points[name][trims[name]] = value
        untrimmed = {name: points[name][MID] for name in SAMPLERS}
        tables = {name: transfer(points[name]) for name in SAMPLERS}
        report["untrimmed_mv"] = {name: value * 1e3 for name, value in untrimmed.items()}
        report["lsb_mv"] = {name: float((tables[name][63] - tables[name][0]) / 63 * 1e3) for name in SAMPLERS}

        found = search(setup, tables)
        report["codes"] = {name: code for name, (code, _) in found.items()}
        report["railed"] = [name for name, (_, railed) in found.items() if railed]
        trims = {name: code for name, (code, _) in found.items()}

        predicted = max(abs(tables[name][trims[name]]) for name in SAMPLERS)
        gain = summer_gain(records)
        zero_span = (predicted + MARGIN) / gain
        h1_span = (predicted + MARGIN + (H1_CODE - MID) * 2 / 63 * codes.DAC_FULL_SCALE_V * codes.H1_SCALE) / gain
        settings = [(trims, MID, zero_span), (trims, H1_CODE, h1_span)]
        trimmed = simulate(setup, "trimmed", settings, report)
        zero, lifted = thresholds(trimmed)
        at_zero, at_h1, h1_step = residuals(zero, lifted)
        report.update(residual_zero_mv={name: value * 1e3 for name, value in at_zero.items()},
                      residual_h1_mv={name: value * 1e3 for name, value in at_h1.items()}, h1_mv=h1_step * 1e3)
        figures = {"untrimmed_mv": abs(worst(untrimmed.values())) * 1e3,
                   "trimmed_mv": abs(worst([*at_zero.values(), *at_h1.values()])) * 1e3}

        if confirmed(os.environ.get("SIGNOFF_SEED")):
            found = confirm(setup, trims, trimmed[0], zero)
            report["decisions_mv"] = [[name, sign, *(value * 1e3 for value in values)] for name, sign, *values in found]
            levels = {name: quiet(trimmed[0]) + zero[name] for name in SAMPLERS}
            report["held_mv"] = held(found, levels) * 1e3
            report["latch_mv"] = {name: value * 1e3 for name, value in latch_offsets(found, levels).items()}
            figures["mux_decisions_wrong"] = wrong(found)
    except (SpiceError, OffsetError, subprocess.TimeoutExpired) as error:
        (setup.folder / "offset.json").write_text(json.dumps(report, indent=1))
        print(f"offset failed: {error}", file=sys.stderr)
        return 1
    report["figures"] = figures
    (setup.folder / "offset.json").write_text(json.dumps(report, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
