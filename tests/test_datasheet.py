import json
import shutil
from pathlib import Path

import pytest

from igura import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parent.parent
RUN = "CI run of 2026-12-21 on a clean clone of 0123abc"
SHORT = (("loss", "Return loss"), ("bandwidth", "Bandwidth"), ("tau", "Tau error"), ("eye", "Summer eye"),
         ("energy", "Energy"), ("wake", "Wake"), ("stress", "Vce"), ("offset", "Offset"))


@pytest.fixture
def case(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CHARACTERISTICS", SHORT)
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def generate(case, run=RUN):
    return datasheet.main(["--run", run, "--root", str(case), "--reports", str(case / "reports"),
                           "--page", str(case / "doc" / "datasheet.md")])


def table(case, first_column):
    """{first cell: cells} of the generated table whose header starts with first_column."""
    rows, inside = {}, False
    for line in (case / "doc" / "datasheet.md").read_text(encoding="utf-8").split("\n"):
        if line.startswith(f"| {first_column} |"):
            inside = True
        elif inside and line.startswith("|") and not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
        elif inside and not line.startswith("|"):
            inside = False
    return rows


# FIGURES AND STATUS

def test_rows_give_each_corner_its_figure(case):
    assert generate(case) == 0
    rows = table(case, "Row")
    assert rows["`loss`"][2:5] == ["9.9", "9.43", "10.24"]
    assert rows["`bandwidth`"][2:5] == ["6.86", "6.19", "7.63"]
    assert rows["`eye`"][2:5] == ["", "154.2", ""]
    assert rows["`energy`"][2:5] == ["14.57", "", ""]
    assert rows["`tau`"][2:5] == ["7.11 to 7.9", "6.98 to 8.35", "-9.51 to 8.36"]
    assert rows["`stress`"][2:5] == ["1.46 to 1.51", "", ""]
    assert rows["`offset`"][2:5] == ["0.4 to 2.53", "", ""]


def test_rows_name_source_bench_and_status(case):
    assert generate(case) == 0
    rows = table(case, "Row")
    assert rows["`loss`"][5:] == ["schematic", "pad (`signoff/lane.toml`)", "met"]
    assert rows["`bandwidth`"][5:] == ["extracted", "summer_tb (`signoff/summer.toml`)", "met"]
    assert rows["`model_eye`"][5] == "model"
    # a command bench's sources come from its own cells, a deck's from the run's netlist column
    assert rows["`tau`"][5] == "extracted"
    assert rows["`stress`"][5] == "schematic"
    assert rows["`eye`"][5] == "extracted"
    assert rows["`model_eye_stretch`"][7] == "stretch, met"
    assert rows["`settle`"][7] == "open: 6.5 ns at tt, 7.3 at slow"
    assert rows["`dnl`"][7] == "missed"
    assert rows["`wake`"][7] == "open: the wake bench is not built"
    assert list(rows)[:2] == ["`loss`", "`eye`"]
    assert list(rows)[-1] == "`tau_nominal`"


def test_item_that_could_not_run_keeps_its_status(case):
    path = case / "reports" / "lane" / "report.json"
    report = json.loads(path.read_text(encoding="utf-8"))
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "dnl":
            item["status"] = "error"
    path.write_text(json.dumps(report), encoding="utf-8")
    assert generate(case) == 0
    assert table(case, "Row")["`dnl`"][7] == "error"


def test_missing_figure_is_printed_as_missing(case):
    assert generate(case) == 0
    assert table(case, "Row")["`wake`"][2:6] == ["missing"] * 4
    assert table(case, "Parameter")["Wake"][1:4] == ["missing"] * 3


def test_corner_without_a_value_is_missing(case):
    values = case / "reports" / "lane" / "spec" / "values.csv"
    lines = values.read_text(encoding="utf-8").split("\n")
    values.write_text("\n".join(line for line in lines if not line.startswith("loss,fast")))
    assert generate(case) == 0
    assert table(case, "Row")["`loss`"][2:5] == ["9.9", "9.43", "missing"]
    assert table(case, "Parameter")["Return loss"][1:4] == ["missing"] * 3


def test_min_typ_max_in_both_orders(case):
    assert generate(case) == 0
    characteristics = table(case, "Parameter")
    # loss lists its least value before its greatest, bandwidth the other way round
    assert characteristics["Return loss"][:4] == ["tt, slow, fast", "9.43", "9.9", "10.24"]
    assert characteristics["Bandwidth"][:4] == ["tt, slow, fast", "6.19", "6.86", "7.63"]
    assert characteristics["Tau error"][:4] == ["tt, slow, fast, 0 and 100 °C", "-9.51", "7.11 to 7.9", "8.36"]


def test_one_corner_rows_give_that_corner_only(case):
    assert generate(case) == 0
    characteristics = table(case, "Parameter")
    assert characteristics["Summer eye"][:4] == ["slow only", "154.2", "", ""]
    assert characteristics["Energy"][:4] == ["tt only", "", "14.57", ""]
    stress = "tt only, vcc 2.625 V, vdd 1.26 V, 0 and 100 °C"
    assert characteristics["Vce"][:4] == [stress, "", "1.46 to 1.51", ""]
    assert characteristics["Summer eye"][5] == "at least 50"


def test_mismatch_row_runs_at_tt_and_gives_its_seeds_range(case):
    assert generate(case) == 0
    # the seeds are listed 2.53, 0.4, 1.1, so the least and the greatest are neither first nor last alike
    assert table(case, "Parameter")["Offset"][:4] == ["tt only, 3 mismatch seeds", "0.4", "", "2.53"]


def test_zero_is_a_figure_and_no_value_is_missing():
    assert datasheet.spread([0.0]) == "0"
    assert datasheet.spread([0.0, 0.0]) == "0"
    assert datasheet.spread([]) == "missing"
    assert datasheet.spread([-2.47, 0.34]) == "-2.47 to 0.34"


def test_short_reason_stops_at_colon_or_semicolon_outside_parentheses():
    assert datasheet.short_reason("a (b: c) d: e; f") == "a d"
    assert datasheet.short_reason("x; y: z") == "x"
    assert datasheet.short_reason("plain") == "plain"


# PAGE

def test_only_the_regions_change_and_a_second_run_repeats_the_first(case):
    page = case / "doc" / "datasheet.md"
    before = page.read_text(encoding="utf-8")
    assert generate(case) == 0
    after = page.read_text(encoding="utf-8")
    assert "stale line" not in after
    for text in ("# Test page", "Text above.", "Text between.", "Text below."):
        assert text in after
    assert after.count("Generated by `python -m igura.datasheet` from the reports of the " + RUN + ".") == 3
    assert generate(case) == 0
    assert page.read_text(encoding="utf-8") == after
    assert before != after


def test_bench_figures_at_each_corner(case):
    assert generate(case) == 0
    figures = table(case, "Figure (wake bench)")
    assert figures["`idle_mw`"] == ["3.2", "2.9", "3.6"]
    assert figures["`active_mw`"] == ["233.1", "210.4", "missing"]
    assert figures["`bias_settle_ns`"] == ["41.5", "57.25", "33"]


def test_bench_figure_printed_twice_with_different_values_fails(case):
    log = case / "reports" / "lane" / "spec" / "wake" / "fast" / "command.log"
    log.write_text(log.read_text(encoding="utf-8") + "idle_mw = 3.7\n", encoding="utf-8")
    unchanged_after_failure(case)


def test_missing_bench_folder_fails(case):
    shutil.rmtree(case / "reports" / "lane" / "spec" / "wake")
    unchanged_after_failure(case)


def test_logic_sections_are_copied(case):
    assert generate(case) == 0
    text = (case / "doc" / "datasheet.md").read_text(encoding="utf-8")
    assert "| 0x00 | STATUS | R | 0 |" in text
    assert "Other addresses read 0." in text
    assert "### Status bits" in text
    assert "Not copied." not in text


def test_empty_run_name_is_refused(case):
    with pytest.raises(SystemExit):
        generate(case, run=" ")


# UNREADABLE INPUTS

def unchanged_after_failure(case):
    page = case / "doc" / "datasheet.md"
    before = page.read_text(encoding="utf-8")
    assert generate(case) == 1
    assert page.read_text(encoding="utf-8") == before


def test_missing_report_fails(case):
    (case / "reports" / "tail_filter" / "report.json").unlink()
    unchanged_after_failure(case)


def test_garbled_report_fails(case):
    path = case / "reports" / "lane" / "report.json"
    path.write_text(path.read_text(encoding="utf-8")[:200])
    unchanged_after_failure(case)


def test_report_without_spec_section_fails(case):
    path = case / "reports" / "summer" / "report.json"
    report = json.loads(path.read_text(encoding="utf-8"))
    del report["checks"]["spec"]
    path.write_text(json.dumps(report))
    unchanged_after_failure(case)


def test_partial_run_fails(case):
    path = case / "reports" / "summer" / "report.json"
    path.write_text(path.read_text(encoding="utf-8").replace('"PASS"', '"PARTIAL"'))
    unchanged_after_failure(case)


def test_report_of_another_configuration_fails(case):
    shutil.copy(case / "reports" / "summer" / "report.json", case / "reports" / "tail_filter" / "report.json")
    unchanged_after_failure(case)


def test_row_absent_from_the_report_fails(case):
    path = case / "reports" / "lane" / "report.json"
    report = json.loads(path.read_text(encoding="utf-8"))
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "dnl"]
    path.write_text(json.dumps(report))
    unchanged_after_failure(case)


