"""Plots for the documents, drawn from the run folders of the lane and model benches.

python -m igura.plots LANE_RUN [MODEL_RUN] writes doc/summer_eye_CORNER.png and doc/training_CORNER.png from
a lane bench's run, and doc/model_eye_CORNER.png from a model bench's run. python -m igura.plots wake WAKE_RUN
writes doc/wake_CORNER.png from a wake bench's run.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import lane, measure, model, spice, wake  # noqa: E402

DEFAULT_RUN = spice.ROOT / "build" / "signoff" / "lane.sim.lane" / "spec" / "lane" / "tt"


def summer_eye(run, out, stamp):
    report = json.loads((run / "lane.json").read_text())
    waves = spice.read_waves(run / "prbs" / "waves.txt", lane.PROBES)
    time, summer = waves["time"], lane.summer_output(waves)
    edges = lane.sampling_edges(waves)
    offset = report["peak_offset_ps"] * 1e-12
    index = np.round((edges - lane.LEAD - offset) / lane.UI).astype(int)
    edges = edges[(index >= lane.WARMUP_BITS) & (index < lane.PATTERN_BITS)]
    eye = np.load(run / "eye.npz")

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=72)
    span = np.linspace(-lane.UI, lane.UI, 201)
    for edge in edges[:-1]:
        axis.plot(span * 1e12, measure.sample(time, summer, edge + span) * 1e3, color="tab:blue", alpha=0.15, lw=0.6,
                  antialiased=False)
    for before, colour in ((0, "tab:orange"), (1, "tab:green")):
        chosen = eye["previous"] == before
        axis.plot(np.zeros(np.sum(chosen)), eye["summer"][chosen] * 1e3, "o", ms=3, color=colour,
                  label=f"sampled, previous bit {before}")
    axis.axvline(0, color="k", lw=0.5)
    axis.set_xlabel("time from the sampling edge (ps)")
    axis.set_ylabel("summer output (mV)")
    axis.set_title(f"Summer eye, {stamp}", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)



def model_eye(eye, out, title):
    """Edges of the model's two split eyes at their rate against the sampling phase, with the samplers' thresholds."""
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    phase = eye.phase_ui * lane.UI * 1e12
    for previous, colour, names in ((0, "tab:orange", ("em", "om")), (1, "tab:green", ("ep", "op"))):
        top, bottom = eye.top_v[previous] * 1e3, eye.bottom_v[previous] * 1e3
        axis.fill_between(phase, bottom, top, where=top > bottom, color=colour, alpha=0.25, lw=0)
        axis.plot(phase, top, color=colour, lw=1, label=f"previous bit {previous}")
        axis.plot(phase, bottom, color=colour, lw=1)
        for name in names:
            axis.axhline(eye.thresholds_v[name] * 1e3, color=colour, lw=0.6, ls="--")
    axis.axvline(0, color="k", lw=0.5)
    axis.set_xlabel("sampling phase (ps)")
    axis.set_ylabel("summer output (mV)")
    axis.set_title(f"{title}\n{eye.label()}: {eye.height_v * 1e3:.1f} mV, {eye.width_ui:.2f} UI", fontsize=8)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def training_trace(trace, out, title, best=None):
    """h1 and tail codes, and the error levels, against word clocks, with the model's best codes dashed.

    The error level dlev visits each pattern class in turn, so where the trace holds the class levels
    (level11, level10, level00, in eighths of a dlev code) they are drawn in dlev codes in its place.
    """
    levels = [name for name in ("level11", "level10", "level00") if name in trace]
    names = [name for name in ("h1", "tail") if name in trace] + (levels or [name for name in ("dlev",) if name in trace])
    if not names:
        raise ValueError("a training trace needs h1, tail, dlev or the class levels")
    words = np.asarray(trace.get("word", np.arange(len(np.asarray(trace[names[0]])))))
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=80)
    colours = ("tab:blue", "tab:red", "tab:purple", "tab:green", "tab:orange")
    for name, colour in zip(names, colours):
        codes = np.asarray(trace[name], dtype=float) / (8 if name in levels else 1)
        label = {"level11": "L11", "level10": "L10", "level00": "L00"}.get(name, name)
        axis.step(words, codes, where="post", color=colour, lw=1, label=label)
        if best is not None and name in best:
            axis.axhline(best[name], color=colour, lw=0.8, ls="--")
    axis.set_ylim(-1, 64)
    axis.set_xlabel("word clocks")
    axis.set_ylabel("code")
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7, loc="lower right", ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


WAKE_BLOCKS = (("xctle", "CTLE"), ("xsum", "summer"), ("xfilt", "tail filter"), ("xdfb", "feedback mux"),
               ("xs_ep", "sampler ep"), ("xm_e", "sel_mux even"), ("xd1e", "1:2 even"), ("xc_0", "cml2cmos 0"))
WAKE_DACS = (("xt_ep", "trim ep"), ("xh_ep", "h1 ep"), ("xh_er", "dlev"))


def wake_trace(run, out):
    """vbn and the currents of the data path and the DACs against time from the bias_en edge."""
    report = json.loads((run / "wake.json").read_text())
    trace = wake.Traces.load(run / "wake_trace.npz")
    keep = (trace.time > -5e-9) & (trace.time < 40e-9)
    time = trace.time[keep] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=72, sharex=True, height_ratios=(1, 2))
    upper.plot(time, trace.vbn[keep], color="k", lw=1, label="vbn")
    upper.plot(time, trace.vbnc[keep], color="tab:gray", lw=1, ls="--", label="vbnc (never gated)")
    upper.set_ylabel("line (V)")
    upper.legend(fontsize=7, loc="lower right")
    for name, label in WAKE_BLOCKS:
        values = trace.blocks[name]
        lower.plot(time, values[keep] / trace.final(values) * 100, lw=1, label=label)
    for name, label in WAKE_DACS:
        values = trace.dac_sum[name]
        lower.plot(time, values[keep] / trace.final(values) * 100, lw=1, ls=":", label=f"{label} DAC, both outputs")
    lower.set_ylim(-5, 115)
    lower.axvline(report["figures"]["bias_settle_ns"], color="k", lw=0.6, ls="--")
    lower.set_xlabel("time from the bias_en edge (ns)")
    lower.set_ylabel("of final (%)")
    lower.legend(fontsize=6, loc="lower right", ncol=2)
    figures = report["figures"]
    upper.set_title(f"Wake from idle, {report['corner']}, wake bench, {report.get('date', '')}\nmodel right from "
                    f"{figures['bias_settle_ns']:.1f} ns after bias_en, first error-free word "
                    f"{figures['wake_ns']:.0f} ns after idle_request", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    if len(argv) > 2 and argv[1] == "wake":
        run = Path(argv[2])
        corner = json.loads((run / "wake.json").read_text())["corner"]
        wake_trace(run, spice.ROOT / "doc" / f"wake_{corner}.png")
        return 0
    run = Path(argv[1]) if len(argv) > 1 else DEFAULT_RUN
    report = json.loads((run / "lane.json").read_text())
    figures = report["figures"]
    stamp = (f"{report['corner']}, lane bench, {report.get('date', '')}, {figures['bits_checked']:.0f} bits, "
             f"extracted summer and filter, {figures['summer_eye_mv']:.0f} mV")
    summer_eye(run, spice.ROOT / "doc" / f"summer_eye_{report['corner']}.png", stamp)

    trace = dict(np.load(run / "training.npz"))
    codes = report["codes"]
    training_trace(trace, spice.ROOT / "doc" / f"training_{report['corner']}.png",
                   f"logic trained on the model, {report['corner']}, lane bench, {report.get('date', '')}: "
                   f"h1 {codes['h1']}, tail {codes['tail']}, dlev {codes['dlev']}")

    if len(argv) > 2:
        folder = Path(argv[2])
        summary = json.loads((folder / "model.json").read_text())
        front = model.Front.load(folder / "front.npz")
        trained = model.Codes(**summary["codes"])
        eye = model.statistical_eye(front, trained)
        model_eye(eye, spice.ROOT / "doc" / f"model_eye_{summary['corner']}.png",
                  f"model eye at the trained codes, {summary['corner']}, model bench, {summary.get('date', '')}, extracted summer and filter")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
