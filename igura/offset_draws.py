"""The offset bench's reports over many mismatch draws, gathered into one page.

Reads the run folders that `signoff sim ... offset --samples N --out FOLDER` leaves, one a corner, and writes
the untrimmed distribution with its sigma, every rail, every failed draw, the worst trimmed offset and each
trim's margin to its end codes.
"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from .codes import SAMPLERS

SAMPLE = re.compile(r"^(?P<corner>[a-z]+)_sample_(?P<seed>\d+)$")
TOP_CODE = 63
LIMIT_MV = 8.0                       # slicer offset after trim, specification row 4
BINS = np.arange(-120, 121, 10)      # mV, for the untrimmed distribution


class DrawsError(RuntimeError):
    pass


# READING

def draw(folder):
    """One draw's record from its run folder: figures and per-slicer values, or the reason it failed."""
    folder = Path(folder)
    name = SAMPLE.match(folder.name)
    if not name:
        raise DrawsError(f"{folder} is not a sample's run folder")
    record = {"corner": name["corner"], "seed": int(name["seed"])}
    report = folder / "offset.json"
    if not report.exists():
        raise DrawsError(f"{folder} holds no offset.json")
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise DrawsError(f"{report} is not JSON: {error}") from None
    if "figures" not in data:
        record["failed"] = failure(folder)
        return record
    try:
        figures = data["figures"]
        record.update(untrimmed={name: float(data["untrimmed_mv"][name]) for name in SAMPLERS},
                      lsb={name: float(data["lsb_mv"][name]) for name in SAMPLERS},
                      codes={name: int(data["codes"][name]) for name in SAMPLERS},
                      railed=[str(name) for name in data["railed"]],
                      trimmed=float(figures["trimmed_mv"]), worst_untrimmed=float(figures["untrimmed_mv"]))
    except (KeyError, TypeError, ValueError) as error:
        raise DrawsError(f"{report} lacks or garbles {error}") from None
    values = [*record["untrimmed"].values(), *record["lsb"].values(), record["trimmed"]]
    if not all(np.isfinite(values)) or min(record["lsb"].values()) <= 0:
        raise DrawsError(f"{report} holds a value that is not a finite figure")
    if any(not 0 <= code <= TOP_CODE for code in record["codes"].values()) or not set(record["railed"]) <= set(SAMPLERS):
        raise DrawsError(f"{report} holds a code or a railed slicer that cannot be")
    return record


def failure(folder):
    """The bench's own last words on a draw that gave no figures."""
    log = Path(folder) / "command.log"
    lines = [line for line in log.read_text().splitlines() if line.strip()] if log.exists() else []
    said = [line for line in lines if line.startswith("offset failed:")]
    if not said:
        raise DrawsError(f"{folder} gave no figures and its log names no failure")
    return said[-1].removeprefix("offset failed:").strip()


def corner_draws(run):
    """Every draw of one run folder, in seed order; the folder must hold draws of one corner."""
    found = sorted((draw(folder) for folder in (Path(run) / "spec" / "offset").glob("*_sample_*")),
                   key=lambda record: record["seed"])
    if not found:
        raise DrawsError(f"{run} holds no offset draws")
    corners = {record["corner"] for record in found}
    if len(corners) != 1:
        raise DrawsError(f"{run} mixes the corners {', '.join(sorted(corners))}")
    return found


# FIGURES

def margin(code, lsb):
    """Codes and millivolts a trim has left to its nearer end code."""
    codes = min(code, TOP_CODE - code)
    return codes, codes * lsb


def summary(records):
    """Distribution before trim, rails, failures, worst trimmed offset and smallest margin of one corner."""
    measured = [record for record in records if "failed" not in record]
    if not measured:
        raise DrawsError("no draw gave figures")
    untrimmed = np.array([record["untrimmed"][name] for record in measured for name in SAMPLERS])
    rails = [(record["seed"], name, record["untrimmed"][name]) for record in measured for name in record["railed"]]
    worst = max(measured, key=lambda record: record["trimmed"])
    margins = [(record["seed"], name, *margin(record["codes"][name], record["lsb"][name]))
               for record in measured for name in SAMPLERS]
    least = min(margins, key=lambda item: item[3])
    return {"draws": len(records), "measured": len(measured), "slicers": len(untrimmed),
            "mean_mv": float(np.mean(untrimmed)), "sigma_mv": float(np.std(untrimmed, ddof=1)) if len(untrimmed) > 1 else 0.0,
            "largest_mv": float(untrimmed[np.argmax(np.abs(untrimmed))]),
            "lsb_mv": float(np.mean([record["lsb"][name] for record in measured for name in SAMPLERS])),
            "rails": rails, "failed": [(record["seed"], record["failed"]) for record in records if "failed" in record],
            "worst_trimmed": (worst["seed"], worst["trimmed"]), "over_limit": [(record["seed"], record["trimmed"])
                                                                               for record in measured if record["trimmed"] > LIMIT_MV],
            "least_margin": least}


