"""Plumbing shared by the command benches: the corner from signoff, ngspice in batch, and its output."""

import dataclasses
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RAMP = 0.3e-9            # supplies rise from zero in a transient that skips the operating point
IREF = 100e-6
STEP = 0.5e-12           # output grid
# Sixteen steps a bit. With the breakpoint-free sources the tt PRBS run took half the CPU of 2 ps with
# pulse sources, and its summer eye moved by -1.8 mV of 175 (doc/ci-time.md).
MAX_STEP = 4e-12
JOBS = 4                 # independent runs of one bench at once, each a single-threaded ngspice
SHARED = ROOT / "build" / "runs"


class SpiceError(RuntimeError):
    pass


LaneError = SpiceError


@dataclasses.dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vdd_cmos: float
    corner: str
    res: str
    cap: str
    temp: float

    @classmethod
    def from_environment(cls):
        try:
            return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_CMOS"]), os.environ["SIGNOFF_CORNER"],
                       os.environ.get("SIGNOFF_RES", "typ"), os.environ.get("SIGNOFF_CAP", "typ"), float(os.environ["SIGNOFF_TEMP"]))
        except KeyError as missing:
            raise SpiceError(f"a command bench runs under signoff, and {missing} is not set") from None


def head(setup, title, ramp=False, smooth=False):
    """Title, models, cells, supplies and reference; a transient from uic ramps the supplies up first.

    With smooth, each ramp is a behavioural source behind a zero-volt source that reads its current,
    so the ramp's corner sets no breakpoint (see ramp_source).
    """
    lines = [f"* {title} at {setup.corner}", f'.include "{setup.header}"', f'.include "{setup.netlist}"', "",
             "* SUPPLIES AND REFERENCE"]
    supplies = [("cc", "vcc", "{vdd}"), ("dd", "vdd", "{vdd_cmos}")] + [("dd18", "vdd18", "{vdd_cmos}")] * (title == "lane")
    for name, node, level in supplies:
        if ramp and smooth:
            lines += [f"V{name} {node} {node}_ramp 0", *ramp_source(f"B{name}", f"{node}_ramp", "0", level)]
        else:
            lines.append(f"V{name} {node} 0 pwl(0 0 {RAMP} {level})" if ramp else f"V{name} {node} 0 {level}")
    # the reference is on from the start: its node charges slowly, and every tail waits for it
    lines.append(f"Iref 0 iref {IREF}")
    return lines


# BREAKPOINT-FREE SOURCES
# A pulse or pwl source makes ngspice land a step on each of its corners and cut the steps after it.
# The 8 GHz clock alone has four corners every 125 ps, which cost a fifth of a lane run's steps, so
# the lane's bench sources are behavioural. The same waveforms are resolved by the largest step.

def pwl_source(name, positive, negative, points):
    """A behavioural source following the (time, value) points, held at the last value after them."""
    last_time, last_value = points[-1]
    pairs = [*points, (last_time + 1e-6, last_value)]
    return [f"{name} {positive} {negative} V = pwl(time, {', '.join(f'{time:.6e}, {value}' for time, value in pairs)})"]


def ramp_source(name, positive, negative, level):
    return pwl_source(name, positive, negative, [(0.0, 0), (RAMP, level)])


def trapezoid_source(name, positive, negative, low, high, first, edge, period):
    """A behavioural trapezoid wave: low until first, then rising over edge, high and low for half a period
    each including its edges. The clamped triangle wave below is that trapezoid exactly, with no corners
    that ngspice must step on."""
    phase = f"(time-{first + edge / 2:.9e})/{period:.9e}+0.75"
    triangle = f"4*abs({phase}-floor({phase})-0.5)-1"
    middle, swing = (high + low) / 2, (high - low) / 2
    wave = f"{middle:g}+({swing:g})*max(-1, min(1, {period / (2 * edge):.9g}*({triangle})))"
    return [f"{name} {positive} {negative} V = {low:g}+u(time-{first:.9e})*({wave}-({low:g}))"]


def transient(stop, probes):
    """A transient from uic; with no probes every node is saved to waves.raw."""
    if probes:
        keep, write = [f".save {' '.join(probes)}"], ["linearize", f"wrdata waves.txt {' '.join(probes)}"]
    else:
        keep, write = [".save all"], ["write waves.raw"]
    return [*keep, ".option klu", ".control", f"tran {STEP} {stop} 0 {MAX_STEP} uic", *write, ".endc", ".end"]


