"""The wake bench: the lane's bias and tails from idle on transistors, the first error-free word on the model."""

import dataclasses
import datetime
import json
import re
import sys

import numpy as np

from . import decks, lane, measure, model, train
from .codes import SAMPLERS
from .spice import ROOT, Setup, SpiceError, head, pwl_source, ramp_source, read_waves, run_ngspice

# RUN
# The lane sits in idle from power-up until EDGE, which leaves 32 ns after the DACs' power-up settling
# (7.3 ns at slow, dac_tb) and the HBTs' thermal time constant of about 5 ns. A run that stops in ngspice
# is made again from the lane bench's own start, active with 4 ps steps and idle from IDLE_FROM
# (doc/failures/wake-idle-power-up.md).
EDGE = 40e-9
IDLE_FROM = 5e-9
ENABLE_RISE = 50e-12     # bias_en from the logic's output flop, an estimate
# A run of the whole lane costs about 0.2 s of CPU a step, so the trace stops well before the logic's
# counted settle ends. Past its end every current is taken at its final value, and the run fails unless
# the trace is flat by then (END_DRIFT).
AFTER = 40e-9
# The first step follows the output step, and the supplies' 0.3 ns ramp needs a short one, so the
# output is written at ngspice's own steps rather than on a grid. The lane's start takes a first step of
# about 0.1 fs, as the lane bench's last retry does.
STEP = 1e-12
ACTIVE_STEP = 0.1e-12
# Nothing switches with the clock held, so the step is long, except from the bias_en edge for WAKE_SPAN,
# where the corners of a source hold it to the lane bench's 4 ps. With ngspice's own step control there,
# the runs at slow stopped 3.4 ns after the edge (doc/failures/wake-idle-power-up.md).
MAX_STEP = 0.2e-9
# Tries of each start: the rule, the first step's divisor and the span of 4 ps steps from power-up. The
# trapezoidal rule rings in the supply currents wherever the steps are long, and at tt that ringing filled
# the idle check (doc/failures/wake-start-after-repairs.md), so it carries only the power-up and gear goes
# on from GEAR_FROM. The active start always takes 4 ps steps up to IDLE_FROM.
IDLE_TRIES = (("gear", 1, 0.0), ("gear", 1, 1e-9), ("trap", 1, 0.0), ("gear", 10, 0.0))
ACTIVE_TRIES = (("gear", 1, IDLE_FROM), ("trap", 1, IDLE_FROM), ("gear", 10, IDLE_FROM))
GEAR_FROM = 5e-9
WAKE_STEP = 4e-12
WAKE_SPAN = 12e-9
IDLE_CHECK = 5e-9        # the idle trace must be flat over this span before the edge
IDLE_DRIFT = 0.002       # of each block's active current
END_DRIFT = 0.002        # of each block's final current, over FINAL_SPAN at the end of the trace

# SETTLING
TOLERANCE = 0.01         # of the final current, for the settling table
LOGIC_TOLERANCE = 0.05   # CML stages after the samplers must be this close before their decisions are taken as right
FINAL_SPAN = 10e-9       # the final value is the mean over the last part of the trace
DAC_HALF_LSB = 0.5       # of an h1 code step, as dac_settling judges the DACs

# LOGIC AND DATA PATH
WORD_PERIOD = 4e-9
# From the sequencer: IDLE leaves on the first edge that sees the synchronised request low, and bias_en is
# a flop on the state, so it rises one edge later. WAKE leaves for DATA on the edge after BIAS_SETTLE
# counts, and the first word judged in DATA is registered on the edge after that.
STATE_EDGES = 1
OUTPUT_EDGES = 1
WAKE_EXTRA_EDGES = 1
FIRST_WORD_EDGES = 1
# Sampling instant of a word's bits before the word clock edge that registers the word in the logic.
# cmos_tb puts q0 9.3 to 10.3 cycles of 2 GHz (4.6 to 5.2 ns) after its bit reaches the cml2cmos input
# at fast and slow, and q7 seven cycles less. The samplers, muxes and the two 1:2 stages add under 1.5 ns
# (three 8 GHz and 4 GHz latch stages and one 2 GHz stage), and the logic registers the word up to one
# word clock after the 1:8 gives it, so the earliest bit is taken 11 ns and the latest 2 ns before the edge.
EARLIEST_BIT = 11e-9
LATEST_BIT = 2e-9
MODEL_NOISE = 1e-3
MODEL_SEED = 1
WARMUP_WORDS = 2

