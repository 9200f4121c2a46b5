import numpy as np

from .spice import SpiceError, head, simulate, transient

EDGE = 40e-12            # a cml2cmos or word_div output edge into nine 1:8s
SOURCE = 200             # ohms, about the output resistance of those drivers
CLOCK = 0.5e-9           # the 2 GHz shift clock
WORD = 4e-9              # the 250 MHz word clock
WORD_LAG = 0.2e-9        # word clock edges follow the rising shift clock by about this much
START = 1e-9
MEASURE = 5e-9           # edges after this are measured, the supplies and flops long settled
LEAD = 10e-12            # a window opens this long before its edge starts

PINS = {"data": "i(vd)", "clock": "i(vck)", "word_clock": "i(vckw)"}


def charge_capacitance(time, current, rises, falls, hold, swing):
    """Capacitance from the charge a source delivers after its rising and falling edges.

    current is into the source's positive terminal, so a rising edge draws a negative charge.
    Half the difference of the mean charges cancels a steady current, and every window is
    `hold` long so that it does so exactly.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise SpiceError("the current and its time do not match")
    if not np.all(np.isfinite(current)) or not np.all(np.isfinite(time)):
        raise SpiceError("the current holds a value that is not a number")
    if not swing > 0:
        raise SpiceError(f"a swing of {swing} V gives no capacitance")
    if not len(rises) or not len(falls):
        raise SpiceError("a capacitance needs at least one rising and one falling edge")

    def charge(edge):
        start, stop = edge - LEAD, edge - LEAD + hold
        if start < time[0] or stop > time[-1]:
            raise SpiceError(f"the window from {start:.4g} s to {stop:.4g} s lies outside the run")
        inside = (time > start) & (time < stop)
        grid = np.r_[start, time[inside], stop]
        values = np.interp(grid, time, current)
        return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))

    rising = np.mean([charge(edge) for edge in rises])
    falling = np.mean([charge(edge) for edge in falls])
    capacitance = float((falling - rising) / 2 / swing)
    if not capacitance > 0:
        raise SpiceError(f"the charges give {capacitance:.3g} F, so an edge or the current's sign is wrong")
    return capacitance


def deck(setup, stop):
    # the demux18 draws nothing from the reference, which would float on its own
    lines = [line for line in head(setup, "demux18 pin loads", ramp=True) if not line.startswith("Iref")]
    half = CLOCK / 2 - EDGE
    lines += [
        "",
        "* DEVICE UNDER TEST",
        "Xdut d ck ckw q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 demux18",
        *[f"Cwq{n} q{n} 0 5f" for n in range(8)],
        "",
        "* PINS",
        "* data changes after each second rising clock, the word clock after a rising clock",
        f"Vck cks 0 pulse(0 {{vdd_cmos}} {START} {EDGE} {EDGE} {half} {CLOCK})",
        f"Vd ds 0 pulse(0 {{vdd_cmos}} {START + EDGE} {EDGE} {EDGE} {2 * CLOCK - EDGE} {4 * CLOCK})",
        f"Vckw ckws 0 pulse(0 {{vdd_cmos}} {START + WORD_LAG} {EDGE} {EDGE} {WORD / 2 - EDGE} {WORD})",
        f"Rck cks ck {SOURCE}",
        f"Rd ds d {SOURCE}",
        f"Rckw ckws ckw {SOURCE}",
        "",
        *transient(stop, list(PINS.values())),
    ]
    return "\n".join(lines) + "\n"


def demux18_loads(setup):
    """Input capacitance in farads of one demux18 at its data, 2 GHz clock and word clock pins."""
    stop = MEASURE + 2 * WORD + CLOCK
    waves = simulate(setup, "loads", deck(setup, stop), list(PINS.values()))

    def edges(delay, period, high):
        first = delay + np.ceil((MEASURE - delay) / period) * period
        rises = first + period * np.arange(int(2 * WORD / period))
        rises = rises[rises + period <= stop]
        return rises, rises + EDGE + high

    clock = edges(START, CLOCK, CLOCK / 2 - EDGE)
    data = edges(START + EDGE, 4 * CLOCK, 2 * CLOCK - EDGE)
    word = edges(START + WORD_LAG, WORD, WORD / 2 - EDGE)
    swing = setup.vdd_cmos
    return {
        "data": charge_capacitance(waves["time"], waves[PINS["data"]], *data, 2 * CLOCK - 2 * EDGE, swing),
        "clock": charge_capacitance(waves["time"], waves[PINS["clock"]], *clock, CLOCK / 2 - EDGE, swing),
        "word_clock": charge_capacitance(waves["time"], waves[PINS["word_clock"]], *word, WORD / 2 - 2 * EDGE, swing),
    }
