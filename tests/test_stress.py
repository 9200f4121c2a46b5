import numpy as np
import pytest

from igura import decks, netlist, prbs, stress

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_devices_resolve_ports_and_inner_nodes():
    library = (CASES / "two_level.cir").read_text()
    found = netlist.devices("Xtop p q vcc 0 outer\n", library, ["npn13g2", "sg13_lv_nmos"])
    by_path = {path: (kind, nodes) for path, kind, nodes in found}
    assert by_path["xtop.xi1.xq1"] == ("npn13g2", ["vcc", "p", "xtop.xi1.mid", "0"])
    assert by_path["xtop.xi2.xq1"] == ("npn13g2", ["vcc", "xtop.node", "xtop.xi2.mid", "0"])
    assert by_path["xtop.xi2.xm1"] == ("sg13_lv_nmos", ["xtop.xi2.mid", "q", "0", "0"])
    assert len(found) == 4


def test_devices_port_count_mismatch_fails():
    library = (CASES / "two_level.cir").read_text()
    with pytest.raises(netlist.NetlistError):
        netlist.devices("Xtop p q 0 outer\n", library, ["npn13g2"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(".subckt a x y\nR1 x y 1\n")


def _waves():
    time = np.linspace(0, 10e-9, 11)
    return {"time": time, "c1": np.full(11, 2.0), "e1": np.full(11, 0.5), "c2": np.r_[np.full(5, 3.0), np.full(6, 1.9)],
            "e2": np.full(11, 0.7)}


def test_worst_vce_known_and_in_both_orders():
    found = [("q1", "npn13g2", ["c1", "b", "e1", "0"]), ("q2", "npn13g2", ["c2", "b", "e2", "0"])]
    # q2 reaches 2.3 V only before 5 ns, which is cut; after it q1's 1.5 V is the worst
    assert stress.worst(_waves(), found, [(0, 2)], True, 5e-9) == (pytest.approx(1.5), "q1")
    assert stress.worst(_waves(), found[::-1], [(0, 2)], True, 5e-9) == (pytest.approx(1.5), "q1")
    assert stress.worst(_waves(), found, [(0, 2)], True, -1) == (pytest.approx(2.3), "q2")


def test_worst_signed_against_magnitude():
    found = [("m1", "sg13_lv_nmos", ["e1", "c1", "0", "0"])]
    assert stress.worst(_waves(), found, [(0, 1)], True, -1)[0] == pytest.approx(-1.5)
    assert stress.worst(_waves(), found, [(0, 1)], False, -1)[0] == pytest.approx(1.5)


def test_worst_missing_node_fails():
    with pytest.raises(netlist.NetlistError):
        stress.worst(_waves(), [("q9", "npn13g2", ["nowhere", "b", "e1", "0"])], [(0, 2)], True, -1)
    with pytest.raises(netlist.NetlistError):
        stress.worst(_waves(), [], [(0, 2)], True, -1)


def test_read_raw_round_trip(tmp_path):
    names, points = ["time", "v(a)", "b"], 4
    data = np.arange(points * len(names), dtype=float).reshape(points, len(names))
    header = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
              "Variables:", *[f"\t{n}\t{name}\tvoltage" for n, name in enumerate(names)], "Binary:", ""]
    path = tmp_path / "w.raw"
    path.write_bytes("\n".join(header).encode() + data.tobytes())
    waves = netlist.read_raw(path)
    assert list(waves) == ["time", "a", "b"]
    assert waves["a"] == pytest.approx(data[:, 1])
    path.write_bytes("\n".join(header).encode() + data.tobytes()[:-8])
    with pytest.raises(netlist.NetlistError):
        netlist.read_raw(path)
    path.write_text("not a raw file")
    with pytest.raises(netlist.NetlistError):
        netlist.read_raw(path)


def test_windows_hold_the_events_they_are_cut_for():
    bits = prbs.prbs7(int(stress.ACTIVE_STOP / prbs.UI) + 8)
    # seven ones from bit 120 and six zeros from bit 127, the pattern's longest runs
    assert list(bits[120:127]) == [1] * 7 and list(bits[127:133]) == [0] * 6
    first, last = (decks.LEAD + stress.CHANNEL_DELAY + bit * prbs.UI for bit in (120, 133))
    assert stress.FROM < first and last < stress.ACTIVE_STOP
    load, opening = stress.WORD_CLOCK_EDGES
    assert stress.FROM < load < opening < stress.ACTIVE_STOP - 0.25e-9
    assert load < stress.IDLE_STOP - 0.25e-9
    assert stress.IDLE_STOP >= stress.FROM + 8 * prbs.UI  # a period of the 2 GHz clock