# BLOCKS
# Blocks whose currents the model takes: the main path's gain, the fed-back tap and the DACs.
MAIN = ("xctle", "xsum")
TAP = ("xdfb", "xsum")
# The tail filter's supply current also charges its unselected plates through their switches' leakage,
# which takes tens of nanoseconds in idle and after wake, so it says little of its 3-unit tail. That tail
# sits on vbn beside the feedback mux's, which stands for it in TAP. The filter is traced and left out of
# the checks on a flat trace.
PLATES = ("xfilt",)
SAMPLER_NODES = {"ep": ("th_ep", "th_en"), "em": ("th_mp", "th_mn"), "op": ("th_op", "th_on"),
                 "om": ("th_qp", "th_qn"), "er": ("th_rp", "th_rn")}
# Blocks that bias_en does not gate: the bias cell, the pad's termination and the blocks on vbnc. They are
# traced but take no part in the judgement.
CLOCK_BLOCKS = ("xbias", "xclk", "xdiv4", "xdiv2", "xpad")
# The word clock's converter, the word divider and the simulated 1:8 hang on vbnc and vdd alone and stand
# still with the clock held. They are left out: the held converter stopped the run at the bias_en edge
# (doc/failures/wake-idle-power-up.md). Branch 0 keeps the 1:8's input as a capacitor, as the others do.
LEFT_OUT = ("Xc_k ", "Xwdiv ", "Xw0 ", "Cl_ck2 ", "Cl_ckw ")
BRANCH_LOAD = "Cl_0 b0 0 {cin_demux18}"


class WakeError(RuntimeError):
    """A trace, a figure or a source that the wake bench cannot use."""


# RTL

def rtl_constants(logic_text, sync_text):
    """BIAS_SETTLE's reset value and the depth of the idle request's synchroniser.

    Each must be found exactly once: the reset assignment of bias_settle in the top module, the
    bit_sync instance on idle_request, and the width of bit_sync's stage register.
    """
    settle = re.findall(r"^\s*bias_settle\s*<=\s*(?:\d+'d)?(\d+)\s*;", logic_text, re.M)
    if len(settle) != 1:
        raise WakeError(f"bias_settle's reset value is assigned {len(settle)} times in the logic, not once")
    instance = re.findall(r"^\s*bit_sync\s+\w+\s*\([^;]*\.d\s*\(\s*idle_request\s*\)", logic_text, re.M)
    if len(instance) != 1:
        raise WakeError(f"{len(instance)} bit_sync instances take idle_request, not one")
    stages = re.findall(r"^\s*logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*stages\s*;", sync_text, re.M)
    shifts = re.findall(r"stages\s*<=\s*\{\s*stages\s*\[\s*(\d+)\s*(?::\s*0\s*)?\]\s*,\s*d\s*\}", sync_text)
    if len(stages) != 1 or len(shifts) != 1:
        raise WakeError("bit_sync has no single stage register shifting in d")
    depth = int(stages[0]) + 1
    if int(shifts[0]) != depth - 2:
        raise WakeError(f"bit_sync's shift does not cover its {depth} stages")
    return int(settle[0]), depth


def read_rtl():
    return rtl_constants((ROOT / "rtl" / "igura_logic.sv").read_text(), (ROOT / "rtl" / "bit_sync.sv").read_text())