def histogram(records):
    """Counts of untrimmed offsets in 10 mV bins from -120 to 120 mV, with those outside counted at the ends."""
    values = np.clip([record["untrimmed"][name] for record in records if "failed" not in record for name in SAMPLERS],
                     BINS[0], BINS[-1] - 1e-9)
    return np.histogram(values, BINS)[0]


# PAGE

def page(corners, run):
    """The markdown page for some corners' draws."""
    lines = ["# Slicer offsets over many mismatch draws", "",
             f"Generated by `make offset-draws` (`igura/offset_draws.py`) from {run}. Each draw is one seed of the "
             "kit's mismatch through the `offset` bench, five slicers a draw. Offsets are in mV at the summer output, "
             "as the decisions see them, against the summer's quiet level with `cal_zero` set.", ""]
    lines += ["| Corner | Draws | Failed | Slicers | Mean | Sigma | Largest | Trim LSB | Rails | Worst trimmed | Over 8 mV | Least margin |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, records in corners.items():
        found = summary(records)
        seed, trimmed = found["worst_trimmed"]
        least = found["least_margin"]
        least_text = f"{least[2]} codes, {least[3]:.1f} mV ({least[1]}, seed {least[0]})"
        lines.append(f"| {corner} | {found['draws']} | {len(found['failed'])} | {found['slicers']} | {found['mean_mv']:.2f} | "
                     f"{found['sigma_mv']:.2f} | {found['largest_mv']:.1f} | {found['lsb_mv']:.3f} | {len(found['rails'])} | "
                     f"{trimmed:.2f} (seed {seed}) | {len(found['over_limit'])} | {least_text} |")
    for corner, records in corners.items():
        found = summary(records)
        lines += ["", f"## {corner}", "", "Untrimmed offsets, slicers a 10 mV bin (the end bins hold everything beyond them):", "",
                  "| From mV | " + " | ".join(str(edge) for edge in BINS[:-1]) + " |",
                  "|---|" + "---|" * (len(BINS) - 1),
                  "| Slicers | " + " | ".join(str(count) for count in histogram(records)) + " |", ""]
        lines.append("Rails: " + ("; ".join(f"seed {seed} `{name}` at {value:.1f} mV" for seed, name, value in found["rails"])
                                   if found["rails"] else "none") + ".")
        lines.append("")
        lines.append("Failed draws: " + ("; ".join(f"seed {seed}: {reason}" for seed, reason in found["failed"])
                                          if found["failed"] else "none") + ".")
        lines += ["", "Each draw's trim codes, its margin to the nearer end code in codes (the least of five) and its worst "
                  "offset before and after trim:", "",
                  "| Seed | " + " | ".join(f"`{name}`" for name in SAMPLERS) + " | Least margin | Untrimmed | Trimmed | Railed |",
                  "|---|" + "---|" * (len(SAMPLERS) + 4)]
        for record in records:
            if "failed" in record:
                lines.append(f"| {record['seed']} | " + " | ".join("" for _ in SAMPLERS) + " |  |  | failed |  |")
                continue
            least = min(margin(record["codes"][name], record["lsb"][name])[0] for name in SAMPLERS)
            lines.append(f"| {record['seed']} | " + " | ".join(str(record["codes"][name]) for name in SAMPLERS)
                         + f" | {least} | {record['worst_untrimmed']:.1f} | {record['trimmed']:.2f} | "
                         + (", ".join(record["railed"]) or "none") + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff sim output folders, one a corner")
    parser.add_argument("--run", required=True, help="the run that made the folders, named on the page")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        corners = {}
        for run in args.runs:
            records = corner_draws(run)
            if records[0]["corner"] in corners:
                raise DrawsError(f"two folders hold the corner {records[0]['corner']}")
            corners[records[0]["corner"]] = records
        text = page(corners, args.run)
    except (DrawsError, OSError) as error:
        print(f"offset draws: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    for corner, records in corners.items():
        found = summary(records)
        print(f"{corner}: {found['draws']} draws, {len(found['failed'])} failed, sigma {found['sigma_mv']:.2f} mV, "
              f"{len(found['rails'])} rails, worst trimmed {found['worst_trimmed'][1]:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
