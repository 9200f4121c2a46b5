import datetime
import shutil

import pytest

from igura import crossed

CLEAN_LOG = """
The temperature limiting function received NaN.
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Node                                   Voltage
vbn                                    1.08285
xm.et                                  1.46376
"""

LOST_LOG = """
Warning: source stepping failed
Error: Transient op failed, timestep too small
vbn                                            -nan                 -nan
vbnc                                           nan
tran simulation(s) aborted
"""


# PRINTED FIGURES
def test_parse_printed_reads_figures():
    text = "latch_tb ss_cold: ivcc_ma=2.7391, swing_mv=680.46, clk_to_q_ps=-8.75e0\nNot a sign-off.\n"
    figures, failures = crossed.parse_printed(text, "latch_tb", "ss_cold")
    assert figures == {"ivcc_ma": [2.7391], "swing_mv": [680.46], "clk_to_q_ps": [-8.75]}
    assert failures == []


def test_parse_printed_takes_only_its_own_corner():
    text = "latch_tb tt: swing_mv=1\nlatch_tb ss_cold: swing_mv=2\n"
    figures, _ = crossed.parse_printed(text, "latch_tb", "ss_cold")
    assert figures == {"swing_mv": [2.0]}


def test_parse_printed_accepts_a_cut_line():
    figures, failures = crossed.parse_printed("div_tb ss_cold: rise2_ps=49.697, div_ok=1 and 11 more\n", "div_tb", "ss_cold")
    assert failures == []
    assert figures == {"rise2_ps": [49.697], "div_ok": [1.0]}


def test_log_figures_reads_print_and_meas_lines():
    log = """Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
hi4                 =  1.459297e+00 at=  3.505250e-09
vsup                =  2.375000e+00 from=  2.000000e-09 to=  4.000000e-09
swing4_mv = 2.8854800000e+02
const.dnl_lsb = 2.2165074891e-02
top = 1.2
top = 0.4
gone = nan
"""
    assert crossed.log_figures(log) == {"hi4": [1.459297], "vsup": [2.375], "swing4_mv": [288.548], "dnl_lsb": [0.022165074891], "top": [0.4, 1.2],
                                        "gone": [pytest.approx(float("nan"), nan_ok=True)]}


def test_log_figures_come_before_the_cut_line():
    log = CLEAN_LOG + "return_loss_db = 7.5\nother_db = 3\n"
    result = crossed.judge("pad", "ss_cold", 0, "pad ss_cold: return_loss_db=12 and 1 more\n", [log], ROWS)
    assert result.figures == {"return_loss_db": [7.5], "other_db": [3.0]}
    assert result.verdict == "beyond a row"


def test_parse_printed_reads_a_range():
    figures, failures = crossed.parse_printed("filter_tb ss_cold: top=0.16652..1.2472, plate_max_v=1.2472\n", "filter_tb", "ss_cold")
    assert failures == []
    assert figures == {"top": [0.16652, 1.2472], "plate_max_v": [1.2472]}


@pytest.mark.parametrize("text", [
    "",
    "Not a sign-off.\n",
    "cmos_tb ff_hot_low: ngspice: Error: Transient op failed, timestep too small\n",
    "cmos_tb ff_hot_low: swing_mv=12 mV, gate_v=1.2\n",
])
def test_parse_printed_fails_on_missing_or_garbled_line(text):
    _, failures = crossed.parse_printed(text, "cmos_tb", "ff_hot_low")
    assert failures


def test_parse_printed_keeps_nan():
    figures, failures = crossed.parse_printed("bias_tb ss_cold: unit_ua=nan, wake_ns=-nan\n", "bias_tb", "ss_cold")
    assert failures == []
    assert all(value != value for values in figures.values() for value in values)


# NGSPICE LOG
def test_scan_log_passes_a_recovered_operating_point():
    assert crossed.scan_log("Warning: singular matrix:  check node n.xpad.xtermn.nr1#i2\n" + CLEAN_LOG) == ([], [])


def test_scan_log_finds_failures_and_nan_nodes():
    failures, nodes = crossed.scan_log(LOST_LOG)
    assert any("Transient op failed" in line for line in failures)
    assert any("aborted" in line for line in failures)
    assert not any("source stepping" in line for line in failures)
    assert nodes == ["vbn", "vbnc"]