@dataclasses.dataclass
class Timeline:
    """Instants from the fall of idle_request, with the fall just after a word clock edge (the worst phase)."""
    sync: int
    settle: int

    @property
    def enable(self):
        return (self.sync + STATE_EDGES + OUTPUT_EDGES) * WORD_PERIOD

    @property
    def data(self):
        return (self.sync + STATE_EDGES + self.settle + WAKE_EXTRA_EDGES) * WORD_PERIOD

    def word_edge(self, index):
        """The edge that registers the index-th word judged in DATA, 0 the first."""
        return self.data + (FIRST_WORD_EDGES + index) * WORD_PERIOD


# DECK

def split_supplies(top):
    """The lane with its own zero-volt source in every block's supplies and every DAC output.

    Returns the text and, by instance, the names of its supply sources and of its DAC output sources.
    """
    lines, supplies, outputs = [], {}, {}
    for line in top.split("\n"):
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("X"):
            lines.append(line)
            continue
        name = tokens[0].lower()
        cell = [token for token in tokens if "=" not in token][-1]
        ports = tokens[1:tokens.index(cell)]
        extra = []
        for rail, nets in (("vcc", ("vcc",)), ("vdd", ("vdd", "vdd18"))):
            if any(port in nets for port in ports):
                source = f"vs_{rail}_{name}"
                ports = [f"{rail}_{name}" if port in nets else port for port in ports]
                extra.append(f"V{source[1:]} {rail} {rail}_{name} 0")
                supplies.setdefault(name, []).append(source)
        if cell == "trim_dac":
            if len(ports) != 11:
                raise WakeError(f"{name} has {len(ports)} ports, not the trim DAC's 11")
            sides = []
            for position in (6, 7):
                net = ports[position]
                source = f"vo_{name}_{net}"
                extra.append(f"V{source[1:]} {net} {net}_{name} 0")
                ports[position] = f"{net}_{name}"
                sides.append((net, source))
            outputs[name] = sides
        lines.append(" ".join([tokens[0], *ports, *tokens[tokens.index(cell):]]))
        lines += extra
    return "\n".join(lines) + "\n", supplies, outputs


def idle_line():
    """The transmitter idles at the pad's common mode. The channel is left out, because a still line passes
    only its DC level, and its delay line cuts ngspice's steps."""
    return ["* LINE, IDLE", *ramp_source("Btxcm", "txcm", "0", "{pad_cm}"),
            "Rtxp txcm rxp 50", "Rtxn txcm rxn 50", f"Ctxp rxp 0 {decks.TX_PAD}", f"Ctxn rxn 0 {decks.TX_PAD}"]


def idle_start(level):
    """Initial conditions of the idle lane: the ungated lines at their levels, the gated line and its
    reference at ground. The lane's own start puts vbn at its working level, which the clamp then
    discharges in the first femtoseconds, and at slow that step stopped the run."""
    idle = {**level, "vbn": 0.0, "xbias.vrefg": 0.0}
    nodes = ("iref", "vbnc", "xbias.pc", "vbn", "xbias.vrefg")
    return ["* START", ".ic " + " ".join(f"v({node})={idle[node]:.5g}" for node in nodes),
            f".param pad_cm={(level['rxp'] + level['rxn']) / 2:.5g}"]


def breakpoints(active=False, power_up=None):
    """A source whose corners land a step on each edge of bias_en and bound the steps after the wake, and
    through the power-up (to IDLE_FROM in an active start, none in an idle one unless asked)."""
    power_up = (IDLE_FROM if active else 0.0) if power_up is None else power_up
    wake = np.arange(EDGE + 2 * ENABLE_RISE, EDGE + WAKE_SPAN, WAKE_STEP)
    early = np.r_[np.arange(0.0, power_up, WAKE_STEP), power_up] if power_up > 0 else np.array([])
    enable = [IDLE_FROM, IDLE_FROM + ENABLE_RISE] if active else []
    times = np.unique(np.r_[early, enable, EDGE, EDGE + ENABLE_RISE, wake])
    points = " ".join(f"{time:.5e} {1e-6 * (index % 2):g}" for index, time in enumerate(times))
    return ["* STEPS", f"Vsteps steps 0 pwl({points if times[0] == 0 else '0 0 ' + points})", "Rsteps steps 0 1k"]


