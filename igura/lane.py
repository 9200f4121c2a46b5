"""The lane bench: pulse runs for the codes and the clock phase, then PRBS7 through the whole transistor lane.

Run by signoff as a command bench. It reads $SIGNOFF_HEADER (models, temperature, vdd, vdd_cmos) and
$SIGNOFF_NETLIST (the cells), works only in $SIGNOFF_DIR and prints its figures as `name = number`.
"""

import dataclasses
import datetime
import json
import re
import sys

import numpy as np

from . import codes, measure, prbs
from .codes import Codes, SAMPLERS
from .spice import (RAMP, ROOT, LaneError, Setup, head, run_ngspice, simulate, transient)

UI = prbs.UI
BIT_RATE = 1 / UI
WARMUP_BITS = 32
PATTERN_BITS = WARMUP_BITS + 2 * 127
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
TAP_DELAY = 40e-12       # sampling edge to decided data at the filter, as the lane measures it at tt

# Input capacitance of one demux18 at its data, 2 GHz clock and word clock pins. The clock figures are the
# loads cmos_tb puts on word_div for eight 1:8s; the data pin's 10 fF is an estimate, not yet measured.
CIN_DEMUX18 = 10e-15
CCK_DEMUX18 = 19e-15
CCKW_DEMUX18 = 12e-15

# Branch map: the place of each 2 Gb/s branch in the serial stream, relative to branch 0. rst leaves
# the dividers at a fixed time, so it is the same at every corner; a lane that gives another one fails.
BRANCH_MAP = (0, -4, -2, -6, -1, -5, -3, -7)


PROBES = ["v(sump)", "v(sumn)", "v(ckp)", "v(ckn)", "v(ck8p)", "v(ck8n)", "v(dfp)", "v(dfn)", "v(ck2)", "v(ckw)",
          *[f"v(b{n})" for n in range(8)], *[f"v(w{n})" for n in range(8)], "v(berr)",
          "i(vcc)", "i(vdd)", "i(vdd18)"]


# DECKS