# JUDGEMENT
ROWS = [crossed.Row("return_loss", "pad", "return_loss_db", 8, None),
        crossed.Row("calzero_residual", "ctle_tb", "calzero_residual_mv", None, 1)]


@pytest.mark.parametrize("value, beyond", [(7.9, True), (8.1, False), (-12, True), ("7.9..12", True), ("12..7.9", True), ("8.1..12", False)])
def test_min_row(value, beyond):
    result = crossed.judge("pad", "ss_cold", 0, f"pad ss_cold: return_loss_db={value}\n", [CLEAN_LOG], ROWS)
    assert (result.verdict == "beyond a row") == beyond


@pytest.mark.parametrize("value, beyond", [(1.01, True), (0.99, False), (2, True), ("0.5..1.01", True), ("1.01..0.5", True)])
def test_max_row(value, beyond):
    result = crossed.judge("ctle_tb", "ss_cold", 0, f"ctle_tb ss_cold: calzero_residual_mv={value}\n", [CLEAN_LOG], ROWS)
    assert (result.verdict == "beyond a row") == beyond


def test_row_figure_not_printed_fails():
    result = crossed.judge("pad", "ss_cold", 0, "pad ss_cold: other_db=12\n", [CLEAN_LOG], ROWS)
    assert result.verdict == "failed"


def test_exit_code_fails_even_with_figures():
    result = crossed.judge("pad", "ss_cold", 1, "pad ss_cold: return_loss_db=12\n", [CLEAN_LOG], ROWS)
    assert result.verdict == "failed"


def test_missing_log_fails():
    result = crossed.judge("pad", "ss_cold", 0, "pad ss_cold: return_loss_db=12\n", [], ROWS)
    assert result.verdict == "failed"


def test_lost_operating_point_with_figures_is_flagged():
    nan_only = CLEAN_LOG + "vbn                                            -nan                 -nan\nvbnc   nan\n"
    result = crossed.judge("pad", "ss_cold", 0, "pad ss_cold: return_loss_db=12\n", [nan_only], ROWS)
    assert result.verdict == "no operating point"
    assert result.nan_nodes == ["vbn", "vbnc"]


def test_nan_figure_is_flagged():
    result = crossed.judge("pad", "ss_cold", 0, "pad ss_cold: return_loss_db=nan\n", [CLEAN_LOG], ROWS)
    assert result.verdict == "no operating point"


def test_good_run_passes():
    result = crossed.judge("pad", "ss_cold", 0, "pad ss_cold: return_loss_db=12\n", [CLEAN_LOG], ROWS)
    assert result.verdict == "ok"


# CONFIGURATIONS
def test_project_configuration_loads():
    corners, benches = crossed.load_crossed(crossed.CONFIG, crossed.LANE)
    assert [corner["name"] for corner in corners] == ["ss_cold", "ff_hot_low", "ff_hot_high", "ff_wcs_rc", "ss_bcs_rc"]
    assert len(benches) == 15 and "lane" not in benches and "stress" not in benches
    rows = crossed.lane_rows(crossed.LANE, benches)
    found = {(row.name, row.bench) for row in rows}
    assert {("return_loss", "pad"), ("calzero_residual", "ctle_tb")} <= found
    assert all(bench in benches for _, bench in found)


@pytest.fixture
def project(tmp_path):
    for name in ("signoff/lane.toml", "signoff/lane.limits.toml", "signoff/crossed/crossed.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(crossed.ROOT / name, tmp_path / name)
    return tmp_path


def _load(project):
    return crossed.load_crossed(crossed.CONFIG, crossed.LANE, root=project)


def test_copied_configuration_loads(project):
    assert len(_load(project)[1]) == 15


@pytest.mark.parametrize("old, new, message", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit"),
    ('schematic = "cells/{cell}.spice"', 'schematic = "cells/{cell}.sp"', "library"),
    ('deck = "benches/bias_tb.sp"', 'deck = "benches/other_tb.sp"', "bias_tb"),
    ('[[bench]]\nname = "pad"\ndeck = "benches/pad.sp"\n', '', "pad"),
    ('[[bench]]\nname = "pad"', '[[spec]]\nname = "x"\nfigure = "pad.return_loss_db"\nmin = 8\n\n[[bench]]\nname = "pad"', "rows"),
    ('[[corner]]', '[[not_a_corner]]', "corner"),
])
def test_configuration_out_of_step_fails(project, old, new, message):
    path = project / crossed.CONFIG
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(crossed.CrossedError, match=message):
        _load(project)