def held_clock(setup):
    """The 8 GHz clock held in its high phase; a running clock would cost a lane run a bit (0.5 us here)."""
    return ["* 8 GHZ CLOCK, HELD",
            *ramp_source("Bckcm", "ckcm", "0", f"{decks.CLOCK_CM * setup.vdd:g}"),
            *ramp_source("Bckp", "cksp", "ckcm", f"{decks.CLOCK_SWING:g}"),
            *ramp_source("Bckn", "cksn", "ckcm", f"{-decks.CLOCK_SWING:g}"),
            "Rckp cksp ck8p 50", "Rckn cksn ck8n 50"]


def probes(supplies, outputs):
    names = ["v(vbn)", "v(vbnc)", "v(bias_en)", "v(sump)", "v(sumn)", "i(vcc)", "i(vdd)"]
    names += [f"v({p})" for p, _ in SAMPLER_NODES.values()] + [f"v({n})" for _, n in SAMPLER_NODES.values()]
    names += [f"i({source})" for sources in supplies.values() for source in sources]
    names += [f"i({source})" for sides in outputs.values() for _, source in sides]
    return names


def deck(setup, level, codes_, text, names, active=False, variant=("gear", 1, 0.0)):
    method, finer, power_up = variant
    lines = head(setup, "wake", ramp=True, smooth=True) + [
        *pwl_source("Brst", "rst", "0", [(0.0, "{vdd_cmos}"), (decks.RST_RELEASE, "{vdd_cmos}"),
                                        (decks.RST_RELEASE + 20e-12, 0)]),
        "* LANE, EVERY BLOCK ON ITS OWN SUPPLY SOURCES", text,
        ".param cin_demux18={:.4g} cck_demux18={:.4g} cckw_demux18={:.4g}".format(
            decks.DEMUX18_LOADS["data"], decks.DEMUX18_LOADS["clock"], decks.DEMUX18_LOADS["word_clock"]),
        "* BRANCH WIRES", *(f"Cw_{net} {net} 0 {decks.BRANCH_WIRE:.4g}" for net in decks.BRANCH_NETS),
        *(decks.start_lines(level) if active else idle_start(level)), "",
        "* CODES", *[line for line in codes_.sources("{vdd_cmos}") if not line.startswith("Vbias_en ")],
        "* bias_en from the logic: idle, then the wake",
        *pwl_source("Bbias_en", "bias_en", "0", [(0.0, "{vdd_cmos}"), (IDLE_FROM, "{vdd_cmos}"), (IDLE_FROM + ENABLE_RISE, 0),
                                                (EDGE, 0), (EDGE + ENABLE_RISE, "{vdd_cmos}")] if active else
                    [(0.0, 0), (EDGE, 0), (EDGE + ENABLE_RISE, "{vdd_cmos}")]), "",
        *idle_line(), "",
        *held_clock(setup), "",
        *breakpoints(active, power_up),
        f".save {' '.join(names)}",
        f".tran {(ACTIVE_STEP if active else STEP) / finer:.4g} {EDGE + AFTER} 0 {MAX_STEP / min(finer, 2):.4g} uic",
        f".option klu method={method}", ".control", *analysis(method), f"wrdata waves.txt {' '.join(names)}",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analysis(method):
    """The run, and for a start under another rule the change to gear at GEAR_FROM.

    The deck's own .tran is run rather than a tran command, because a run that the tran command started
    keeps its first rule through a resume.
    """
    if method == "gear":
        return ["run"]
    # A resume after a run that stopped starts the run again from zero.
    return [f"stop when time = {GEAR_FROM:.4g}", "run", f"if time[length(time) - 1] < {GEAR_FROM * 0.999:.4g}",
            "quit", "end", "option method=gear", "resume"]


def simulate(setup, level, codes_):
    top = [line for line in (ROOT / "lane" / "lane.cir").read_text().split("\n") if not line.startswith(LEFT_OUT)]
    if len(top) != len((ROOT / "lane" / "lane.cir").read_text().split("\n")) - len(LEFT_OUT):
        raise WakeError("the lane deck no longer has exactly the word clock blocks that the wake bench leaves out")
    text, supplies, outputs = split_supplies("\n".join(top + [BRANCH_LOAD]))
    names = probes(supplies, outputs)
    stops = []
    # No try runs at every corner. On the codes of 2026-12-21 each stop was an HBT's self-heating in the
    # first nanosecond of the power-up (doc/failures/wake-start-after-repairs.md).
    for name, active, tries in (("wake", False, IDLE_TRIES), ("wake_active", True, ACTIVE_TRIES)):
        for variant in tries:
            folder = setup.folder / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "deck.sp").write_text(deck(setup, level, codes_, text, names, active, variant))
            label = f"{name}, {variant[0]}, first step / {variant[1]}, 4 ps steps to {variant[2] * 1e9:g} ns"
            try:
                run_ngspice(folder)
            except SpiceError as error:
                # keep the log of every start that stopped
                kept = folder / f"ngspice_{variant[0]}_{variant[1]}_{variant[2] * 1e9:g}ns.log"
                kept.write_text((folder / "ngspice.log").read_text(errors="replace"))
                stops.append(f"{error} [{label}]")
                continue
            return read_waves(folder / "waves.txt", names), supplies, outputs, label, stops
    raise SpiceError(" and ".join(stops))