def levels(setup):
    """Bias lines and pad common mode from an operating point of the bias cell, the pad and the CTLE.

    The lane itself starts from these levels: its latches give ngspice's operating-point search no
    single answer, and the bias lines under every tail would take 15 ns to charge from zero.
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
        raise LaneError(f"the levels run printed no voltage for {', '.join(missing)}")
    return found


LEVEL_NODES = ["iref", "vbn", "vbnc", "xbias.pc", "xbias.pd", "xbias.vrefg", "xbias.en_b"]
PAD_NODES = ["rxp", "rxn"]


def start_lines(level):
    """Initial conditions for a transient that skips the operating point (uic)."""
    cm = (level["rxp"] + level["rxn"]) / 2
    return [
        "* START",
        "* the bias lines start at their operating point, so they need not charge every tail from zero",
        ".ic " + " ".join(f"v({node})={level[node]:.5g}" for node in LEVEL_NODES),
        f".param pad_cm={cm:.5g}",
    ]


def transmitter(bits=None, idle_pulse=None):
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
        rx = [(0, 0), (start - edge, 0), (start + edge, TX_SWING), (start + UI - edge, TX_SWING), (start + UI + edge, 0)]
    rx_n = [(time, -value) for time, value in rx]
    return [
        "* TRANSMITTER AND CHANNEL",
        f"Vtxcm txcm 0 pwl(0 0 {RAMP} {{pad_cm}})",
        f"Vtxp txp txcm pwl({prbs.pwl_text(rx)})",
        f"Vtxn txn txcm pwl({prbs.pwl_text(rx_n)})",
        "Rtxp txp txop 50", "Rtxn txn txon 50",
        f"Ctxp txop 0 {TX_PAD}", f"Ctxn txon 0 {TX_PAD}",
        "Xch txop txon rxp rxn channel",
    ]


def clock(setup, clock_delay):
    half = UI - CLOCK_EDGE
    return [
        "* 8 GHZ CLOCK",
        f"Vckcm ckcm 0 pwl(0 0 {RAMP} {CLOCK_CM * setup.vdd})",
        f"Vckp cksp ckcm pulse({-CLOCK_SWING} {CLOCK_SWING} {clock_delay} {CLOCK_EDGE} {CLOCK_EDGE} {half} {2 * UI})",
        f"Vckn cksn ckcm pulse({CLOCK_SWING} {-CLOCK_SWING} {clock_delay} {CLOCK_EDGE} {CLOCK_EDGE} {half} {2 * UI})",
        "Rckp cksp ck8p 50", "Rckn cksn ck8n 50",
    ]


def deck(setup, level, bits, codes_, clock_delay, stop, probes=PROBES):
    """The whole lane, every block transistors, with the bench around it."""
    lines = head(setup, "lane", ramp=True) + [
        f"Vrst rst 0 pwl(0 {{vdd_cmos}} {RST_RELEASE} {{vdd_cmos}} {RST_RELEASE + 20e-12} 0)",
        f'.include "{ROOT / "channel" / "channel.spice"}"',
        f'.include "{ROOT / "lane" / "lane.cir"}"',
        f".param cin_demux18={CIN_DEMUX18} cck_demux18={CCK_DEMUX18} cckw_demux18={CCKW_DEMUX18}",
        *start_lines(level), "", "* CODES", *codes_.sources("{vdd_cmos}"), "",
        *transmitter(bits), "", *clock(setup, clock_delay), "", *transient(stop, probes)]
    return "\n".join(lines) + "\n"


FRONT_PROBES = ["v(sump)", "v(sumn)", "v(ckp)", "v(ckn)", "v(ck8p)", "v(ck8n)"]


def front_deck(setup, level, line_pulse, tail, filter_pulse, clock_delay, stop, rc=8):
    """Pad to summer with the five samplers as its load, for the pulse responses that set the codes.

    line_pulse is the bit at which the transmitter sends one bit out of idle, or None for an idle line.
    filter_pulse is the time of a one-bit pulse of decided data into the tail filter, or None.
    """
    # the decided data rises with the supply, or the filter's input pair starts hard in saturation
    edge = TX_EDGE / 2
    points = [(RAMP, 0)]
    if filter_pulse is not None:
        points += [(filter_pulse - edge, 0), (filter_pulse + edge, 1), (filter_pulse + UI - edge, 1), (filter_pulse + UI + edge, 0)]
    wave = lambda one, zero: "0 0 " + " ".join(f"{time:.6e} {{({zero})+(({one})-({zero}))*{value}}}" for time, value in points)
    decided = [f"Vdfp dfs 0 pwl({wave('vdd', 'vdd-0.3')})", f"Vdfn dfsn 0 pwl({wave('vdd-0.3', 'vdd')})"]
    code = codes.bits(tail, 6)
    lines = head(setup, "front end", ramp=True) + [
        f'.include "{ROOT / "channel" / "channel.spice"}"', *start_lines(level), "",
        "* BLOCKS",
        "Xbias iref bias_en vbn vbnc vcc vdd 0 bias",
        "Xclk ck8p ck8n ckp ckn ckdp ckdn vbnc vcc 0 clk_buf",
        "Xpad rxp rxn padp padn vcc 0 rx_pad",
        "Xctle padp padn ctp ctn cal_zero vbn vcc vdd 0 ctle",
        "Xsum ctp ctn fp fn sump sumn " + " ".join(f"tail{n}" for n in range(6)) + " vbn vcc vdd 0 summer",
        "Xfilt dfp dfn fp fn rc0 rc1 rc2 rc3 vbn vcc vdd 0 tail_filter",
        *[f"Xs{n} sump sumn t{n}p t{n}n {'ckp ckn' if n % 2 == 0 else 'ckn ckp'} s{n}p s{n}n vbn vcc 0 sampler" for n in range(5)],
        "* trim and h1 DACs at mid-scale, for their common-mode current on the sampler loads",
        *[f"Xt{n} 0 0 0 0 0 vdd t{n}p t{n}n vbn vdd 0 trim_dac" for n in range(5)],
        *[f"Xh{n} 0 0 0 0 0 vdd t{n}p t{n}n vbn vdd 0 trim_dac m=4" for n in range(5)],
        "* decided data from a 50 ohm bench source standing for the feedback mux",
        *decided, "Rdfp dfs dfp 50", "Rdfn dfsn dfn 50", "",
        "* CODES",
        "Vbias_en bias_en 0 {vdd_cmos}", "Vcal_zero cal_zero 0 0",
        *[f"Vtail{n} tail{n} 0 {{vdd_cmos*{bit}}}" for n, bit in enumerate(code)],
        *[f"Vrc{n} rc{n} 0 {{vdd_cmos*{bit}}}" for n, bit in enumerate(codes.bits(rc, 4))], "",
        *transmitter(idle_pulse=line_pulse), "", *clock(setup, clock_delay), "",
        *transient(stop, FRONT_PROBES)]
    return "\n".join(lines) + "\n"


# PULSE RESPONSES AND CODES

def nominal_codes(rc):
    return Codes(trim={key: 32 for key in SAMPLERS}, h1=32, dlev=32, tail=0, rc=rc)




def rc_code(setup):
    ratio = codes.corner_rc_ratio(setup.res, setup.cap, setup.temp)
    code, flagged = codes.search(codes.level(ratio))
    return code, ratio, flagged


def summer_output(waves):
    return waves["v(sump)"] - waves["v(sumn)"]


def clock_buffer_delay(waves, after):
    """Delay from the bench clock's rising crossing to the buffered clock's."""
    bench = measure.crossings(waves["time"], waves["v(ck8p)"] - waves["v(ck8n)"], 0, 1)
    buffered = measure.crossings(waves["time"], waves["v(ckp)"] - waves["v(ckn)"], 0, 1)
    delays = [buffered[buffered > edge][0] - edge for edge in bench[bench > after] if np.any(buffered > edge)]
    if len(delays) < 4:
        raise LaneError("the clock buffer's output did not follow the bench clock")
    return float(np.median(delays))


def clock_delay_for(peak_offset, buffer_delay):
    """Bench clock delay that puts a buffered clock crossing on each bit's pulse peak."""
    return float((LEAD + peak_offset - buffer_delay - CLOCK_EDGE / 2) % (2 * UI))


