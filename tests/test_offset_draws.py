import json

import numpy as np
import pytest

from igura import offset_draws
from igura.codes import SAMPLERS
from igura.offset_draws import DrawsError


def write_draw(run, corner, seed, untrimmed=None, codes=None, railed=(), trimmed=2.0, lsb=3.0):
    folder = run / "spec" / "offset" / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    untrimmed = untrimmed or {name: 10.0 for name in SAMPLERS}
    codes = codes or {name: 32 for name in SAMPLERS}
    report = {"corner": corner, "untrimmed_mv": untrimmed, "lsb_mv": {name: lsb for name in SAMPLERS},
              "codes": codes, "railed": list(railed),
              "figures": {"untrimmed_mv": max(abs(value) for value in untrimmed.values()), "trimmed_mv": trimmed}}
    (folder / "offset.json").write_text(json.dumps(report))
    return folder


def write_failed(run, corner, seed, reason="om's decision at 5553.4750 ns cannot be read (43.5 mV)"):
    folder = run / "spec" / "offset" / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "offset.json").write_text(json.dumps({"corner": corner}))
    (folder / "command.log").write_text(f"offset failed: {reason}\n")
    return folder


@pytest.mark.parametrize("order", [(10, 20), (20, 10)])
def test_least_margin_in_either_order(tmp_path, order):
    for seed, code in enumerate(order, start=1):
        write_draw(tmp_path, "tt", seed, codes={name: 63 - code for name in SAMPLERS})
    least = offset_draws.summary(offset_draws.corner_draws(tmp_path))["least_margin"]
    assert least[0] == order.index(10) + 1 and least[2] == 10 and least[3] == pytest.approx(30.0)


def test_sigma_rails_and_margins_known_answer(tmp_path):
    # ten slicers at +-20 mV: mean 0, sample sigma 20 * sqrt(10/9)
    write_draw(tmp_path, "slow", 1, untrimmed={name: 20.0 for name in SAMPLERS}, codes={name: 10 for name in SAMPLERS})
    write_draw(tmp_path, "slow", 2, untrimmed={name: -20.0 for name in SAMPLERS},
               codes={**{name: 50 for name in SAMPLERS}, "om": 63}, railed=["om"], trimmed=60.0)
    found = offset_draws.summary(offset_draws.corner_draws(tmp_path))
    assert found["mean_mv"] == pytest.approx(0.0)
    assert found["sigma_mv"] == pytest.approx(20.0 * np.sqrt(10 / 9))
    assert found["rails"] == [(2, "om", -20.0)]
    assert found["worst_trimmed"] == (2, 60.0)
    assert found["over_limit"] == [(2, 60.0)]
    # seed 1 keeps 10 codes to code 0 and seed 2 keeps 13 to code 63, but its railed slicer sits on code 63
    assert found["least_margin"] == (2, "om", 0, 0.0)
    write_draw(tmp_path / "in_range", "slow", 1, codes={**{name: 40 for name in SAMPLERS}, "er": 58})
    assert offset_draws.summary(offset_draws.corner_draws(tmp_path / "in_range"))["least_margin"] == (1, "er", 5, 15.0)


@pytest.mark.parametrize("order", [(5.0, 1.5), (1.5, 5.0)])
def test_worst_trimmed_and_largest_untrimmed_in_either_order(tmp_path, order):
    for seed, value in enumerate(order, start=1):
        write_draw(tmp_path, "tt", seed, untrimmed={**{name: 1.0 for name in SAMPLERS}, "er": -10 * value}, trimmed=value)
    found = offset_draws.summary(offset_draws.corner_draws(tmp_path))
    assert found["worst_trimmed"] == (order.index(5.0) + 1, 5.0)
    assert found["largest_mv"] == pytest.approx(-50.0)


def test_a_failed_draw_is_listed_not_dropped(tmp_path):
    write_draw(tmp_path, "slow", 1)
    write_failed(tmp_path, "slow", 2)
    found = offset_draws.summary(offset_draws.corner_draws(tmp_path))
    assert found["draws"] == 2 and found["measured"] == 1
    assert found["failed"] == [(2, "om's decision at 5553.4750 ns cannot be read (43.5 mV)")]
    text = offset_draws.page({"slow": offset_draws.corner_draws(tmp_path)}, "a test run")
    assert "seed 2: om's decision" in text and "| 2 |" in text


def test_histogram_counts_every_slicer_with_the_ends_kept(tmp_path):
    write_draw(tmp_path, "tt", 1, untrimmed={"ep": -300.0, "em": -5.0, "op": 5.0, "om": 15.0, "er": 300.0})
    counts = offset_draws.histogram(offset_draws.corner_draws(tmp_path))
    assert counts.sum() == 5
    assert counts[0] == 1 and counts[-1] == 1
    assert counts[list(offset_draws.BINS).index(-10)] == 1 and counts[list(offset_draws.BINS).index(10)] == 1


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(DrawsError):
        offset_draws.corner_draws(tmp_path)
    folder = write_draw(tmp_path / "a", "tt", 1)
    (folder / "offset.json").write_text("{not json")
    with pytest.raises(DrawsError):
        offset_draws.corner_draws(tmp_path / "a")
    folder = write_draw(tmp_path / "b", "tt", 1)
    report = json.loads((folder / "offset.json").read_text())
    del report["lsb_mv"]["er"]
    (folder / "offset.json").write_text(json.dumps(report))
    with pytest.raises(DrawsError):
        offset_draws.corner_draws(tmp_path / "b")
    folder = write_draw(tmp_path / "c", "tt", 1)
    (folder / "offset.json").unlink()
    with pytest.raises(DrawsError):
        offset_draws.corner_draws(tmp_path / "c")
    # a draw with no figures must say why in its log
    folder = write_failed(tmp_path / "d", "tt", 1)
    (folder / "command.log").write_text("ngspice ran\n")
    with pytest.raises(DrawsError):
        offset_draws.corner_draws(tmp_path / "d")
    folder = write_draw(tmp_path / "e", "tt", 1, codes={**{name: 32 for name in SAMPLERS}, "ep": 64})
    with pytest.raises(DrawsError):
        offset_draws.corner_draws(tmp_path / "e")


def test_one_corner_a_folder_and_a_folder_a_corner(tmp_path):
    write_draw(tmp_path / "mixed", "tt", 1)
    write_draw(tmp_path / "mixed", "slow", 2)
    with pytest.raises(DrawsError):
        offset_draws.corner_draws(tmp_path / "mixed")
    write_draw(tmp_path / "one", "tt", 1)
    write_draw(tmp_path / "two", "tt", 1)
    out = tmp_path / "page.md"
    assert offset_draws.main([str(tmp_path / "one"), str(tmp_path / "two"), "--run", "r", "--out", str(out)]) == 1
    assert not out.exists()
    assert offset_draws.main([str(tmp_path / "one"), "--run", "r", "--out", str(out)]) == 0
    assert "from r." in out.read_text()
