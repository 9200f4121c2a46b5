from pathlib import Path

import pytest

from igura import flow
from igura.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# CELLS
def test_synth_cells_reads_the_total():
    assert flow.synth_cells(case("synth_stat.txt")) == 8586


def test_synth_cells_refuses_two_totals():
    with pytest.raises(FlowError):
        flow.synth_cells(case("synth_stat_hierarchy.txt"))


def test_synth_cells_refuses_a_report_without_a_total():
    with pytest.raises(FlowError):
        flow.synth_cells(case("timing.rpt"))


# SLACK
def test_corner_slacks_take_the_worst_of_both_corners():
    assert flow.corner_slacks(case("timing.rpt")) == (pytest.approx(-0.12), pytest.approx(0.045))


def test_corner_slacks_with_the_corners_swapped():
    assert flow.corner_slacks(case("timing_swapped.rpt")) == (pytest.approx(-0.12), pytest.approx(0.045))


@pytest.mark.parametrize("name", ["timing_no_fast_hold.rpt", "timing_garbled.rpt", "drc_count.rpt"])
def test_corner_slacks_refuse_a_missing_or_garbled_line(name):
    with pytest.raises(FlowError):
        flow.corner_slacks(case(name))


def test_corner_slacks_refuse_nan_and_repeats():
    text = case("timing.rpt")
    with pytest.raises(FlowError):
        flow.corner_slacks(text.replace("fast hold_slack_ns 0.0450", "fast hold_slack_ns nan"))
    with pytest.raises(FlowError):
        flow.corner_slacks(text + "slow setup_slack_ns 0.5000\n")


# DERATE
def test_derate_known_answer():
    assert flow.derate_pct(case("timing.rpt")) == pytest.approx(5.0, abs=1e-9)


def test_derate_in_either_order():
    assert flow.derate_pct(case("timing_swapped.rpt")) == pytest.approx(5.0, abs=1e-9)


def test_derate_takes_the_smaller_side():
    late_small = "derate late 1.025 1.0 a b\nderate early 0.90 1.0 a b\n"
    early_small = "derate late 1.10 1.0 a b\nderate early 0.975 1.0 a b\n"
    assert flow.derate_pct(late_small) == pytest.approx(2.5)
    assert flow.derate_pct(early_small) == pytest.approx(2.5)


def test_derate_with_arrivals_swapped_is_negative():
    swapped = "derate late 3.000000 3.150000 a b\nderate early 0.200000 0.190000 a b\n"
    assert flow.derate_pct(swapped) < 0


@pytest.mark.parametrize("text", [case("timing_no_early.rpt"), "derate late 3.15 0 a b\nderate early 0.19 0.2 a b\n",
                                  "derate late 3.15 x a b\nderate early 0.19 0.2 a b\n", ""])
def test_derate_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(FlowError):
        flow.derate_pct(text)


# VIOLATIONS
def test_route_violations_known_answer():
    assert flow.route_violations(case("route_metrics.json")) == 3


@pytest.mark.parametrize("name", ["route_metrics_no_count.json", "route_metrics_cut.json", "drc_count.rpt"])
def test_route_violations_refuse_a_missing_count(name):
    with pytest.raises(FlowError):
        flow.route_violations(case(name))


def test_route_violations_refuse_a_negative_count():
    with pytest.raises(FlowError):
        flow.route_violations('{"detailedroute__route__drc_errors": -1}')


def test_drc_count_known_answer():
    assert flow.drc_count(case("drc_count.rpt")) == 12


@pytest.mark.parametrize("text", [case("drc_count_garbled.rpt"), "", "3\n4\n"])
def test_drc_count_refuses_a_garbled_report(text):
    with pytest.raises(FlowError):
        flow.drc_count(text)


# BENCH
def test_run_fails_without_flow_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError):
        flow.run(tmp_path / "orfs")


def test_read_refuses_a_missing_report(tmp_path):
    with pytest.raises(FlowError):
        flow.read(tmp_path / "5_2_route.json")


# A KLayout report database, cut down to what drc_items reads
REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>igura_logic</top-cell>
 <items>
{items} </items>
</report-database>
"""
ITEM = "  <item>\n   <category>'M2.b'</category>\n   <values>\n    <value>edge-pair: (0,0;1,0)/(0,1;1,1)</value>\n   </values>\n  </item>\n"


def test_drc_items_known_answer():
    assert flow.drc_items(REPORT.format(items=ITEM * 2)) == 2
    assert flow.drc_items(REPORT.format(items=ITEM * 3)) == 3
    assert flow.drc_items(REPORT.format(items="")) == 0


@pytest.mark.parametrize("text", ["", "2\n", "<report-database></report-database>"])
def test_drc_items_refuse_a_report_without_items(text):
    with pytest.raises(flow.FlowError):
        flow.drc_items(text)


def test_drc_items_refuse_a_cut_report():
    text = REPORT.format(items=ITEM * 2)
    with pytest.raises(flow.FlowError):
        flow.drc_items(text[:len(text) // 2])


def test_block_drc_fails_without_the_layout(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError):
        flow.block_drc(tmp_path)


def test_make_runs_without_the_job_server_above_it(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("MAKEFLAGS", "-j2 --jobserver-auth=3,4")
    monkeypatch.setenv("MAKELEVEL", "1")
    seen = {}

    def run(command, **options):
        seen.update(options["env"])
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(flow.subprocess, "run", run)
    flow.make(tmp_path, "floorplan", tmp_path / "floorplan.log")
    assert "MAKEFLAGS" not in seen and "MAKELEVEL" not in seen
    assert seen["FLOW_HOME"] == str(tmp_path)
