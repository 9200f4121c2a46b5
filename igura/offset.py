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
THRESHOLD_NODES = {"ep": ("th_ep", "th_en"), "em": ("th_mp", "th_mn"), "op": ("th_op", "th_on"),
                   "om": ("th_qp", "th_qn"), "er": ("th_rp", "th_rn")}
EVEN = ("ep", "em", "er")

# INJECTION AT THE SUMMER INPUT
INJECT_R = 1e3           # each side, against the CTLE's 125 ohm loads, so the CTLE stays the source of the offset
INJECT_CM = 0.25         # below vcc, the CTLE output level in calibration
SEARCH_SPAN = 1.8        # about 165 mV at the summer output: a trim's reach of about 95 mV and 16 codes more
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
# way the clock is held, whether the run starts from zero supplies and the integration method, for
# each attempt.
# The first attempt ramps every source up from zero and takes no operating point. On the 20
# seeds at tt, 16 of 56 attempts from an operating point failed (13 at the operating point), at
# about 30 s each, and no ramped attempt failed. Where both ran the same sweep, with the same
# clock and step, the thresholds agreed to 1 uV. An operating point that fails at one injection
# or clock often converges at another, so those attempts stay behind it.
ATTEMPTS = ((20e-9, 1e-9, 0.0, False, True, "gear"), (20e-9, 1e-9, 0.0, False, False, "gear"),
            (10e-9, 2e-9, -1.0, False, False, "gear"), (10e-9, 1e-9, 0.0, True, False, "gear"),
            (5e-9, 1e-9, -1.0, True, False, "gear"))
# With the muxes and clk_buf in, an operating point failed on seed 3 and the ramped start once
# stalled in the odd retiming latch at 1.4 ns, so a run that goes on to a clocked tail only ever
# ramps up from zero, with another step or the clock held the other way. On one seed at slow every
# start under gear stopped at 2 ns, where an HBT's self-heating in the odd retiming latch went NaN,
# and the trapezoidal rule carried it through, so that start is the last one.
TAIL_ATTEMPTS = ((20e-9, 1e-9, 0.0, False, True, "gear"), (20e-9, 1e-9, 0.0, True, True, "gear"),
                 (10e-9, 1e-9, 0.0, False, True, "gear"), (5e-9, 1e-9, 0.0, True, True, "gear"),
                 (20e-9, 1e-9, 0.0, False, True, "trap"))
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