def test_missing_or_garbled_configuration_fails(project):
    (project / crossed.LANE).write_text("include = [\n")
    with pytest.raises(crossed.CrossedError, match="not valid TOML"):
        _load(project)
    (project / crossed.CONFIG).unlink()
    with pytest.raises(crossed.CrossedError, match="not found"):
        _load(project)


# RESULTS DOCUMENT
def _results():
    good = crossed.judge("pad", "ss_cold", 0, "pad ss_cold: return_loss_db=12\n", [CLEAN_LOG], ROWS)
    bad = crossed.judge("pad", "ff_hot_low", 1, "pad ff_hot_low: ngspice: Error: x\n", [LOST_LOG], ROWS)
    corners = [{"name": "ss_cold", "process": "ss", "vdd": 2.375, "temp": 0, "params": {"vdd_cmos": 1.14}},
               {"name": "ff_hot_low", "process": "ff", "vdd": 2.375, "temp": 100, "params": {"vdd_cmos": 1.14}}]
    return crossed.results_text([good, bad], corners, ["pad"], ROWS, datetime.datetime(2000, 1, 1))


def test_results_name_the_commits():
    first, second = crossed.Result("pad", "a", {}, [], [], [], "abc"), crossed.Result("ctle_tb", "a", {}, [], [], [], "def")
    assert crossed._commits([first]) == ["Every run was made on commit `abc`."]
    assert crossed._commits([second, first]) == ["Runs of `pad` were made on commit `abc`.", "Runs of `ctle_tb` were made on commit `def`."]


def test_results_table_marks_each_run():
    text = _results()
    assert "| `pad` | ok | **failed** |" in text
    assert "- `pad` at `ff_hot_low`:" in text
    assert "| return_loss_db | 12 |  |" in text


def test_write_doc_replaces_only_the_generated_block(tmp_path):
    path = tmp_path / "crossed.md"
    path.write_text(f"# Title\n\nNotes before.\n\n{crossed.START}\nold\n{crossed.END}\n\nNotes after.\n")
    crossed.write_doc(path, f"{crossed.START}\nnew\n{crossed.END}")
    text = path.read_text()
    assert "old" not in text and "new" in text
    assert text.startswith("# Title\n\nNotes before.") and text.endswith("Notes after.\n")


def test_write_doc_without_markers_fails(tmp_path):
    path = tmp_path / "crossed.md"
    path.write_text("# Title\n\nHand-written notes only.\n")
    with pytest.raises(crossed.CrossedError, match="markers"):
        crossed.write_doc(path, f"{crossed.START}\nnew\n{crossed.END}")


# STORED RUNS
def test_reuse_without_an_earlier_run_fails(tmp_path):
    result = crossed.run_one("pad", "ss_cold", crossed.CONFIG, tmp_path, ROWS, reuse=True)
    assert result.verdict == "failed"


def test_reuse_reads_exit_code_and_log(tmp_path):
    folder = tmp_path / "pad" / "ss_cold"
    (folder / "spec" / "pad" / "ss_cold").mkdir(parents=True)
    (folder / "printed.txt").write_text("pad ss_cold: return_loss_db=12\n")
    (folder / "spec" / "pad" / "ss_cold" / "run.log").write_text(CLEAN_LOG)
    (folder / "exit.txt").write_text("0\n")
    assert crossed.run_one("pad", "ss_cold", crossed.CONFIG, tmp_path, ROWS, reuse=True).verdict == "ok"
    (folder / "exit.txt").write_text("1\n")
    assert crossed.run_one("pad", "ss_cold", crossed.CONFIG, tmp_path, ROWS, reuse=True).verdict == "failed"
    (folder / "commit.txt").write_text("abc1234\n")
    assert crossed.run_one("pad", "ss_cold", crossed.CONFIG, tmp_path, ROWS, reuse=True).commit == "abc1234"
    (folder / "exit.txt").unlink()
    assert crossed.run_one("pad", "ss_cold", crossed.CONFIG, tmp_path, ROWS, reuse=True).verdict == "failed"
