"""Plots for the documents, drawn from a lane run's own folder.

python -m igura.plots RUN_FOLDER writes doc/summer_eye_tt.png from the lane bench's run at tt.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import lane, measure, spice  # noqa: E402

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


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else DEFAULT_RUN
    report = json.loads((run / "lane.json").read_text())
    figures = report["figures"]
    stamp = (f"{report['corner']}, lane bench, {report.get('date', '')}, {figures['bits_checked']} bits, "
             f"schematic, {figures['summer_eye_mv']:.0f} mV")
    summer_eye(run, spice.ROOT / "doc" / f"summer_eye_{report['corner']}.png", stamp)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