def blocks(ramp=False, clocked=False, flipped=False):
    """The slicers as in the lane. With `clocked` the muxes, the odd retiming latch and clk_buf are in,
    and `flipped` holds the clock the other way until it starts."""
    lines = [
        "* BLOCKS",
        "Xbias iref bias_en vbn vbnc vcc vdd 0 bias",
        "Xpad rxp rxn padp padn vcc 0 rx_pad",
        "* idle line, 50 ohm each side to its own common mode",
        "Rlinep rxp line 50", "Rlinen rxn line 50",
        "Xctle padp padn ctp ctn cal_zero vbn vcc vdd 0 ctle",
        "Xsum ctp ctn fp fn sump sumn " + " ".join(f"tail{n}" for n in range(6)) + " vbn vcc vdd 0 summer",
        "* wire from the summer to the five samplers, about 200 um: an estimate, not extracted",
        "Cwsp sump 0 40f", "Cwsn sumn 0 40f",
        "* the tail filter's output level and resistance, its tap slices being off at tail code 0",
        source("Vfcm fcm", "{vdd-0.5}", ramp), "Rfp fcm fp 640", "Rfn fcm fn 640",
        "Xs_ep sump sumn th_ep th_en ckp ckn sep sen vbn vcc 0 sampler",
        "Xs_em sump sumn th_mp th_mn ckp ckn smp smn vbn vcc 0 sampler",
        "Xs_op sump sumn th_op th_on ckn ckp sop son vbn vcc 0 sampler",
        "Xs_om sump sumn th_qp th_qn ckn ckp sqp sqn vbn vcc 0 sampler",
        "Xs_er sump sumn th_rp th_rn ckp ckn serp sern vbn vcc 0 error_sampler",
        "* trim DAC outputs through zero-volt sources, which read each DAC's current",
    ]
    for sampler in SAMPLERS:
        positive, negative = THRESHOLD_NODES[sampler]
        code = f"tr{sampler}"
        lines += [f"Xt_{sampler} " + " ".join(f"{code}{bit}" for bit in range(6)) + f" dq_{sampler}p dq_{sampler}n vbn vdd 0 trim_dac m={codes.TRIM_SCALE}",
                  f"Vq_{sampler}p {positive} dq_{sampler}p 0", f"Vq_{sampler}n {negative} dq_{sampler}n 0"]
    lines += [
        "Xh_ep h10 h11 h12 h13 h14 h15 th_ep th_en vbn vdd 0 trim_dac m=4",
        "Xh_em h10 h11 h12 h13 h14 h15 th_mn th_mp vbn vdd 0 trim_dac m=4",
        "Xh_op h10 h11 h12 h13 h14 h15 th_op th_on vbn vdd 0 trim_dac m=4",
        "Xh_om h10 h11 h12 h13 h14 h15 th_qn th_qp vbn vdd 0 trim_dac m=4",
        "Xh_er dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 th_rp th_rn vbn vdd 0 trim_dac m=8",
    ]
    if clocked:
        return lines + [
            "* SELECTION AS IN THE LANE",
            f"Xclk {'ck8n ck8p' if flipped else 'ck8p ck8n'} ckp ckn ckdp ckdn vbnc vcc 0 clk_buf",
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


def clock(setup, first, ramp):
    """The lane bench's 8 GHz clock, held until `first`; from an operating point its level is there at once."""
    lines = decks.clock(setup, first)
    if not ramp:
        lines = [f"Vckcm ckcm 0 {decks.CLOCK_CM * setup.vdd:.6g}" if line.startswith("Vckcm ") else line for line in lines]
    return lines


def table(net, values, scale, ramp=False):
    """A source that steps through `values` as v(sel) takes 0, 1, 2 ...; v(ramp) scales it from a ramped start."""
    if len(values) == 1:
        return source(f"V{net} {net}", f"{values[0] * scale:.6g}", ramp)
    points = ", ".join(f"{index}, {value * scale:.6g}" for index, value in enumerate(values))
    return f"B{net} {net} 0 V = {'v(ramp)*' if ramp else ''}pwl(v(sel), {points})"


def timeline(spans, switch=SWITCH, first=0.0, tail=False):
    """Sweep windows and the sel and injection waveforms for settings swept one after another.

    Each setting is swept from one end of its span to the other, alternately up and down, and the next
    one is switched in where the last sweep ended. The run starts from an operating point at the first
    setting, with `first` injected. With `tail` the codes of one more setting are switched in after the
    last sweep and the injection is brought back to zero, and the time returned is when it is there.
    """
    sel, inject, windows = [(0.0, 0.0)], [(0.0, first)], []
    time, level = 0.0, first
    for index, span in enumerate(spans):
        start = -span if index % 2 == 0 else span
        if index:
            sel += switched(time, index, switch)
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
    if tail:
        sel += switched(time, len(spans), switch)
        time += switch + MOVE
        inject.append((time, 0.0))
        return sel, inject, windows, time
    sel.append((time, float(len(spans) - 1)))
    return sel, inject, windows, time


def switched(time, index, switch):
    """sel moving from setting index - 1 to index within `switch`, with breakpoints after it."""
    return ([(time + switch * k / 10, index - 1 + k / 10) for k in range(11)]
            + [(time + switch + after, float(index)) for after in CALM])


def pwl(points):
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


def injection(inject, ramp, clocked=False, method="gear"):
    """The differential input into the CTLE's loads, and the options and control lines that open the run.

    A run with the clock going takes KLU, which cut its CPU by a quarter in a trial on seed 1.
    """
    return ["* INJECTION",
            f"Vu u 0 pwl({pwl(inject)})", source("Vicm icm", f"{{vdd-{INJECT_CM}}}", ramp),
            "Einjp injp icm u 0 0.5", "Einjn injn icm u 0 -0.5",
            f"Rinjp injp ctp {INJECT_R:g}", f"Rinjn injn ctn {INJECT_R:g}", "",
            f".option method={method} reltol=1e-4 rshunt=1e9" + (" klu" if clocked else ""),
            ".control"]


def forcing(points, setup, ramp):
    """sel_force from (time, code) points; with `ramp` it rises with the supplies."""
    lines = []
    for bit in range(2):
        levels = [(time, codes.bits(value, 2)[bit] * setup.vdd_cmos) for time, value in points]
        if ramp:
            levels = [(0.0, 0.0)] + [(max(time, RAMP), level) for time, level in levels]
        elif len(levels) == 1:
            levels.append((RAMP, levels[0][1]))
        lines.append(f"Vsf{bit} sf{bit} 0 pwl({pwl(levels)})")
    return lines


def layout(settings, switch, first, tail, flipped):
    """sel and injection waveforms, sweep windows, stop time and the tail's own plan (None without one)."""
    sel, inject, windows, stop = timeline([span for *_, span in settings], switch, first, tail is not None)
    if tail is None:
        return sel, inject, windows, stop, None
    plan = tail.plan(stop, flipped)
    return sel, inject + plan["inject"], windows, plan["stop"], plan


def deck(setup, settings, max_step=MAX_STEP, switch=SWITCH, first=0.0, flipped=False, ramp=False, tail=None,
         method="gear"):
    """Slow sweeps of the injected input for each setting, on one transient from one operating point.

    A setting is (trims, h1, span): a dict of trim codes, the h1 code and the injected half-range. The
    codes and the injection move slowly and the time step is long against the HBTs' thermal time
    constant, so every point is a settled operating point, self-heating included. The gain stages
    need no clock, so `flipped` holds it either way. With `ramp` every source rises from zero and
    the transient takes no operating point; the move and settling time before the first sweep
    then covers the power-up.

    A `tail` (LatchTail, HoldsTail) follows the sweeps on the same run: its codes are switched in, the
    injection comes back to zero, and the lane's clock starts through clk_buf, the muxes in place.
    """
    high, low = setup.vdd - 0.9, setup.vdd - 1.2
    sel, inject, _, stop, plan = layout(settings, switch, first, tail, flipped)
    if flipped:
        high, low = low, high
    steps = list(settings) + ([(tail.trims, tail.h1, 0.0)] if tail is not None else [])
    lines = head(setup, "offset", ramp) + [source("Vbias_en bias_en", "{vdd_cmos}", ramp),
                                           source("Vcal_zero cal_zero", "{vdd_cmos}", ramp),
                                           *blocks(ramp, tail is not None, flipped), ""]
    lines += ["* CODES, ONE SET A SETTING", f"Vsel sel 0 pwl({pwl(sel)})"]
    if ramp:
        lines.append(source("Vramp ramp", 1, ramp))
    lines += [f"Vtail{n} tail{n} 0 0" for n in range(6)]
    for sampler in SAMPLERS:
        for bit in range(6):
            lines.append(table(f"tr{sampler}{bit}", [codes.bits(trims[sampler], 6)[bit] for trims, _, _ in steps],
                               setup.vdd_cmos, ramp))
    for bit in range(6):
        lines.append(table(f"h1{bit}", [codes.bits(h1, 6)[bit] for _, h1, _ in steps], setup.vdd_cmos, ramp))
        lines.append(table(f"dlev{bit}", [codes.bits(MID, 6)[bit]], setup.vdd_cmos, ramp))
    if plan is None:
        lines += ["", "* CLOCK HELD, 50 OHM",
                  source("Vckps ckps", f"{low:.6g}", ramp), source("Vckns ckns", f"{high:.6g}", ramp),
                  "Rckp ckps ckp 50", "Rckn ckns ckn 50"]
    else:
        lines += ["", *clock(setup, plan["first"], ramp), "", "* SEL_FORCE", *forcing(plan["force"], setup, ramp),
                  "", *plan["lines"]]
    keep = probes() + (plan["probes"] if plan else [])
    lines += [
        "", *injection(inject, ramp, plan is not None, method),
        f"tran {max_step:.6g} {stop:.12g} 0 {max_step:.6g}{' uic' if ramp else ''}",
        "wrdata sweep.txt " + " ".join(keep),
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probes():
    return ["v(u)", "v(sump)-v(sumn)", *[f"v(xs_{name}.ap)-v(xs_{name}.an)" for name in SAMPLERS],
            *[f"i(vq_{name}p)-i(vq_{name}n)" for name in SAMPLERS]]


def simulate(setup, name, settings, report, tail=None):
    """Records of every setting, in order, and what the tail read (None without one).

    The first run starts from zero supplies. A run that fails is repeated from an operating point,
    then with shorter steps from another one. Every failed attempt is listed in the report, and the
    last failure fails the bench.
    """
    attempts = ATTEMPTS if tail is None else TAIL_ATTEMPTS
    for attempt, (max_step, switch, share, flipped, ramp, method) in enumerate(attempts):
        folder = setup.folder / f"{name}_{attempt}"
        folder.mkdir(parents=True, exist_ok=True)
        first = share * settings[0][2]
        (folder / "deck.sp").write_text(deck(setup, settings, max_step, switch, first, flipped, ramp, tail, method))
        try:
            run_ngspice(folder)
            _, _, windows, _, plan = layout(settings, switch, first, tail, flipped)
            waves = read_waves(folder / "sweep.txt", probes() + (plan["probes"] if plan else []))
            return split(waves, windows), (tail.read(waves, plan) if plan else None)
        except (SpiceError, OffsetError) as error:
            report.setdefault("failed_attempts", []).append(f"{name}_{attempt}: {error}")
            if attempt == len(attempts) - 1:
                raise
    raise OffsetError("no attempt was made")


def split(waves, windows):
    """One record of (u, summer output, each gain stage's output, each trim DAC's differential current)
    a sweep window, in rising summer output."""
    records = []
    for index, (begin, end) in enumerate(windows):
        rows = (waves["time"] >= begin) & (waves["time"] <= end)
        if np.sum(rows) < 8:
            raise OffsetError(f"sweep {index} holds {int(np.sum(rows))} points")
        order = np.argsort(waves["v(sump)-v(sumn)"][rows])
        records.append({"u": waves["v(u)"][rows][order], "summer": waves["v(sump)-v(sumn)"][rows][order],
                        **{name: waves[f"v(xs_{name}.ap)-v(xs_{name}.an)"][rows][order] for name in SAMPLERS},
                        **{f"dac_{name}": waves[f"i(vq_{name}p)-i(vq_{name}n)"][rows][order] for name in SAMPLERS}})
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


def dac_gain(records, found):
    """Threshold per ampere of each trim DAC's differential current, fitted over the settings.

    found holds each setting's thresholds against the quiet summer output. The current is read where
    that slicer's gain stage crosses zero.
    """
    gains = {}
    for name in SAMPLERS:
        currents, levels = [], []
        for record, setting in zip(records, found):
            at = quiet(record) + setting[name]
            currents.append(float(np.interp(at, record["summer"], record[f"dac_{name}"])))
            levels.append(setting[name])
        if len(currents) < 2 or not np.all(np.isfinite(currents)) or np.ptp(currents) <= 0:
            raise OffsetError(f"{name}'s trim DAC current does not change over the settings")
        slope = float(np.polyfit(currents, levels, 1)[0])
        if not slope > 0:
            raise OffsetError(f"{name}'s threshold does not rise with its trim DAC current")
        gains[name] = slope
    return gains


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


# CLOCKED RUNS
PERIOD = 2 * decks.UI
READABLE = 0.05          # smallest differential output taken as a decision


def decision_edges(first, flipped, count):
    """Bench clock edges at which the even samplers (True) and the odd ones (False) decide."""
    even = first + (decks.UI if flipped else 0.0)
    odd = first + (0.0 if flipped else decks.UI)
    return {True: [even + n * PERIOD for n in range(count)], False: [odd + n * PERIOD for n in range(count)]}


# LATCH OFFSETS THROUGH THE DECISIONS
# After the last sweep of the untrimmed run the injection comes back to zero and the codes stay. A
# slow servo then nulls each gain stage with a current into its own slicer's threshold nodes, which
# act as the trim DAC does. Once the clock runs, a successive approximation moves the same current
# by each decision at the slicer's slave, so it ends where that slicer's decisions turn. The
# difference of the two currents, through the trim DAC's measured threshold per ampere, is the
# offset that the latches add at the summer output. Every slicer runs its own loop, all five at once.
SERVO_GAIN = 7e10        # uA/s for each volt at the gain stage, about 15 ns of loop time constant
SERVO_TIME = 200e-9      # long against the HBTs' thermal time constant, so the null is a settled one
SERVO_LEAD = 100e-12     # from the servo's end to the clock's first edge
SAR_FIRST = 48.0         # uA, about 11 mV at the summer output; the search reaches twice that either way
# Six decisions leave the result within the last step, 1.5 uA or about 0.35 mV. Smaller steps are
# mostly lost in the latches' memory of their last decision: in trials a decision after a 0.75 uA
# step turned on 1 of 60 slicers, against 18 of 80 after a 1.5 uA step.
SAR_DECISIONS = 6
# The search uses every second decision. At slow a slave's output still crossed zero 45 ps after
# its edge, so each decision is held from a track window once it has settled, and the step follows
# in the next period, where the decision the search skips is taken. The gain stage then has 50 ps
# to settle before the next decision the search uses.
SAR_SPACING = 2          # clock periods from one decision of a search to the next
HOLD_AFTER = (80e-12, 100e-12)
STEP_AFTER = (115e-12, 195e-12)
STEP_EDGE = 10e-12
HOLD_C = 1e-12
HOLD_G = 0.5             # S, 2 ps of tracking time constant
SIGN_SCALE = 0.01        # a held decision of READABLE or more gives the whole step
STEP_TOLERANCE = 0.1     # a step that moved its loop by more or less than this share of its size fails
LOOP_C = 1e-12           # integrator of each loop, one volt for each microampere
SERVO_AGREE = 0.5e-3     # the servo's null against the threshold swept at the same code


class LatchTail:
    """Servo and search through the decisions, after the sweeps of the untrimmed run, at one trim code."""
    h1 = MID

    def __init__(self, code):
        self.trims = {name: code for name in SAMPLERS}

    def plan(self, start, flipped):
        off = start + SERVO_TIME
        first = off + SERVO_LEAD
        every = decision_edges(first, flipped, SAR_SPACING * SAR_DECISIONS)
        edges = {phase: times[::SAR_SPACING] for phase, times in every.items()}
        steps = [SAR_FIRST / 2 ** n for n in range(SAR_DECISIONS)]
        lines = ["* LATCH SERVO AND SEARCH",
                 f"Vservo servo 0 pwl({pwl([(0.0, 0), (start, 0), (start + SWITCH, 1), (off, 1), (off + STEP_EDGE, 0)])})"]
        for even, label in ((True, "e"), (False, "o")):
            points, track = [(0.0, 0.0)], [(0.0, 0.0)]
            for edge, size in zip(edges[even], steps):
                begin, end = edge + STEP_AFTER[0], edge + STEP_AFTER[1]
                height = size * LOOP_C / (end - begin - STEP_EDGE)
                points += [(begin, 0.0), (begin + STEP_EDGE, height), (end - STEP_EDGE, height), (end, 0.0)]
                track += [(edge + HOLD_AFTER[0] - STEP_EDGE, 0.0), (edge + HOLD_AFTER[0], 1.0),
                          (edge + HOLD_AFTER[1], 1.0), (edge + HOLD_AFTER[1] + STEP_EDGE, 0.0)]
            lines += [f"Vstep{label} step{label} 0 pwl({pwl(points)})", f"Vtrack{label} track{label} 0 pwl({pwl(track)})"]
        for name in SAMPLERS:
            positive, negative = OUTPUTS[name].split()
            label = "e" if name in EVEN else "o"
            lines += [f"Chd_{name} hd_{name} 0 {HOLD_C:g}",
                      f"Bhd_{name} 0 hd_{name} I = v(track{label})*{HOLD_G:g}*(v({positive})-v({negative})-v(hd_{name}))",
                      f"Csv_{name} sv_{name} 0 {LOOP_C:g}",
                      f"Bsv_{name} 0 sv_{name} I = v(servo)*{SERVO_GAIN * LOOP_C:g}*(v(xs_{name}.ap)-v(xs_{name}.an))"
                      f" + v(step{label})*tanh(v(hd_{name})/{SIGN_SCALE:g})",
                      f"Bin_{name} {THRESHOLD_NODES[name][0]} {THRESHOLD_NODES[name][1]} I = 0.5e-6*v(sv_{name})"]
        stop = max(edges[True][-1], edges[False][-1]) + STEP_AFTER[1] + STEP_EDGE
        return {"inject": [], "force": [(0.0, FORCE["ep"])], "first": first, "stop": stop, "lines": lines,
                "probes": self.probes(), "off": off, "edges": edges, "steps": steps}

    @staticmethod
    def probes():
        return [*[f"v(sv_{name})" for name in SAMPLERS], *[f"v(hd_{name})" for name in SAMPLERS]]

    def read(self, waves, plan):
        return search_through_decisions(waves, plan)


def search_through_decisions(waves, plan):
    """Each slicer's loop current in uA at the servo's end and after the search, and its decisions.

    Every held decision must be readable at its step, every step must have moved its loop by its size in
    the decision's direction, and a search whose decisions are all the same has run off its range.
    """
    missing = [key for key in ("time", *LatchTail.probes()) if key not in waves]
    if missing:
        raise OffsetError(f"the latch search gave no {', '.join(missing)}")
    time = waves["time"]
    if not time[-1] >= plan["stop"] - 1e-15:
        raise OffsetError(f"the latch search stopped at {time[-1] * 1e9:.3f} ns")
    found = {}
    for name in SAMPLERS:
        loop, output = waves[f"v(sv_{name})"], waves[f"v(hd_{name})"]
        decided = []
        for edge, size in zip(plan["edges"][name in EVEN], plan["steps"]):
            begin, end = edge + STEP_AFTER[0], edge + STEP_AFTER[1]
            value = float(np.interp((begin + end) / 2, time, output))
            if not np.isfinite(value) or abs(value) < READABLE:
                raise OffsetError(f"{name}'s decision at {edge * 1e9:.4f} ns cannot be read ({value * 1e3:.3g} mV)")
            moved = float(np.interp(end, time, loop) - np.interp(begin, time, loop))
            if not abs(moved - np.sign(value) * size) <= STEP_TOLERANCE * size:
                raise OffsetError(f"{name}'s loop moved {moved:.3g} uA at {edge * 1e9:.4f} ns, not {np.sign(value) * size:.3g}")
            decided.append(int(np.sign(value)))
        if len(set(decided)) == 1:
            raise OffsetError(f"every decision of {name}'s search was {decided[0]:+d}, so its latch offset is out of range")
        found[name] = {"servo_ua": float(np.interp(plan["off"], time, loop)),
                       "decided_ua": float(np.interp(plan["stop"], time, loop)), "decisions": decided}
    return found


def latch_offsets(read, gains, untrimmed):
    """Offset of each slicer's latches at the summer output, from the loop currents and the DAC's gain.

    The servo's null must agree with the threshold swept at the same code, which checks the gain.
    """
    offsets, disagreement = {}, {}
    for name in SAMPLERS:
        if name not in read or name not in gains or name not in untrimmed:
            raise OffsetError(f"no loop currents, DAC gain or threshold for {name}")
        servo, decided = read[name]["servo_ua"] * 1e-6, read[name]["decided_ua"] * 1e-6
        disagreement[name] = gains[name] * servo + untrimmed[name]
        if not abs(disagreement[name]) <= SERVO_AGREE:
            raise OffsetError(f"{name}'s servo nulled {disagreement[name] * 1e3:.3g} mV away from its swept threshold")
        offsets[name] = gains[name] * (servo - decided)
    return offsets, disagreement


# CLOCKED DECISIONS THROUGH THE MUXES
# At the codes found, the summer output is held DELTA below and then above each slicer's threshold as
# its decisions see it while the clock runs, and every decision is read where the lane takes it.
DELTA = 0.004            # summer output either side of each threshold, about 2.7 trim LSB
HOLD_PERIODS = 3         # at each level, the first decision is not judged
FORCE_SETTLE = 2 * PERIOD
EDGE = 10e-12
GUARD = 5e-12            # readings this far ahead of the edge that opens the next latch
ORDER = ("ep", "op", "em", "om", "er")
READ_AT = {"ep": "evp evn", "em": "evp evn", "op": "odp odn", "om": "odp odn", "er": "serp sern"}
# The holds cost about 4 ns of clocked time, some 60 s of CPU, so they run on the first CONFIRMED
# samples of a draw (seeds 1 to 4 in CI) and on a run without mismatch.
CONFIRMED = 4
SEEDS_A_DRAW = 10_000


def confirmed(seed):
    """Whether the sample with this SIGNOFF_SEED gets the clocked holds."""
    if seed is None or seed.strip() == "":
        return True
    if not seed.strip().isdigit() or int(seed) < 1:
        raise OffsetError(f"SIGNOFF_SEED is {seed!r}, not a sample number")
    return (int(seed) - 1) % SEEDS_A_DRAW < CONFIRMED


def confirm_plan(inputs, start):
    """Holds (sampler, sign, begin, end) from `start`, the sel_force and injection points and the stop
    time, one period after the last hold so that its last decision is read.

    inputs holds, for each sampler, the injected levels that put the summer output DELTA below and
    DELTA above its threshold. The injection is at zero until `start`.
    """
    holds, force, inject = [], [(0.0, FORCE[ORDER[0]])], []
    time, level = start, 0.0
    for name in ORDER:
        if FORCE[name] != force[-1][1]:
            force += [(time, force[-1][1]), (time + EDGE, FORCE[name])]
            time += FORCE_SETTLE
        for sign, value in zip((-1, 1), inputs[name]):
            inject += [(time, level), (time + EDGE, value)]
            level = value
            holds.append((name, sign, time, time + HOLD_PERIODS * PERIOD))
            time += HOLD_PERIODS * PERIOD
    return holds, force, inject, time + PERIOD


def confirm_probes():
    return ["v(ckp)-v(ckn)", "v(sump)-v(sumn)", "v(evp)-v(evn)", "v(odp)-v(odn)", "v(serp)-v(sern)",
            *[f"v(xs_{name}.mp)-v(xs_{name}.mn)" for name in SAMPLERS]]


class HoldsTail:
    """Clocked holds through the muxes, after the sweeps of the run at the codes found."""
    h1 = MID

    def __init__(self, trims, inputs):
        self.trims, self.inputs = trims, inputs

    def plan(self, start, flipped):
        begin = start + SETTLE
        holds, force, inject, stop = confirm_plan(self.inputs, begin)
        # sampling edges fall between the level changes
        first = begin - 2 * PERIOD + decks.UI / 2
        return {"inject": inject, "force": force, "first": first, "stop": stop, "lines": [], "holds": holds,
                "probes": [probe for probe in confirm_probes() if probe not in probes()]}

    def read(self, waves, plan):
        return decisions(waves, plan["holds"])


def hold_inputs(predicted, slope):
    """Injected levels that put the summer output DELTA either side of each predicted threshold."""
    if not slope > 0:
        raise OffsetError("the summer output does not follow the injected input")
    missing = [name for name in SAMPLERS if name not in predicted]
    if missing:
        raise OffsetError(f"no predicted threshold for {', '.join(missing)}")
    return {name: tuple((predicted[name] + sign * DELTA) / slope for sign in (-1, 1)) for name in SAMPLERS}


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
        tail = LatchTail(PROBE_CODES[-1])
        records, read = simulate(setup, "untrimmed", settings, report, tail)
        probed = thresholds(records)
        points = {name: {} for name in SAMPLERS}
        for (trims, *_), found in zip(settings, probed):
            for name, value in found.items():
                points[name][trims[name]] = value
        stage = {name: points[name][MID] for name in SAMPLERS}
        gains = dac_gain(records, probed)
        latch, disagreement = latch_offsets(read, gains, {name: points[name][PROBE_CODES[-1]] for name in SAMPLERS})
        untrimmed = {name: stage[name] + latch[name] for name in SAMPLERS}
        tables = {name: transfer(points[name]) for name in SAMPLERS}
        report.update(untrimmed_mv={name: value * 1e3 for name, value in untrimmed.items()},
                      gain_stage_mv={name: value * 1e3 for name, value in stage.items()},
                      latch_mv={name: value * 1e3 for name, value in latch.items()},
                      servo_disagreement_mv={name: value * 1e3 for name, value in disagreement.items()},
                      dac_mv_per_ua={name: value * 1e-3 for name, value in gains.items()},
                      loop_ua=read,
                      lsb_mv={name: float((tables[name][63] - tables[name][0]) / 63 * 1e3) for name in SAMPLERS})

        # the search decides on thresholds as the decisions see them
        found = search(setup, {name: tables[name] + latch[name] for name in SAMPLERS})
        report["codes"] = {name: code for name, (code, _) in found.items()}
        report["railed"] = [name for name, (_, railed) in found.items() if railed]
        trims = {name: code for name, (code, _) in found.items()}

        predicted = max(abs(tables[name][trims[name]]) for name in SAMPLERS)
        gain = summer_gain(records)
        zero_span = (predicted + MARGIN) / gain
        h1_span = (predicted + MARGIN + (H1_CODE - MID) * 2 / 63 * codes.DAC_FULL_SCALE_V * codes.H1_SCALE) / gain
        settings = [(trims, MID, zero_span), (trims, H1_CODE, h1_span)]
        holds = None
        if confirmed(os.environ.get("SIGNOFF_SEED")):
            holds = HoldsTail(trims, hold_inputs({name: tables[name][trims[name]] + latch[name] for name in SAMPLERS}, gain))
        trimmed, found = simulate(setup, "trimmed", settings, report, holds)
        zero, lifted = thresholds(trimmed)
        report.update(gain_stage_zero_mv={name: value * 1e3 for name, value in zero.items()},
                      gain_stage_h1_mv={name: value * 1e3 for name, value in lifted.items()})
        zero = {name: value + latch[name] for name, value in zero.items()}
        lifted = {name: value + latch[name] for name, value in lifted.items()}
        at_zero, at_h1, h1_step = residuals(zero, lifted)
        report.update(residual_zero_mv={name: value * 1e3 for name, value in at_zero.items()},
                      residual_h1_mv={name: value * 1e3 for name, value in at_h1.items()}, h1_mv=h1_step * 1e3)
        figures = {"untrimmed_mv": abs(worst(untrimmed.values())) * 1e3,
                   "trimmed_mv": abs(worst([*at_zero.values(), *at_h1.values()])) * 1e3}

        if holds is not None:
            report["decisions_mv"] = [[name, sign, *(value * 1e3 for value in values)] for name, sign, *values in found]
            levels = {name: quiet(trimmed[0]) + zero[name] for name in SAMPLERS}
            report["held_mv"] = held(found, levels) * 1e3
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
