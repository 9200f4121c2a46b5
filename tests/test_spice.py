import pytest

from igura import spice


def test_run_key_follows_included_text(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt a x\nR1 x 0 1k\n.ends\n")
    deck = f'* bench\n.include "{cells}"\n.end\n'
    first = spice.run_key(deck)
    assert spice.run_key(deck) == first

    cells.write_text(".subckt a x\nR1 x 0 2k\n.ends\n")
    assert spice.run_key(deck) != first


def test_run_key_ignores_where_the_included_file_lies(tmp_path):
    one, two = tmp_path / "one.spice", tmp_path / "two.spice"
    one.write_text("R1 a 0 1k\n")
    two.write_text("R1 a 0 1k\n")
    assert spice.run_key(f'.include "{one}"\n.end\n') == spice.run_key(f'.include "{two}"\n.end\n')
    assert spice.run_key(f'.include "{one}"\n.end\n') != spice.run_key(f'.include "{one}"\n.tran 1p 1n\n.end\n')


def test_run_key_ignores_comments_in_included_files(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench lane\nR1 a 0 1k\n")
    first = spice.run_key(f'.include "{cells}"\n.end\n')
    cells.write_text("* The cells of bench model\nR1 a 0 1k\n")
    assert spice.run_key(f'.include "{cells}"\n.end\n') == first


def test_run_key_fails_on_a_missing_include(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_key(f'.include "{tmp_path / "absent.spice"}"\n.end\n')


# BREAKPOINT-FREE SOURCES

def run_sources(tmp_path, lines, stop, probes):
    deck = ["* sources", *lines, *[f"R{n} {node} 0 1k" for n, node in enumerate(probes)], ".control",
            f"tran 0.5p {stop} 0 1p", "linearize", f"wrdata waves.txt {' '.join(f'v({node})' for node in probes)}",
            ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    spice.run_ngspice(tmp_path)
    return spice.read_waves(tmp_path / "waves.txt", [f"v({node})" for node in probes])


@pytest.mark.parametrize("low, high", [(-0.3, 0.3), (0.3, -0.3), (0.1, 0.7)])
def test_trapezoid_source_matches_a_pulse(tmp_path, low, high):
    first, edge, period = 137e-12, 20e-12, 125e-12
    lines = [*spice.trapezoid_source("Bsmooth", "smooth", "0", low, high, first, edge, period),
             f"Vpulse pulse 0 pulse({low} {high} {first} {edge} {edge} {period / 2 - edge} {period})"]
    waves = run_sources(tmp_path, lines, 1e-9, ["smooth", "pulse"])
    assert abs(waves["v(smooth)"] - waves["v(pulse)"]).max() < 1e-6
    # held low before its first edge, then at each level for the pulse's width
    assert abs(waves["v(smooth)"][waves["time"] < first] - low).max() < 1e-9
    assert abs(waves["v(smooth)"][abs(waves["time"] - (first + period / 4)) < 1e-12] - high).max() < 1e-9


def test_pwl_source_holds_its_last_value(tmp_path):
    points = [(0.0, 0.0), (100e-12, 0.0), (125e-12, 0.4)]
    waves = run_sources(tmp_path, spice.pwl_source("Bline", "line", "0", points), 1e-9, ["line"])
    # no step lands on a corner, so the output grid beside one is interpolated across it
    assert abs(waves["v(line)"][waves["time"] <= 99e-12]).max() < 1e-9
    assert abs(waves["v(line)"][abs(waves["time"] - 112.5e-12) < 1e-13] - 0.2).max() < 1e-6
    assert abs(waves["v(line)"][waves["time"] >= 126e-12] - 0.4).max() < 1e-9


def test_ramp_source_rises_over_the_ramp(tmp_path):
    waves = run_sources(tmp_path, spice.ramp_source("Bsupply", "supply", "0", 2.5), 1e-9, ["supply"])
    assert abs(waves["v(supply)"][abs(waves["time"] - spice.RAMP / 2) < 1e-13] - 1.25).max() < 1e-6
    assert abs(waves["v(supply)"][waves["time"] >= spice.RAMP + 1e-12] - 2.5).max() < 1e-9


# RETRIES

FAKE_NGSPICE = """#!/bin/sh
# collapses until the deck asks for every change that run_ngspice can make
cat deck.sp >> decks.log
echo ---- >> decks.log
if grep -q "method=gear" deck.sp && grep -q " 0 2e-12 uic" deck.sp && grep -q "^tran 1e-13 " deck.sp; then
  echo "done"
else
  echo "doAnalyses: TRAN:  Timestep too small; time = 7.8125e-17, timestep = 2.5e-24"
fi
"""


def fake_ngspice(tmp_path, monkeypatch, deck):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAKE_NGSPICE)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")
    run = tmp_path / "run"
    run.mkdir()
    (run / "deck.sp").write_text(deck)
    return run


def test_a_collapsed_start_is_tried_with_gear_half_step_and_a_fine_start(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, "* bench\n" + "\n".join(spice.transient(5e-9, ["v(a)"])) + "\n")
    spice.run_ngspice(run)
    tries = (run / "decks.log").read_text().split("----\n")[:-1]
    assert len(tries) == 4
    assert "tran 5e-13 5e-09 0 4e-12 uic" in tries[0] and "method=gear" not in tries[0]
    assert "method=gear" in tries[1] and " 0 4e-12 uic" in tries[1]
    assert " 0 2e-12 uic" in tries[2] and "tran 5e-13 " in tries[2]
    assert "tran 1e-13 5e-09 0 2e-12 uic" in tries[3]


def test_a_start_that_collapses_under_every_try_fails(tmp_path, monkeypatch):
    deck = "* bench\n" + "\n".join(spice.transient(5e-9, ["v(a)"])).replace(".option klu", ".option klu reltol=1e-4") + "\n"
    run = fake_ngspice(tmp_path, monkeypatch, deck)
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.run_ngspice(run)
