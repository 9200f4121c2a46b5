"""The generated tables of doc/datasheet.md, from the reports of one signoff run."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("lane", "summer", "tail_filter")
CORNERS = ("tt", "slow", "fast")
MISSING = "missing"
VERDICTS = ("PASS", "OPEN", "FAIL")

# Parameter names of the electrical characteristics, in the order they are printed
CHARACTERISTICS = (
    ("return_loss", "Differential return loss, 50 MHz to 8 GHz"),
    ("summer_bandwidth", "Summer main-path bandwidth"),
    ("calzero_residual", "CTLE output with cal_zero, full-swing input"),
    ("filter_tau_nominal", "Tail filter time constant at code 1000, error against target"),
    ("tail_tau_error", "Tuned tail time constant, error against target"),
    ("tuning_tau_error_samples", "Tuned tail time constant with mismatch, error against target"),
    ("slicer_offset_untrimmed", "Slicer offset before trim, worst of five"),
    ("slicer_offset_trimmed", "Slicer offset after trim, worst of five"),
    ("dac_dnl", "DAC DNL, worst of the x1, x4 and x8 DACs"),
    ("dac_settling", "DAC settling from power-up"),
    ("summer_eye_slow", "Summer eye height"),
    ("model_eye_slow", "Model eye height at 1e-12 (estimate)"),
    ("model_agreement", "Model against transistors, summer eye"),
    ("cursor_fit", "Summer cursors against the model, worst of 2 to 30"),
    ("tail_tap_worth", "Worth of the tail tap (model eye)"),
    ("tuning_worth", "Worth of the tuning (model eye)"),
    ("tap_delay", "Fed-back pulse after its sampling edge"),
    ("prbs7_errors", "PRBS7 bit errors"),
    ("prbs7_bits_checked", "Bits compared"),
    ("word_bit_errors", "1:8 bit errors at 2 Gb/s, 16 words"),
    ("energy_per_bit", "Energy per bit, both supplies"),
    ("wake_time", "Idle to first error-free word"),
)

# Benches whose figures come from the model or from the logic, whatever netlist the run names
SOURCES = (
    (re.compile(r"^model\.|^lane\.model_tail_tap_worth|^lane\.model_tuning_worth"), "model"),
    (re.compile(r"^lane\.model_error_pct$|^lane\.cursor_error_mv$"), "model and extracted"),
    (re.compile(r"^logic\."), "RTL"),
    (re.compile(r"^flow\."), "routed logic"),
)
# signoff's vdd feeds the lane's vcc pin and its vdd_cmos the vdd pin
SUPPLIES = {"vdd": "vcc", "vdd_cmos": "vdd"}
# "configured" is a deck on the configuration's netlists, its drawn blocks extracted
NETLISTS = {"layout": "extracted", "configured": "extracted", "schematic": "schematic"}


class DatasheetError(Exception):
    pass


# CONFIGURATIONS

def read_toml(path):
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def load_config(root, name):
    """Corners and [[spec]] rows of signoff/NAME.toml, the rows of the files it includes first."""
    corners, rows, benches, drawn = [], [], {}, set()

    def read(path, seen):
        if path in seen:
            raise DatasheetError(f"{path} includes itself")
        data = read_toml(path)
        include = data.get("include", [])
        for child in [include] if isinstance(include, str) else include:
            read(root / child, seen | {path})
        corners.extend(corner["name"] for corner in data.get("corner", []))
        rows.extend(data.get("spec", []))
        benches.update((bench["name"], bench) for bench in data.get("bench", []))
        drawn.update(cell["name"] for cell in data.get("cell", []) if "layout" in cell)
        library = data.get("library", {})
        if "layout" in library:
            drawn.update(library.get("cells", []))

    read(root / "signoff" / f"{name}.toml", frozenset())
    if not rows:
        raise DatasheetError(f"signoff/{name}.toml holds no [[spec]] row")
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"a [[spec]] row of signoff/{name}.toml has no name or figure")
        row["config"] = name
        row["drawn"] = drawn
        cells = benches.get(row["figure"].split(".")[0], {}).get("cell")
        row["command_cells"] = [cells] if isinstance(cells, str) else cells
        # signoff runs a mismatch row at the typical corner alone unless the row names its corners
        default = ["tt"] if "samples" in row else corners
        row["corners"] = list(row.get("corners", default))
    return rows


# REPORTS

def load_report(folder, name):
    """Items, stretch notes and per-corner values of one configuration's run."""
    path = folder / name / "report.json"
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not isinstance(report, dict) or report.get("name") != name:
        raise DatasheetError(f"{path} is not the report of {name}")
    if report.get("verdict") not in VERDICTS:
        raise DatasheetError(f"{path} has verdict {report.get('verdict')!r}, not that of a whole run")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path} has no spec check with items")
    items = {item["name"]: item for item in spec["items"] if isinstance(item, dict) and "name" in item}
    stretch = {}
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed|measured) ", note)
        if match:
            stretch[match[1]] = match[2]
    return items, stretch, load_values(folder / name / "spec" / "values.csv")


