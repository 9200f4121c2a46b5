"""The bench around the lane's blocks: start-up levels, transmitter and channel, clock, and the decks."""

import math
import re

from . import codes, prbs
from .spice import RAMP, ROOT, SpiceError, head, pwl_source, ramp_source, run_ngspice, transient, trapezoid_source

UI = prbs.UI
BIT_RATE = 1 / UI
WARMUP_BITS = 32
# One PRBS7 period, and as many bits again as put the second of two whole 1:8 words (loaded at 9.5 and
# 13.5 ns) inside the judged bits
PATTERN_BITS = WARMUP_BITS + 164
TAIL_BITS = 48           # sent after the pattern, so its last bits reach the branches
LEAD = 0.5e-9            # transmitter idles this long before the first bit
RST_RELEASE = 2.737e-9   # after the clock bias line settles, off the clock grid, the same at every corner
SETTLED = 3.5e-9         # the bias lines are within 1% by now
CLOCK_EDGE = 20e-12
CLOCK_CM = 0.76          # of vcc, the clock buffer's own termination level
CLOCK_SWING = 0.3        # Thevenin volts each side, 600 mVppd at the pins
TX_SWING = 0.4           # Thevenin volts each side, 800 mVppd into a matched line
TX_EDGE = 25e-12
TX_PAD = 150e-15
ERROR_MARGIN = 20e-3     # summer samples this close to the error level are not judged
FRONT_CLOCK_START = 1e-9  # the front-end runs clock their samplers only once the supplies are up

# Input capacitance of one demux18 at its data, 2 GHz clock and word clock pins, for the 1:8s that are not
# simulated. The lane bench measures them at its corner; these stand only in the stress bench's decks.
DEMUX18_LOADS = {"data": 10e-15, "clock": 19e-15, "word_clock": 12e-15}
# Wire from each data converter to its 1:8, an estimate for about 100 um of minimum-width metal.
BRANCH_WIRE = 20e-15
BRANCH_NETS = [*(f"b{n}" for n in range(8)), "berr"]

# Branch map: the place of each 2 Gb/s branch in the serial stream, relative to branch 0. rst leaves
# the dividers at a fixed time, so it is the same at every corner; a lane that gives another one fails.
BRANCH_MAP = (0, -4, -2, -6, -1, -5, -3, -7)


PROBES = ["v(sump)", "v(sumn)", "v(ckp)", "v(ckn)", "v(ck8p)", "v(ck8n)", "v(dfp)", "v(dfn)", "v(ck2)", "v(ckw)",
          *[f"v(b{n})" for n in range(8)], *[f"v(w{n})" for n in range(8)], "v(berr)",
          "i(vcc)", "i(vdd)", "i(vdd18)"]


# DECKS