# SETTLING

def final_value(time, values, span=FINAL_SPAN):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    keep = time >= time[-1] - span
    if np.sum(keep) < 2:
        raise WakeError(f"the trace holds under two points in its last {span * 1e9:g} ns")
    return float(np.mean(values[keep]))


def settle_time(time, values, start, tolerance, final=None):
    """Time from `start` until the trace enters final +- tolerance for good, interpolated.

    A trace that is still outside the band at its last point has not settled, and that fails.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise WakeError("a trace needs matching time and value arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)) or np.any(np.diff(time) <= 0):
        raise WakeError("a trace holds a value that is not a number, or its time does not rise")
    if not tolerance > 0:
        raise WakeError(f"the tolerance must be positive, not {tolerance}")
    if not time[0] <= start < time[-1]:
        raise WakeError(f"the trace does not cover {start * 1e9:g} ns")
    final = final_value(time, values) if final is None else final
    error = np.abs(values - final)
    outside = np.nonzero((error > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise WakeError(f"the trace is still {error[-1]:.3g} from its final value at its end")
    # into the band between the last point outside and the next one
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def worst(settles):
    """The longest of several settling times, and its name."""
    if not settles:
        raise WakeError("no settling time to pick the worst from")
    name = max(settles, key=lambda key: (settles[key], key))
    return name, settles[name]


# TRACES

@dataclasses.dataclass
class Traces:
    """The transistor run's currents, each block's and each DAC's, against the time from the bias_en edge."""
    time: np.ndarray
    blocks: dict                 # instance -> current from both supplies into it
    dac_difference: dict         # DAC instance -> current into its first output less its second
    dac_sum: dict
    vbn: np.ndarray
    vbnc: np.ndarray
    power: np.ndarray            # both supplies, W

    def final(self, values):
        return final_value(self.time, values)

    def scale(self, values, at):
        """The trace against its final value at instants after the edge."""
        return np.interp(at, self.time, values) / self.final(values)

    def save(self, path):
        arrays = {"time": self.time, "vbn": self.vbn, "vbnc": self.vbnc, "power": self.power}
        arrays.update({f"block_{name}": values for name, values in self.blocks.items()})
        arrays.update({f"dac_difference_{name}": values for name, values in self.dac_difference.items()})
        arrays.update({f"dac_sum_{name}": values for name, values in self.dac_sum.items()})
        np.savez(path, **arrays)

    @classmethod
    def load(cls, path):
        with np.load(path) as data:
            named = lambda prefix: {key[len(prefix):]: data[key] for key in data.files if key.startswith(prefix)}
            missing = [key for key in ("time", "vbn", "vbnc", "power") if key not in data.files]
            if missing:
                raise WakeError(f"{path} holds no {', '.join(missing)}")
            return cls(data["time"], named("block_"), named("dac_difference_"), named("dac_sum_"), data["vbn"],
                       data["vbnc"], data["power"])


def traces(setup, waves, supplies, outputs):
    """The traces from the run's waves, timed from the bias_en edge."""
    def wave(name):
        if name not in waves:
            raise WakeError(f"the run holds no {name}")
        return np.asarray(waves[name])

    time = wave("time") - EDGE
    blocks = {name: sum(wave(f"i({source})") for source in sources) for name, sources in supplies.items()}
    difference, total = {}, {}
    for name, ((_, first), (_, second)) in outputs.items():
        difference[name] = wave(f"i({first})") - wave(f"i({second})")
        total[name] = wave(f"i({first})") + wave(f"i({second})")
    power = -wave("i(vcc)") * setup.vdd - wave("i(vdd)") * setup.vdd_cmos
    return Traces(time, blocks, difference, total, wave("v(vbn)"), wave("v(vbnc)"), power)


def idle_check(trace):
    """Every block's current before the edge must be flat to IDLE_DRIFT of its active current."""
    before = (trace.time >= -IDLE_CHECK) & (trace.time < 0)
    if np.sum(before) < 2:
        raise WakeError("the run holds no idle trace before the edge")
    for name, values in trace.blocks.items():
        if name in PLATES:
            continue
        drift = np.ptp(values[before])
        if drift > IDLE_DRIFT * abs(trace.final(values)):
            raise WakeError(f"{name} still moves by {drift * 1e6:.3g} uA in the last {IDLE_CHECK * 1e9:g} ns of idle")


def end_check(trace):
    """Every block's current and every DAC's difference must be flat over the end of the trace."""
    last = trace.time >= trace.time[-1] - FINAL_SPAN
    for name, values in trace.blocks.items():
        if name in PLATES:
            continue
        drift = np.ptp(values[last])
        if drift > END_DRIFT * abs(trace.final(values)):
            raise WakeError(f"{name} still moves by {drift * 1e6:.3g} uA at the end of the trace")
    for name, values in trace.dac_difference.items():
        drift = np.ptp(values[last])
        if drift > END_DRIFT * trace.final(trace.dac_sum[name]):
            raise WakeError(f"{name}'s output still moves by {drift * 1e6:.3g} uA at the end of the trace")


def settling_table(trace, dac_step):
    """Settling time of every block's current to TOLERANCE, and of every DAC's difference to half an h1 step."""
    table = {}
    for name, values in trace.blocks.items():
        final = trace.final(values)
        if name in CLOCK_BLOCKS or name in PLATES or abs(final) < 1e-6:
            continue
        table[name] = settle_time(trace.time, values, 0.0, TOLERANCE * abs(final), final)
    for name, difference in trace.dac_difference.items():
        total = trace.dac_sum[name]
        sides = [settle_time(trace.time, (total + sign * difference) / 2, 0.0, DAC_HALF_LSB * dac_step) for sign in (1, -1)]
        table[f"{name} output"] = max(sides)
    return table


def clock_table(trace):
    """Settling time of the blocks on vbnc, which the edge on the shared reference disturbs."""
    table = {}
    for name in CLOCK_BLOCKS:
        if name in trace.blocks:
            values = trace.blocks[name]
            table[name] = settle_time(trace.time, values, 0.0, TOLERANCE * abs(trace.final(values)))
    return table


# MODEL ALONG THE TRACE

def logic_blocks(trace):
    """Blocks on vbn that the model takes as ideal: the samplers and the CML stages after them."""
    taken = set(MAIN) | set(TAP) | set(PLATES) | set(trace.dac_difference)
    return [name for name in trace.blocks if name not in taken and name not in CLOCK_BLOCKS
            and not name.startswith(("xt_", "xh_"))]