def run_ngspice(folder):
    """Run folder/deck.sp in batch; any error line, a non-zero exit or a missing output voids it.

    A transient whose step collapses under the trapezoidal rule is run once more with gear, which
    damps the ringing of a latch's clock pair that stopped it at the slow corner, and then with gear
    and half the largest step, which carried a sampler's latch through its first decisions after
    power-up where both others stopped at the same instant. The last try also takes a fifth of the
    output step, which sets ngspice's first step: with the extracted summer and tail filter the tap
    delay run at slow stopped at 0.08 fs under all three others. Its waves come on that finer grid.
    The deck that ran last is kept.
    """
    for attempt in ("trap", "gear", "gear, half step", "gear, half step, fine start"):
        with open(folder / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        output = (folder / "ngspice.log").read_text(errors="replace")
        trouble = [line for line in output.split("\n")
                   if re.search(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|no such vector|singular matrix", line)]
        collapsed = any("Timestep too small" in line for line in trouble)
        deck_text = (folder / "deck.sp").read_text()
        if collapsed and attempt == "trap" and ".option klu\n" in deck_text:
            (folder / "deck.sp").write_text(deck_text.replace(".option klu\n", ".option klu method=gear\n"))
            continue
        if collapsed and attempt == "gear" and f" 0 {MAX_STEP} uic\n" in deck_text:
            (folder / "deck.sp").write_text(deck_text.replace(f" 0 {MAX_STEP} uic\n", f" 0 {MAX_STEP / 2} uic\n"))
            continue
        if collapsed and attempt == "gear, half step" and f"tran {STEP} " in deck_text:
            (folder / "deck.sp").write_text(deck_text.replace(f"tran {STEP} ", f"tran {STEP / 5} "))
            continue
        break
    if done.returncode or trouble:
        raise SpiceError(f"ngspice failed in {folder.name} ({attempt}): {trouble[:2] or done.returncode}; see {folder}/ngspice.log")


def run_key(text):
    """A deck's identity: its text with every included file replaced by a digest of that file's lines
    other than comments (signoff names the bench in the first line of the cells it writes)."""
    def digest(match):
        path = Path(match.group(1))
        if not path.is_file():
            raise SpiceError(f"the deck includes {path}, which does not exist")
        lines = [line for line in path.read_text(errors="replace").splitlines() if not line.lstrip().startswith("*")]
        text = "\n".join(lines)
        return f'.include "{hashlib.sha256(text.encode()).hexdigest()}"'
    return hashlib.sha256(re.sub(r'^\.include "([^"]+)"', digest, text, flags=re.M).encode()).hexdigest()


def simulate(setup, name, text, probes):
    """One run in its own folder. The model bench and the lane bench at the same corner simulate the
    same block decks, so a run whose deck and included files match one already made in this checkout
    is taken from build/runs, and a second bench that asks while it runs waits for it.
    """
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    shared = SHARED / run_key(text)
    shared.mkdir(parents=True, exist_ok=True)
    files = ("deck.sp", "ngspice.log", "waves.txt")
    with open(shared / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (shared / "done").exists():
            for file in files:
                shutil.copyfile(shared / file, folder / file)
            (folder / "ngspice.log").write_text((folder / "ngspice.log").read_text(errors="replace")
                                                + f"\n(taken from {shared}, run earlier for the same deck)\n")
        else:
            run_ngspice(folder)
            for file in files:
                shutil.copyfile(folder / file, shared / file)
            (shared / "done").touch()
    return read_waves(folder / "waves.txt", probes)


def simulate_all(setup, runs):
    """Independent runs (name, text, probes) at once; their waves in the same order."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(simulate, setup, *run) for run in runs]
        return [future.result() for future in futures]


def read_waves(path, names):
    if not path.exists():
        raise SpiceError(f"{path} was not written")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise SpiceError(f"{path} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] % 2:
        raise SpiceError(f"{path} is not a table of time and value pairs")
    if data.shape[1] // 2 != len(names):
        raise SpiceError(f"{path} holds {data.shape[1] // 2} vectors, not {len(names)}")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves
