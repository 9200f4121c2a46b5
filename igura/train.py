"""The lane's logic trained on the model: RTL on Icarus through cocotb, the model in the loop."""

import json
import os
import sys
import tempfile
from collections import deque
from pathlib import Path

import numpy as np

from .codes import SAMPLERS, Codes

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "igura_logic"
WORD_PERIOD_NS = 4
SETTLE_WORDS = 4        # word clocks from the end of training until its last codes are at the outputs
RELEASE_WORDS = 3       # word clocks from rst low until the logic's synchronizer lets it run

# Word clocks from the edge that changes a code to the edge at which the logic's word register takes the first
# word decided wholly on it, in the lane at slow. The DAC settles within 7.3 ns (dac_tb.settle_ns at slow, a run
# from power-up, which bounds a code step because a step moves no bias line). The earliest bit of a word reaches
# the 1:2 tree's outputs within 14 UI (0.88 ns) of its sampling: 7 UI waiting for the last bit of its group of
# eight, under 1 UI through the sampler and mux (lane.tap_delay_ui 0.67 at slow) and at most one input bit in
# each 1:2 stage (2 and 4 UI). It is at the 1:8's output 5.17 ns later (cmos_tb.latency_q0_cycles, 10.34 cycles
# of 2 GHz at slow), 0.43 ns after the word clock edge that loads it (cmos_tb.ckw_to_q_ps). That edge is 12.9 ns
# or more after the code's, so it is the fourth (16 ns), and the word register takes the word at the fifth. The
# sum is 11.9 ns at tt, so slow sets the latency.
LANE_LATENCY = 5
# The harness reads the codes a clock after they change, and the word it drives is registered a clock later.
HARNESS_LATENCY = 2
# What the host sends while the lane trains: mission traffic, a long pattern. On the 127-bit PRBS7 the sign-sign
# tail vote is biased: each PRBS7 bit is the XOR of the bits 6 and 7 before it, which ties the bits that set the
# class and the precursor to bits inside the tail's filter, the likely cause. On the slow front of the CI run of 2026-12-21 it
# trained the tail to 12 to 15 against a widest eye at 20, where PRBS31 trained 19 to 21 (doc/logic.md).
TRAINING_PATTERN = "prbs31"

# Sequencer states as the STATE register reads them
STATES = {"start": 0, "rc_tune": 1, "cal_plus": 2, "cal_minus": 3, "cal_error": 4, "train": 5, "data": 6,
          "idle": 7, "wake": 8}

# Register addresses
REGISTERS = {"status": 0x00, "state": 0x01, "trim_settle": 0x02, "trim_words": 0x03, "dwell_settle": 0x04,
             "dwell_words": 0x05, "train_dwells": 0x06, "tail_decay": 0x07, "bias_settle": 0x08,
             "rc_timeout": 0x09, "cal_timeout": 0x0A, "rc_code": 0x10, "trim_ep": 0x11, "trim_em": 0x12,
             "trim_op": 0x13, "trim_om": 0x14, "trim_er": 0x15, "h1": 0x16, "tail": 0x17, "dlev": 0x18,
             "level11": 0x19, "level10": 0x1A, "level00": 0x1B, "dwell_class": 0x1C, "prbs7_errors": 0x20,
             "prbs31_errors": 0x21,
             "restart": 0x0B, "sel_force": 0x1D, "cal_zero": 0x1E, "bias_en": 0x1F, "override": 0x30,
             "rc_code_set": 0x31, "trim_ep_set": 0x32, "trim_em_set": 0x33, "trim_op_set": 0x34,
             "trim_om_set": 0x35, "trim_er_set": 0x36, "h1_set": 0x37, "tail_set": 0x38, "dlev_set": 0x39}

# Override enable bits, in the order of the code outputs
OVERRIDES = ("rc_code", "trim_ep", "trim_em", "trim_op", "trim_om", "trim_er", "h1", "tail", "dlev")

# Status bits
STATUS = {"rc_done": 0, "rc_flag_high": 1, "rc_flag_low": 2, "rc_timeout": 3, "railed_ep": 4, "railed_em": 5,
          "railed_op": 6, "railed_om": 7, "railed_er": 8, "cal_timeout": 9, "lms_railed": 10, "trained": 11,
          "idle": 12, "prbs7_locked": 13, "prbs31_locked": 14, "rc_busy": 15}

TRACE_NAMES = ("h1", "tail", "dlev", "level11", "level10", "level00")


class TrainingError(RuntimeError):
    """The logic did not finish its sequence on the model."""


def sources():
    """The RTL in compile order, the package first. A missing module is an error, not a skip."""
    package = RTL / "igura_pkg.sv"
    files = sorted(path for path in RTL.glob("*.sv") if path != package)
    needed = {"igura_logic", "sequencer", "lms", "word_order", "retimer", "prbs_checker", "trim_judge", "reset_sync",
              "bit_sync", "rc_tune_ctrl", "trim_search"}
    missing = sorted(needed - {path.stem for path in files})
    if not package.exists() or missing:
        raise FileNotFoundError(f"RTL missing from {RTL}: {', '.join(missing) or package.name}")
    return [package, *files]


def build(folder):
    """Compile the RTL for cocotb into `folder` and return the runner."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], always=True, log_file=Path(folder) / "build.log")
    return runner


def python_path():
    """Make the project and the cocotb cases importable in the simulator. The runner hands the simulator this
    process's sys.path as its PYTHONPATH, so they are added here."""
    for path in (str(ROOT / "tests" / "logic"), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    return os.pathsep.join(sys.path)


def packed(bits):
    """Bits (bit i from element i) as an integer, or an integer as it is."""
    if isinstance(bits, (int, np.integer)):
        return int(bits)
    return int.from_bytes(np.packbits(np.asarray(bits, dtype=np.uint8), bitorder="little").tobytes(), "little")


# HARNESS

class Harness:
    """One clock at a time: the logic's codes go to the model, the model's word and error bits come back.

    `pairing` maps the model's 8 error bits before they reach the logic; the default passes them straight. The
    model decides each word on the codes of LANE_LATENCY - HARNESS_LATENCY word clocks before, as the lane does.
    With `record`, the codes the model used and the error bits driven are kept for every word.
    """

    running = None  # the word clock of the last harness started, stopped before another starts

    def __init__(self, dut, lane, pairing=None, trace=False, record=False):
        self.dut = dut
        self.lane = lane
        self.pairing = pairing
        self.tracing = trace
        self.clock = None
        self.words = 0
        self.pending = deque(maxlen=LANE_LATENCY - HARNESS_LATENCY + 1)
        self.record = {"codes": [], "err": []} if record else None
        self.trace = {"word": [], "state": [], **{name: [] for name in TRACE_NAMES}}

    async def start(self, reset_words=4):
        from cocotb.triggers import RisingEdge, Timer

        dut = self.dut
        for name in ("word", "err", "rc_cmp", "reg_addr", "reg_wdata", "reg_write", "idle_request"):
            getattr(dut, name).value = 0
        dut.rst.value = 1
        await Timer(1, "ns")
        self.start_clock()
        for _ in range(reset_words):
            await RisingEdge(dut.clk_word)
        dut.rst.value = 0
        for _ in range(RELEASE_WORDS):
            await self.step()

    def start_clock(self):
        from cocotb.clock import Clock

        if Harness.running is not None:
            try:
                Harness.running.stop()
            except RuntimeError:
                pass
        self.clock = Clock(self.dut.clk_word, WORD_PERIOD_NS, "ns")
        self.clock.start()
        Harness.running = self.clock

    def codes(self):
        dut = self.dut
        trims = {name: int(getattr(dut, f"trim_{name}").value) for name in SAMPLERS}
        return Codes(trim=trims, h1=int(dut.h1.value), dlev=int(dut.dlev.value), tail=int(dut.tail.value),
                     rc=int(dut.rc_code.value), sel_force=int(dut.sel_force.value), cal_zero=int(dut.cal_zero.value),
                     bias_en=int(dut.bias_en.value))

    def state(self):
        return int(self.dut.control.state.value)

    def status(self, name):
        return (int(self.dut.status.value) >> STATUS[name]) & 1

    async def step(self):
        from cocotb.triggers import RisingEdge

        dut = self.dut
        await RisingEdge(dut.clk_word)
        codes = self.codes()
        self.pending.append(codes)
        used = self.pending[0]
        word, err = self.lane.step(used)
        err = packed(err)
        if self.pairing is not None:
            err = self.pairing(err)
        dut.word.value = packed(word)
        dut.err.value = err
        dut.rc_cmp.value = self.lane.rc_cmp(int(dut.rc_tap.value))
        self.words += 1
        if self.record is not None:
            self.record["codes"].append(used)
            self.record["err"].append(err)
        if not self.tracing:
            return
        self.trace["word"].append(self.words)
        self.trace["state"].append(self.state())
        for name in ("h1", "tail", "dlev"):
            self.trace[name].append(getattr(codes, name))
        for name in ("level11", "level10", "level00"):
            self.trace[name].append(int(getattr(dut.training, name).value))

    async def write(self, name, value):
        dut = self.dut
        dut.reg_addr.value = REGISTERS[name]
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await self.step()
        dut.reg_write.value = 0

    async def register(self, name):
        # The read data is registered, so it is sampled one clock after the address.
        self.dut.reg_addr.value = REGISTERS[name]
        await self.step()
        await self.step()
        return int(self.dut.reg_rdata.value)

    async def run(self, words, until):
        """Step until `until()` holds; fail after `words` word clocks."""
        for _ in range(words):
            if until():
                return self.words
            await self.step()
        if until():
            return self.words
        raise TrainingError(f"not done after {words} word clocks, state {self.state()}")

    async def train(self, words):
        """Run to data, then until the codes that follow the end of training have reached the outputs."""
        await self.run(words, lambda: self.state() == STATES["data"])
        for _ in range(SETTLE_WORDS):
            await self.step()
        return self.words


# TRAINING RUN

def train(front, rc_ratio, seed=1, words=40000, offsets=None, ctle_offset=0.0, noise_rms=1e-3, folder=None,
          pattern=TRAINING_PATTERN):
    """Run the logic from reset through its whole sequence on the model, the host sending `pattern`.

    Returns the codes it settled on and a trace of h1, tail, dlev and the three levels against word clocks.
    Raises TrainingError if the sequence does not reach data within `words` word clocks.
    """
    folder = Path(folder or tempfile.mkdtemp(prefix="igura_train_"))
    folder.mkdir(parents=True, exist_ok=True)
    front.save(folder / "front.npz")
    setting = {"front": str(folder / "front.npz"), "rc_ratio": rc_ratio, "seed": seed, "words": words,
               "offsets": offsets or {}, "ctle_offset": ctle_offset, "noise_rms": noise_rms, "pattern": pattern,
               "result": str(folder / "trained.json")}
    (folder / "setting.json").write_text(json.dumps(setting))

    runner = build(folder / "sim")
    (folder / "results.xml").unlink(missing_ok=True)
    results = runner.test(test_module="igura.train", hdl_toplevel=TOP, testcase="training_run", build_dir=folder / "sim",
                          test_dir=folder, results_xml=str((folder / "results.xml").resolve()), timescale=("1ns", "1ps"),
                          extra_env={"IGURA_TRAIN_SETTING": str(folder / "setting.json"), "PYTHONPATH": python_path()},
                          log_file=folder / "sim.log")
    failed = failures(results, expected=1)
    result = folder / "trained.json"
    if failed or not result.exists():
        raise TrainingError(f"training on the model failed; see {folder / 'sim.log'}")
    data = json.loads(result.read_text())
    codes = Codes(**data["codes"])
    return codes, {key: np.asarray(value) for key, value in data["trace"].items()}


def failures(results_xml, expected):
    """Failed cases in a cocotb results file. Fewer cases than expected, or a file that can't be read, fail."""
    import xml.etree.ElementTree as ElementTree

    path = Path(results_xml)
    if not path.exists():
        raise TrainingError(f"no results file at {path}")
    try:
        cases = ElementTree.parse(path).getroot().iter("testcase")
        cases = list(cases)
    except ElementTree.ParseError as error:
        raise TrainingError(f"results file {path} can't be read: {error}") from None
    if len(cases) != expected:
        raise TrainingError(f"{path} holds {len(cases)} cases, not {expected}")
    return [case.get("name") for case in cases
            if case.find("failure") is not None or case.find("error") is not None or case.find("skipped") is not None]


def _training_test():
    import cocotb

    @cocotb.test()
    async def training_run(dut):
        from .model import Front, Lane

        setting = json.loads(Path(os.environ["IGURA_TRAIN_SETTING"]).read_text())
        front = Front.load(setting["front"])
        lane = Lane(front, rc_ratio=setting["rc_ratio"], seed=setting["seed"], offsets=setting["offsets"],
                    ctle_offset=setting["ctle_offset"], noise_rms=setting["noise_rms"], pattern=setting["pattern"])
        harness = Harness(dut, lane, trace=True)
        await harness.start()
        await harness.train(setting["words"])
        codes = harness.codes()
        data = {"codes": {"trim": codes.trim, "h1": codes.h1, "dlev": codes.dlev, "tail": codes.tail,
                          "rc": codes.rc, "sel_force": codes.sel_force, "cal_zero": codes.cal_zero,
                          "bias_en": codes.bias_en},
                "trace": harness.trace}
        Path(setting["result"]).write_text(json.dumps(data))

    return training_run


if os.environ.get("IGURA_TRAIN_SETTING"):
    training_run = _training_test()