def dac_contributions(front, codes_):
    """Each DAC instance's share of its sampler's threshold in the model, at the settled codes."""
    gains = front.gains
    h1 = gains["data.h1"] * (codes_.h1 - model.MID)
    shares = {}
    for sampler in SAMPLERS:
        suffix = sampler
        if sampler == "er":
            shares[f"xt_{suffix}"] = ("er", gains["error.trim"], gains["error.trim"] * (codes_.trim["er"] - model.MID))
            shares[f"xh_{suffix}"] = ("er", gains["error.dlev"], gains["error.dlev"] * (codes_.dlev - model.MID))
        else:
            sign = 1 if sampler in ("ep", "op") else -1
            shares[f"xt_{suffix}"] = (sampler, gains["data.trim"], gains["data.trim"] * (codes_.trim[sampler] - model.MID))
            shares[f"xh_{suffix}"] = (sampler, gains["data.h1"], sign * h1)
    return shares


def state(trace, front, codes_, at):
    """The model's front end and the samplers' threshold errors at an instant after the edge.

    The main path's pulse scales with the CTLE's and the summer's currents, and the tap's with the feedback
    mux's and the summer's. Both stages are degenerated, so their gain moves less than their
    current and the scaling errs on the side of a later settling. A DAC moves its sampler's threshold by its
    share at the settled code, plus its change of differential current over its settled full-scale current
    at gain * 31.5 volts, which is well defined at codes near mid-scale where the difference is small.
    """
    main = np.prod([trace.scale(trace.blocks[name], at) for name in MAIN])
    tap = np.prod([trace.scale(trace.blocks[name], at) for name in TAP])
    offsets = {name: 0.0 for name in SAMPLERS}
    for instance, (sampler, gain, share) in dac_contributions(front, codes_).items():
        difference = trace.dac_difference[instance]
        settled, full = trace.final(difference), trace.final(trace.dac_sum[instance])
        if not full > 0:
            raise WakeError(f"{instance} carries no current at the end of the run")
        orientation = 1.0 if share * settled >= 0 else -1.0
        offsets[sampler] += orientation * gain * 31.5 * (np.interp(at, trace.time, difference) - settled) / full
    scaled = dataclasses.replace(front, pulse=front.pulse * main,
                                 tap={code: record * tap for code, record in front.tap.items()})
    return scaled, offsets, {"main": float(main), "tap": float(tap)}


def word_right(trace, front, codes_, at, logic):
    """Whether every bit of a PRBS7 word the model decides at the state of instant `at` is right, and the
    CML stages after the samplers are within LOGIC_TOLERANCE of their final current."""
    if at < trace.time[0]:
        raise WakeError(f"the trace starts after {at * 1e9:.1f} ns")
    for name in logic:
        if abs(trace.scale(trace.blocks[name], at) - 1) > LOGIC_TOLERANCE:
            return False
    scaled, offsets, _ = state(trace, front, codes_, at)
    lane_model = model.Lane(scaled, pattern="prbs7", seed=MODEL_SEED, offsets=offsets, noise_rms=MODEL_NOISE)
    for _ in range(WARMUP_WORDS):
        lane_model.step(codes_)
    decided, _ = lane_model.step(codes_)
    return bool(np.array_equal(decided, lane_model.expected))


def model_settle(trace, front, codes_, logic, grid=0.5e-9):
    """The first instant on the grid from which every word the model decides is right, to the end of the trace."""
    instants = np.arange(0.0, trace.time[-1] + grid / 2, grid)
    right = np.array([word_right(trace, front, codes_, at, logic) for at in instants])
    if not right[-1]:
        raise WakeError("the model's words are still wrong at the end of the trace")
    wrong = np.nonzero(~right)[0]
    return 0.0 if len(wrong) == 0 else float(instants[wrong[-1] + 1])


def first_word(trace, front, codes_, logic, timeline):
    """The end of the first word in DATA whose bits the model decides right, from the fall of idle_request."""
    index = 0
    while True:
        edge = timeline.word_edge(index)
        instants = [edge - EARLIEST_BIT - timeline.enable, edge - LATEST_BIT - timeline.enable]
        if all(word_right(trace, front, codes_, at, logic) for at in instants):
            return edge, index
        if instants[0] > trace.time[-1]:
            raise WakeError("the model's words are wrong at the final state of the trace")
        index += 1