def test_stretch_row_absent_from_the_notes_fails(case):
    path = case / "reports" / "lane" / "report.json"
    report = json.loads(path.read_text(encoding="utf-8"))
    report["checks"]["spec"]["notes"] = []
    path.write_text(json.dumps(report))
    unchanged_after_failure(case)


@pytest.mark.parametrize("damage", ["header", "number", "short line", "missing"])
def test_garbled_values_fail(case, damage):
    path = case / "reports" / "lane" / "spec" / "values.csv"
    text = path.read_text(encoding="utf-8")
    if damage == "missing":
        path.unlink()
    else:
        path.write_text({"header": text.replace("netlist", "source", 1),
                         "number": text.replace("9.43", "9,43"),
                         "short line": text + "loss,tt\n"}[damage])
    unchanged_after_failure(case)


@pytest.mark.parametrize("damage", ["unclosed", "stray end", "unknown kind"])
def test_broken_markers_fail(case, damage):
    page = case / "doc" / "datasheet.md"
    text = page.read_text(encoding="utf-8")
    page.write_text({"unclosed": text.replace("<!-- end generated -->\n\nText below.", "\nText below."),
                     "stray end": text + "<!-- end generated -->\n",
                     "unknown kind": text.replace("igura.datasheet rows", "igura.datasheet tables")}[damage])
    unchanged_after_failure(case)


def test_missing_logic_section_fails(case):
    page = case / "doc" / "datasheet.md"
    page.write_text(page.read_text(encoding="utf-8").replace("logic Registers", "logic Ports"))
    unchanged_after_failure(case)


# THE PROJECT'S OWN FILES

def test_project_configurations_hold_every_characteristic():
    rows = [row for name in datasheet.CONFIGS for row in datasheet.load_config(ROOT, name)]
    names = [row["name"] for row in rows]
    assert len(names) == len(set(names))
    assert {name for name, _ in datasheet.CHARACTERISTICS} <= set(names)
    assert {"summer_bandwidth", "filter_tau_nominal", "prbs7_errors", "tap_delay"} <= set(names)


def test_project_page_regions_are_known():
    _, found = datasheet.regions((ROOT / "doc" / "datasheet.md").read_text(encoding="utf-8"))
    kinds = [kind for kind, _, _ in found]
    assert {"rows", "characteristics"} <= set(kinds)
    assert any(kind.startswith("figures wake ") for kind in kinds)
    for kind in kinds:
        if kind.startswith(("logic ", "logic-table ")):
            assert datasheet.logic_section(ROOT, kind)