def derive_codes(setup, level, report):
    rc, ratio, flagged = rc_code(setup)
    report.update(rc_code=rc, rc_ratio=ratio, rc_flag=flagged)
    count, at = 80, 24
    stop = LEAD + count * UI

    # one bit out of idle through channel to summer, tap off, so the baseline stays put
    first = simulate(setup, "pulse", front_deck(setup, level, at, 0, None, 0.0, stop, rc), FRONT_PROBES)
    time, response = first["time"], summer_output(first)
    start = LEAD + at * UI
    baseline = float(np.median(response[(time > start - 12 * UI) & (time < start)]))
    # the channel alone delays the pulse by about 30 UI
    window = (time > start) & (time < start + 48 * UI)
    peak_index = int(np.nonzero(window)[0][np.argmax(response[window] - baseline)])
    step = int(round(UI / (time[1] - time[0])))
    cursor = codes.cursors(response, baseline, peak_index, step, 24, height=1)
    peak_offset = float(time[peak_index]) - start
    buffer_delay = clock_buffer_delay(first, SETTLED)
    clock_delay = clock_delay_for(peak_offset, buffer_delay)

    # decided-data pulse into the tail filter at full tail code, line idle
    launch = SETTLED
    tapped = simulate(setup, "pulse_tap", front_deck(setup, level, None, 63, launch, clock_delay, stop, rc), FRONT_PROBES)
    tap_wave = summer_output(tapped)
    tap_base = float(np.median(tap_wave[(tapped["time"] > launch - 12 * UI) & (tapped["time"] < launch)]))
    # bit n's pulse enters the filter TAP_DELAY after its own sampling instant, which is cursor 0
    tap_zero = int(round((launch - TAP_DELAY - tapped["time"][0]) / (tapped["time"][1] - tapped["time"][0])))
    tap = codes.cursors(tap_wave, tap_base, tap_zero, step, 24)
    tail = codes.tail_code(cursor, tap, first=3)
    h0 = cursor[1]
    h1 = cursor[2] + tail / 63 * tap[2]
    # Until the logic trains it, the error level sits at the main cursor, between the (1, 1) and (1, 0)
    # levels, where the error bits tell the two apart; the lane checks their pairing with the data there.
    chosen = Codes(trim={key: 32 for key in SAMPLERS}, h1=codes.offset_binary(h1, codes.DAC_FULL_SCALE_V * codes.H1_SCALE),
                   dlev=codes.offset_binary(h0, codes.DAC_FULL_SCALE_V * codes.DLEV_SCALE), tail=tail, rc=rc)
    report.update(h0_mv=h0 * 1e3, h1_mv=h1 * 1e3, cursors_mv=np.round(cursor * 1e3, 3).tolist(),
                  tap_mv=np.round(tap * 1e3, 3).tolist(), peak_offset_ps=peak_offset * 1e12,
                  clock_buffer_delay_ps=buffer_delay * 1e12, clock_delay_ps=clock_delay * 1e12)
    return chosen, clock_delay, peak_offset