# MAIN

def main():
    setup = Setup.from_environment()
    report = {"corner": setup.corner, "date": datetime.date.today().isoformat()}
    try:
        settle_words, depth = read_rtl()
        timeline = Timeline(depth, settle_words)
        report.update(bias_settle_words=settle_words, sync_depth=depth, enable_ns=timeline.enable * 1e9,
                      data_ns=timeline.data * 1e9)

        # codes as the logic trains them on the model at this corner
        level, _, front, _, held = lane.front_end(setup, report)
        codes_ = lane.trained_codes(front, held, report, setup.folder)

        waves, supplies, outputs, report["run"], report["stopped_runs"] = simulate(setup, level, codes_)
        trace = traces(setup, waves, supplies, outputs)
        trace.save(setup.folder / "wake_trace.npz")
        idle_check(trace)

        # settling of every line against its own tolerance
        # one h1 code moves each side of an h1 DAC by its full scale over 63
        dac_step = trace.final(trace.dac_sum["xh_ep"]) / 63
        end_check(trace)
        table = settling_table(trace, dac_step)
        report["settle_ns"] = {name: value * 1e9 for name, value in table.items()}
        vbn_ns = settle_time(trace.time, trace.vbn, 0.0, TOLERANCE * trace.final(trace.vbn))
        tail_name, tail_ns = worst({name: value for name, value in table.items() if not name.endswith(" output")})
        dac_name, dac_ns = worst({name: value for name, value in table.items() if name.endswith(" output")})
        report.update(slowest_tail=tail_name, slowest_dac=dac_name)

        # the model along the trace
        logic = logic_blocks(trace)
        report["logic_blocks"] = logic
        settle = model_settle(trace, front, codes_, logic)
        end, index = first_word(trace, front, codes_, logic, timeline)
        report["first_word_index"] = index

        # vbnc is never gated, but the edge on the shared reference moves it
        after = trace.time >= 0
        report["clock_settle_ns"] = {name: value * 1e9 for name, value in clock_table(trace).items()}
        report["vbnc_dip_mv"] = (trace.final(trace.vbnc) - float(np.min(trace.vbnc[after]))) * 1e3
        report["clock_current_dip_pct"] = {name: (1 - float(np.min(trace.blocks[name][after])) / trace.final(trace.blocks[name])) * 100
                                           for name in CLOCK_BLOCKS if name != "xbias" and name in trace.blocks}
        report["filter_ua"] = {name: {"idle": float(trace.blocks[name][trace.time < 0][-1]) * 1e6,
                                      "final": trace.final(trace.blocks[name]) * 1e6} for name in PLATES}

        # POWER
        # Both supplies into the blocks of this deck. It leaves out the word clock's converter, the word
        # divider and the nine 1:8s, which run in idle as in data (cmos_tb at tt: 1.49, 0.23 and 0.68 mW
        # each), rc_tune, the logic and the 100 uA reference.
        # With the clock held the CML blocks draw their static tail currents, as they do clocked, but no
        # CMOS converter switches.
        idle = (trace.time >= -IDLE_CHECK) & (trace.time < 0)
        active = trace.time >= trace.time[-1] - FINAL_SPAN
        figures = {"wake_ns": end * 1e9, "bias_settle_ns": settle * 1e9, "data_ns": timeline.data * 1e9,
                   "vbn_settle_ns": vbn_ns * 1e9, "tail_settle_ns": tail_ns * 1e9, "dac_settle_ns": dac_ns * 1e9,
                   "idle_mw": float(np.mean(trace.power[idle])) * 1e3,
                   "active_mw": float(np.mean(trace.power[active])) * 1e3}
    except (WakeError, SpiceError, measure.MeasureError, model.ModelError, train.TrainingError, OSError,
            ValueError) as error:
        (setup.folder / "wake.json").write_text(json.dumps(report, indent=1, default=float))
        print(f"wake failed: {error}", file=sys.stderr)
        return 1
    report["figures"] = figures
    (setup.folder / "wake.json").write_text(json.dumps(report, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