def load_values(path):
    """{row: [(where, value, netlist)]} from a run's values.csv."""
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} does not start with the header row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5 or not line[0] or not line[1]:
            raise DatasheetError(f"{path} line {number} cannot be read: {','.join(line)}")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path} line {number} has no number: {line[2]!r}") from None
        values.setdefault(line[0], []).append((line[1], value, line[4]))
    return values


# FIGURES

def number(value):
    return f"{value:.4g}"


def spread(values):
    """One value, or the range of several."""
    if not values:
        return MISSING
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def by_corner(found):
    corners = {}
    for where, value, _ in found:
        corners.setdefault(where.split()[0], []).append(value)
    return corners


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}" if low != high else f"exactly {number(low)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "reported"


def conditions(row):
    corners = row["corners"]
    text = ", ".join(corners) if len(corners) > 1 else f"{corners[0]} only"
    at = row.get("at", {})
    parts = []
    for key, value in at.items():
        values = value if isinstance(value, list) else [value]
        if key == "temp":
            parts.append(" and ".join(f"{number(item)}" for item in values) + " °C")
        else:
            parts.append(f"{SUPPLIES.get(key, key)} " + " and ".join(f"{number(item)} V" for item in values))
    if parts:
        text += ", " + ", ".join(parts)
    if "samples" in row:
        text += f", {row['samples']} mismatch seeds"
    return text


def source(row, found):
    """Model, logic, or the netlists the bench simulated. A command bench's own list of cells says whether
    a drawn block is among them, since the run names only the netlists of decks."""
    for pattern, name in SOURCES:
        if pattern.search(row["figure"]):
            return name
    if row["command_cells"] is not None:
        return "extracted" if set(row["command_cells"]) & row["drawn"] else "schematic"
    netlists = sorted({NETLISTS.get(netlist, netlist) for _, _, netlist in found})
    return ", ".join(netlists) if netlists else MISSING


def short_reason(reason):
    """The pending reason up to its first colon or semicolon, without its parentheses."""
    depth, cut = 0, len(reason)
    for index, character in enumerate(reason):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0 and character in ":;":
            cut = index
            break
    text = reason[:cut]
    while True:
        stripped = re.sub(r"\s*\([^()]*\)", "", text)
        if stripped == text:
            break
        text = stripped
    return re.sub(r"\s+", " ", text).strip(" ,")


def status(row, items, stretch):
    name = row["name"]
    if row.get("stretch"):
        if name not in stretch:
            raise DatasheetError(f"the report of {row['config']} says nothing of the stretch row {name}")
        return {"met": "stretch, met", "missed": "stretch, missed", "measured": "reported"}[stretch[name]]
    if name not in items:
        raise DatasheetError(f"the report of {row['config']} has no item {name}")
    item = items[name]
    if item.get("status") == "pass":
        return "met"
    if item.get("pending"):
        return f"open: {short_reason(item['pending'])}".replace("|", "/")
    return "missed" if item.get("status") == "fail" else str(item.get("status", MISSING))


# TABLES

def rows_table(rows, reports):
    lines = ["| Row | Limit | Unit | tt | slow | fast | Source | Bench | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        items, stretch, values = reports[row["config"]]
        found = values.get(row["name"], [])
        corners = by_corner(found)
        cells = [spread(corners.get(corner, [])) if corner in row["corners"] else "" for corner in CORNERS]
        bench = row["figure"].split(".")[0]
        lines.append(f"| `{row['name']}` | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {source(row, found)} | {bench} (`signoff/{row['config']}.toml`) | "
                     + f"{status(row, items, stretch)} |")
    return lines


def characteristic(row, found):
    """Min, typ and max over the row's corners. A row at one corner other than tt gives its value as the
    bound that the row holds."""
    corners = by_corner(found)
    if any(corner not in corners for corner in row["corners"]):
        return MISSING, MISSING, MISSING
    every = [value for corner in row["corners"] for value in corners[corner]]
    low, high = number(min(every)), number(max(every))
    typical = spread(corners["tt"]) if "tt" in corners else ""
    if len(row["corners"]) > 1:
        return low, typical, high
    if "samples" in row:
        return low, "", high
    if row["corners"] == ["tt"]:
        return "", typical, ""
    if "min" in row and "max" not in row:
        return low, "", ""
    if "max" in row and "min" not in row:
        return "", "", high
    return low, "", high


def characteristics_table(rows, reports):
    named = {row["name"]: row for row in rows}
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Row |",
             "|---|---|---|---|---|---|---|---|"]
    for name, label in CHARACTERISTICS:
        if name not in named:
            raise DatasheetError(f"no configuration holds the row {name}")
        row = named[name]
        found = reports[row["config"]][2].get(name, [])
        low, typical, high = characteristic(row, found)
        lines.append(f"| {label} | {conditions(row)} | {low} | {typical} | {high} | {row.get('unit', '')} | "
                     f"{limit(row)} | `{name}` |")
    return lines


def printed(log):
    """{name: value} of the "name = number" lines a bench printed, each name once."""
    found = {}
    for line in log.read_text(encoding="utf-8", errors="replace").split("\n"):
        match = re.match(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", line)
        if match:
            value = float(match[2])
            if found.get(match[1], value) != value:
                raise DatasheetError(f"{log} prints {match[1]} twice with different values")
            found[match[1]] = value
    return found


def figures_table(reports_folder, kind):
    """Figures that a bench of the lane prints beside its rows, at each plain corner run."""
    words = kind.split()
    if len(words) < 3:
        raise DatasheetError(f"the region {kind} names no bench and figure")
    bench, names = words[1], words[2:]
    folder = reports_folder / "lane" / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"the run holds no folder {folder}")
    corners = {}
    for corner in CORNERS:
        logs = [folder / corner / log for log in ("command.log", "run.log") if (folder / corner / log).is_file()]
        corners[corner] = printed(logs[0]) if logs else {}
    lines = [f"| Figure ({bench} bench) | tt | slow | fast |", "|---|---|---|---|"]
    for name in names:
        lines.append(f"| `{name}` | " + " | ".join(number(corners[corner][name]) if name in corners[corner]
                                                    else MISSING for corner in CORNERS) + " |")
    return lines


def logic_section(root, kind):
    """A section of doc/logic.md up to the next heading of its level, or only its first table."""
    first_table = kind.startswith("logic-table ")
    heading = kind.split(" ", 1)[1]
    path = root / "doc" / "logic.md"
    try:
        lines = path.read_text(encoding="utf-8").split("\n")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if f"## {heading}" not in lines:
        raise DatasheetError(f"{path} has no section {heading}")
    start = lines.index(f"## {heading}") + 1
    end = next((index for index in range(start, len(lines)) if re.match(r"#{1,2} ", lines[index])), len(lines))
    body = lines[start:end]
    if first_table:
        tables = [index for index, line in enumerate(body) if line.startswith("|")]
        if not tables:
            raise DatasheetError(f"the section {heading} of {path} holds no table")
        stop = next((index for index in range(tables[0], len(body)) if not body[index].startswith("|")), len(body))
        return body[tables[0]:stop]
    text = "\n".join(body).strip()
    if not text:
        raise DatasheetError(f"the section {heading} of {path} is empty")
    return text.split("\n")


# PAGE

MARKER = re.compile(r"^<!-- generated: igura\.datasheet (.+?) -->$")
END = "<!-- end generated -->"


def regions(text):
    """(kind, first line, end line) of every generated region."""
    lines = text.split("\n")
    found, open_at = [], None
    for index, line in enumerate(lines):
        match = MARKER.match(line)
        if match:
            if open_at is not None:
                raise DatasheetError(f"line {index + 1}: a region starts inside another")
            open_at = (match[1], index)
        elif line == END:
            if open_at is None:
                raise DatasheetError(f"line {index + 1}: an end marker without a start")
            found.append((open_at[0], open_at[1], index))
            open_at = None
    if open_at is not None:
        raise DatasheetError(f"the region {open_at[0]} has no end marker")
    return lines, found


def stamp(run):
    return [f"Generated by `python -m igura.datasheet` from the reports of the {run}.", ""]


def render(text, root, reports_folder, run, logic_only=False):
    """The page with its regions rewritten. logic_only leaves the tables of figures as they are."""
    lines, found = regions(text)
    if not found:
        raise DatasheetError("the page has no generated region")
    def from_run(kind):
        return kind in ("rows", "characteristics") or kind.startswith("figures ")

    reports, rows = {}, []
    if not logic_only and any(from_run(kind) for kind, _, _ in found):
        rows = [row for name in CONFIGS for row in load_config(root, name)]
        reports = {name: load_report(reports_folder, name) for name in CONFIGS}
    out, last = [], 0
    for kind, start, end in found:
        if from_run(kind) and logic_only:
            continue
        if kind == "rows":
            body = stamp(run) + rows_table(rows, reports)
        elif kind == "characteristics":
            body = stamp(run) + characteristics_table(rows, reports)
        elif kind.startswith("figures "):
            body = stamp(run) + figures_table(reports_folder, kind)
        elif kind.startswith(("logic ", "logic-table ")):
            body = logic_section(root, kind)
        else:
            raise DatasheetError(f"unknown region {kind}")
        out += lines[last:start + 1] + body + [END]
        last = end + 1
    return "\n".join(out + lines[last:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m igura.datasheet")
    parser.add_argument("--run", help='the run that made the reports, e.g. "CI run of DATE on a clean clone of '
                        'COMMIT"')
    parser.add_argument("--logic-only", action="store_true",
                        help="copy the sections of doc/logic.md and leave the tables of figures alone")
    parser.add_argument("--reports", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--root", type=Path, default=ROOT, help="the project whose configurations are read")
    parser.add_argument("--page", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    run = (args.run or "").strip()
    if not run and not args.logic_only:
        parser.error("--run must name the run")
    try:
        text = args.page.read_text(encoding="utf-8")
        args.page.write_text(render(text, args.root, args.reports, run, args.logic_only), encoding="utf-8")
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
