"""The logic bench: cocotb cases around the model on Icarus, then the Icarus reset test.

Run by signoff as a command bench with no corner. It works in $SIGNOFF_DIR (build/logic when run by hand) and
prints `failures`, `cases` and `reset_unknowns`. It exits non-zero when a simulation can't run or its results
can't be read.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .train import ROOT, TOP, TrainingError, build, failures, python_path, sources

# Three groups of about equal run time (the longest case, idle_in_every_step, takes about 2.5 minutes on one core),
# each simulated by its own Icarus, so the bench takes a third of the time.
GROUPS = [
    ["idle_in_every_step",
     "error_bits_pair_with_their_data_bits"],
    ["training_over_swept_fronts",
     "registers_read_back_override_and_restart",
     "training_reaches_best_codes",
     "counted_words_see_their_own_level"],
    ["ctle_offset_learned_through_l00",
     "resistor_flag_high",
     "resistor_flag_low",
     "trim_beyond_range_keeps_end_code",
     "tuning_time_out",
     "calibration_time_out",
     "time_out_written_below_running_count",
     "trim_in_range_at_both_end_codes",
     "next_step_judges_only_its_own_bits",
     "idle_late_in_training_holds_codes",
     "prbs7_counts_injected_errors",
     "prbs31_counts_injected_errors",
     "checker_relocks_after_wake_from_data",
     "reset_with_word_clock_stopped"],
]
CASES = [case for group in GROUPS for case in group]

RESET_BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"


class BenchError(RuntimeError):
    """A part of the bench that could not run."""


def run_group(folder, cases, search_path):
    """Run some cocotb cases in `folder` and return the names of those that failed."""
    folder = Path(folder)
    runner = build(folder / "sim")
    (folder / "results.xml").unlink(missing_ok=True)
    results = runner.test(test_module="test_logic", hdl_toplevel=TOP, testcase=cases, build_dir=folder / "sim",
                          test_dir=folder, results_xml=str((folder / "results.xml").resolve()), timescale=("1ns", "1ps"),
                          extra_env={"PYTHONPATH": search_path}, log_file=folder / "cases.log")
    return failures(results, expected=len(cases))


def run_cases(folder, groups=GROUPS):
    """Run every group of cases side by side and return the names of the cases that failed."""
    search_path = python_path()
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        found = pool.map(lambda index: run_group(Path(folder) / f"group{index}", groups[index], search_path),
                         range(len(groups)))
        return [name for missed in found for name in missed]


def reset_unknowns(log):
    """The count printed by the reset test. A log without exactly one such line is an error."""
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} counts, not one")
    return int(found[0])


def run_reset(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset_tb.vvp"
    files = [str(path) for path in sources()] + [str(RESET_BENCH)]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(program), *files],
                              capture_output=True, text=True)
    (folder / "reset_build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"the reset test did not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"the reset test failed to run:\n{ran.stderr}")
    return reset_unknowns(ran.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknowns = run_reset(folder / "reset")
        missed = run_cases(folder / "cases")
    except (BenchError, TrainingError, FileNotFoundError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in missed:
        print(f"missed case: {name}")
    print(f"failures = {len(missed)}")
    print(f"cases = {len(CASES)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
