"""The stress bench: the largest npn13G2 Vce and lv MOS terminal voltage in the lane, active and idle."""

import dataclasses
import json
import sys

import numpy as np

from . import lane, netlist, prbs

NPN = ("npn13g2",)
LV = ("sg13_lv_nmos", "sg13_lv_pmos")
ACTIVE_STOP = 3e-9
IDLE_STOP = 3e-9


def worst(waves, found, pairs):
    """Largest voltage over time across any of the terminal pairs of each device, with the device."""
    best = (-np.inf, "")
    for path, _, nodes in found:
        for first, second in pairs:
            a, b = nodes[first], nodes[second]
            va = waves.get(a, 0.0 if a == "0" else None)
            vb = waves.get(b, 0.0 if b == "0" else None)
            if va is None or vb is None:
                raise netlist.NetlistError(f"the run has no voltage of {a if va is None else b}, a terminal of {path}")
            value = float(np.max(np.abs(np.asarray(va) - np.asarray(vb)))) if len(pairs) > 1 else float(np.max(np.asarray(va) - np.asarray(vb)))
            if value > best[0]:
                best = (value, path)
    if not found:
        raise netlist.NetlistError("no device of the kind asked is in the lane")
    return best


def run(setup, name, codes, stop):
    bits = prbs.prbs7(int(stop / prbs.UI) + 8)
    text = lane.deck(setup, bits, codes, 0.0, stop, probes=[])
    text = text.replace(".save \n", ".save all\n").replace("linearize\nwrdata waves.txt \n", "write waves.raw\n")
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    lane.run_ngspice(folder)
    return netlist.read_raw(folder / "waves.raw")


def main():
    setup = lane.Setup.from_environment()
    top = (lane.ROOT / "lane" / "lane.cir").read_text()
    cells = setup.netlist.read_text()
    npn = netlist.devices(top, cells, NPN)
    lv = netlist.devices(top, cells, LV)
    rc, _, _ = lane.rc_code(setup)
    active = lane.nominal_codes(rc)
    report = {}
    figures = {}
    try:
        for mode, codes in (("active", active), ("idle", dataclasses.replace(active, bias_en=0))):
            waves = run(setup, mode, codes, ACTIVE_STOP if mode == "active" else IDLE_STOP)
            vce, where_vce = worst(waves, npn, [(0, 2)])
            terminal, where_lv = worst(waves, lv, [(0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3)])
            report[mode] = {"vce_max_v": vce, "npn": where_vce, "lv_max_v": terminal, "lv": where_lv}
            figures[f"vce_{mode}_v"] = vce
            figures[f"lv_{mode}_v"] = terminal
    except (lane.LaneError, netlist.NetlistError) as error:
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
