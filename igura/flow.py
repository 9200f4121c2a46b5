"""The logic through the stock OpenROAD flow on ihp-sg13g2, as a command bench with no corner.

The flow times its own slow and fast corners. The bench works in $SIGNOFF_DIR (build/flow when run by hand), prints
`cells` after synthesis and then `drc_violations`, `density_items`, `setup_slack_ns`, `hold_slack_ns` and `derate_pct`,
each read from the flow's own reports. It exits non-zero, with no figures after `cells`, when a stage fails or a report can't be read.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "igura_logic"
CORNERS = ("slow", "fast")
CORES = 4
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish", "drc")


class FlowError(RuntimeError):
    """A stage that failed or a report that can't be read."""


# REPORTS
def synth_cells(text):
    """Standard cells in the flow's synth_stat.txt, whose flat netlist has exactly one total."""
    found = re.findall(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"synth_stat.txt has {len(found)} cell totals, not one")
    return int(found[0])


def route_violations(text):
    """Violations left by the detailed router, from the route stage's metrics (5_2_route.json)."""
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"the route metrics have no violation count ({error})") from error
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"the route metrics give {value!r} violations")
    return value


def drc_items(text):
    """Items in a KLayout DRC report database (.lyrdb)."""
    import xml.etree.ElementTree as ElementTree

    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report can't be read ({error})") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError("the DRC report has no item list")
    return len(root.find("items").findall("item"))


def drc_count(text):
    """Items in the KLayout DRC report, as the flow counts them in 6_drc_count.rpt."""
    match = re.fullmatch(r"\s*(\d+)\s*", text)
    if not match:
        raise FlowError(f"6_drc_count.rpt holds {text[:40]!r}, not a count")
    return int(match.group(1))


def corner_slacks(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, from the timing report written by flow/report.tcl."""
    found = {}
    for corner, check, value in re.findall(r"^(\w+) (setup|hold)_slack_ns (\S+)\s*$", text, re.MULTILINE):
        if (corner, check) in found:
            raise FlowError(f"{check} slack at {corner} is given twice")
        try:
            found[corner, check] = float(value)
        except ValueError as error:
            raise FlowError(f"{check} slack at {corner} reads {value!r}") from error
        if not math.isfinite(found[corner, check]):
            raise FlowError(f"{check} slack at {corner} reads {value!r}")
    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in corners if (corner, check) not in found]
        if missing:
            raise FlowError(f"no {check} slack at {', '.join(missing)}")
        worst[check] = min(found[corner, check] for corner in corners)
    return worst["setup"], worst["hold"]


def derate_pct(text):
    """The smaller of the late excess and the early shortfall, in percent, of one path timed with and without
    the derate (lines `derate late|early ARRIVAL UNDERATED ...`)."""
    found = {}
    for side, derated, underated in re.findall(r"^derate (late|early) (\S+) (\S+)", text, re.MULTILINE):
        if side in found:
            raise FlowError(f"the {side} derate is given twice")
        try:
            found[side] = float(derated) / float(underated)
        except (ValueError, ZeroDivisionError) as error:
            raise FlowError(f"the {side} derate line reads {derated!r} and {underated!r}") from error
        if not math.isfinite(found[side]):
            raise FlowError(f"the {side} derate line reads {derated!r} and {underated!r}")
    if set(found) != {"late", "early"}:
        raise FlowError(f"the derate lines give {sorted(found)}, not late and early")
    return min(100 * (found["late"] - 1), 100 * (1 - found["early"]))


# FLOW
def make(work, target, log, extra=()):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", *extra, target]
    # A make above this bench (make test) hands its job server down through MAKEFLAGS, and the flow's
    # makefile run in parallel looks for a floorplan's SDC before the step that writes it.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    start = time.monotonic()
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise FlowError(f"make {target} failed, see {log}")
    return time.monotonic() - start


def block_drc(work):
    """The flow's own KLayout deck on the final layout with its density rules off, as for a block that is not a
    finished tile. Those rules hold the whole chip's density and 800 um windows of it, and the kit's filler
    fills only inside a chip's seal ring. Returns the run time and the count of items."""
    flow_home = os.environ.get("FLOW_HOME")
    deck = Path(flow_home or "", "platforms", PLATFORM, "drc", "sg13g2_minimal.lydrc")
    gds = work / "results" / PLATFORM / DESIGN / "base" / "6_final.gds"
    report = work / "reports" / PLATFORM / DESIGN / "base" / "block_drc.lyrdb"
    for path in (deck, gds):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    start = time.monotonic()
    with open(work / "block_drc.log", "w") as output:
        done = subprocess.run(["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}",
                               "-rd", "densityRules=false", "-r", str(deck)],
                              cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the block DRC failed, see {work / 'block_drc.log'}")
    return time.monotonic() - start, drc_items(read(report))


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run(work):
    """Run every stage from an empty folder and return the figures."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    times = {}
    for stage in STAGES:
        if stage == "drc":
            with ThreadPoolExecutor(max_workers=2) as pool:
                block = pool.submit(block_drc, work)
                times[stage] = make(work, stage, work / f"{stage}.log")
                times["block drc"], block_items = block.result()
            print(f"stage block drc: {times['block drc']:.0f} s", flush=True)
        else:
            times[stage] = make(work, stage, work / f"{stage}.log")
        print(f"stage {stage}: {times[stage]:.0f} s", flush=True)
        if stage == "synth":
            print(f"cells = {synth_cells(read(reports / 'synth_stat.txt'))}", flush=True)
    times["timing"] = make(work, "run", work / "timing.log",
                           [f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=igura_timing"])
    print(f"stage timing: {times['timing']:.0f} s", flush=True)
    print(f"flow wall time: {sum(time for stage, time in times.items() if stage != 'block drc'):.0f} s", flush=True)

    timing = read(reports / "igura_timing.rpt")
    setup, hold = corner_slacks(timing)
    density = drc_count(read(reports / "6_drc_count.rpt")) - block_items
    if density < 0:
        raise FlowError("the block DRC found more items than the flow's whole deck")
    return {
        "drc_violations": route_violations(read(logs / "5_2_route.json")) + block_items,
        "density_items": density,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_pct": derate_pct(timing),
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow") / "orfs"
    try:
        figures = run(work)
    except (FlowError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    print(f"drc_violations = {figures['drc_violations']}")
    print(f"density_items = {figures['density_items']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
