"""The stress bench: the largest npn13G2 Vce and lv MOS terminal voltage in the lane, active and idle."""

import dataclasses
import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import decks, netlist, prbs, spice
from .codes import SAMPLERS, Codes

NPN = ("npn13g2",)
LV = ("sg13_lv_nmos", "sg13_lv_pmos")
# An unselected tail-filter plate that the fast power-up lifted leaks back under 1 V by about 9 ns,
# so the stress is read from then on.
FROM = 9e-9
CHANNEL_DELAY = 1.9e-9   # PRBS from the transmitter to the samplers
# The word clock reaches the word register falling (the load) at 9.7 ns and rising at 11.8 ns. The
# active run ends 0.5 ns after the rising edge, so the window holds both edges, the pattern's longest
# runs at the CTLE (seven ones from bit 120, six zeros from bit 127, 9.9 to 10.8 ns) and the worst edges
# of the 1:8's data delay. Cut from 13 ns, the saved runs of 2026-12-20 gave the same figures at 0 and
# 100 C.
WORD_CLOCK_EDGES = (9.7e-9, 11.8e-9)
ACTIVE_STOP = 12.3e-9
# In idle the 1:8 stops shifting by 8 ns. After that Vce only falls, and every lv event repeats with
# the 2 GHz clock to within 1 mV except the word load at 9.7 ns. Its overshoot is over by 9.8 ns, so
# the run covers it by 0.2 ns, as the 11 ns run did by 1.2 ns.
IDLE_STOP = 10e-9


def worst(waves, found, pairs, signed, after):
    """The largest voltage from the first to the second terminal of any pair, over every device and
    every instant after `after`, and the device. signed=False takes magnitudes."""
    if not found:
        raise netlist.NetlistError("no device of the kind asked is in the lane")
    if "time" not in waves:
        raise netlist.NetlistError("the run holds no time vector")
    keep = np.asarray(waves["time"]) > after
    if not np.any(keep):
        raise netlist.NetlistError(f"the run ends before {after} s")

    def volts(node, path):
        if node == "0":
            return np.zeros(int(np.sum(keep)))
        if node not in waves:
            raise netlist.NetlistError(f"the run has no voltage of {node}, a terminal of {path}")
        return np.asarray(waves[node])[keep]

    best = (-np.inf, "")
    for path, _, nodes in found:
        for first, second in pairs:
            across = volts(nodes[first], path) - volts(nodes[second], path)
            value = float(np.max(across if signed else np.abs(across)))
            if value > best[0]:
                best = (value, path)
    return best


def simulate_mode(setup, level, name, codes, stop):
    bits = prbs.prbs7(int(stop / prbs.UI) + 8)
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(decks.deck(setup, level, bits, codes, 0.0, stop, probes=[]))
    spice.run_ngspice(folder)
    return folder


def main():
    setup = spice.Setup.from_environment()
    top = (spice.ROOT / "lane" / "lane.cir").read_text()
    cells = setup.netlist.read_text()
    npn = netlist.devices(top, cells, NPN)
    lv = netlist.devices(top, cells, LV)
    # mid-scale thresholds and the nominal bank; the stress does not depend on the codes
    active = Codes(trim={key: 32 for key in SAMPLERS}, h1=32, dlev=32, tail=0, rc=8)
    report = {}
    figures = {}
    try:
        level = decks.levels(setup)
        modes = (("active", active, ACTIVE_STOP), ("idle", dataclasses.replace(active, bias_en=0), IDLE_STOP))
        # the two runs are independent, so they run at once and are read one after the other
        with ThreadPoolExecutor(max_workers=2) as pool:
            pending = [pool.submit(simulate_mode, setup, level, mode, codes, stop) for mode, codes, stop in modes]
            folders = [job.result() for job in pending]
        for (mode, _, _), folder in zip(modes, folders):
            waves = netlist.read_raw(folder / "waves.raw")
            vce, where_vce = worst(waves, npn, [(0, 2)], True, FROM)
            terminal, where_lv = worst(waves, lv, [(0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3)], False, FROM)
            report[mode] = {"vce_max_v": vce, "npn": where_vce, "lv_max_v": terminal, "lv": where_lv}
            figures[f"vce_{mode}_v"] = vce
            figures[f"lv_{mode}_v"] = terminal
    except (spice.SpiceError, netlist.NetlistError) as error:
        print(f"stress failed: {error}", file=sys.stderr)
        return 1
    (setup.folder / "stress.json").write_text(json.dumps(report, indent=1))
    figures["vce_max_v"] = max(figures["vce_active_v"], figures["vce_idle_v"])
    figures["lv_max_v"] = max(figures["lv_active_v"], figures["lv_idle_v"])
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