def levels(setup):
    """Bias lines and pad common mode from an operating point of the bias cell, the pad and the CTLE.

    The lane's decks skip the operating point, because its latches give ngspice's search no single
    answer, and take the pad's common mode and the bias lines' levels from here. The levels hold only
    for the first solution. Under uic the kit MOS models' inner gate nodes start at zero, so at the
    first step each line shares its charge with them (vbn falls to 0.05 V in the lane run at tt) and
    the lines then charge up from there.
    """
    lines = head(setup, "levels") + [
        "Vbias_en bias_en 0 {vdd_cmos}", "Vcal_zero cal_zero 0 0",
        "Xbias iref bias_en vbn vbnc vcc vdd 0 bias",
        "Xpad rxp rxn padp padn vcc 0 rx_pad",
        "Xctle padp padn ctp ctn cal_zero vbn vcc vdd 0 ctle",
        "Rctp vcc ctp 10k", "Rctn vcc ctn 10k",
        ".nodeset v(iref)=1.0 v(vbn)=1.0 v(vbnc)=1.0",
        ".control", "op", f"print {' '.join(f'v({node})' for node in LEVEL_NODES + PAD_NODES)}", ".endc", ".end"]
    folder = setup.folder / "levels"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    run_ngspice(folder)
    found = {}
    for line in (folder / "ngspice.log").read_text().split("\n"):
        match = re.match(r"\s*v\(([\w.]+)\)\s*=\s*(\S+)", line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [node for node in LEVEL_NODES + PAD_NODES if node not in found]
    if missing:
        raise SpiceError(f"the levels run printed no voltage for {', '.join(missing)}")
    return found


LEVEL_NODES = ["iref", "vbn", "vbnc", "xbias.pc", "xbias.pd", "xbias.vrefg", "xbias.en_b"]
PAD_NODES = ["rxp", "rxn"]


def start_lines(level):
    """Initial conditions for a transient that skips the operating point (uic)."""
    cm = (level["rxp"] + level["rxn"]) / 2
    return [
        "* START",
        "* bias line levels for the first solution; the lines then charge up from about 0.05 V",
        ".ic " + " ".join(f"v({node})={level[node]:.5g}" for node in LEVEL_NODES),
        f".param pad_cm={cm:.5g}",
    ]


def transmitter(bits=None, idle_pulse=None, sign=1, smooth=False):
    """PRBS from 50 ohm with its pad, through the channel, DC-coupled at the pad's own common mode.

    The off-chip coupling capacitor's time constant is microseconds, so over a run it is a level shift,
    and the common mode rises with the supplies.
    """
    if bits is not None:
        rx = prbs.pwl(bits, TX_SWING, -TX_SWING, TX_EDGE, start=LEAD)
    elif idle_pulse is None:
        rx = [(0, 0), (LEAD, 0)]
    else:
        start, edge = LEAD + idle_pulse * UI, TX_EDGE / 2
        high = sign * TX_SWING
        rx = [(0, 0), (start - edge, 0), (start + edge, high), (start + UI - edge, high), (start + UI + edge, 0)]
    rx_n = [(time, -value) for time, value in rx]
    if smooth:
        sources = [*ramp_source("Btxcm", "txcm", "0", "{pad_cm}"), *pwl_source("Btxp", "txp", "txcm", rx),
                   *pwl_source("Btxn", "txn", "txcm", rx_n)]
    else:
        sources = [f"Vtxcm txcm 0 pwl(0 0 {RAMP} {{pad_cm}})", f"Vtxp txp txcm pwl({prbs.pwl_text(rx)})",
                   f"Vtxn txn txcm pwl({prbs.pwl_text(rx_n)})"]
    return [
        "* TRANSMITTER AND CHANNEL", *sources,
        "Rtxp txp txop 50", "Rtxn txn txon 50",
        f"Ctxp txop 0 {TX_PAD}", f"Ctxn txon 0 {TX_PAD}",
        "Xch txop txon rxp rxn channel",
    ]


def clock(setup, clock_delay, start=0.0, smooth=False):
    """The bench clock. A start holds it in its low phase until the first edge of its own grid after that time.

    The smooth clock has no breakpoints, so it needs a largest step well under its edge; a run that
    takes long steps before the clock starts keeps the pulse sources.
    """
    half = UI - CLOCK_EDGE
    first = clock_delay + 2 * UI * max(0, math.ceil((start - clock_delay) / (2 * UI) - 1e-6))
    if smooth:
        sources = [*ramp_source("Bckcm", "ckcm", "0", f"{CLOCK_CM * setup.vdd:g}"),
                   *trapezoid_source("Bckp", "cksp", "ckcm", -CLOCK_SWING, CLOCK_SWING, first, CLOCK_EDGE, 2 * UI),
                   *trapezoid_source("Bckn", "cksn", "ckcm", CLOCK_SWING, -CLOCK_SWING, first, CLOCK_EDGE, 2 * UI)]
    else:
        sources = [f"Vckcm ckcm 0 pwl(0 0 {RAMP} {CLOCK_CM * setup.vdd})",
                   f"Vckp cksp ckcm pulse({-CLOCK_SWING} {CLOCK_SWING} {first} {CLOCK_EDGE} {CLOCK_EDGE} {half} {2 * UI})",
                   f"Vckn cksn ckcm pulse({CLOCK_SWING} {-CLOCK_SWING} {first} {CLOCK_EDGE} {CLOCK_EDGE} {half} {2 * UI})"]
    return ["* 8 GHZ CLOCK", *sources, "Rckp cksp ck8p 50", "Rckn cksn ck8n 50"]


# The decision path's next stages, kept as its load when the lane is cut after the selection muxes.
DECISION_LOADS = ("Xdiv4 ", "Xd1e ", "Xd1o ", "Xe_a ")


def decision_path():
    """The lane deck up to the selection muxes and the retiming latch, with the stages that load them."""
    lines = (ROOT / "lane" / "lane.cir").read_text().split("\n")
    cut = lines.index("* DIVIDERS")
    kept = lines[:cut] + ["* NEXT STAGES AS LOAD"] + [line for line in lines[cut:] if line.startswith(DECISION_LOADS)]
    if len(kept) != cut + 1 + len(DECISION_LOADS):
        raise SpiceError("the lane deck no longer has the stages that load its decision path")
    return "\n".join(kept) + "\n"


def deck(setup, level, bits, codes_, clock_delay, stop, probes=PROBES, loads=None, top=None):
    """The whole lane, every block transistors, with the bench around it."""
    load = loads or DEMUX18_LOADS
    lines = head(setup, "lane", ramp=True, smooth=True) + [
        *pwl_source("Brst", "rst", "0", [(0.0, "{vdd_cmos}"), (RST_RELEASE, "{vdd_cmos}"), (RST_RELEASE + 20e-12, 0)]),
        f'.include "{ROOT / "channel" / "channel.spice"}"',
        f'.include "{top or ROOT / "lane" / "lane.cir"}"',
        f".param cin_demux18={load['data']:.4g} cck_demux18={load['clock']:.4g} cckw_demux18={load['word_clock']:.4g}",
        # the decision path alone has no branches
        *([] if top else ["* BRANCH WIRES", *(f"Cw_{net} {net} 0 {BRANCH_WIRE:.4g}" for net in BRANCH_NETS)]),
        *start_lines(level), "", "* CODES", *codes_.sources("{vdd_cmos}"), "",
        *transmitter(bits, smooth=True), "", *clock(setup, clock_delay, smooth=True), "", *transient(stop, probes)]
    return "\n".join(lines) + "\n"


FRONT_PROBES = ["v(sump)", "v(sumn)", "v(ckp)", "v(ckn)", "v(ck8p)", "v(ck8n)"]

# Each selection latch output into dfb_mux is a ten-unit cml_latch: its 300 ohm rppd load to vcc and
# its 6 fF of wire, with the latch's tail current switched between the two sides by a bench source.
LATCH_LOAD = "rppd w=1u l={(3000/10-70.3)/256.8*1u}"
LATCH_CURRENT = 1e-3
LATCH_EDGE = 20e-12      # latch output current edge, an estimate; dfb_mux takes its edges from ckdp


def current_source(name, node, points):
    """A behavioural current out of `node` following the (time, amps) points, held after them."""
    last_time, last_value = points[-1]
    pairs = [*points, (last_time + 1e-6, last_value)]
    return f"{name} {node} 0 I = pwl(time, {', '.join(f'{time:.6e}, {value:.6g}' for time, value in pairs)})"


def feedback_mux(even_rise):
    """dfb_mux on the delayed clock as in the lane, its inputs from the selection latches' output stage.

    The odd input is held low. The even input is low, or high for one clock period from even_rise.
    """
    # the latch currents rise with the supply, so no input starts below ground
    high = [(0.0, 0.0), (RAMP, 0.0)]
    low = [(0.0, 0.0), (RAMP, LATCH_CURRENT)]
    if even_rise is None:
        even_p, even_n = low, high
    else:
        edge = LATCH_EDGE / 2
        times = (even_rise - edge, even_rise + edge, even_rise + 2 * UI - edge, even_rise + 2 * UI + edge)
        even_p = low + list(zip(times, (LATCH_CURRENT, 0.0, 0.0, LATCH_CURRENT)))
        even_n = high + list(zip(times, (0.0, LATCH_CURRENT, LATCH_CURRENT, 0.0)))
    return [
        "* FEEDBACK MUX",
        "Xdfb evp evn odp odn ckdp ckdn dfp dfn vbn vcc 0 dfb_mux",
        *[f"XRl_{node} vcc {node} 0 {LATCH_LOAD}" for node in ("evp", "evn", "odp", "odn")],
        *[f"Cwl_{node} {node} 0 6f" for node in ("evp", "evn", "odp", "odn")],
        current_source("Bl_evp", "evp", even_p), current_source("Bl_evn", "evn", even_n),
        current_source("Bl_odp", "odp", low),
    ]


def front_deck(setup, level, line_pulse, tail, filter_pulse, clock_delay, stop, rc=8, sign=1, mux=False, probes=None):
    """Pad to summer with the five samplers as its load, for the pulse responses that set the codes.

    line_pulse is the bit at which the transmitter sends one bit out of idle (of polarity `sign`), or None
    for an idle line.
    With mux, dfb_mux drives the tail filter, and filter_pulse is the time at which its even input goes
    high for one clock period, or None for idle inputs. Without it a 50 ohm bench source holds the decided
    data low, for runs with the tap off.
    """
    if filter_pulse is not None and not mux:
        raise SpiceError("a decided-data pulse into the tail filter is sent only through dfb_mux")
    if mux:
        decided = feedback_mux(filter_pulse)
    else:
        # the decided data rises with the supply, or the filter's input pair starts hard in saturation
        wave = lambda one, zero: f"0 0 {RAMP:.6e} {{({zero})+(({one})-({zero}))*0}}"
        decided = ["* decided data from a 50 ohm bench source standing for the feedback mux",
                   f"Vdfp dfs 0 pwl({wave('vdd', 'vdd-0.3')})", f"Vdfn dfsn 0 pwl({wave('vdd-0.3', 'vdd')})",
                   "Rdfp dfs dfp 50", "Rdfn dfsn dfn 50"]
    code = codes.bits(tail, 6)
    lines = head(setup, "front end", ramp=True, smooth=True) + [
        f'.include "{ROOT / "channel" / "channel.spice"}"', *start_lines(level), "",
        "* BLOCKS",
        "Xbias iref bias_en vbn vbnc vcc vdd 0 bias",
        "Xclk ck8p ck8n ckp ckn ckdp ckdn vbnc vcc 0 clk_buf",
        "Xpad rxp rxn padp padn vcc 0 rx_pad",
        "Xctle padp padn ctp ctn cal_zero vbn vcc vdd 0 ctle",
        "Xsum ctp ctn fp fn sump sumn " + " ".join(f"tail{n}" for n in range(6)) + " vbn vcc vdd 0 summer",
        "* wire from the summer to the five samplers, about 200 um: an estimate, not extracted",
        "Cwsp sump 0 40f", "Cwsn sumn 0 40f",
        "Xfilt dfp dfn fp fn rc0 rc1 rc2 rc3 vbn vcc vdd 0 tail_filter",
        *[f"Xs{n} sump sumn t{n}p t{n}n {'ckp ckn' if n % 2 == 0 else 'ckn ckp'} s{n}p s{n}n vbn vcc 0 sampler" for n in range(5)],
        "* trim and h1 DACs at mid-scale, for their common-mode current on the sampler loads",
        *[f"Xt{n} 0 0 0 0 0 vdd t{n}p t{n}n vbn vdd 0 trim_dac m={codes.TRIM_SCALE}" for n in range(5)],
        *[f"Xh{n} 0 0 0 0 0 vdd t{n}p t{n}n vbn vdd 0 trim_dac m=4" for n in range(5)],
        *decided, "",
        "* CODES",
        "Vbias_en bias_en 0 {vdd_cmos}", "Vcal_zero cal_zero 0 0",
        *[f"Vtail{n} tail{n} 0 {{vdd_cmos*{bit}}}" for n, bit in enumerate(code)],
        *[f"Vrc{n} rc{n} 0 {{vdd_cmos*{bit}}}" for n, bit in enumerate(codes.bits(rc, 4))], "",
        *transmitter(idle_pulse=line_pulse, sign=sign, smooth=True), "",
        *clock(setup, clock_delay, FRONT_CLOCK_START, smooth=True), "",
        *transient(stop, probes or FRONT_PROBES)]
    return "\n".join(lines) + "\n"