# PRBS RUN

def branch_streams(waves, half, after):
    """Each branch's bits as the 1:8 takes them, on the falling 2 GHz CMOS clock."""
    time = waves["time"]
    capture = measure.crossings(time, waves["v(ck2)"], half, -1)
    capture = capture[capture > after]
    return capture, [measure.bits_at(time, waves[f"v(b{n})"], capture, half) for n in range(8)]


def run_prbs(setup, level, chosen, clock_delay, peak_offset, report):
    bits = prbs.prbs7(PATTERN_BITS)
    sent = np.r_[bits, bits[:TAIL_BITS]]
    stop = LEAD + (PATTERN_BITS + TAIL_BITS) * UI
    waves = simulate(setup, "prbs", deck(setup, level, sent, chosen, clock_delay, stop), PROBES)
    return analyse(setup, waves, sent, peak_offset, report)


def analyse(setup, waves, sent, peak_offset, report):
    """The lane's figures from its PRBS run."""
    time = waves["time"]
    half = setup.vdd_cmos / 2

    # summer eye at the sampling instants
    edges = sampling_edges(waves)
    index = np.round((edges - LEAD - peak_offset) / UI).astype(int)
    keep = (index >= WARMUP_BITS) & (index < PATTERN_BITS)
    summer = measure.sample(time, summer_output(waves), edges[keep])
    current, previous = sent[index[keep]], sent[index[keep] - 1]
    eye = measure.split_eye(summer, current, previous)
    np.savez(setup.folder / "eye.npz", summer=summer, current=current, previous=previous)

    # tap delay, sampling edge to the decided data at the filter
    cross, signs = measure.crossing_directions(time, waves["v(dfp)"] - waves["v(dfn)"])
    tap = measure.tap_delay(edges[keep], current, cross, signs, UI)

    # branches: each at its own place, which must match the branch map
    capture, streams = branch_streams(waves, half, LEAD + WARMUP_BITS * UI)
    places = [measure.place(stream, sent) for stream in streams]
    offsets = [offset - places[0][0] for offset, _ in places]
    report["branch_offsets"] = offsets
    if BRANCH_MAP is not None and offsets != list(BRANCH_MAP):
        raise LaneError(f"the branch map is {offsets}, not {list(BRANCH_MAP)}")
    errors, checked = 0, 0
    for stream, (offset, _) in zip(streams, places):
        positions = offset + 8 * np.arange(len(stream))
        valid = (positions >= WARMUP_BITS) & (positions < PATTERN_BITS)
        errors += int(np.sum(stream[valid] != sent[positions[valid]]))
        checked += int(np.sum(valid))

    # error bits against the data bits they pair with: the error stream is retimed and subsampled by
    # the same clock edges as branch 0, so its k-th bit is the error of branch 0's k-th bit
    level = (2 * report["codes"]["dlev"] - 63) / 63 * codes.DAC_FULL_SCALE_V * codes.DLEV_SCALE
    error_bits = measure.bits_at(time, waves["v(berr)"], capture, half)
    instants = dict(zip(index.tolist(), edges.tolist()))
    positions = places[0][0] + 8 * np.arange(len(error_bits))
    usable = [(bit, instants[position]) for bit, position in zip(error_bits, positions)
              if WARMUP_BITS <= position < PATTERN_BITS and position in instants]
    values = measure.sample(time, summer_output(waves), [instant for _, instant in usable])
    clear = np.abs(values - level) > ERROR_MARGIN
    if np.sum(clear) < 8:
        raise LaneError(f"only {int(np.sum(clear))} error bits lie clear of the error level")
    expected = (values > level).astype(int)
    error_mismatches = int(np.sum(np.array([bit for bit, _ in usable])[clear] != expected[clear]))
    report.update(error_level_mv=level * 1e3, error_bits_checked=int(np.sum(clear)))

    # the simulated 1:8 against branch 0, word by word
    loads = measure.crossings(time, waves["v(ckw)"], half, -1)
    loads = loads[(loads > capture[0] + 8 * 0.5e-9) & (loads + 2e-9 < time[-1])]
    words = np.array([measure.bits_at(time, waves[f"v(w{n})"], loads + 2e-9, half) for n in range(8)]).T
    serial = words.reshape(-1)
    if len(serial) < 16:
        raise LaneError("the simulated 1:8 gave fewer than two words")
    start, word_errors = measure.align(serial, streams[0])
    phase = int((places[0][0] + 8 * start) % 64)
    report.update(word_bits=int(len(serial)), word_errors=word_errors, word_phase=phase)
    errors += word_errors

    # energy over the checked window, every 1:8 counted
    window = (time > LEAD + WARMUP_BITS * UI) & (time < LEAD + PATTERN_BITS * UI)
    powers = [("vcc", -np.mean(waves["i(vcc)"][window]) * setup.vdd),
              ("vdd", -np.mean(waves["i(vdd)"][window]) * setup.vdd_cmos),
              ("nine 1:8", -9 * np.mean(waves["i(vdd18)"][window]) * setup.vdd_cmos)]
    report["power_mw"] = {name: watts * 1e3 for name, watts in powers}
    energy = measure.energy_per_bit(powers, BIT_RATE)

    return {"bit_errors": errors, "bits_checked": checked, "summer_eye_mv": eye * 1e3,
            "energy_pj_per_bit": energy * 1e12, "tap_delay_ui": tap / UI, "error_pair_mismatches": error_mismatches}


def sampling_edges(waves):
    """Rising and falling crossings of the buffered clock, each the sampling instant of one bit."""
    times, _ = measure.crossing_directions(waves["time"], waves["v(ckp)"] - waves["v(ckn)"])
    return times


def main():
    setup = Setup.from_environment()
    report = {"corner": setup.corner, "date": datetime.date.today().isoformat(), "bits_sent": PATTERN_BITS + TAIL_BITS}
    try:
        level = levels(setup)
        report["levels"] = level
        chosen, clock_delay, peak_offset = derive_codes(setup, level, report)
        report["codes"] = dataclasses.asdict(chosen)
        figures = run_prbs(setup, level, chosen, clock_delay, peak_offset, report)
    except (LaneError, measure.MeasureError, ValueError) as error:
        (setup.folder / "lane.json").write_text(json.dumps(report, indent=1, default=float))
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    report["figures"] = figures
    (setup.folder / "lane.json").write_text(json.dumps(report, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
